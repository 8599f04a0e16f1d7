* ==============================================================================
* bank_hb.sp   high-band 2-bit MIM bank with lvt switches and TRIM
* ==============================================================================
* Limits: with 36 nH the peaks must cover 500 to 800 MHz with and without
* 0.2 pF of board, and the LNA's roll-off pulls each peak below its LC
* resonance, so the units are sized on simulated peaks of the extracted core.
* There is no fixed trim, because the pad, gm_hb's input through Cc, the off
* branches and the trim unit already set code 0 near 750 MHz at tt, and its
* broad peak carries 800 MHz. Small units lift code 3 to about 505 MHz, where
* the tank's gain at tt is lowest. The open switch nodes sit at VDD/4. BAND
* low (first band) forces code 0, the resonance farthest from the first band.

.subckt bank_hb RFIN_HB CODE0 CODE1 TRIM BAND VDD VSS

* trim unit, out with TRIM low for board capacitance
xcut  ST   RFIN_HB sky130_fd_pr__cap_mim_m3_1 w=13.0 l=13.0           $ 0.34 pF, as the first band's
xswt  ST GT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=384 l=0.15 nf=32
+ ad={0.145*384*33/32} as={0.145*384*33/32} pd={33*12.29} ps={33*12.29}  $ 1.9 Ohm
xput  PB   ST VSS sky130_fd_pr__res_high_po w=0.35 l=142.3            $ 139 kOhm

* branch 0, one unit
xcu0  S0   RFIN_HB sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5           $ unit 0.44 pF, bottom plate on RFIN_HB
xsw0  S0 G0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad={0.145*80*9/8} as={0.145*80*9/8} pd={9*10.29} ps={9*10.29}       $ 9 Ohm on, branch Q near 60 at 650 MHz
xpu0  PB   S0 VSS sky130_fd_pr__res_high_po w=0.35 l=237.6            $ 232 kOhm, 140 ns with the unit

* branch 1, two units
xcu1a S1   RFIN_HB sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xcu1b S1   RFIN_HB sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xsw1  S1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=16
+ ad={0.145*160*17/16} as={0.145*160*17/16} pd={17*10.29} ps={17*10.29}  $ 4.5 Ohm on, same Q as branch 0
xpu1  PB   S1 VSS sky130_fd_pr__res_high_po w=0.35 l=118.8            $ 116 kOhm, same time constant

* open-node bias
xda   VDD  PB VSS sky130_fd_pr__res_high_po w=0.35 l=60.0             $ 56 kOhm, PB at VDD/4, 24 uA
xdb   PB  VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20.0             $ 19 kOhm

* gate drivers, NAND with BAND and an inverter per bit
xn0a  B0 CODE0 N0  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, twice
xn0c  N0 BAND  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp0a  B0 CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp0c  B0 BAND  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn0b  G0 B0    VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87  $ 250 Ohm
xp0b  G0 B0    VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xn1a  B1 CODE1 N1  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1c  N1 BAND  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1a  B1 CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1c  B1 BAND  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1b  G1 B1    VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xp1b  G1 B1    VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xnta  BT TRIM  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpta  BT TRIM  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xntb  GT BT    VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xptb  GT BT    VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87

.ends bank_hb
