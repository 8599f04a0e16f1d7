* ==============================================================================
* sampler.sp   downconverter input, track switch and hold cap
* ==============================================================================
* Bench load only, never drawn.

.subckt sampler OUT CK VSS
xsw  OUT CK H VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6
+ ad={0.145*60*7/6} as={0.145*60*7/6} pd={7*10.29} ps={7*10.29}     $ 50 Ohm at VGS 0.9 V, pole 6 GHz
xch  H   VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7                $ 0.5 pF hold
.ends sampler
