* ==============================================================================
* fixture.sp   source, coil, pad, front end and samplers
* ==============================================================================
* Spliced into each deck at top level. The deck drives emf, code0, code1 and vdd.
* c_board is board and ESD capacitance beyond the pad, and trim the level of the
* TRIM pin (1 for no board), both changed by alterparam.

.param c_board=0 trim=1

rs    emf   rfx   50                                                    $ held at 290 K by the noise bench
lcoil rfx   rl    100n
rcoil rl    rfin  8.45                                                  $ coil Q 30 at 403.5 MHz
cpad  rfin  0     0.15p
cbrd  rfin  0     {max(c_board, 1e-18)}                                 $ a zero capacitor is refused

rc0   code0 c0pin 100
rc1   code1 c1pin 100
etr   trim  0     vdd 0 {trim}                                          $ follows a ramped supply
rtr   trim  tpin  100
vlna  vddlna vdd  dc 0 ac 0                                           $ supply ripple, ac set by alter
xdut  rfin  c0pin c1pin tpin outp outn vddlna 0 krabalunfront

.include samplers.sp
