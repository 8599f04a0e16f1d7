krabalunfront blocker bench
* ==============================================================================
* blocker.sp   tone gain and bank stress under a 433 MHz blocker
* ==============================================================================

.param code0=0 code1=0 ablock=0
.param ftone=403.5e6 atone=632.5e-6 fblock=433e6
.param lead=100e-9 window=200e-9
.csparam ftone={ftone}
.csparam atone={atone}
.csparam fblock={fblock}
.csparam lead={lead}
.csparam window={window}
.csparam tstop={lead+window}
.include ../netlist/krabalunfront.sp
.include fixture.sp

vdd   vdd   0     {vdd}

* tone of -60 dBm available (632.5 uV peak EMF) and blocker, both in series
* with the 50 Ohm source
vtone  emf   mid   dc 0 ac 1 sin(0 {atone} {ftone})
vblock mid   0     dc 0 sin(0 {ablock} {fblock})
vc0    code0 0     {code0*vdd}
vc1    code1 0     {code1*vdd}

.control
set num_threads=1

* code selection, highest .ac gain at 403.5 MHz
.include select_code.sp

* probed bank nets
* Every net of a bank device must be listed, ground aside. Only nets labelled
* in the top cell exist on the extracted core.
set probes = ( v(rfin) v(c0pin) v(c1pin) v(vddlna) v(xdut.xbank.s0) v(xdut.xbank.s1) v(xdut.xbank.g0) v(xdut.xbank.g1) v(xdut.xbank.b0) v(xdut.xbank.b1) v(tpin) v(xdut.xbank.st) v(xdut.xbank.gt) v(xdut.xbank.bt) v(xdut.xbank.pb) v(bpin) v(xdut.xbank.p0) v(xdut.xbank.p1) )

echo "f_tone_hz = $&ftone" > blocker.par
echo "f_block_hz = $&fblock" >> blocker.par
echo "tone_emf_v = $&atone" >> blocker.par
echo "rs_ohm = 50" >> blocker.par
let lead_ns = lead*1e9
let window_ns = window*1e9
echo "lead_ns = $&lead_ns" >> blocker.par
echo "window_ns = $&window_ns" >> blocker.par

* blocker levels, available power
save v(outp) v(outn) $probes
set index = 0
foreach level -40 -38 -36 -34 -32 -30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10
  let amplitude = sqrt(8*50*1e-3*10^($level/10))
  alterparam ablock = $&amplitude
  reset

  * only the window is kept
  tran 10p $&tstop $&lead 10p
  echo "level_dbm_$index = $level" >> blocker.par

  * largest difference of every ordered pair of nets, ground included
  set spreads = blocker_spread_$index
  echo "level $level" > $spreads
  foreach one $probes
    let above = vecmax($one)
    let below = -vecmin($one)
    echo "$one 0 $&above" >> $spreads
    echo "0 $one $&below" >> $spreads
    foreach two $probes
      let spread = vecmax($one - $two)
      echo "$one $two $&spread" >> $spreads
    end
  end

  linearize v(outp) v(outn)
  let vd = v(outp) - v(outn)
  wrdata blocker_wave_$index vd
  let next = $index + 1
  set index = "$&next"
  set top = $level
end
echo "levels = $index" >> blocker.par

* blocker alone at the top level, which the tone's fit must reject
let amplitude = sqrt(8*50*1e-3*10^($top/10))
echo "alone_emf_v = $&amplitude" >> blocker.par
alterparam atone = 0
alterparam ablock = $&amplitude
reset
save v(outp) v(outn)
tran 10p $&tstop $&lead 10p
linearize v(outp) v(outn)
let vd = v(outp) - v(outn)
wrdata blocker_wave_alone vd
.endc
.end
