# Design failures

Each failure met while designing krabalunfront is listed with its cause and fix. All runs named here are on the schematic.

## 1 Standard-Vt inverters collapse at ss_cold

One self-biased unit inverter was simulated at each corner before sizing (single .op runs, input tied to output through 1 GOhm). The results are listed below, with total N plus P transconductance and supply current.

| devices | corner | gm (mS) | current (mA) | gm/I (mS/mA) | gm*ro |
|---|---|---|---|---|---|
| nfet_01v8 4 um, pfet_01v8 8 um, L 0.18 um | tt | 1.22 | 0.056 | 21.7 | 27 |
| same | ss_hot | 0.61 | 0.025 | 24.8 | 34 |
| same | ss_cold | 0.13 | 0.003 | 42.4 | 33 |
| same | ff_cold | 2.11 | 0.128 | 16.5 | 20 |
| nfet_01v8_lvt 4 um, pfet_01v8_lvt 8 um, L 0.35 um | tt | 1.71 | 0.213 | 8.0 | 17 |
| same | ss_hot | 1.16 | 0.119 | 9.7 | 18 |
| same | ss_cold | 1.24 | 0.085 | 14.7 | 22 |
| same | ff_cold | 2.42 | 0.366 | 6.6 | 15 |

At 1.62 V the standard-Vt trip point sits near both thresholds, so the devices run in weak inversion and gm follows the current down by a factor of 9 at ss_cold. The plan's 7 mS/mA and gm*ro of 10 assumed stronger inversion. Its estimate of gm at ss_hot, 0.6 to 0.7 of tt, holds for the lvt unit (0.68).

Fix: nfet_01v8_lvt and pfet_01v8_lvt at L = 0.35 um, which keep gm within 0.68 to 1.42 of tt. The plan named standard-Vt devices; the datasheet's port table records the change.

## 2 Tank peaks too high in the first bank

The first bank (units of 0.51 pF, trim of 0.25 pF) peaked at 606, 459, 383 and 335 MHz at tt (ac bench). The capacitance of the lna_in gate through Cc and of the off branches had been under-estimated.

Fix: trim to 0.60 pF and units to 0.50 pF. The peaks are now 478, 400, 350 and 309 MHz, with 1.08 pF at code 0 and 2.51 pF at code 3 (cap bench, tt).

## 3 Open branches load RFIN with 36 kOhm

With 80 kOhm pull-ups on each branch, the bank with both branches open measured 36 kOhm at 403.5 MHz (cap bench, tt). Two causes added up. The two pull-ups appear in parallel at RFIN, and each off switch's Cgd coupled RFIN into a gate held by a 0.42 um driver of about 2.4 kOhm, which is lossy at 403.5 MHz.

Fix: pull-ups of 297 and 148 kOhm, scaled by branch capacitance so both settle with one time constant, and a last driver inverter of 4 and 8 um (about 250 Ohm). The open bank now reads 89 kOhm at ff_cold and 101 kOhm at tt, and start-up takes 0.87 us at ss_hot.

## 4 NF margin at ss_hot

With g1 = 6 mS the NF at ss_hot was 3.38 dB against 3.5 dB, and lna_in carried half of F - 1 (noise bench).

Fix: g1 to 7.7 mS (2g1 to 15.4 mS), which costs 0.6 mA. NF at ss_hot is now 3.08 dB, and idd at tt is 7.27 mA.

## 5 Two-tone floor from the input coupling

With tones of -45 dBm and a 50 ns lead-in, the IM3 products stood only 25 to 27 dB above the floor bins, and the measurement refused the run. Starting the tones from the operating point excites the Cc and Rb high-pass (about 65 ns at tt), whose slow tail leaks into every bin of a rectangular 100 ns window.

Fix: a 150 ns lead-in before the 100 ns window.

## 6 IIP3 from the wrong order

At -35 dBm tones the IM3 products rise by about 5 dB per dB of input, so the fifth order dominates and g*R barely moved IIP3 (1.3 dB between g*R = 0.5 and 1, sweep_r at tt). The plain R_f = 2/g also left O short of mirroring X, because the load's own gds takes part of its current.

Fix: R_f = 2/(g - gds) from the measured operating point, and tones of -40 dBm. The g*R sweep now gives 5.3 dB between g*R = 0.5 and 1.

## 7 Source noise temperature in ngspice 45

