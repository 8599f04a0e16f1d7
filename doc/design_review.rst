=========================
krabalunfront plan review
=========================

1 Scope
=======

The plan of krabalunfront was reviewed against the specification before design work, by readings that had no part in writing it and that worked concrete cases by hand. A second reading of the plan added the case R1. A further reading took the plan for the drawn core, together with the first circuit's netlists, benches and sign-off run, and gave DR10 to DR16. The phase balance was changed for corners that cross the locked ones, and a last reading of that change gave DR18 (section 4). Each table keeps the failing case, its severity, the fix or the reason for none, and the test or run of this project that covers it. Figures in section 2 are from ``signoff run signoff/krabalunfront.toml`` on the schematic of the first circuit, and those in section 3 from the same command with the core extracted, unless a row says otherwise. The current figures of every row are in the krabalunfront datasheet, section 4.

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
     - 1.1 and 2.5 pF held at nominal MIM with equal units of 0.50 pF; code 0 is 1.08 pF and code 3 is 2.51 pF at tt.
     - ac coverage_db at all four corners (1.98 to 2.09 dB); rows cap_code0 and cap_code3 at tt. The extracted check waits for the layout (pending: layout).
   * - DR2
     - A pull-up sized to settle in 100 ns shunts RFIN with about 20 kOhm, and a PMOS pull-up's well diode conducts on large blockers.
     - blocks the NF row with a strong pull-up
     - res_high_po pull-ups, never switched, scaled by branch capacitance (297 and 148 kOhm). The plan's 80 kOhm per branch gave 36 kOhm at RFIN, see Design failures, section 3.
     - row rbank_open at every corner (89 to 110 kOhm); startup with both switch nodes counted (0.87 us at ss_hot); noise at ss_hot.
   * - DR3
     - The NF budget left out the unit stage and R_d, so NF reaches 2.7 to 3.5 dB at ss_hot.
     - risks the NF row
     - g2 at 6 mS, and g1 raised to 7.7 mS when ss_hot read 3.38 dB; the noise bench prints each block's share of F - 1.
     - noise at every corner (3.08 dB at ss_hot, 1.85 dB at tt) with shares.
   * - DR4
     - A source written as ``temp=290`` runs at 563 K and a true 3.86 dB reads 2.40 dB.
     - false pass of the NF row
     - The source is held at 290 K by ``dtemp`` from the circuit temperature, because ``temp=16.85`` also reads wrong in ngspice 45 (317 K).
     - row nf_known_answer, a matched 3 dB pad at every corner temperature, within 0.05 dB (0.00 dB); measure/nf.py refuses a source noise off 4 k 290 Rs by more than 1%.
   * - DR5
     - The output pole of 4 mS into 0.65 pF falls to about 0.6 GHz at ss_hot; cutting g3 first takes the function row to 21.6 to 22.8 dB extracted.
     - risks the function and gain_peak rows
     - g3 kept at 4.3 mS; the current budget was met by the lvt inverters instead.
     - func at ss_hot (24.1 dB) and ac at ss_hot (every peak at least 24.1 dB, above the 23.5 dB schematic target).
   * - DR6
     - g*R = 1 cancels little where O does not truly mirror X, in the 2g into g stages.
     - risks the iip3_cancellation stretch row
     - R_f = 2/(g - gds) per stage from the measured operating point. The sweep scales every R_f together; separate stage-level sweeps are not run yet.
     - sweep_r at tt (5.3 dB, stretch row met); make sweep-r records 0.5 to 1.5 in IIP3 against g*R, with the peak near 1.1.
   * - DR7
     - gm*ro of 5 to 6 in place of 10 pulls each 2g into g stage toward 1.66 and code 3 near 22 dB at ss_hot.
     - risks the gain_peak row
     - L = 0.35 um lvt inverters, measured gm*ro of 16.5 in lna_in's load (.op at tt, schematic).
     - .op of one unit inverter at four corners and of each stage at tt (Design failures, section 1); gain_peak at least 24.1 dB.
   * - DR8
     - R_d C_bal matched at tt leaves a one-sided residual of 1.9 to 2.9 deg at the ss corners.
     - risks the phase row under mismatch
     - C_bal of 0.13 pF puts the residual at -0.9 to +1.2 deg over the corners without mismatch (balun bench with ``--samples 0``, schematic).
     - balun with 30 seeds at every corner (2.23 deg worst, ss_cold).
   * - DR9
     - About 45 CPU-minutes of benches against a 30 minute CI aim.
     - risks the CI time budget
     - Transients save only the outputs; two-tone runs are one 100 ns window after a 150 ns lead-in; all corners and seeds run side by side.
     - CI wall time printed by .ci/run: 64 s for the whole of .ci/run on 8 cores, in a fresh clone.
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
     - every locked row on the extracted core at four corners; sweep_r at tt (5.09 dB, schematic).
   * - DR11
     - With the core simulated from its GDS, a fault patched into a netlist alone changes nothing that is simulated, so the C_bal fault would be missed.
     - CI failure, a fault that cannot work
     - Each circuit fault is one slip made in the netlist and in layout/core.tcl alike, with ``make gds`` as its build, so LVS still matches and only the row moves.
     - the C_bal fault (its gate capacitors 1.5 um long for 0.5 um) fails the phase row with the core extracted, and the load fault (lna_out's loads twice as wide) fails the model's own peak-gain row, because the model is fitted from the patched, extracted core.
   * - DR12
     - IIP3 moves from -5.0 to -10.8 dBm between tones of -45 and -35 dBm, so a cubic-only model overstates linearity at high input.
     - false record in the datasheet
     - The model carries a fifth-order term as well as the cubic, both fitted from two-tone runs of the extracted core at -45 and -35 dBm. The linearity record compares the model with transistor points at -45, -40 and -35 dBm and reads the intercept only from points whose IM3 slope is 3 within 0.3.
     - model bench at every corner (IIP3 at both tone levels reproduced within 0.12 dB at tt, ss_hot and ff_cold); ``make model`` records at tt and ss_cold.
   * - DR13
     - The stab bench shows only the chain's peaking, while each feedback loop lies inside a cell, where a probe would fail LVS or test a stale copy.
     - no evidence of each loop's stability
     - The loops command bench reads the leaf netlists that signoff passes, inserts a Tian probe at each loop's resistor at run time, and prints the least phase margin of the loops with a crossover, on the schematic.
     - row loops at every corner: at least 84.1 degrees (ss_cold), limit 45 degrees.
   * - DR14
     - Unit bottom plates on the switch nodes raise code 0 alone by about 16 fF and leave 14 fF of the 1.40 pF span for all wiring.
     - risk to the 1.1 and 2.5 pF of the tank
     - The units are turned so that their bottom plates are on RFIN, Cc's bottom plate stays on G, and the trim's on VSS. The trim was re-centred on the extracted core (17.1 to 15.0 um).
     - cap bench at tt, extracted: code 0 1.058 pF, code 3 2.527 pF, span 1.469 pF.
   * - DR15
     - Nothing showed the output settling, or the switch nodes recovering, when the code changes during reception.
     - no evidence for a mode change
     - The codestep bench steps the code 3 to 0 and 0 to 3 through the bank's drivers during a -60 dBm tone and prints the time until the switch nodes are within 1% of VDD and the output envelope within 0.5 dB.
     - row codestep at every corner: 0.94 us at ss_hot, extracted, limit 1 us.
   * - DR16
     - The supply current is 7.3 mA at tt but 12.6 mA at ff_cold and 2.9 mA at ss_cold, because self-biased inverters follow the process, and no document showed the spread.
     - a user's surprise, no row
     - The README and the datasheet give the current at every corner. A bias that holds g*R and current over corners is later work.
     - startup bench at every corner, extracted.

4 Review of the phase balance over crossed corners
===================================================

The first crossed run put every bench at corners that cross the locked ones within the specification's ranges, and the phase row failed there (DR17). The change made for it, a transmission gate beside R_d, was then reviewed by one further reading with no part in it, which worked on the schematic over 135 corners (process tt, ss, ff, sf and fs, 1.62, 1.8 and 1.98 V, -20, 27 and 85 C, R and C nominal, high or low) with 30 to 200 mismatch seeds. It gave DR18. The gate capacitor that fixes DR18 has had no reading of its own, and the grid and seeded runs named below cover it.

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

