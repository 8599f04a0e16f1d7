nf_pad noise figure of a matched 3 dB pad
* ==============================================================================
* nf_pad.sp   known-answer noise figure of a resistive pad
* ==============================================================================

* ------------------------------------------------------------------------------
* Pad values
* ------------------------------------------------------------------------------

.param loss_db = 3
.param ratio   = {sqrt(10**(loss_db/10))}
.param rseries = {50*(ratio-1)/(ratio+1)}
.param rshunt  = {100*ratio/(ratio*ratio-1)}
.csparam loss  = {10**(loss_db/10)}

.subckt nf_pad_tee in out
rin   in   mid  {rseries}
rmid  mid  0    {rshunt}
rout  mid  out  {rseries}
.ends

.subckt nf_pad_dut in out
xpad  in   out  nf_pad_tee
.ends

* ------------------------------------------------------------------------------
* Testbench
* ------------------------------------------------------------------------------

vs    src  0    dc 0 ac 1
rs    src  in   50
xdut  in   out  nf_pad_dut

* The load is noiseless because its noise belongs to the next stage, not to the pad.
rl    out  0    50 noisy=0

* Circuit temperature as a node voltage in Celsius
btemp temp_c 0  v=temper

.control
set num_threads=1

* Source at 290 K and expected noise figure
* ngspice 45 adds tnom to a resistor's instance temp in its noise (temp=16.85 gives 317 K),
* so the source is brought to 16.85 C by dtemp from the circuit temperature instead.
op
let offset   = 16.85 - v(temp_c)
alter rs dtemp = $&offset
let temp_k   = v(temp_c) + 273.15
let expected = 10*log10(1 + (loss - 1)*temp_k/290)
echo "nf_expected_db = $&expected" > noise.par
echo "nf_pad_expected_db = $&expected"

* Gain from the EMF
ac lin 1 403.5e6 403.5e6
let gain = db(v(out))
echo "rs_ohm = 50" >> noise.par
echo "t_source_k = 290" >> noise.par
echo "freq_hz = 403.5e6" >> noise.par
echo "gain_db = $&gain" >> noise.par
echo "source = rs" >> noise.par

* Noise by device
noise v(out) vs lin 1 403.5e6 403.5e6 1
print all > noise.dat
.endc

.end
