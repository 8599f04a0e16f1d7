* ==============================================================================
* fixture_dut.sp   pads, pins, front end and samplers
* ==============================================================================
* Spliced into each fixture after its antennas, which drive rfin, rfin_hb and
* band. c_board is board and ESD capacitance beyond each pad, and trim the
* level of the TRIM pin (1 for no board), both changed by alterparam.

.param c_board=0 trim=1

cpad  rfin    0   0.15p
cbrd  rfin    0   {max(c_board, 1e-18)}                                 $ a zero capacitor is refused
cpadh rfin_hb 0   0.15p
cbrdh rfin_hb 0   {max(c_board, 1e-18)}

rc0   code0 c0pin 100
rc1   code1 c1pin 100
etr   trim  0     vdd 0 {trim}                                          $ follows a ramped supply
rtr   trim  tpin  100
rbd   band  bpin  100
vlna  vddlna vdd  dc 0 ac 0                                           $ supply ripple, ac set by alter
xdut  rfin rfin_hb c0pin c1pin tpin bpin outp outn vddlna 0 krabalunfront

.include samplers.sp
