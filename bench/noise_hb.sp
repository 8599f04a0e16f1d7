krabalunfront high-band noise bench
* ==============================================================================
* noise_hb.sp   high band, noise figure at 650 MHz with block shares
* ==============================================================================

.param code0=0 code1=0
.include ../netlist/krabalunfront.sp
.include fixture_hb.sp

vdd   vdd   0     {vdd}

vemf  emf   0     dc 0 ac 1
vc0   code0 0     {code0*vdd}
vc1   code1 0     {code1*vdd}
btemp temp_c 0    v=temper

.control
set num_threads=1
set fsel = 650e6

* code selection, highest .ac gain at 650 MHz
.include select_code.sp

* Source at 290 K. ngspice 45 adds tnom to a resistor's instance temp in
* its noise, so the source is set by dtemp from the circuit temperature.
op
let offset = 16.85 - v(temp_c)
alter rs dtemp = $&offset

ac lin 1 650e6 650e6
let gain = db(v(outp) - v(outn))
echo "rs_ohm = 50" > noise.par
echo "t_source_k = 290" >> noise.par
echo "freq_hz = 650e6" >> noise.par
echo "gain_db = $&gain" >> noise.par
echo "source = rs" >> noise.par

noise v(outp,outn) vemf lin 1 650e6 650e6 1
print all > noise.dat

* curve over the band at the same code, for the datasheet
noise v(outp,outn) vemf lin 41 450e6 850e6 1
setplot previous
wrdata nf_curve onoise_spectrum onoise_rs
.endc
.end
