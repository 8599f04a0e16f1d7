# krabalunfront datasheet

Tunable LC pre-filter and inverter balun LNA, 320 to 480 MHz, SKY130, 1.8 V.

## 1 Description

krabalunfront takes a single-ended antenna signal through an off-chip 100 nH coil (Q of 30) into an on-chip bank of MIM capacitors. The coil and the bank form a series LC low-pass tank, whose voltage peak gives passive pre-gain and whose roll-off rejects the third harmonic of the downconverter's LO. A 2-bit code moves the peak from 309 to 478 MHz in four steps (ac bench at tt, schematic). A chain of self-biased inverter stages then converts the tank voltage into a differential signal at OUTP and OUTN, which drive the 0.5 pF sampling capacitors of an RF-sampling downconverter.

Every gain stage is a transconductor inverter driving the input X of a load inverter of strength g. The load's feedback resistor R_f runs from its output O back to X. The load therefore presents a conductance g at X whatever R_f is, and the stage gain is -g_tc/g. With R_f = 2/g (g*R = 1 in the terms of A 300-800 MHz tunable LC filter and linearized inverter balun LNA for a low-noise harmonic-rejection RF-sampling receiver, section IV), O mirrors X, both inverters of the stage swing through the same trajectory and their third-order currents partly cancel.

## 2 Pins

The pins of the top cell krabalunfront are listed below.

| pin | direction | description |
|---|---|---|
| RFIN | in | tank node, from the off-chip coil |
| CODE0, CODE1 | in | tank code, CMOS levels, CODE0 switches one unit and CODE1 two |
| OUTP, OUTN | out | differential output, self-biased near 0.91 V, into the samplers |
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |

## 3 Blocks

The blocks and their main sizes are listed below. Every inverter uses nfet_01v8_lvt and pfet_01v8_lvt at L = 0.35 um with P/N width ratio 2, in units of 2 um (N) and 4 um (P). One unit gives 0.86 mS of N plus P transconductance at 0.107 mA at tt (.op of one unit inverter, schematic, Design failures section 1).

| block | contents | main values |
|---|---|---|
| bank | fixed trim, a 1-unit and a 2-unit branch of equal MIM units switched by nfet_01v8_lvt, res_high_po pull-ups, two inverters per bit as gate drivers | unit 0.50 pF, trim 0.60 pF, switches 40 and 80 um (18 and 9 Ohm), pull-ups 297 and 148 kOhm |
| lna_in | Cc, Rb from X1 to the gate, 2g1 into g1 | Cc 4.0 pF, Rb 48 kOhm, g1 7.7 mS, R_f 277 Ohm |
| lna_inv | g2 into g2, R_d and C_bal on XP | g2 6.0 mS, R_f 355 Ohm, R_d 167 Ohm, C_bal 0.13 pF |
| lna_out | two matched halves, 2g3 into g3 each | g3 4.3 mS, R_f 497 Ohm |
| sampler | bench load, nfet_01v8_lvt in track and 0.5 pF MIM | switch 60 um |

Each R_f is 2/(g - gds) of its own load inverter, from an .op of the whole front end at tt on the schematic (g1 7.70 mS with gds 0.47 mS, g2 5.99 mS with 0.36 mS, g3 4.28 mS with 0.26 mS). The gds term makes O mirror X exactly. The IIP3 peak of the g*R sweep still lies near g*R = 1.1 (IIP3 against g*R, the record of `make sweep-r`), so a further trim of R_f by about 10% is open.

## 4 Performance

The figures below come from `signoff run signoff/krabalunfront.toml` on 2026-12-19, on the schematic with estimated wire loads. The core is not drawn yet, so no figure here is from an extracted layout. Each cell gives the worst value at that corner, or the range over the codes where a row is printed once per code.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gain_peak (dB) | at least 22 | 25.8 to 28.2 | 24.1 to 26.0 | 24.7 to 26.5 | 26.9 to 29.4 |
| coverage (dB) | at most 3 | 2.03 | 2.03 | 2.09 | 1.98 |
| nf (dB) | at most 3.5 | 1.85 | 3.08 | 2.15 | 1.34 |
| iip3 (dBm) | at least -26 | -6.5 | -16.1 | -19.5 | -12.7 |
| h3_rejection (dB) | at least 26 | 31.6 | 32.7 | 32.7 | 30.5 |
| phase, 30 seeds (deg) | at most 5 | 0.60 | 2.11 | 2.23 | 1.05 |
| idd (mA) | at most 8 | 7.27 | | | |
| function (dB) | at least 22 | 27.1 | 24.1 | 24.8 | 28.1 |
| startup (us) | at most 1 | 0.67 | 0.87 | 0.83 | 0.50 |
| stability (dB) | at most 1 | 0.06 | 0.20 | 0.18 | 0.02 |

