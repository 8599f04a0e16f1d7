krabalunfront single-antenna ac bench, first band
* ==============================================================================
* ac_shared.sp   first-band coverage, one antenna feeding both coils
* ==============================================================================

.param code0=0 code1=0 band=0
.include ../netlist/krabalunfront.sp
.include fixture_shared.sp

vdd   vdd   0     {vdd}

vemf  emf   0     dc 0 ac 1
vc0   code0 0     {code0*vdd}
vc1   code1 0     {code1*vdd}

.control
set num_threads=1
set band_lo = 320
set band_hi = 480
.include ac_codes.sp
.endc
.end
