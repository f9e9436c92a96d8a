# Transistor two-tone at 6 dB back-off

This record was made on the circuit before commit a5f559f, which changed the output balun, the power-stage widths and the bias, and it has not been run again on the present circuit.

Written by `make twotone` (tools/rf_design.py). Schematic of every block, with the
codes of the trim search; tones 2.475 and 2.525 GHz, each 9 dB below the output
P1dB of a single-tone sweep at the same corner, so their total is 6 dB below it.
IMD3 is each third-order product against its neighbouring tone.

| corner | code | gain (dB) | P1dB (dBm) | total out (dBm) | IMD3 lower (dBc) | IMD3 upper (dBc) |
|---|---|---|---|---|---|---|
| tt | 39 | 21.76 | 11.91 | 5.84 | -34.28 | -33.51 |
| ss_hot | 40 | 19.95 | 12.57 | 7.01 | -31.95 | -34.94 |
| ss_cold | 41 | 23.31 | 12.40 | 6.39 | -33.04 | -36.94 |
| ff_cold | 37 | 20.10 | 4.95 | -1.38 | -36.66 | -35.64 |

At ff_cold the single-tone P1dB is only 4.95 dBm, because both stages compress early with the low vcas of that corner (doc/vcas_gen.md), so its two-tone sits at a far lower power than the other corners and says little about the cancellation there.