The known-answer pad read low with the source written as `temp=16.85`. ngspice 45 offsets a resistor's instance temperature by tnom in its noise, so the source ran at 317 K.

Fix: the deck sets `dtemp` on the source after the operating point, from the circuit temperature read through a B source, so that the source sits at 290 K at every corner. measure/nf.py checks that the source's own noise is 4 k 290 Rs |H|^2 within 1%.

## 8 ngspice control-language traps

Plot names run on through a deck, so `setplot noise1` failed after four .ac runs, and the decks now read the current plot. `ac lin 2 400e6 410e6` gives a single point, so the two-tone deck takes 11 points and reads the ends. `$k.dat` is read as a variable named `k.dat`, so the curve files carry no extension.

## 9 Leaf devices at l = 0.15 drawn off their strips

The first wired MOS of the layout script assumed the generator's finger pitch of l + 0.29 um with a gate pad at both ends of every finger, which holds at l = 0.35. The bank's switches and drivers at l = 0.15 came out with via1 cuts beside their metal1 strips (Magic DRC, metal1 spacing) and half of their gates unconnected. At l = 0.15 the generator spaces the fingers 0.48 um apart and contacts the even gates below the diffusion and the odd ones above.

Fix: the bank's devices take the generator's own pitch and a gate bar at each end, joined beside the ring.

## 10 The bank cell read from the kit's SRAM library

`load bank` in the layout script opened a cell named bank from the kit's SRAM macros on Magic's search path, and `gds write` copied that macro into the core. The core's bank is therefore created new in memory before it is drawn.

## 11 MIM keep-out and vias over MIM contacts

Magic refused any other metal3 within 1.34 um of a MIM and any via4 over the contact field of a generated MIM. Fix: R_d's guard ring reaches VSS on metal2 past C_bal, the four Cc units' top plates are bridged on metal5 in the gap between rows, and each S1 unit gets a metal4 tab past its top edge to carry the via4.

## 12 XP shorted to XN in the first top cell

LVS of the first drawn core found 20 nets against 21 (`signoff extract`). Both outputs of lna_inv rise to lna_out's inputs by a metal4 jog in the gap between the cells, and XP's upper metal3 run lay on XN's lower one. Fix: XN, the upper net, jogs first, so the two runs never share a track. The slip was the planted layout fault until section 22.

## 13 Code 0 at 1.20 pF on the extracted core

The cap bench on the first extracted core read 1.20 pF at code 0 against 1.10 pF (tt), and 2.67 pF at code 3. RFIN gained about 0.15 pF: the units' bottom plates to the substrate (about 7 fF each, as intended), the edge capacitance that extraction adds between the plates of every kit MIM cell (about 22 fF a unit), Cc's array and the wiring. The span stayed at 1.47 pF.

Fix: the trim from 17.1 to 15.0 um square. Code 0 is now 1.058 pF and code 3 2.527 pF, extracted at tt.

## 14 Two-tone floor on the extracted core

At tt the extracted core read an IM3 product only 29.8 dB above the floor bin, and the measurement refused the run. A run with reltol of 1e-6 gave the same margin, so the floor was not numerical. The Cc and Rb start-up tail still leaked into the 100 ns window after a 150 ns lead-in.

Fix: a 200 ns lead-in. IIP3 at tt reads -6.0 dBm, extracted, with tones of -40 dBm.

## 15 Thin settling margins at ss_hot after extraction

The extracted core took 0.989 us to settle after a code step at ss_hot (codestep bench) against 1 us, and 0.931 us after power-up. Both are set by the open switch nodes rising through the pull-ups into a unit capacitor, and extraction added capacitance at S0 and S1.

Fix: both pull-ups 5% shorter (279 and 139 kOhm at tt), which moves the open bank's shunt at ff_cold from 89 to 85 kOhm against the 80 kOhm goal. Code steps now settle in 0.94 us and power-up in 0.88 us at ss_hot.

## 16 Phase residual pushed up by extraction

With the core extracted the balun's phase error reached 3.7 degrees at ss_hot over 30 seeds (2.2 degrees on the schematic). XN carries about 14 fF more wiring and device metal than XP inside lna_inv, which a single inverter cell shows as well, so the unit stage lags further. The mean signed error was +2.1 degrees at ss_hot and -0.4 degrees at ff_cold.

