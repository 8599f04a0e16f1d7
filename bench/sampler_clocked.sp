krabalunfront clocked sampler bench
* ==============================================================================
* sampler_clocked.sp   gain to the hold capacitors, tracking and clocked
* ==============================================================================

.param code0=0 code1=0 ftone=403.5e6 atone=632.5e-6 hold=0
.include ../netlist/krabalunfront.sp
.include fixture.sp

vdd   vdd   0     {vdd}

* -60 dBm available from 50 Ohm is 632.5 uV peak EMF
vemf  emf   0     dc 0 ac 1 sin(0 {atone} {ftone})
vc0   code0 0     {code0*vdd}
vc1   code1 0     {code1*vdd}

* Clock of 4 x 403.5 MHz into the samplers' drivers. The source starts low,
* which is track, so the operating point and .ac see the samplers tracking,
* and hold = 1 keeps it high (hold) for the output resistance. It is high
* for 75% of each period between 50% points, so CK is high for 25%.
.param tclock={1/(4*ftone)}
vclk  clk   0     pulse({hold*vdd} {vdd} 1n 20p 20p {0.75*tclock - 20p} {tclock})
rclk  clk   ck_in 50

* test current into OUTP, off except for the output resistance
itest 0     outp  dc 0 ac 0

.control
set num_threads=1

* code selection, highest .ac gain at 403.5 MHz
.include select_code.sp

* tracking gain to the hold capacitors
ac lin 1 403.5e6 403.5e6
let track = db(v(xsp.h) - v(xsn.h))
echo track_gain_db = $&track

* output common mode
op
let cm = (v(outp) + v(outn))/2
echo out_cm_v = $&cm

* Output resistance of the front end at OUTP, 1/Re(Y), with both samplers
* in hold. The open switches add capacitance alone, so Re(Y) is the
* front end's.
alterparam hold=1
reset
alter vemf acmag=0
alter itest acmag=1
ac lin 1 1e6 1e6
let rlow = 1/real(1/v(outp))
echo rout_ohm = $&rlow
ac lin 1 403.5e6 403.5e6
let rtone = 1/real(1/v(outp))
echo rout_403_ohm = $&rtone
alterparam hold=0
reset

* Clocked: 20 ns lead-in, then 160 samples over 40 periods of the tone. Each
* hold value is read 50 ps after CK falls through mid-supply, once the
* switches are open.
save v(ck) v(xsp.h) v(xsn.h) v(vdd)
tran 5p 121n 0 5p
let tsample = 1/(4*403.5e6)
let half = v(vdd)[0]/2
meas tran tedge when v(ck)=$&half fall=1 td=20n
let vd = v(xsp.h) - v(xsn.h)

* 403.5 MHz turns by 90 deg between samples, so the tone's cosine and
* sine at the samples are 1, 0, -1, 0 and 0, 1, 0, -1
let count = 160
let missed = 0
let ci = 0
let si = 0
let k = 0
while k < count
  let tk = tedge + k*tsample + 50e-12
  let vk = 1e30
  meas tran vk find vd at=$&tk
  if vk > 1e29
    let missed = missed + 1
  end
  let ci = ci + vk*cos(k*pi/2)
  let si = si + vk*sin(k*pi/2)
  let k = k + 1
end
if missed > 0
  echo error: $&missed of 160 hold values were not read
else
  let amp = 2/count*sqrt(ci^2 + si^2)
  let clocked = db(amp/632.5e-6)
  echo clocked_gain_db = $&clocked
end
.endc
.end
