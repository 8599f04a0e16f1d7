krabalunfront high-band ac bench with board capacitance
* ==============================================================================
* ac_hb_board.sp   high-band coverage with 0.2 pF of board at RFIN_HB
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
set band_lo = 500
set band_hi = 800
alterparam c_board = 0.2e-12
alterparam trim = 0
reset
.include ac_codes.sp
.endc
.end
