* ==============================================================================
* fixture.sp   first-band source and coil, high band terminated
* ==============================================================================
* Spliced into each deck at top level. The deck drives emf, code0, code1 and
* vdd. The high-band coil has an antenna of its own, a 50 Ohm termination.

rs    emf    rfx    50                                                  $ held at 290 K by the noise bench
lcoil rfx    rl     100n
rcoil rl     rfin   8.45                                                $ coil Q 30 at 403.5 MHz

rth   0      rfxh   50
lcoih rfxh   rlh    36n
rcoih rlh    rfin_hb 4.9                                               $ coil Q 30 at 650 MHz

vband band   0      0

.include fixture_dut.sp
