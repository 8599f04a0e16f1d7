* ==============================================================================
* lna_in.sp   first-band input stage, 2g inverter into g
* ==============================================================================
* gr scales R_f against g*R = 1 for the sweep bench. The transconductor is on
* with BAND low. Off, its gate is pulled to VDD through Rb, so that Cc floats,
* and its N source opens, so that it draws no current and leaves X1 with its
* drains alone. The load inverter and R_f at X1 serve both bands.

.subckt lna_in RFIN X1 BAND VDD VSS gr=1

* R_f is one res_high_po segment of rf_sheet * (l + rf_dl) / rf_width + rf_head,
* rf_head being the kit's end resistance at this width, and its body stays at
* rf_body_min or more in the g*R sweep. layout/core.tcl draws it with the same
* values.
.param rf_sheet=325 rf_head=59 rf_width=5.73 rf_dl=0.247 rf_body_min=20

* band select, ON high with BAND low
xnba ON   BAND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpba ON   BAND VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* coupling and self-bias
xcc  RFIN G   sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=4            $ 4.0 pF, units under the 30 um limit
xrb  RT   G   VSS sky130_fd_pr__res_high_po w=0.35 l=47.9             $ 48 kOhm, Miller 17 kOhm at G
* The bias switch sits near mid-rail, where an N switch alone is too weak at
* ss_hot and doubled the start-up time.
xsbn RT   ON   X1  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                    $ bias on, N half
xsbp RT   BAND X1  VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                                    $ P half
xsbf RT   ON   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                                    $ off, G high through Rb

* transconductor 2g1, 15.4 mS
xmn1 X1 G NS  VSS sky130_fd_pr__nfet_01v8_lvt w=36 l=0.35 nf=18
+ ad={0.145*36*19/18} as={0.145*36*19/18} pd={19*2.29} ps={19*2.29}  $ lvt, L for gm*ro near 17
xmp1 X1 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 nf=18
+ ad={0.145*72*19/18} as={0.145*72*19/18} pd={19*4.29} ps={19*4.29}  $ P/N 2 puts trip near VDD/2

* N footer, off with the path
* The switch sits in the N source, where it sees the whole supply as overdrive.
* A switch between the drains and X1 sits at mid-rail with about 0.1 V of
* overdrive at ss_hot. The off gate is held high, so that the on device of
* the off path is the N one, whose floating source carries the footer's small
* drain; a P header would hang three times the junction on X1.
xftr NS ON VSS VSS sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=24
+ ad={0.145*192*25/24} as={0.145*192*25/24} pd={25*8.29} ps={25*8.29}  $ 5 Ohm, 8 um fingers

* load g1, 7.7 mS, O1 mirrors X1
xmn2 O1 X1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=0.35 nf=9
+ ad={0.145*18*10/9} as={0.145*18*10/9} pd={10*2.29} ps={10*2.29}    $ g1 set by NF at ss_hot
xmp2 O1 X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=9
+ ad={0.145*36*10/9} as={0.145*36*10/9} pd={10*4.29} ps={10*4.29}
xrf  O1 X1 VSS sky130_fd_pr__res_high_po w={rf_width} l={max(gr*277-rf_head, rf_body_min)*rf_width/rf_sheet-rf_dl}  $ R_f = gr*2/(g1 - gds1)

.ends lna_in
