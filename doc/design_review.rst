=========================
krabalunfront plan review
=========================

1 Scope
=======

The plan of krabalunfront was reviewed against the specification before design work, by readings that had no part in writing it and that worked concrete cases by hand. A second reading of the plan added the case R1. A further reading took the plan for the drawn core, together with the first circuit's netlists, benches and sign-off run, and gave DR10 to DR16. The phase balance was changed for corners that cross the locked ones, and a last reading of that change gave DR18 (section 4). Each table keeps the failing case, its severity, the fix or the reason for none, and the test or run of this project that covers it. The signed-off first band was then run in the surroundings that a user will give it, and two further readings gave DR19 to DR24 (section 5). The plan for the high band, 500 to 800 MHz as a mode selected by BAND, was read once more before its design and gave DR25 to DR27 (section 6). The figures in the covering column of every section are today's, from ``signoff run signoff/krabalunfront.toml`` with the core and the samplers extracted, over the five corners of the sign-off, unless a row says otherwise. The figures of every row are in the krabalunfront datasheet, section 4.

2 Findings
==========

The findings are listed below, most severe first.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - DR1
     - 1.1 and 2.5 pF held at the MIM corners widen the top binary step until codes 1 and 0 cross about 3 dB below both peaks (coverage 3.05 to 3.19 dB).
     - blocks a binding row
     - 0.63 pF units, no fixed trim, a 180 um branch-0 switch narrowing the top step, open nodes at VDD/6 (Design failures, section 30).
     - Rows cap_code0 and cap_code3 at every corner (1.065 pF at most, 2.565 pF least); coverage 2.26 to 2.69 dB.
   * - DR2
     - A pull-up sized to settle in 100 ns shunts RFIN with about 20 kOhm, and a PMOS pull-up's well diode conducts on large blockers.
     - blocks the NF row with a strong pull-up
     - res_high_po pull-ups, never switched, scaled by branch capacitance (279 and 139 kOhm), from a divider at VDD/6 (DR1, DR19). The plan's 80 kOhm per branch gave 36 kOhm at RFIN, see Design failures, sections 3 and 24.
     - row rbank_open at every corner (83.9 to 96.5 kOhm); startup with every switch node counted (0.85 us at ss_hot); noise at ss_hot.
   * - DR3
     - The NF budget left out the unit stage and R_d, so NF reaches 2.7 to 3.5 dB at ss_hot.
     - risks the NF row
     - g2 at 6 mS, and g1 raised to 7.7 mS when ss_hot read 3.38 dB; the noise bench prints each block's share of F - 1.
     - noise at every corner (3.38 dB at ss_hot, 1.96 dB at tt) with shares.
   * - DR4
     - A source written as ``temp=290`` runs at 563 K and a true 3.86 dB reads 2.40 dB.
     - false pass of the NF row
     - The source is held at 290 K by ``dtemp`` from the circuit temperature, because ``temp=16.85`` also reads wrong in ngspice 45 (317 K).
     - row nf_known_answer, a matched 3 dB pad at every corner temperature, within 0.05 dB (0.00 dB); measure/nf.py refuses a source noise off 4 k 290 Rs by more than 1%.
   * - DR5
     - The output pole of 4 mS into 0.65 pF falls to about 0.6 GHz at ss_hot; cutting g3 first takes the function row to 21.6 to 22.8 dB extracted.
     - risks the function and gain_peak rows
     - g3 kept at 4.3 mS; the current budget was met by the lvt inverters instead.
     - func at ss_hot (22.2 dB) and ac at ss_hot (every peak at least 22.6 dB), both extracted.
   * - DR6
     - g*R = 1 cancels little where O does not truly mirror X, in the 2g into g stages.
     - risks the iip3_cancellation stretch row
     - R_f = 2/(g - gds) per stage from the measured operating point. The sweep scales every R_f together; separate stage-level sweeps are not run yet.
     - sweep_r at tt (3.83 dB, stretch row missed, Design failures, section 20); make sweep-r records 0.5 to 1.5 in IIP3 against g*R.
   * - DR7
     - gm*ro of 5 to 6 in place of 10 pulls each 2g into g stage toward 1.66 and code 3 near 22 dB at ss_hot.
     - risks the gain_peak row
     - L = 0.35 um lvt inverters, measured gm*ro of 16.5 in lna_in's load (.op at tt, schematic).
     - .op of one unit inverter at four corners and of each stage at tt (Design failures, section 1); gain_peak at least 22.6 dB, extracted.
   * - DR8
     - R_d C_bal matched at tt leaves a one-sided residual of 1.9 to 2.9 deg at the ss corners.
     - risks the phase row under mismatch
     - C_bal of 0.13 pF puts the residual at -0.9 to +1.2 deg over the corners without mismatch (balun bench with ``--samples 0``, schematic).
     - balun with 30 seeds at every corner (4.71 deg worst, ss_cold).
   * - DR9
     - About 45 CPU-minutes of benches against a 30 minute CI aim.
     - risks the CI time budget
     - Transients save only the outputs; two-tone runs are one 100 ns window after a 150 ns lead-in; all corners and seeds run side by side.
     - CI wall time and CPU seconds printed by .ci/run for each configuration and the whole run (see the last CI run).
   * - R1
     - Only the leaves get layouts and configurations, so a core whose wiring swaps RFIN and X1, leaves a supply open or shorts XP to XN passes every check.
     - a dead core could sign off once drawn
     - The drawn core gets an analog configuration of its own, signoff/krabalunfront_core.toml, with DRC, LVS against krabalunfront and one row on the core alone. The front end's configuration simulates the core extracted flat, inter-leaf wiring included.
     - ``signoff run signoff/krabalunfront_core.toml``: DRC clean in KLayout and Magic, LVS match. Its planted fault shorts XP to XN in the top cell while every leaf is clean, and LVS fails on it.

