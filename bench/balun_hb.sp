krabalunfront high-band balun bench
* ==============================================================================
* balun_hb.sp   phase error of the differential output at 800 MHz
* ==============================================================================

.param code0=0 code1=0
.include ../netlist/krabalunfront.sp
.include fixture_hb.sp

vdd   vdd   0     {vdd}

vemf  emf   0     dc 0 ac 1
vc0   code0 0     {code0*vdd}
vc1   code1 0     {code1*vdd}

.control
set num_threads=1
ac lin 1 800e6 800e6
let errsigned = 180/pi*cph(v(outp)/(-v(outn)))
let err = abs(errsigned)
echo phase_signed_deg = $&errsigned
let amperr = db(v(outp)/v(outn))
echo balun_amp_err_db = $&amperr
echo phase_err_deg = $&err
.endc
.end
