krabalunfront cap bench
* ==============================================================================
* cap.sp   tank capacitance at RFIN and shunt resistances
* ==============================================================================

.param code0=0 code1=0 trim=1
.include ../netlist/krabalunfront.sp

vdd   vdd   0     {vdd}
vc0   code0 0     {code0*vdd}
vc1   code1 0     {code1*vdd}
vtr   trim  0     {trim*vdd}

* whole front end with pad, driven at RFIN
vrf   rfin  0     dc 0 ac 1
cpad  rfin  0     0.15p
xdut  rfin  rfin_hb code0 code1 trim 0 outp outn vdd 0 krabalunfront

* high-band pin on its coil and a terminated antenna
cpadh rfin_hb 0   0.15p
rcoih rfin_hb rlh 4.9
lcoih rlh   rfxh  36n
rth   rfxh  0     50
.include samplers.sp

* lna_in alone with its real load chain
vin   ain   0     dc 0 ac 1
xain  ain   ax1 0 vdd 0         lna_in
xainv ax1 axp axn 0 vdd 0       lna_inv
xaout axp axn aoutp aoutn vdd 0 lna_out
xasp  aoutp ck 0 sampler
xasn  aoutn ck 0 sampler

* bank alone
vbk   bin   0     dc 0 ac 1
xbk   bin   code0 code1 trim 0 vdd 0 bank

.control
set num_threads=1
foreach k 0 1 2 3
  let b0 = $k % 2
  let b1 = floor($k / 2)
  alterparam code0 = $&b0
  alterparam code1 = $&b1
  reset
  ac lin 3 320e6 480e6
  let w = 2*pi*frequency
  let crf = imag(-i(vrf))/w*1e12
  if $k = 0
    let c0 = crf[2]
    set c0_pf = "$&c0"
    echo c_code0_pf = $&c0
  end
  if $k = 3
    let c3 = crf[0]
    set c3_pf = "$&c3"
    echo c_code3_pf = $&c3
  end
  ac lin 1 403.5e6 403.5e6
  let rbank = 1/real(-i(vbk))/1000
  echo code = $k
  echo rbank_kohm = $&rbank
  if $k = 0
    let rin = 1/real(-i(vin))/1000
    echo rin_kohm = $&rin
    echo rbank_open_kohm = $&rbank
  end
end

* tuning span between the band edges, carried as variables across plots
let span = $c3_pf - $c0_pf
echo span_pf = $&span

* capacitance that TRIM low removes, code 0 at 480 MHz
alterparam code0 = 0
alterparam code1 = 0
alterparam trim = 0
reset
ac lin 1 480e6 480e6
let ctrim = $c0_pf - imag(-i(vrf))/(2*pi*480e6)*1e12
echo c_trim_pf = $&ctrim
ac lin 1 403.5e6 403.5e6
let rbank = 1/real(-i(vbk))/1000
echo rbank_board_kohm = $&rbank
.endc
.end
