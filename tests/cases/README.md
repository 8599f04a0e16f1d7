# Test cases

These inputs are written by the project itself.

| case | generator | contents |
|---|---|---|
| nf_pad_27c | bench/nf_pad.sp under `signoff sim signoff/krabalunfront.toml nf_pad --corner tt` | noise.par and noise.dat of the known-answer 3 dB pad at 27 C, as the deck writes them |
