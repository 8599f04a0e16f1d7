# krabalunfront

krabalunfront is the receive front end of a MICS (402 to 405 MHz) and 433 MHz implant radio in SKY130 at 1.8 V. An off-chip 100 nH coil and an on-chip 2-bit bank of MIM capacitors form a series LC low-pass tank, which gives passive voltage pre-gain at its peak and rolls off the harmonics of the downconverter's LO. A balun of self-biased inverter stages follows and drives the sampling capacitors of an RF-sampling downconverter differentially. Each load inverter carries a feedback resistor set to g*R = 1, so that its third-order distortion partly cancels that of the stage's transconductor.

```
  EMF -[50 R]-[100 nH, Q 30]-+- RFIN -- Cc 4 pF -- G -- lna_in --- X1 -+- R_d, C_bal -- XP -- lna_out P -- OUTP -- sampler
                             |                    |    (2g into g)     |                      (2g into g)
                    pad -----+- bank (CODE1:0)    +-- Rb -- X1         +- lna_inv ------ XN -- lna_out N -- OUTN -- sampler
                                                                          (g into g)
```

The circuit is hand-written SPICE in netlist/, one block a file. The datasheet is doc/datasheet.md.

## Results at tt

The figures below come from `signoff run signoff/krabalunfront.toml` on 2026-12-19, on the schematic (the core is not drawn yet). Rows marked extracted in the specification are therefore still judged on the schematic, and the model row has no figure yet.

| figure | limit | tt, schematic |
|---|---|---|
| peak gain per code, EMF to differential output | at least 22 dB | 25.8 to 28.2 dB |
| coverage of 320 to 480 MHz, distance below nearest peak | at most 3 dB | 2.03 dB |
| NF at 403.5 MHz, code 1 | at most 3.5 dB (stretch 2 dB) | 1.85 dB |
| IIP3, tones at 400 and 410 MHz of -40 dBm | at least -26 dBm | -6.5 dBm |
| H3 rejection per code | at least 26 dB | 31.6 to 37.8 dB |
| balun phase error at 480 MHz, 30 mismatch seeds | at most 5 deg | 0.60 deg |
| supply current | at most 8 mA | 7.27 mA |
| transient gain of a -60 dBm tone (function_tt) | at least 22 dB | 27.1 dB |
| start-up settling | at most 1 us | 0.67 us |
| peaking of the active stages, 10 MHz to 3 GHz | at most 1 dB | 0.06 dB |
| IIP3 at g*R = 1 over g*R = 0.5 (sweep_r) | at least 5 dB (stretch) | 5.3 dB |

The same run covers ss_hot, ss_cold and ff_cold, and every binding row is met there on the schematic. The worst corner figures are in section 4 of the krabalunfront datasheet (doc/datasheet.md).

## Use

The two everyday commands are listed below.

| command | what it does |
|---|---|
| `make tt` | .ac at every code, .noise and the two-tone test on the schematic at tt |
| `make check` | pytest of the measurements, then `signoff run` on every configuration in signoff/, then the pending list |

Further targets: `make corners` (every bench at the four corners), `make mc` (the balun with 30 mismatch seeds at each corner), `make sweep-r` (IIP3 against g*R from 0.5 to 1.5 at tt, recorded in doc/sweep_r.md), and `make datasheet` (the gain plot). `make core` and `make model` stop with an error, because the layout and the model are not built yet. CI runs `.ci/run`, which installs what it needs and calls `make check`.

## Tools

The project needs ngspice 45, Python 3 with numpy and pytest (matplotlib for `make datasheet`), GNU make, and the SKY130 PDK under `$PDK_ROOT`. It also needs `signoff`, the sign-off command of this machine, which runs the benches at every corner and judges each figure against the locked limits in signoff/krabalunfront.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which lists every row not met and every part not built yet with its reason.
