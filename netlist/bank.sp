* ==============================================================================
* bank.sp   2-bit binary MIM bank with lvt switches and TRIM
* ==============================================================================
* Limits: at least 2.5 pF at 320 MHz and at most 1.1 pF at 480 MHz at RFIN
* with the pad, at every corner, 0.2 pF of room for a board, and the gain at
* 403.5 MHz at ss_hot. The MIM corners move a unit by about 12% either way,
* so the range at tt runs from about 1.02 to 2.85 pF. Equal units of 0.63 pF
* (17.8 um) give the span with no fixed trim. Code 1 is the code for
* 403.5 MHz at every corner. sw0 is 4.5 times the unit's share of width: its
* low resistance sets the bank's noise at code 1, and its off capacitance
* raises codes 0 and 2 alone, which narrows the widest step (code 0 to 1).
* The trim unit is cut to 12.4 um and the units raised to match, which takes
* code 1 up to keep the gain at 403.5 MHz. The pull-ups' loss at RFIN is
* R ((Cu + Cs) / Cu)^2 and their time constant R (Cu + Cs), so at a given
* settling time larger units load the tank more. Open switch nodes therefore
* sit at VDD/6, not VDD: the off switches stay out of drain-induced leakage
* at hot corners and a code step settles in ln 17 time constants in place of
* ln 100. Each off switch's gate is held by a wide pull-down, because the
* driver's resistance in series with the switch's Cgd is a loss at RFIN.
* BAND high (high band) forces code 3, the resonance farthest from the high
* band, because one antenna may feed both coils.

.subckt bank RFIN CODE0 CODE1 TRIM BAND VDD VSS

* trim unit, out with TRIM low for board capacitance
xcut  ST   RFIN sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4              $ 0.31 pF, 0.18 pF out at tt with the off switch
xswt  ST GT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=384 l=0.15 nf=32
+ ad={0.145*384*33/32} as={0.145*384*33/32} pd={33*12.29} ps={33*12.29}  $ 1.9 Ohm, about 0.7 MOhm of shunt at 403.5 MHz
xput  PB   ST VSS sky130_fd_pr__res_high_po w=0.35 l=142.3            $ 139 kOhm, 50 ns with the unit

* branch 0, one unit
xcu0  S0   RFIN sky130_fd_pr__cap_mim_m3_1 w=17.8 l=17.8              $ unit 0.63 pF, bottom plate on RFIN
xsw0  S0 G0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=18
+ ad={0.145*180*19/18} as={0.145*180*19/18} pd={19*10.29} ps={19*10.29}  $ 4.0 Ohm on, about 0.085 pF off
xpu0  PB   S0 VSS sky130_fd_pr__res_high_po w=0.35 l=285.7            $ 279 kOhm, 200 ns with the unit and sw0

* branch 1, two units
xcu1a S1   RFIN sky130_fd_pr__cap_mim_m3_1 w=17.8 l=17.8
xcu1b S1   RFIN sky130_fd_pr__cap_mim_m3_1 w=17.8 l=17.8
xsw1  S1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad={0.145*80*9/8} as={0.145*80*9/8} pd={9*10.29} ps={9*10.29}       $ 9 Ohm on, branch Q near 45 at 320 MHz
xpu1  PB   S1 VSS sky130_fd_pr__res_high_po w=0.35 l=142.3            $ 139 kOhm, 182 ns with the units

* open-node bias
xda   VDD  PB VSS sky130_fd_pr__res_high_po w=0.35 l=67.2             $ 63 kOhm, PB at VDD/6, 24 uA
xdb   PB  VSS VSS sky130_fd_pr__res_high_po w=0.35 l=12.8             $ 12.5 kOhm

* gate drivers, NOR with BAND and an inverter per bit
* The last inverter is wide so that the off switch's Cgd sees a low source
* impedance, which keeps the gate from adding loss at RFIN.
xn0a  B0 CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0c  B0 BAND  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ NOR with BAND
xp0a  B0 CODE0 P0  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ series pair, twice
xp0c  P0 BAND  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn0b  G0 B0    VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61  $ 31 Ohm, sw0's Cgd
xp0b  G0 B0    VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xn1a  B1 CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1c  B1 BAND  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ NOR with BAND
xp1a  B1 CODE1 P1  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ series pair, twice
xp1c  P1 BAND  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn1b  G1 B1    VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61  $ 31 Ohm, sw1's Cgd
xp1b  G1 B1    VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xnta  BT TRIM  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpta  BT TRIM  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xntb  GT BT    VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xptb  GT BT    VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87

.ends bank
