# Transistor two-tone at 6 dB back-off

Written by `make twotone` (tools/rf_design.py). Schematic of every block, with the
codes of the trim search; tones 2.475 and 2.525 GHz at the level that puts their
total output 6 dB below the output P1dB of a single-tone sweep at the same corner.
The level is read off that sweep as the envelope model would, and the run is repeated
once at a corrected level if its total misses by more than 0.1 dB.
IMD3 is each third-order product against its neighbouring tone.

| corner | code | gain (dB) | P1dB (dBm) | total out (dBm) | IMD3 lower (dBc) | IMD3 upper (dBc) |
|---|---|---|---|---|---|---|
| tt | 35 | 21.86 | 14.67 | 8.62 | -36.38 | -35.43 |
| ss_hot | 36 | 20.24 | 12.49 | 6.46 | -35.82 | -34.63 |
| ss_cold | 37 | 22.72 | 14.50 | 8.46 | -34.10 | -36.29 |
| ff_cold | 33 | 24.04 | 10.12 | 4.07 | -34.31 | -35.03 |