Fix: C_bal from 8 to 9.9 um wide (0.13 to 0.16 pF). Without mismatch the residual is now -0.55, +1.06, +0.60 and -1.09 degrees at tt, ss_hot, ss_cold and ff_cold (balun bench with `--samples 0`, extracted).

## 17 A stale GDS after a Tcl error

The planted C_bal fault was first not caught: its phase row passed at every corner. Magic exits with status 0 when its script stops on a Tcl error, and the layout script had stopped (a layout procedure named port had replaced Magic's own port command), so make kept the old GDS and the copy was simulated unpatched.

Fix: the procedure was renamed terminal, and `make gds` now removes the old GDS before Magic runs and fails when the log holds an error or no GDS was written. The fault now fails the phase row at every corner (7.7 to 12.5 degrees over 30 seeds, extracted).

## 18 The model bench refused a more linear core

Under the planted load fault the model bench stopped at ss_cold, because the IM3 product of its -45 dBm two-tone run stood only 23.7 dB above the floor bin, and signoff counted the run as giving no value rather than a failed row. A fault that lowers the gain makes the core more linear, so the fit level must leave room for that.

Fix: a3 and a5 are fitted at -40 and -35 dBm, the fit takes the larger IM3 product alone, so the smaller one may sit in the floor, and a level whose products both sit in the floor is passed over for the next of -30 and -25 dBm. Under the fault at ss_cold both products still stood less than 30 dB above the floor at -40 dBm. The two-tone bench of the iip3 row still requires both products to clear the floor. The -45 dBm point is simulated for the linearity record by `make model`.

## 19 Phase balance across crossed corners

The front end was run once at corners that cross the locked ones within the specification's ranges (the runs that became `make crossed`, extracted core). The balun's phase error without mismatch reached 4.9 degrees at ss_hot_low (ss, 1.62 V, 85 C, low R and C) and -4.6 degrees at ff_cold_high (ff, 1.98 V, -20 C, high R and C), and 30 mismatch seeds took it to 6.1 degrees at ss_hot_low and 5.9 degrees at ss_cold_low. R_d is a resistor and C_bal was a MIM, while the XN pole that they must match is C_XN/g2 and follows the transistors. At the locked corners the resistor and MIM corners run with the transistors and hid this. At ss and -20 C the supply alone moved the error by 3.9 degrees.

The attempts are listed below with the nominal phase error over the corners named, on the schematic unless marked.

| attempt | corners | result |
|---|---|---|
| transmission gate alone in place of R_d, 6 and 12 um or 10 and 20 um | the 4 locked and 13 crossed | spread of 33 and 24 degrees, because the gate's overdrive at mid-rail with body effect is small and varies more than g2 |
| R_d of 167 to 670 Ohm in parallel with a gate of 2 to 24 um, C_bal re-centred each time | the same 17 | spread down to 3.6 degrees, taken with 274 Ohm and a gate of 12 and 24 um |
| the same with C_bal a MIM of 7.8 to 9.6 um, extracted, 30 seeds | the same 17 | worst seed 3.8 degrees at 8.4 um, but -5.5 degrees at fs, 1.62 V, -20 C, high R and C on the schematic over 135 corners (Design review, DR18) |
| gate of 20 and 20 um, P/N 1 | 135 corners, both views | sf and fs pull apart, 4.0 degrees at sf, 1.62 V, -20 C, low R and C, extracted |

Fix: R_d of 274 Ohm in parallel with a transmission gate (nfet_01v8_lvt 12 um with its gate on VDD and pfet_01v8_lvt 24 um with its gate on VSS, L = 0.35 um and the inverters' finger widths), and C_bal as the gate capacitance of an lvt N and P pair (16 um each, L = 0.5 um, 0.12 pF at tt), which follows the oxide of the lna_out inputs rather than the MIM corner. Over 135 corners (every process, 1.62, 1.8 and 1.98 V, -20, 27 and 85 C, R and C nominal, high or low) the nominal error spans -1.84 to 1.80 degrees on the schematic and -1.39 to 2.72 degrees extracted, and 30 seeds at the ten corners at either end stay within -3.54 and 3.59 degrees (`make phase-grid`, doc/records/phase_grid.csv). ss_hot_low is now a corner of the front end's configuration, where the row phase_crossed holds the phase over 30 seeds (3.59 degrees, extracted).

## 20 IIP3 cancellation below its stretch goal

The gate and the gate capacitor on XP are weakly nonlinear, and IIP3 at g*R = 1 fell from -6.65 to -6.94 dBm at tt on the schematic, while the same circuit at g*R = 0.5 stayed at -11.78 dBm. The stretch row iip3_cancellation therefore reads 4.84 dB against 5 dB (it gated nothing and was 5.13 dB before).

The three attempts to recover it are listed below, each at tt on the schematic.

| attempt | iip3_cancellation | cost |
|---|---|---|
| gate of P/N 1 (20 and 20 um) | 5.02 dB | phase error spread to 4.0 degrees without mismatch at sf, 1.62 V, -20 C (section 19) |
| gate capacitor weighted to N (24 and 8 um) or to P (8 and 24 um) | 4.87 and 4.81 dB | none, and no gain |
| lna_out's R_f at 1.05 times its g*R = 1 value | 6.1 dB | the IM3 product at tt stood only 30.0 dB above the two-tone floor, so the iip3 row was refused at tt, and IIP3 fell by 0.6 dB at ff_cold while it stayed flat at the other corners |

The phase row binds and the stretch row does not, so the circuit of section 19 is kept and iip3_cancellation stays printed as missed (4.84 dB, schematic).

## 21 A CI machine without matplotlib

On a freshly installed machine the Python of CI had no matplotlib, so pytest stopped while collecting the tests of the datasheet and record writers. The earlier machine had it installed beside Python, and .ci/run had relied on that.

Fix: .ci/run installs matplotlib into its venv with pytest and numpy.

## 22 The planted layout fault stopped shorting

lna_inv grew from 16.4 to 18.4 um in height for the transmission gate of section 19, which raised its XP and XN pins. The planted fault, XN's jog in the top cell placed on XP's, then left the two metal4 jogs at different heights, so nothing shorted and LVS matched under the fault (`signoff run signoff/krabalunfront_core.toml`, faults check failed).

Fix: the planted layout fault is now XN's channel track in lna_inv set at XP's height, a line copied without its sign changed. LVS finds 20 nets in the layout against 21 in the schematic.

## 23 Misses at crossed corners, listed

`make crossed` runs every bench of the front end once at fourteen corners that cross the locked ones (doc/crossed.md). Every row held there is met except the cases below, which are listed and not mended.

At ss_cold_low (ss, 1.62 V, -20 C, low R and C) the open bank shunts RFIN with 79.9 kOhm against the project's 80 kOhm goal (cap bench, bank schematic). The two pull-ups alone set that shunt, and the low R corner makes them 14% shorter. The code-step and start-up rows bound them from the other side at the high R corner (0.97 and 0.91 us at fs_hot against 1 us), so pull-ups 1% longer would meet the goal only by taking the same from those margins. NF at ss_cold_low, the figure that the goal protects, reads 2.02 dB against 3.5 dB.

The model bench gave no value at four corners, so neither the model row nor model_gain is measured there. At fs_hot and fs_cold_lv the LNA's response from RFIN to the output falls more slowly at the top of the sweep than a second-order low pass, as a zero would make it, and the best fit stays 1.1 dB off, beyond the 1 dB that the fit allows. At fs_cold and tt_hot_lv the IM3 product of the two-tone run lies at 90 and 93 degrees to the fundamental, so the memoryless polynomial has no sign for a3. Both are limits of the model's form, the second-order LNA and the real cubic and fifth-order terms, and the model row is met at the five corners of the sign-off and at the other ten crossed corners (0.052 dB at most).

## 24 Board capacitance at RFIN, and the trim unit's loss

With 0.18 pF of board and ESD capacitance beyond the pad, coverage of 320 to 480 MHz reached 3.04 dB at ss_hot (ac bench with the pad raised to stand in for the board, schematic with 0.15 pF added for the extracted bottom plates). A board commonly adds 0.2 to 0.3 pF. Three ways to give the bank that room were tried, at the five corners of the sign-off on the schematic.

| attempt | what it gave |
|---|---|
| a wider bank, units of 16.3 um and the fixed trim cut so that code 0 is 0.90 pF with the pad | with no board, code 0 peaked at 524 MHz and the dip between codes 0 and 1 deepened; the locked coverage row read 3.04 to 3.23 dB at tt, ss_hot and ss_cold |
| a trim unit of 0.23 pF out through its own 16 um switch (45 Ohm) | the switch, on with no board, is in series with the unit, and its loss R (w C)^2 appears at RFIN at every code. The open bank's shunt fell from 96 to 39 kOhm at tt against the 80 kOhm goal; a 384 um switch still left 73 kOhm at ss_hot_low, where the goal had only 2.6% of margin before |
| an inversion-mode gate capacitor of nfet_01v8_lvt (80 um, L 0.25 um), its gate switched by the driver | 0.16 pF switched and 0.93 MOhm of its own shunt at tt, but the driver's 250 Ohm lies in series with the gate, and the open bank read 28 kOhm; AC-grounding the gate would take about 2 pF of MIM |

The open bank's shunt was the binding figure, and a part of it was not the pull-ups. At 85 C and 1.62 V the off switches, whose drains sat at VDD, conducted by drain-induced leakage. A divider now biases every open switch node at VDD/4 (PB, 24 uA), which removes that leakage and settles a code step in ln 25 time constants where VDD took ln 100. With it the trim unit's 384 um switch (1.9 Ohm) leaves 81.3 kOhm at ss_hot_low and 88.8 to 94.6 kOhm at the other corners. Raising the divider's own resistance to lengthen the pull-up path was tried too, and gave nothing, because the pull-up snakes' capacitance grounds PB at 403.5 MHz.

Fix: TRIM switches a 13 um trim unit (0.20 pF out at tt, 0.17 to 0.24 pF over the MIM corners) through the 384 um switch and its own driver, and the open switch nodes sit at VDD/4. The fixed trim was re-centred on the extracted core (9.0 to 6.9 um): code 0 1.069 pF and code 3 2.526 pF at tt. The code step now settles in 0.76 us and start-up in 0.68 us at ss_hot, against 0.94 and 0.88 us before, and NF at ss_hot reads 3.14 dB against 3.10 dB (all extracted). The sanity check in the codestep bench, that a switch node moved at all, now asks for an eighth of the supply, because an open node rises to VDD/4.

## 25 The clocked sampler's gain is set by its clock edges

Clocked at 4 x 403.5 MHz with 25% duty, the NMOS sampler of the first band kept 3.2 dB of gain on its hold capacitor at ss_hot, against 23.7 dB in track. A transmission gate was drawn in its place (N 90 um, P 24 um, sized on the clocked bench with at most 0.5 dB of track gain given up at ss_hot). The runs while sizing it showed that the switch type was not the cause. With the same clock driver in the bench, the 60 um NMOS alone read 12.9 dB at ss_hot against the gate's 13.0 dB, and 13.5 dB against 12.3 dB at ss_cold (clocked bench, extracted core, runs not kept). Doubling the driver's width took ss_hot from 8.4 to 13.4 dB. The 155 ps window is short against the output resistance into 0.5 pF (335 Ohm at ss_hot, 168 ps), and slow edges take a large part of it.

The gate also moved the front end's distortion. The IM3 product of the two-tone runs turned to 87 deg from the fundamental at ss_hot (tones of -40 dBm, extracted), where the model's real cubic has no sign, and to 59 and 35 deg at ss_cold, where the fitted model missed the transistors' IIP3 by 0.60 dB at -35 dBm. The model bench therefore gave no value at two corners, and the locked model row failed in `signoff run`. With the NMOS switch the same runs read 55 and 45 deg at ss_hot and 48 and 28 deg at ss_cold, and the model agreed within 0.22 dB (schematic sampler, model bench).

Fix: the sampler keeps the specification's 60 um NMOS switch, drawn as a cell of its own, and the bench's clock driver is a chain of three inverters ending in 36 and 72 um. The datasheet states that the downconverter must drive the samplers with edges at least as fast. The clocked gain stays a record (`make sampler`), since the specification holds the samplers in track.

## 26 The band switch at mid-rail

The high band shares X1, the unit stage and the output stage with the first band, so each band's transconductor must leave X1 when it is off and draw no current. Three ways were tried, on the schematic with the ac and ac_hb benches (36 nH coil, high-band bank, both transconductors present).

| attempt | what it gave |
|---|---|
| a transmission gate (N 30 um, P 60 um) between each transconductor's drains and X1, the off gate held low through Rb | the switch sits near mid-rail, where it has about 0.1 V of overdrive at ss_hot, and widening it brought its own capacitance. The first band's lowest peak fell from 24.12 to 23.02 dB at ss_hot whatever its width |
| a 400 um pfet_01v8 header in the P source, the off gate held low | 0.15 dB of the first band's gain, but the off path's P device is on with its source open and hangs the header's drain junction on X1. The first band lost a further 0.46 dB to the off high-band path at ss_hot, and the high band up to 1.0 dB to the off first-band path at tt |
| an nfet_01v8 footer in the N source (192 um for the first band, 256 um for the high band), the off gate held high through Rb | 23.65 dB for the first band's lowest peak at ss_hot and 22.00 to 23.22 dB in the high band at tt before the bank was re-sized, against 23.51 and 21.87 to 22.75 dB with the header |

Fix: the footer. A gate held high through Rb floats Cc exactly as one held low does, and the on device of the off path is then the N one, whose open source carries a junction a third of the header's for the same resistance.

## 27 The band switch's bias path slowed start-up

Rb was first switched to X1 by a 1 um nfet_01v8_lvt alone. Near mid-rail at ss_hot it adds enough resistance to the self-bias loop that the first band's start-up grew from 0.64 to 1.03 us (startup bench, schematic), with the outputs settling last. Shorting the switch restored 0.64 us, and a 5 um switch gave 0.70 us.

Fix: a transmission gate (N 2 um, P 4 um, L 0.35 um), which restores 0.64 us at ss_hot and gives 0.61 us at ss_cold. The high band's coupling capacitor was cut from 8 to 6 pF for the same reason, because the self-bias time constant grows with it (startup_hb at ss_hot, 2.0 us with 8 pF and the 1 um switch).

## 28 The balance share of the high band first moved the wrong way

The balance of the first band, tuned for 480 MHz, reads -2.5 to +1.1 deg at 800 MHz over the five corners with the band switches present (balun_hb bench, schematic, no mismatch). Two shares were first tried that slow XP, on the reading of the plan's spread: a gate capacitor on XP of 8 um by 0.5 um switched by its channel (-4.1 to -0.2 deg), and a third of the transmission gate beside R_d switched out (-3.6 to +0.3 deg). Both moved the centre the wrong way, because it already lay below zero.

Fix: a sixth more gate (2 and 4 um) switched in with BAND high, which quickens XP and reads -2.1 to +1.4 deg at 800 MHz, and leaves the first band's devices as they were.

## 29 The high band's phase balance under mismatch at the slow corners

The high band's balance at 800 MHz meets its 5 deg without mismatch at every corner, but not over the 30 seeds of the phase_hb row. The signed error over the seeds is listed below (balun_hb bench, extracted core, the final sign-off run of the high band), with the first band's at 480 MHz beside it.

| corner | high band, 800 MHz: least, mean, largest (deg) | first band, 480 MHz: least, mean, largest (deg) |
|---|---|---|
| tt | -0.42, 0.29, 0.98 | -0.67, -0.27, 0.15 |
| ss_hot | -3.49, -0.27, 3.82 | -3.40, -1.12, 1.40 |
| ss_cold | -6.05, -1.38, 4.13 | -4.71, -1.58, 1.56 |
| ff_cold | 0.77, 1.03, 1.30 | 0.08, 0.25, 0.42 |
| ss_hot_low | 0.39, 3.03, 6.31 | -0.28, 1.35, 3.11 |

The seeds spread the error by about 4 to 5 deg either way at ss_hot and ss_cold, against under 1 deg at tt and ff_cold, where the inverters run at more overdrive. The means lie between -1.38 deg (ss_cold) and +3.03 deg (ss_hot_low), so no share of the gate beside R_d can bring both ends within 5 deg: a shift that takes ss_hot_low in takes ss_cold out. The three settings of the share tried (section 28) moved the means alone. The first band's balance reads 4.71 deg at ss_cold with the band switches present, against 2.36 deg before them, which leaves it 0.29 deg of margin.

Open: the seeds' spread must shrink, by larger devices in the balance path or a balance that tracks the unit stage's pole under mismatch, before the centring can carry the high band. phase_hb stays on signoff/pending with its best figure, 6.31 deg at ss_hot_low.

## 30 The bank's range at the MIM corners

The bank was sized at nominal MIM, 1.063 pF at code 0 and 480 MHz and 2.521 pF at code 3 and 320 MHz (tt). Held at every corner, code 0 read 1.120 pF at ss_hot and 1.111 pF at ss_cold against 1.1 pF, and code 3 read 2.268 pF at ss_hot_low and 2.291 pF at ff_cold against 2.5 pF (cap bench, extracted). Over the corners code 0 moves by +5 to -7% and code 3 by +10 to -10%, so the range at tt must run from about 1.04 to 2.78 pF. With equal binary steps this widens the step from code 0 to code 1 most, and it raises code 1, the code for 403.5 MHz at every corner, where NF at ss_hot had 0.12 dB of margin. Three attempts were run at the five corners of the sign-off on the extracted netlist of the previous core with the bank's devices resized in it, so that the old wiring's parasitics stayed (ac, cap, noise, ac_board, ac_shared, codestep and startup benches).

| attempt | what it gave |
|---|---|
| units of 17.4 um (0.61 pF), no fixed trim, switches as before | code 0 at most 1.007 pF and code 3 at least 2.499 pF, but coverage 3.01 to 3.12 dB at tt, ss_hot and ss_cold, and NF 3.62 dB at ss_hot, because the larger unit of code 1 puts more of sw0's 18 Ohm into the tank and its peak fell from 378 to 375 MHz. Units of 17.0 um left code 3 at 2.43 pF, coverage at 2.99 dB and NF at 3.47 dB |
| units of 17.6 um and sw0 of 160 um, whose off capacitance raises codes 0 and 2 alone and narrows the step from code 0 to code 1 | coverage 2.71 dB, NF 3.34 dB at ss_hot, code 0 at most 1.066 pF and code 3 at least 2.537 pF, but the open bank's shunt fell to 68.6 kOhm at ss_hot_low, because the driver's 250 Ohm lay in series with four times the Cgd. Pull-downs of 32 um brought it back to 84.1 kOhm, but the larger units and sw0's capacitance slowed the switch nodes, to 0.96 us after a code step and 0.93 us after start-up at ss_hot. Pull-ups short enough for 0.83 and 0.76 us left 74.4 kOhm |
| the same with the open switch nodes at VDD/6 in place of VDD/4 | a code step settles in ln 17 time constants in place of ln 25: 0.86 us after a code step and 0.79 us after start-up at ss_hot, with 82.7 kOhm of open bank, coverage 2.72 dB, coverage_board 2.80 dB and NF 3.34 dB at ss_hot |

The pull-ups' loss at RFIN is R ((Cu + Cs) / Cu)^2 and their time constant R (Cu + Cs), with Cs the switch node's own capacitance, so at a given settling time larger units load the tank more. That, not the capacitance, bound the third attempt.

The third attempt, drawn with sw0 at 140 um, met both limits at every corner, but its first sign-off run (CI of revision e9fa7e7) missed the locked function row at ss_hot, 21.94 dB against 22 dB (func bench, extracted). The gain at 403.5 MHz on code 1 had 0.16 dB of margin there, and code 1's peak had fallen from 378 to 374 MHz. A wider sw0 alone left it at 21.97 dB, because it raises codes 0 and 2 and not code 1. A narrower sw1 lowers codes 0 and 1 together and lifted it to 22.06 to 22.20 dB, but its resistance took the lowest peak gain, code 3 at ss_hot, to 22.09 to 22.30 dB.

Fix: the trim unit cut from 13.0 to 12.4 um and the units raised from 17.6 to 17.8 um, so that codes 0 and 3 stay and code 1 moves up, with sw0 at 180 um to hold code 0. The fixed trim is gone. Over the five corners code 0 reads 0.969 to 1.065 pF and code 3 2.565 to 3.127 pF, coverage 2.26 to 2.69 dB, coverage_board 2.02 to 2.69 dB, the lowest peak gain 22.42 dB at ss_hot (was 22.61 dB), function 22.17 dB at ss_hot (was 22.16 dB), NF 3.28 dB at ss_hot (was 3.38 dB), the open bank 83.9 kOhm at ss_hot_low (was 81.3 kOhm), the code step 0.91 us and start-up 0.85 us at ss_hot (were 0.74 and 0.68 us), all extracted except the open bank (bank schematic), from `signoff sim` of those benches at the five corners on the drawn bank, before and after. TRIM low now takes out 0.18 pF at tt against 0.20 pF. The coverage margin fell from 0.88 to 0.31 dB, the trade named in Design review, DR1.
