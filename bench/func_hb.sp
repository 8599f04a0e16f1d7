krabalunfront high-band func bench
* ==============================================================================
* func_hb.sp   high band, transient gain of a -60 dBm tone at 650 MHz
* ==============================================================================

.param code0=0 code1=0 ftone=650e6 atone=632.5e-6
.include ../netlist/krabalunfront.sp
.include fixture_hb.sp

vdd   vdd   0     {vdd}

* -60 dBm available from 50 Ohm is 632.5 uV peak EMF
vemf  emf   0     dc 0 ac 1 sin(0 {atone} {ftone})
vc0   code0 0     {code0*vdd}
vc1   code1 0     {code1*vdd}

.control
set num_threads=1
set fsel = 650e6

* code selection, highest .ac gain at 650 MHz
.include select_code.sp
echo ac_gain_db = $&gbest

* 40 periods after a 50 ns lead-in
tran 10p 150e-9 0 10p
let tper = 1/650e6
let tstart = 50e-9
let tstop = tstart + 40*tper
let vd = v(outp) - v(outn)
let vc = vd*cos(2*pi*650e6*time)
let vs = vd*sin(2*pi*650e6*time)
meas tran ic integ vc from=$&tstart to=$&tstop
meas tran is integ vs from=$&tstart to=$&tstop
let amp = 2/(tstop - tstart)*sqrt(ic^2 + is^2)
let gain = db(amp/632.5e-6)
echo gain_db = $&gain
.endc
.end
