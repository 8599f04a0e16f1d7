* ==============================================================================
* bank.sp   2-bit binary MIM bank with lvt switches and TRIM
* ==============================================================================
* Limits: 2.5 pF at 320 MHz and at most 1.1 pF at 480 MHz at RFIN with the pad,
* and 0.2 pF of room for a board at the same peaks. Equal units of 0.5 pF
* (15.6 um) give three steps; the fixed trim centres the ends on the extracted
* core. The trim unit's switch is sized on the bank's own shunt at code 0
* (at least 80 kOhm at 403.5 MHz): its loss is R C^2 w^2, so it is wide.
* Open switch nodes sit at VDD/4, not VDD, which keeps the off switches out
* of drain-induced leakage at hot corners and settles a code step in ln 25
* time constants in place of ln 100. BAND high (high band) forces code 3, the
* resonance farthest from the high band, because one antenna may feed both coils.

.subckt bank RFIN CODE0 CODE1 TRIM BAND VDD VSS

* fixed trim
xct   RFIN VSS  sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9                $ 0.10 pF, centred with the trim unit in

* trim unit, out with TRIM low for board capacitance
xcut  ST   RFIN sky130_fd_pr__cap_mim_m3_1 w=13.0 l=13.0              $ 0.34 pF, 0.20 pF out at tt with the off switch
xswt  ST GT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=384 l=0.15 nf=32
+ ad={0.145*384*33/32} as={0.145*384*33/32} pd={33*12.29} ps={33*12.29}  $ 1.9 Ohm, about 0.7 MOhm of shunt at 403.5 MHz
xput  PB   ST VSS sky130_fd_pr__res_high_po w=0.35 l=142.3            $ 139 kOhm, 50 ns with the unit

* branch 0, one unit
xcu0  S0   RFIN sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6              $ unit 0.50 pF, bottom plate on RFIN
xsw0  S0 G0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4
+ ad={0.145*40*5/4} as={0.145*40*5/4} pd={5*10.29} ps={5*10.29}       $ 18 Ohm on, branch Q near 40
xpu0  PB   S0 VSS sky130_fd_pr__res_high_po w=0.35 l=285.7            $ 279 kOhm, with xpu1 93 kOhm on RFIN

* branch 1, two units
xcu1a S1   RFIN sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcu1b S1   RFIN sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xsw1  S1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad={0.145*80*9/8} as={0.145*80*9/8} pd={9*10.29} ps={9*10.29}       $ 9 Ohm on, same Q as branch 0
xpu1  PB   S1 VSS sky130_fd_pr__res_high_po w=0.35 l=142.3            $ 139 kOhm, same time constant as xpu0

* open-node bias
xda   VDD  PB VSS sky130_fd_pr__res_high_po w=0.35 l=60.0             $ 56 kOhm, PB at VDD/4, 24 uA
xdb   PB  VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20.0             $ 19 kOhm

* gate drivers, NOR with BAND and an inverter per bit
* The last inverter is wide so that the off switch's Cgd sees a low source
* impedance, which keeps the gate from adding loss at RFIN.
xn0a  B0 CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0c  B0 BAND  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ NOR with BAND
xp0a  B0 CODE0 P0  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ series pair, twice
xp0c  P0 BAND  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn0b  G0 B0    VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87  $ 250 Ohm
xp0b  G0 B0    VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xn1a  B1 CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1c  B1 BAND  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ NOR with BAND
xp1a  B1 CODE1 P1  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ series pair, twice
xp1c  P1 BAND  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn1b  G1 B1    VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xp1b  G1 B1    VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xnta  BT TRIM  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpta  BT TRIM  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xntb  GT BT    VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xptb  GT BT    VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87

.ends bank