The corners are tt (1.80 V, 27 C), ss_hot (ss, 1.62 V, 85 C, high R and C), ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_cold (ff, 1.98 V, -20 C, low R and C). The stretch rows are met at tt on the schematic: NF 1.85 dB against 2 dB, and IIP3 5.3 dB above the same circuit at g*R = 0.5.

The project's own rows, from the same run, are listed below.

| row | limit | result |
|---|---|---|
| cap_code0, capacitance at RFIN at 480 MHz, code 0, tt | at most 1.1 pF | 1.08 pF |
| cap_code3, capacitance at RFIN at 320 MHz, code 3, tt | at least 2.5 pF | 2.51 pF |
| rin, parallel resistance into lna_in at 403.5 MHz | at least 10 kOhm | 15.4 kOhm (ff_cold) |
| rbank_open, bank with both branches open, 403.5 MHz | at least 80 kOhm | 89 kOhm (ff_cold) |
| nf_known_answer, 3 dB pad at circuit temperature | within 0.05 dB | 0.00 dB at every corner |

The gain of each code at tt is plotted in plots/gain_per_code.png, made by `make datasheet` from the ac bench.

IIP3 depends on the tone level, because the cancelled third-order term leaves the fifth order in view. At tt the circuit reads -5.0 dBm with -45 dBm tones, -6.5 dBm with -40 dBm tones and -10.8 dBm with -35 dBm tones (single runs of the twotone bench while sizing, schematic). The bench uses -40 dBm, because at -45 dBm the IM3 products near the IIP3 peak of a g*R sweep came within 30 dB of the numerical floor (a sweep run while sizing, before the R_f retune). The record IIP3 against g*R and plots/iip3_vs_gr.png hold the sweep at tt (`make sweep-r`, schematic).

## 5 Port to SKY130

The changes from the reference design (A 300-800 MHz tunable LC filter and linearized inverter balun LNA, 65 nm CMOS, sections III and IV) are listed below with their reasons.

| item | reference design | this design | reason |
|---|---|---|---|
| supply | 65 nm core supply | 1.8 V, 1.62 to 1.98 V | SKY130 1.8 V devices |
| devices and P/N sizing | 65 nm inverters | lvt N and P at L = 0.35 um, P/N width 2 | standard-Vt inverters at 1.62 V and -20 C lose 90% of their gm near threshold; lvt keeps gm within 0.68 to 1.42 of tt, and P/N 2 puts the trip point at 0.91 V |
| feedback resistors | R = 1/g, 2R for g | R_f = 2/(g - gds) per stage, res_high_po | gm*ro is near 17, so the load's own gds shifts the mirror condition by 6% |
| phase balance | suggested capacitor at the direct path | R_d of 167 Ohm into C_bal of 0.13 pF on XP | delays XP by the unit stage's pole, residual -0.9 to +1.2 deg over corners without mismatch (balun bench with `--samples 0`, schematic) |
| tank capacitors | 0.5 and 1.2 pF, MOS switched | 2-bit bank of equal 0.50 pF MIM units, lvt switches, res_high_po pull-ups to VDD | equal units keep the binary steps even and the coverage near 2 dB; the pull-ups reverse-bias the off switch |

## 6 Measurement

Every bench is a plain ngspice deck in bench/. The fixture holds a 50 Ohm source, the coil as 100 nH with 8.45 Ohm, a 0.15 pF pad, krabalunfront, and a sampler on each output with its clock held high by an inverter. The code for 403.5 MHz is the one with the highest .ac gain there, found by each deck. The noise bench holds the source at 290 K by `dtemp` from the circuit temperature, because ngspice 45 offsets a resistor's instance temperature by tnom in its noise. The IIP3 and NF arithmetic is in measure/ with pytest cases in tests/. The known-answer deck bench/nf_pad.sp checks the noise path at every corner.

## 7 Layout

The core is not drawn yet. When it is, the whole drawn core gets an analog configuration of its own with DRC, LVS against krabalunfront and its extracted netlist, inter-leaf wiring included, used for every row marked extracted. Leaf-level checks alone would pass a core whose wiring swaps RFIN and X1, leaves a supply open or shorts XP to XN.

## 8 Open items

Every open item is listed in signoff/pending and printed by CI. The core layout, the real-number model with its row, the planted layout fault and a second planted circuit fault are not built yet.
