* ==============================================================================
* lna_out.sp   pseudo-differential output stage, gain -2
* ==============================================================================

.subckt lna_out XP XN OUTP OUTN VDD VSS gr=1

* R_f is one res_high_po segment of rf_sheet * (l + rf_dl) / rf_width + rf_head,
* rf_head being the kit's end resistance at this width, and its body stays at
* rf_body_min or more in the g*R sweep. layout/core.tcl draws it with the same
* values.
.param rf_sheet=325 rf_head=59 rf_width=5.73 rf_dl=0.247 rf_body_min=20

* P half, 2g3 into g3
xmn1p OUTP XP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=10
+ ad={0.145*20*11/10} as={0.145*20*11/10} pd={11*2.29} ps={11*2.29}   $ 2g3, 8.6 mS
xmp1p OUTP XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=10
+ ad={0.145*40*11/10} as={0.145*40*11/10} pd={11*4.29} ps={11*4.29}
xmn2p O3P OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=4
+ ad={0.145*10*5/4} as={0.145*10*5/4} pd={5*2.79} ps={5*2.79}        $ g3, 4.3 mS, sets output pole
xmp2p O3P OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4
+ ad={0.145*20*5/4} as={0.145*20*5/4} pd={5*5.29} ps={5*5.29}        $ 4 fingers, split 2 and 2 in the layout
xrfp  O3P OUTP VSS sky130_fd_pr__res_high_po w={rf_width} l={max(gr*497-rf_head, rf_body_min)*rf_width/rf_sheet-rf_dl}  $ R_f = gr*2/(g3 - gds3)

* N half, matched to P
xmn1n OUTN XN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=10
+ ad={0.145*20*11/10} as={0.145*20*11/10} pd={11*2.29} ps={11*2.29}
xmp1n OUTN XN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=10
+ ad={0.145*40*11/10} as={0.145*40*11/10} pd={11*4.29} ps={11*4.29}
xmn2n O3N OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=4
+ ad={0.145*10*5/4} as={0.145*10*5/4} pd={5*2.79} ps={5*2.79}
xmp2n O3N OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4
+ ad={0.145*20*5/4} as={0.145*20*5/4} pd={5*5.29} ps={5*5.29}
xrfn  O3N OUTN VSS sky130_fd_pr__res_high_po w={rf_width} l={max(gr*497-rf_head, rf_body_min)*rf_width/rf_sheet-rf_dl}

.ends lna_out
