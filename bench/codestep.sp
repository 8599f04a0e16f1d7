krabalunfront codestep bench
* ==============================================================================
* codestep.sp   settling of a tone across bank code steps
* ==============================================================================

.param ftone=403.5e6 atone=632.5e-6
.param tdown=0.5u thold=1.5u tedge=100p
.include ../netlist/krabalunfront.sp
.include fixture.sp

vdd   vdd   0     {vdd}

* -60 dBm available from 50 Ohm is 632.5 uV peak EMF
vemf  emf   0     dc 0 sin(0 {atone} {ftone})

* code 3, down to 0 at tdown, back to 3 one hold later
vc0   code0 0     pwl(0 {vdd} {tdown} {vdd} {tdown+tedge} 0 {tdown+thold} 0 {tdown+thold+tedge} {vdd})
vc1   code1 0     pwl(0 {vdd} {tdown} {vdd} {tdown+tedge} 0 {tdown+thold} 0 {tdown+thold+tedge} {vdd})

.csparam ftone={ftone}
.csparam atone={atone}
.csparam tdown={tdown}
.csparam thold={thold}
.csparam supply={vdd}

.control
set num_threads=1
save v(outp) v(outn) v(xdut.xbank.s0) v(xdut.xbank.s1)

* uniform grid of n points a tone period
let n = 16
let dt = 1/(n*ftone)
let tup = tdown + thold
let tstop = tup + thold
tran $&dt $&tstop 0 $&dt
linearize v(outp) v(outn) v(xdut.xbank.s0) v(xdut.xbank.s1)

* envelope by quadrature demodulation over a sliding period
* The window is exactly one period of the uniform grid, so the 2f product,
* harmonics and any DC offset cancel and the envelope has no ripple.
let len = length(time)
let last = len - 1
let count = vector(len) + 1
let vd = v(outp) - v(outn)
let phase = 2*pi*ftone*time
let cumi = avg(vd*cos(phase))*count
let cumq = avg(vd*sin(phase))*count
let iwin = cumi[n, last] - cumi[0, last - n]
let qwin = cumq[n, last] - cumq[0, last - n]
let env = 2/n*sqrt(iwin^2 + qwin^2)
let tenv = time[n, last]
let s0 = v(xdut.xbank.s0)[n, last]
let s1 = v(xdut.xbank.s1)[n, last]
let index = vector(length(tenv))
let tol = 0.01*supply

* settling of each step
let settle = 0
foreach step 0 1
  if $step = 0
    let tstep = tdown
    let tend = tup
  else
    let tstep = tup
    let tend = tstop
  end
  let istep = vecmax((tenv le tstep)*index)
  let iend = vecmax((tenv le tend)*index)
  let afinal = env[iend]
  let s0final = s0[iend]
  let s1final = s1[iend]

  * A switch node that did not swing means the code never reached the bank.
  if abs(s0final - s0[istep]) < supply/8 or abs(s1final - s1[istep]) < supply/8
    echo error: bank switch nodes did not follow code step $step
    quit 1
  end
  if afinal < atone
    echo error: no gain at the end of hold $step
    quit 1
  end

  let away = (abs(s0 - s0final) gt tol) + (abs(s1 - s1final) gt tol) + (abs(db(env/afinal)) gt 0.5)
  let inside = (tenv gt tstep)*(tenv le tend)
  let tlast = vecmax(inside*(away gt 0)*tenv)
  let time_us = (tlast - tstep)*1e6
  let amp = afinal*1000
  if $step = 0
    echo settle_3to0_us = $&time_us
    echo amp_code0_mv = $&amp
  else
    echo settle_0to3_us = $&time_us
    echo amp_code3_mv = $&amp
  end
  if time_us > settle
    let settle = time_us
  end
end
echo settle_us = $&settle
.endc
.end