3 Review of the drawn core
==========================

The findings on the plan for the drawn core are listed below, most severe first.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - DR10
     - The extracted krabalunfront is a flat subcircuit with no parameters, while the fixture and the cap bench passed ``gr={gr}``, so every bench on the parent would stop on a parameter count.
     - CI failure on every extracted row
     - Every deck instantiates the parent without parameters. The g*R sweep sets the parent's default in its own spliced schematic deck and is recorded as schematic.
     - every locked row on the extracted core at five corners; sweep_r at tt (3.83 dB, schematic).
   * - DR11
     - With the core simulated from its GDS, a fault patched into a netlist alone changes nothing that is simulated, so the C_bal fault would be missed.
     - CI failure, a fault that cannot work
     - Each circuit fault is one slip made in the netlist and in the leaf's layout script alike, with ``make gds`` as its build, so LVS still matches and only the row moves.
     - the C_bal fault (its gate capacitors 1.5 um long for 0.5 um) fails the phase row at the crossed corner (phase_crossed) with the core extracted, the load fault (lna_out's loads twice as wide) fails the model's own peak-gain row, because the model is fitted from the patched, extracted core, and the band fault (gm_hb's band select taken from one inverter) fails gain_peak_hb.
   * - DR12
     - IIP3 moves from -5.0 to -10.8 dBm between tones of -45 and -35 dBm, so a cubic-only model overstates linearity at high input.
     - false record in the datasheet
     - The model carries a fifth-order term as well as the cubic, both fitted from two-tone runs of the extracted core at -40 and -35 dBm. The linearity record compares the model with transistor points at -45, -40 and -35 dBm and reads the intercept only from points whose IM3 slope is 3 within 0.3.
     - model bench at every corner (IIP3 at both fit levels reproduced within 0.21 dB at every corner); ``make model`` records at tt and ss_cold.
   * - DR13
     - The stab bench shows only the chain's peaking, while each feedback loop lies inside a cell, where a probe would fail LVS or test a stale copy.
     - no evidence of each loop's stability
     - The loops command bench reads the leaf netlists that signoff passes, inserts a Tian probe at each loop's resistor at run time, and prints the least phase margin of the loops with a crossover, on the schematic.
     - row loops at every corner: at least 84.1 degrees (ss_cold), limit 45 degrees.
   * - DR14
     - Unit bottom plates on the switch nodes raise code 0 alone by about 16 fF and leave 14 fF of the 1.40 pF span for all wiring.
     - risk to the 1.1 and 2.5 pF of the tank
     - The units are turned so that their bottom plates are on RFIN, Cc's bottom plate stays on G, and the trim's on VSS. The trim was re-centred on the extracted core (17.1 to 15.0 um).
     - cap bench at tt, extracted: code 0 1.063 pF, code 3 2.521 pF, span 1.458 pF, after the trim was re-centred for the TRIM branch (Design failures, section 24).
   * - DR15
     - Nothing showed the output settling, or the switch nodes recovering, when the code changes during reception.
     - no evidence for a mode change
     - The codestep bench steps the code 3 to 0 and 0 to 3 through the bank's drivers during a -60 dBm tone and prints the time until the switch nodes are within 1% of VDD and the output envelope within 0.5 dB.
     - row codestep at every corner: 0.74 us at ss_hot, extracted, limit 1 us.
   * - DR16
     - The supply current is 7.3 mA at tt but 12.6 mA at ff_cold and 2.9 mA at ss_cold, because self-biased inverters follow the process, and no document showed the spread.
     - a user's surprise, no row
     - The README and the datasheet give the current at every corner. A bias that holds g*R and current over corners is later work.
     - startup bench at every corner, extracted.

4 Review of the phase balance over crossed corners
===================================================

The first crossed run put every bench at corners that cross the locked ones within the specification's ranges, and the phase row failed there (DR17). The change made for it, a transmission gate beside R_d, was then reviewed by one further reading with no part in it, which worked on the schematic over 135 corners (process tt, ss, ff, sf and fs, 1.62, 1.8 and 1.98 V, -20, 27 and 85 C, R and C nominal, high or low) with 30 to 200 mismatch seeds. It gave DR18. The gate capacitor that fixes DR18 has had no reading of its own, and the grid and seeded runs named below cover it. The grid, seeded and crossed runs named in this section were made on the core before the TRIM branch and the drawn sampler, and were not run again on today's core; the rows phase and phase_crossed cover today's core at the five corners of the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - DR17
     - R_d is a resistor and C_bal a MIM, while the XN pole they must match follows g2. At ss, 1.62 V, 85 C with low R and C the phase error reads 4.9 degrees without mismatch and 6.1 degrees over 30 seeds (extracted), and the supply alone moves it by 3.9 degrees at ss and -20 C.
     - blocks the phase row at a crossed corner
     - A transmission gate of lvt devices at the inverters' L and finger widths (12 and 24 um) in parallel with R_d (274 Ohm), so that about half of the conductance follows g2. ss_hot_low is added to the sign-off corners, with the project row phase_crossed holding the phase there over 30 seeds.
     - row phase_crossed at ss_hot_low; ``make crossed`` at fourteen further corners (doc/crossed.md).
   * - DR18
     - With the gate and a MIM C_bal, fs at 1.62 V and -20 C with high R and C reads -5.46 degrees over 30 seeds on the schematic, the view that the specification names for this row, and 9 of 200 seeds fail. The MIM corner still moves the error by about 1 degree, and the schematic sits 0.7 degrees below the extracted core.
     - blocks the phase row at a crossed corner
     - C_bal becomes the gate capacitance of an lvt N and P pair (16 um each, L = 0.5 um, 0.12 pF at tt), which follows the oxide of the lna_out inputs instead of the MIM corner, and is centred between the schematic and the extracted core.
     - balun at the 135 corners without mismatch: -1.84 to 1.80 degrees on the schematic and -1.39 to 2.72 degrees extracted; 30 seeds at the ten corners at either end, both views: worst -3.54 degrees (schematic, fs, 1.62 V, -20 C, high R and C) and 3.59 degrees (extracted, ss, 1.62 V, 85 C, low R and C).

The review found the gate sound in every other case that it worked. At the corners of least overdrive the gate's weak device is carried by its complement, IIP3 at -40 dBm tones moves by at most 0.1 dB at 1.62 V (0.6 dB at tt, where it is highest), NF rises by at most 0.02 dB, peak gain falls by at most 0.25 dB, peaking stays at 0.30 dB, start-up stays at 0.88 us at ss and -20 C, the gate carries no DC current, and no gate device sees more than 1.08 V across its oxide at 1.98 V.


5 Review of the signed-off first band in its surroundings
=========================================================

The signed-off core was then run by two further readings with no part in its design, in cases that its own benches never reached: a board at RFIN, the supply, the sampler clocked as a downconverter clocks it, a blocker, and the reference design's own figures. Each finding below names the fix and the run or row that now covers it. Figures are from the extracted core unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - DR19
     - Capacitance at RFIN beyond the 0.15 pF pad, from a board and the pad's ESD, lowers every peak, and coverage reaches 3 dB with 0.18 pF at ss_hot. The reference design's own board added 0.25 pF (A 300-800 MHz tunable LC filter and linearized inverter balun LNA, section VI).
     - a real board misses the coverage row
     - A TRIM pin switches a trim unit of 0.18 pF (tt) out of the bank through its own 384 um nfet_01v8_lvt switch and driver. The switch is wide because its resistance lies in series with the unit at every code with no board, and the open switch nodes sit below VDD (VDD/6 today), which keeps the off switches out of drain-induced leakage at hot corners; both are needed to hold the open bank's 80 kOhm (Design failures, section 24). A wider bank was tried and broke the locked coverage row with no board.
     - row coverage_board at every corner, 0.2 pF with TRIM low; ``make board`` records coverage from 0 to 0.4 pF at both TRIM levels (datasheet, section 5.1).
   * - DR20
     - Clocked at 4 x 403.5 MHz with 25% duty, the NMOS sampler kept 19.3 dB on its hold capacitor at tt and 3.2 dB at ss_hot, because OUTP and OUTN sit near VDD/2 and about 230 Ohm of output resistance cannot charge 0.5 pF in a 155 ps window.
     - the IP's gain is lost in its real load
     - The clock driver's edges, not the switch, set the clocked gain. With a chain of three inverters ending in 36 and 72 um, the specification's NMOS switch (60 um) gives the clocked gain of the record; a transmission gate gave no more with the same driver and rotated the front end's IM3 away from the model's reach (Design failures, section 25). The sampler is drawn as a cell of its own with its own configuration.
     - ``make sampler`` at every corner; ``signoff run signoff/sampler.toml`` (DRC, LVS, switch_bandwidth); the datasheet gives the output common mode, the output resistance and the clocked gain (section 5.2).
   * - DR21
     - The supply reaches the differential output with +1.8, +9.0 and +9.5 dB at 1, 100 and 403.5 MHz at tt, 17.2 dB below the signal gain, because lna_in's gate is held by the tank while its trip point follows VDD.
     - no figure for a user who shares a supply
     - Recorded, and the datasheet states that the LNA takes its own low-noise supply domain. No decoupling is drawn: against a bond wire of 1 nH a capacitor that the core could hold resonates near 1.6 GHz with little damping, and halving the ripple at 403.5 MHz would take about 300 pF.
     - ``make supply`` at every corner (datasheet, section 5.3).
   * - DR22
     - A 433 MHz blocker at -24 dBm put 2.13 V across an open bank switch at ff_cold, because the open switch nodes sat at VDD.
     - overstress under a blocker, undocumented
     - The open switch nodes sit below VDD (VDD/4 when recorded, VDD/6 today; DR1, DR19), so a blocker no longer lifts an open drain above the supply; in the record the largest voltage on a bank device is the closed switch's gate to drain, within a few mV of the supply up to -10 dBm. The datasheet states the largest input as the 1 dB desensitisation level.
     - ``make blocker`` at tt and ff_cold, on an earlier core at VDD/4 and not remade (datasheet, section 5.4).
   * - DR23
     - signoff printed every row of the front end "met on the schematic", because the sampler load had no layout.
     - the sign-off's own label contradicts the specification's extracted rows
     - The sampler is drawn and listed with its layout key in the front end's configuration.
     - ``signoff run signoff/krabalunfront.toml`` prints every row of the main benches (ac, ac_board, noise, twotone, balun, func, startup, codestep, model) as met, with no note of a schematic cell; stab, loops and sweep_r, and the cap bench's lna_in chain and bank alone (rows rin, rbank_open, cap_code0 and cap_code3), drive leaf schematics by design and are printed as met on the schematic.
   * - DR24
     - This table kept superseded figures (DR6 read 5.3 dB and met), and the datasheet's description and block values were typed as strings in its generator.
     - documents that drift from the design
     - The rows above give today's figures. The datasheet's hand-written text and design values are in doc/datasheet.in.md, and doc/datasheet.py fills in only the measured tables and plots at marked places, failing on a marker with no filler or a filler with no marker.
     - reading of this file and of doc/datasheet.in.md; tests/test_datasheet.py (marker cases).

Found sound in the same readings and not changed: every node at its trip point with every junction reverse-biased, start-up after slow supply ramps, every res_high_po noisy at the circuit temperature, the phase balance against the uncompensated balun, and H5 rejection above 42 dB.


6 Review of the high-band plan
==============================

The plan for the high band was reviewed by one further reading with no part in it. It imitated the high band on the extracted first-band core with a 36 nH coil and ideal bank capacitors scaled to the MIM corners. The plan was fixed as listed below, and no limit was eased. The figures in the covering column are from the sign-off run that the datasheet names, with the core and the samplers extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - DR25
     - One antenna feeds both coils, and the gate of the path that is off is pulled hard to VSS. Cc is then grounded, and the off high-band branch (36 nH in series with 4.95 to 6.66 pF of bank and Cc) is series-resonant at 321 to 371 MHz, inside the first band. The first band's peaks read 18.0 to 28.6 dB and its coverage 5.69 dB at tt.
     - blocks gain_peak and coverage on a single-antenna board
     - The off gate is held through Rb (48 kOhm), so that Cc floats. It is held at VDD, because the off transconductor is switched by a footer in its N source (Design failures, section 26). BAND drives the off bank to the code whose resonance lies farthest from the selected band, the first band's bank to code 3 through a NOR of each code bit with BAND and bank_hb to code 0 through a NAND. A single-antenna fixture feeds both coils from one 50 Ohm source.
     - rows coverage_shared and coverage_hb_shared at every corner, both met (1.92 dB at ss_cold and 1.58 dB at ss_hot, worst).
   * - DR26
     - bank_hb sized by LC arithmetic, 1.10 pF for 800 MHz with the pad and board. The LNA's roll-off pulls each peak below its resonance, code 0 to 765 MHz at tt and 737 MHz at ss_hot, so with 0.2 pF of board 800 MHz lies 3.50 dB below that peak at ss_hot and 3.37 dB at ss_cold.
     - blocks coverage_hb with a board
     - bank_hb sized on simulated peaks of the extracted core, with no fixed trim and units of 0.44 pF, and a trim unit of its own switched by TRIM as in the first band's bank.
     - rows coverage_hb and coverage_hb_board at every corner, both met (1.02 dB at ss_hot and 0.66 dB at ss_cold, worst).
   * - DR27
     - The first band's phase balance, tuned for 480 MHz, at 800 MHz. 30 seeds read 6.40 degrees at ss_hot_low (4.14 degrees without mismatch), 3.84 degrees at ss_hot and 0.58 degrees at tt, because the spread over the corners grows with frequency.
     - blocks phase_hb
     - BAND high switches in a sixth more of the transmission gate beside R_d (2 and 4 um), which quickens XP to centre the balance at 800 MHz (-2.1 to +1.4 degrees over the corners without mismatch, schematic). Shares that slowed XP, as the plan first read the spread, moved the centre the wrong way (Design failures, section 28).
     - row phase_hb at every corner, ss_hot_low included, over 30 seeds. It is missed: the worst seed reads 6.50 degrees at ss_hot_low, against 4.49 at ss_cold, 4.05 at ss_hot, 1.33 at ff_cold and 1.02 at tt, so the share does not yet centre the balance at ss_hot_low.

Found sound in the same reading and not changed: the tank arithmetic (4.9 Ohm of coil loss, loaded Q of 2.1 to 3.3), the high band's NF on that imitation (2.66 dB at tt and 4.58 dB at ss_hot), H3 rejection of at least 27.7 dB at ff_cold, a supply current near 7.75 mA at tt with gm_hb at 2.5 g1, the first band's trim restoring its peaks within 0.025 pF over the MIM corners, and the first band's NF with the high-band path present, to which the band switches and the off Rb add under 0.2% of the transconductor's noise. A slip in the polarity of the band select was worked through as well: the high band's gain collapses and the first band's supply current rises to about 9.6 mA, so the planted fault of that kind is caught by gain_peak_hb. The high band's two-tone and band-step benches were estimated at about 40 CPU-minutes over the five corners.
