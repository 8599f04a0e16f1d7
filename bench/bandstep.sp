krabalunfront bandstep bench
* ==============================================================================
* bandstep.sp   settling of a tone across BAND steps
* ==============================================================================
* Each band's antenna carries a -60 dBm tone of its own, 403.5 MHz on the first
* band's and 645.6 MHz (1.6 times that) on the high band's, so that one window
* of five first-band periods holds eight high-band periods and each tone's
* demodulation cancels the other. Code 1 is held, the code that the selection
* picks for 403.5 MHz and for 650 MHz at tt.

.param flow=403.5e6 fhigh={1.6*403.5e6} atone=632.5e-6
.param tup=0.2u thold=1.2u tedge=100p
.include ../netlist/krabalunfront.sp

* two antennas, each driven
vemf  emf   0     dc 0 sin(0 {atone} {flow})
rs    emf   rfx   50
lcoil rfx   rl    100n
rcoil rl    rfin  8.45
vemfh emfh  0     dc 0 sin(0 {atone} {fhigh})
rsh   emfh  rfxh  50
lcoih rfxh  rlh   36n
rcoih rlh   rfin_hb 4.9

* BAND low, up at tup, down one hold later
vband band  0     pwl(0 0 {tup} 0 {tup+tedge} {vdd} {tup+thold} {vdd} {tup+thold+tedge} 0)
.include fixture_dut.sp

vdd   vdd   0     {vdd}
vc0   code0 0     {vdd}
vc1   code1 0     0

.csparam flow={flow}
.csparam fhigh={fhigh}
.csparam atone={atone}
.csparam tup={tup}
.csparam thold={thold}
.csparam supply={vdd}

.control
set num_threads=1
save v(outp) v(outn) v(xdut.x1) v(xdut.xp) v(xdut.xn) v(xdut.xlna_in.o1) v(xdut.xlna_inv.o2)
+ v(xdut.xlna_out.o3p) v(xdut.xlna_out.o3n) v(xdut.xlna_in.g) v(xdut.xgm_hb.g)
+ v(xdut.xbank.s0) v(xdut.xbank.s1) v(xdut.xbank_hb.s0) v(xdut.xbank_hb.s1)

* uniform grid of 16 points a first-band period, window of five periods
let n = 80
let dt = 5/(n*flow)
let tdown = tup + thold
let tstop = tdown + thold
tran $&dt $&tstop 0 $&dt
linearize v(outp) v(outn) v(xdut.x1) v(xdut.xp) v(xdut.xn) v(xdut.xlna_in.o1) v(xdut.xlna_inv.o2) v(xdut.xlna_out.o3p) v(xdut.xlna_out.o3n) v(xdut.xlna_in.g) v(xdut.xgm_hb.g) v(xdut.xbank.s0) v(xdut.xbank.s1) v(xdut.xbank_hb.s0) v(xdut.xbank_hb.s1)

* envelope of each tone by quadrature demodulation over a sliding window
let len = length(time)
let last = len - 1
let count = vector(len) + 1
let vd = v(outp) - v(outn)
let cumi = avg(vd*cos(2*pi*fhigh*time))*count
let cumq = avg(vd*sin(2*pi*fhigh*time))*count
let iwin = cumi[n, last] - cumi[0, last - n]
let qwin = cumq[n, last] - cumq[0, last - n]
let envhigh = 2/n*sqrt(iwin^2 + qwin^2)
let cumi = avg(vd*cos(2*pi*flow*time))*count
let cumq = avg(vd*sin(2*pi*flow*time))*count
let iwin = cumi[n, last] - cumi[0, last - n]
let qwin = cumq[n, last] - cumq[0, last - n]
let envlow = 2/n*sqrt(iwin^2 + qwin^2)
let tenv = time[n, last]
let index = vector(length(tenv))
let tol = 0.01*supply

* settling of each step
* The gate of the path just turned off is pulled to VDD through Rb and takes
* 4.6 Rb Cc to come within 1%; its device is off after a small part of that,
* so it is printed apart and the row counts the selected path's nodes alone.
let settle = 0
foreach step 0 1
  if $step = 0
    let tstep = tup
    let tend = tdown
    let env = envhigh
    let gon = v(xdut.xgm_hb.g)[n, last]
    let goff = v(xdut.xlna_in.g)[n, last]
  else
    let tstep = tdown
    let tend = tstop
    let env = envlow
    let gon = v(xdut.xlna_in.g)[n, last]
    let goff = v(xdut.xgm_hb.g)[n, last]
  end
  let istep = vecmax((tenv le tstep)*index)
  let iend = vecmax((tenv le tend)*index)
  let afinal = env[iend]
  if afinal < atone
    echo error: no gain at the end of hold $step
    quit 1
  end

  let away = abs(db(env/afinal)) gt 0.5
  let away = away + (abs(gon - gon[iend]) gt tol)
  foreach node xdut.x1 xdut.xp xdut.xn xdut.xlna_in.o1 xdut.xlna_inv.o2 xdut.xlna_out.o3p xdut.xlna_out.o3n xdut.xbank.s0 xdut.xbank.s1 xdut.xbank_hb.s0 xdut.xbank_hb.s1
    let wave = v($node)[n, last]
    let away = away + (abs(wave - wave[iend]) gt tol)
  end
  let inside = (tenv gt tstep)*(tenv le tend)
  let tlast = vecmax(inside*(away gt 0)*tenv)
  let time_us = (tlast - tstep)*1e6
  let toff = vecmax(inside*(abs(goff - goff[iend]) gt tol)*tenv)
  let off_us = (toff - tstep)*1e6
  let amp = afinal*1000
  if $step = 0
    echo settle_up_us = $&time_us
    echo off_gate_up_us = $&off_us
    echo amp_high_mv = $&amp
  else
    echo settle_down_us = $&time_us
    echo off_gate_down_us = $&off_us
    echo amp_low_mv = $&amp
  end
  if time_us > settle
    let settle = time_us
  end
end
echo settle_us = $&settle
.endc
.end
