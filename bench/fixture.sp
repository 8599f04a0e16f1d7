* ==============================================================================
* fixture.sp   source, coil, pad, front end and samplers
* ==============================================================================
* Spliced into each deck at top level. The deck drives emf, code0 and code1.

rs    emf   rfx   50                                                    $ held at 290 K by the noise bench
lcoil rfx   rl    100n
rcoil rl    rfin  8.45                                                  $ coil Q 30 at 403.5 MHz
cpad  rfin  0     0.15p

rc0   code0 c0pin 100
rc1   code1 c1pin 100
xdut  rfin  c0pin c1pin outp outn vdd 0 krabalunfront gr={gr}

* samplers in track, CK held high by a driver
xsp   outp  ck    0 sampler
xsn   outn  ck    0 sampler
xckn  ck    0     0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckp  ck    0     vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

vdd   vdd   0     {vdd}
