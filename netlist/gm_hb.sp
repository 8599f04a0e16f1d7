* ==============================================================================
* gm_hb.sp   high-band coupling, self-bias and transconductor
* ==============================================================================
* On with BAND high, into the load inverter at X1 that lna_in holds. Off, its
* gate is pulled to VDD through Rb, so that Cc floats, and its N source opens,
* so that it draws no current and leaves X1 with its drains alone.

.subckt gm_hb RFIN_HB X1 BAND VDD VSS

* band select, ON high with BAND high
xnba BOFF BAND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpba BOFF BAND VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbb ON   BOFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbb ON   BOFF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* coupling and self-bias
xcc  RFIN_HB G sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=6           $ 6.0 pF, 0.5 dB against the gate, not 0.7
xrb  RT   G   VSS sky130_fd_pr__res_high_po w=0.35 l=47.9             $ 48 kOhm
* The bias switch sits near mid-rail, where an N switch alone is too weak at
* ss_hot and doubled the start-up time.
xsbn RT   ON   X1  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                    $ bias on, N half
xsbp RT   BOFF X1  VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                                    $ P half
xsbf RT   ON   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                                    $ off, G high through Rb

* transconductor near 2.5 g1
xmn1 X1 G NS  VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=0.35 nf=22
+ ad={0.145*44*23/22} as={0.145*44*23/22} pd={23*2.29} ps={23*2.29}  $ first band's fingers, 22 of them
xmp1 X1 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=88 l=0.35 nf=22
+ ad={0.145*88*23/22} as={0.145*88*23/22} pd={23*4.29} ps={23*4.29}

* N footer, off with the path
* The switch sits in the N source, where it sees the whole supply as overdrive.
* A switch between the drains and X1 sits at mid-rail with about 0.1 V of
* overdrive at ss_hot. The off gate is held high, so that the on device of
* the off path is the N one, whose floating source carries the footer's small
* drain; a P header would hang three times the junction on X1.
xftr NS ON VSS VSS sky130_fd_pr__nfet_01v8 w=384 l=0.15 nf=48
+ ad={0.145*384*49/48} as={0.145*384*49/48} pd={49*8.29} ps={49*8.29}  $ 3 Ohm, 8 um fingers

.ends gm_hb
