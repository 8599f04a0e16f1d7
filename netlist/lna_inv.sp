* ==============================================================================
* lna_inv.sp   unit inverting stage with phase balance
* ==============================================================================

.subckt lna_inv X1 XP XN BAND VDD VSS gr=1

* R_f is one res_high_po segment of rf_sheet * (l + rf_dl) / rf_width + rf_head,
* rf_head being the kit's end resistance at this width, and its body stays at
* rf_body_min or more in the g*R sweep. layout/core.tcl draws it with the same
* values.
.param rf_sheet=325 rf_head=59 rf_width=5.73 rf_dl=0.247 rf_body_min=20

* transconductor g2, 6 mS
xmn1 XN X1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=7
+ ad={0.145*14*8/7} as={0.145*14*8/7} pd={8*2.29} ps={8*2.29}
xmp1 XN X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=7
+ ad={0.145*28*8/7} as={0.145*28*8/7} pd={8*4.29} ps={8*4.29}

* load g2, same inverter, so O2 mirrors XN exactly
xmn2 O2 XN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=7
+ ad={0.145*14*8/7} as={0.145*14*8/7} pd={8*2.29} ps={8*2.29}
xmp2 O2 XN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=7
+ ad={0.145*28*8/7} as={0.145*28*8/7} pd={8*4.29} ps={8*4.29}
xrf  O2 XN VSS sky130_fd_pr__res_high_po w={rf_width} l={max(gr*355-rf_head, rf_body_min)*rf_width/rf_sheet-rf_dl}  $ R_f = gr*2/(g2 - gds2)

* phase balance, R_d and C_bal match the XN pole
xrd  X1 XP VSS sky130_fd_pr__res_high_po w=5.73 l=3.55               $ 274 Ohm, resistive share of R_d
* The gate carries 3.7 of the 7.4 mS between X1 and XP at tt, so that XP's pole
* follows g2 over process, supply and temperature, not the resistor corner.
xtn  X1 VDD XP VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=6
+ ad={0.145*12*7/6} as={0.145*12*7/6} pd={7*2.29} ps={7*2.29}        $ inverter fingers and L, to track g2
xtp  X1 VSS XP VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=6
+ ad={0.145*24*7/6} as={0.145*24*7/6} pd={7*4.29} ps={7*4.29}        $ P/N 2, as in the inverters
* A sixth more gate is on with BAND high. It quickens XP by about a twentieth
* and centres the balance at 800 MHz, where the spread over corners is wider.
xtns X1 BD  XP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                    $ high-band share
xtps X1 BB  XP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* C_bal as the gate capacitance of an lvt pair, like the lna_out inputs that
* load XN, so that it follows their oxide and not the MIM corner
xcn  VSS XP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4
+ ad={0.145*16*5/4} as={0.145*16*5/4} pd={5*4.29} ps={5*4.29}        $ 0.12 pF with the P half at tt
xcp  VDD XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4
+ ad={0.145*16*5/4} as={0.145*16*5/4} pd={5*4.29} ps={5*4.29}


* band select of the gate share
xbbn BB   BAND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbbp BB   BAND VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbdn BD   BB   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdp BD   BB   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lna_inv
