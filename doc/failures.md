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
