krabalunfront twotone bench
* ==============================================================================
* twotone.sp   source-referred IIP3, tones at 400 and 410 MHz
* ==============================================================================

.param code0=0 code1=0 atone=6.325e-3
.csparam emf_peak = {atone}
.include ../netlist/krabalunfront.sp
.include fixture.sp

vdd   vdd   0     {vdd}

* two tones of -40 dBm available each, 6.325 mV peak EMF
vemf1 emf   mid   dc 0 ac 1 sin(0 {atone} 400e6)
vemf2 mid   0     dc 0 sin(0 {atone} 410e6)
vc0   code0 0     {code0*vdd}
vc1   code1 0     {code1*vdd}

.control
set num_threads=1

* code selection, highest .ac gain at 403.5 MHz
.include select_code.sp

* small-signal gain at both tones
ac lin 11 400e6 410e6
let gac = db(v(outp) - v(outn))
let g1 = gac[0]
let g2 = gac[10]
echo "f1_hz = 400e6" > twotone.par
echo "f2_hz = 410e6" >> twotone.par
echo "emf_v = $&emf_peak" >> twotone.par
echo "rs_ohm = 50" >> twotone.par
echo "lead_ns = 200" >> twotone.par
echo "window_ns = 100" >> twotone.par
echo "ac_gain1_db = $&g1" >> twotone.par
echo "ac_gain2_db = $&g2" >> twotone.par

* one beat window after a 200 ns lead-in, long enough for the
* Cc and Rb start-up tail to fall below the IM3 products
option reltol=1e-5
save outp outn
tran 10p 300e-9 0 10p
linearize v(outp) v(outn)
let vd = v(outp) - v(outn)
wrdata twotone.dat vd
.endc
.end
