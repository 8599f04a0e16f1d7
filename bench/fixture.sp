* ==============================================================================
* fixture.sp   source, coil, pad, front end and samplers
* ==============================================================================
* Spliced into each deck at top level. The deck drives emf, code0, code1 and vdd.

rs    emf   rfx   50                                                    $ held at 290 K by the noise bench
lcoil rfx   rl    100n
rcoil rl    rfin  8.45                                                  $ coil Q 30 at 403.5 MHz
cpad  rfin  0     0.15p

rc0   code0 c0pin 100
rc1   code1 c1pin 100
vlna  vddlna vdd  dc 0 ac 0
xdut  rfin  c0pin c1pin outp outn vddlna 0 krabalunfront

.include samplers.sp
