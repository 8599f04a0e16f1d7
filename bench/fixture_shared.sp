* ==============================================================================
* fixture_shared.sp   one antenna feeding both coils
* ==============================================================================
* Spliced into a deck that sets .param band, 0 for the first band.

rs    emf    ant    50
lcoil ant    rl     100n
rcoil rl     rfin   8.45
lcoih ant    rlh    36n
rcoih rlh    rfin_hb 4.9

eband band   0      vdd 0 {band}

.include fixture_dut.sp
