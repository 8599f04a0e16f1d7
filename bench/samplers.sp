* ==============================================================================
* samplers.sp   sampler loads on OUTP and OUTN, clock held high
* ==============================================================================

xsp   outp  ck    0 sampler
xsn   outn  ck    0 sampler
xckn  ck    0     0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckp  ck    0     vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
