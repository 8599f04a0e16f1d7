=========================
krabalunfront plan review
=========================

1 Scope
=======

The plan of krabalunfront was reviewed against the specification before design work, by readings that had no part in writing it and that worked concrete cases by hand. A second reading of the plan added the case R1. The table keeps each failing case, its severity, the fix or the reason for none, and the test or run of this project that covers it. Figures quoted are from ``signoff run signoff/krabalunfront.toml`` on the schematic unless a row says otherwise.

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
     - The drawn core gets an analog configuration of its own, with DRC, LVS against krabalunfront and its extracted netlist, inter-leaf wiring included, for the rows marked extracted. Not built yet, because the core is not drawn.
     - pending: core_configuration; krabalunfront datasheet, section 7.
