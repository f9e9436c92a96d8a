# Transistor two-tone at 6 dB back-off

Written by `make twotone` (tools/rf_design.py). Schematic of every block, with the
codes of the trim search; tones 2.475 and 2.525 GHz at the level that puts their
total output 6 dB below the output P1dB of a single-tone sweep at the same corner.
The level is read off that sweep as the envelope model would, and the run is repeated
once at a corrected level if its total misses by more than 0.1 dB.
IMD3 is each third-order product against its neighbouring tone.

| corner | code | gain (dB) | P1dB (dBm) | total out (dBm) | IMD3 lower (dBc) | IMD3 upper (dBc) |
|---|---|---|---|---|---|---|
| tt | 35 | 21.88 | 14.65 | 8.61 | -36.41 | -35.41 |
| ss_hot | 36 | 20.40 | 12.48 | 6.45 | -35.82 | -34.59 |
| ss_cold | 37 | 23.95 | 14.64 | 8.58 | -34.05 | -36.15 |
| ff_cold | 33 | 24.08 | 10.05 | 4.00 | -34.37 | -35.10 |
