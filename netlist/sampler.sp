* ==============================================================================
* sampler.sp   downconverter input, transmission gate and hold cap
* ==============================================================================
* Limits, at ss_hot unless marked, from the clocked bench on the extracted core:
*   window    CK high for 155 of 620 ps (4 x 403.5 MHz, 25% duty)
*   source    232 Ohm at tt and 335 Ohm at ss_hot, 168 ps into 0.5 pF alone
*   drive     OUT near 0.84 V leaves N 0.12 V over threshold and P 0.34 V
*   budget    at most 0.5 dB of the 23.7 dB track gain at 403.5 MHz
* Both devices are at their least L. N conducts only near the top of CK, so
* its clocked gain flattens past 90 um while its capacitance still costs track
* gain. P conducts through most of the CKB pulse and takes the rest of the
* budget at 24 um. layout/sampler.tcl reads w, l and nf here.

.subckt sampler OUT CK CKB VDD VSS
xsn  OUT CK  H VSS sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=18
+ ad={0.145*90*19/18} as={0.145*90*19/18} pd={19*5.29} ps={19*5.29}  $ clocked gain flat past 90 um
xsp  OUT CKB H VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=6
+ ad={0.145*24*7/6} as={0.145*24*7/6} pd={7*4.29} ps={7*4.29}        $ rest of the track budget
xch  H   VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7                $ 0.5 pF hold
.ends sampler
