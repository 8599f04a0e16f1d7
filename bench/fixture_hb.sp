* ==============================================================================
* fixture_hb.sp   high-band source and coil, first band terminated
* ==============================================================================
* Spliced into each high-band deck at top level, as fixture.sp is. BAND
* follows the supply, high.

rs    emf    rfxh   50                                                  $ held at 290 K by the noise bench
lcoih rfxh   rlh    36n
rcoih rlh    rfin_hb 4.9                                               $ coil Q 30 at 650 MHz

rtl   0      rfx    50
lcoil rfx    rl     100n
rcoil rl     rfin   8.45

eband band   0      vdd 0 1

.include fixture_dut.sp
