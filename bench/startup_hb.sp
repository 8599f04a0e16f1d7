krabalunfront high-band startup bench
* ==============================================================================
* startup_hb.sp   settling after a supply ramp with BAND high
* ==============================================================================

.include ../netlist/krabalunfront.sp
.include fixture_hb.sp

vemf  emf   0     dc 0
vc0   code0 0     dc 0
vc1   code1 0     dc 0
vdd   vdd   0     pwl(0 0 100n {vdd})

.control
set num_threads=1
tran 1n 5u uic
let vfin = v(vdd)[length(v(vdd)) - 1]
let tol = 0.01*vfin

* last excursion beyond 1% of vdd, over every self-biased node of the high band
let tlast = 0
foreach n xdut.xgm_hb.g xdut.x1 xdut.xlna_in.o1 xdut.xp xdut.xn xdut.xlna_inv.o2 outp outn xdut.xlna_out.o3p xdut.xlna_out.o3n xdut.xbank_hb.s0 xdut.xbank_hb.s1 xdut.xbank_hb.st
  let wave = v($n)
  let final = wave[length(wave) - 1]
  let viol = abs(wave - final) gt tol
  let tn = vecmax(viol*time)
  echo node $n last $&tn
  if tn > tlast
    let tlast = tn
  end
end
let settle = (tlast - 100e-9)*1e6
if settle < 0
  let settle = 0
end
echo settle_us = $&settle

* The first band's gate is pulled to VDD through Rb and takes 4.6 Rb Cc to
* come within 1%; its devices are off long before, so it is printed apart.
let wave = v(xdut.xlna_in.g)
let final = wave[length(wave) - 1]
let toff = vecmax((abs(wave - final) gt tol)*time)
let off_us = (toff - 100e-9)*1e6
echo off_gate_us = $&off_us

* supply current over the last 100 ns
meas tran iavg avg i(vdd) from=4.9u to=5u
let idd = -iavg*1000
echo idd_ma = $&idd
.endc
.end
