# P1dB at ff_cold: what vcas and the density can and cannot do

P1dB and PAE at ff_cold were the rows left open by the load-line work (doc/failures/density_imd3_p1db.md). This is the third recorded attempt at them, with its runs and the reason it stopped.

## Runs

Design runs of `signoff sim signoff/spurcal.toml power|model --corner C --samples 0` on copies of the work tree of 2026-12-23 (commit 5aafecd, extracted power stage), each with one change: vcas moved by a source under the level resistor of vcas_gen (design runs only), or the comparator's iref copy narrowed (bias_ref xnmcmp and xnccmp, 17 um and 15 um for 0.85 and 0.75 of the density).

| change | corner | P1dB (dBm) | PAE (%) | drain peak at 3.6 V (V) | IMD3, model (dBc) |
|---|---|---|---|---|---|
| none (CI of 720193d, model for IMD3) | ff_cold | 11.08 | 13.65 | | -31.76 |
| vcas +0.15 V (1.98 V) | ff_cold | 12.73 | 17.4 | 5.02 | -30.89 |
| vcas +0.30 V (2.13 V) | ff_cold | 14.65 | 22.9 | 5.37 | -29.96 |
| density x 0.85 | ff_cold | 13.35 | 19.3 | 5.13 | -30.06 |
| density x 0.75 | ff_cold | 14.21 | 21.8 | 5.29 | -29.70 |
| vcas +0.10 V (2.09 V) | ss_hot | 13.13 | 19.0 | 5.00 | -29.69 |

Either lever lifts P1dB at ff_cold, and IMD3 falls by about as much as P1dB rises, since the two-tone is set 6 dB below P1dB. That led to the gate varactors of circuits/gate_comp.spice (doc/rf_design.md, section Gate capacitance compensation), which gave 1.3 to 2.5 dB of IMD3 at every corner. At ff_cold, though, they also cancel the gates' falling capacitance, which had lifted the gain at the gates while the power stage drooped. With them, P1dB at ff_cold is 9.16, 10.09 and 11.16 dBm at vcas +0, +0.1 and +0.2 V (power bench, same runs).

## Why vcas alone cannot do it

Every corner's vcas window, read from these runs and the CI figures, wants ss_hot and ff_cold both above tt: ss_hot about 0.1 V up for 13 dBm, ff_cold 0.2 to 0.3 V up, while tt cannot rise more than about 0.05 V before its drain peak at 3.6 V (5.22 V at 1.916 V, about 2.3 V per V of vcas) reaches the 5.3 V aim. A schematic operating point of each candidate element at the four corners (a design deck with ideal currents, not kept) shows why no stack of them does that. As deviations from tt (ss_hot, ss_cold, ff_cold) in volts: thick pfet diode at 30 uA/um +0.064, +0.084, -0.066; thick nfet diode +0.062, +0.062, -0.055; thin nfet diode at 10 uA/um +0.016, +0.066, -0.038; thin pfet diode at 1 uA/um -0.055, +0.207, +0.064; a res_high_po_0p35 at 20 uA +0.14, +0.072, -0.144. For each, the ss_hot and ff_cold deviations are nearly equal and opposite, because ss_hot and ff_cold are opposite in both process and temperature. Any sum or difference of them keeps that, so a generator that raises ff_cold lowers ss_hot by about as much, and ss_hot had 0.34 dB of P1dB to give (12.34 dBm with the varactors and the first level). A wanted shape that is higher at both ends than in the middle needs a nonlinear generator, for example the larger of two level stacks.

## Why the density target is the better lever, and why it is not built

The density that the calibration sets is the lever whose wanted shape is one-sided: ff_cold wants less (its gm3 crossing is 8.2 uA/um at its vcas), ss_hot and tt want as much or more for IMD3. Its design needs a reference current that follows the thin nfet's crossing over the corners without borrowing the resistor corner, which the locked corners pair with the MOS corner but a wafer does not. The crossing falls at the cold and fast corners (12.8 at tt, 13.3 at ss_hot, 10.8 at ss_cold and 8.2 uA/um at ff_cold, doc/gm3_bias.md). A specific-current reference (a resistor-free current reference whose output follows mu Cox Vt^2) follows the temperature part but, by estimate, only 0.92 of tt at ff_cold, against the 0.64 that the crossing asks. This was not built.

## What landed

The varactors' IMD3 room was spent on vcas instead. The level stack's diode became a longer, wider one at a lower density (W = 22 um, L = 2 um, about 7 uA/um, over 300 ohm), which moves less with process than the short diode over 1 kohm: ff_cold sits 0.065 V below tt in place of 0.095 V (doc/vcas_gen.md, section Results). With it the power bench gives 12.31 dBm and 16.3 % at ff_cold, 12.81 dBm at ss_hot, and 5.41 V of drain peak at tt at 3.6 V, so every locked row is met, by 0.31 dB at ff_cold and 0.09 V at tt. That is less room than a design review accepts, and it stays so until the density target above is built.
