krabalunfront high-band stab bench
* ==============================================================================
* stab_hb.sp   high band, peaking of the active stages from 50 Ohm
* ==============================================================================


vemf  emf  0    dc 0 ac 1
rs    emf  rfinh 50
rsl   rfin  0   50
vdd   vdd  0    {vdd}

xlna_in  rfin x1 vdd vdd 0          lna_in
xgm_hb   rfinh x1 vdd vdd 0         gm_hb
xlna_inv x1 xp xn vdd vdd 0       lna_inv
xlna_out xp xn outp outn vdd 0    lna_out
cw_x1    x1   0 15f
cw_xp    xp   0 10f
cw_xn    xn   0 10f
cw_outp  outp 0 20f
cw_outn  outn 0 20f

.include samplers.sp

.control
set num_threads=1
ac dec 200 10e6 3e9
let gd = db(v(outp) - v(outn))
let gp = db(v(outp))
let gn = db(v(outn))
meas ac gd100 find gd at=100e6
meas ac gp100 find gp at=100e6
meas ac gn100 find gn at=100e6
let rd = vecmax(gd) - gd100
let rp = vecmax(gp) - gp100
let rn = vecmax(gn) - gn100
let pk = rd
if rp > pk
  let pk = rp
end
if rn > pk
  let pk = rn
end
echo gain_100mhz_db = $&gd100
echo peaking_db = $&pk
.endc
.end
