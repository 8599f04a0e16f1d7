* ==============================================================================
* sampler.sp   downconverter input, NMOS track switch and hold cap
* ==============================================================================
* Limits, from the clocked bench on the extracted core: CK high for 155 of
* 620 ps (4 x 403.5 MHz, 25% duty); the front end's output resistance is
* 232 Ohm at tt and 335 Ohm at ss_hot, 168 ps into 0.5 pF alone. OUT sits
* near VDD/2, so the switch's on resistance is set at VGS = VDD/2, where 60 um
* gives about 50 Ohm at tt. A transmission gate gained no clocked gain over it
* with the same clock driver and rotated the front end's IM3 (Design failures,
* section 25). layout/sampler.tcl reads w, l and nf here.

.subckt sampler OUT CK VSS
xsn  OUT CK  H VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6
+ ad={0.145*60*7/6} as={0.145*60*7/6} pd={7*10.29} ps={7*10.29}     $ 50 Ohm at VGS 0.9 V, pole 6 GHz
xch  H   VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7                $ 0.5 pF hold
.ends sampler
