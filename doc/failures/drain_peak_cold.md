# Drain peak at P1dB with typical devices at -40 C

With every RF supply at 3.6 V, typical devices at -40 C and vdd at 1.8 V, the higher power-stage cascode drain peaks at 5.66 V at P1dB, against the specification's 5.5 V. The locked drain-peak row runs typical devices at 27 C only, where the peak is 5.41 V, so sign-off did not see it. The own row drain_peak_cold now runs that corner in CI and stays pending.

All figures below are design runs of `signoff sim signoff/spurcal.toml power --corner C --at temp=T --at vrf=V --samples 0` on the circuits of commit 25049f3 (extracted power stage, other blocks schematic, the power bench's staircase), or on copies of that work tree with the change that each attempt names. A corner named by process takes the resistor, capacitor and vdd settings of the locked corner of that process (tt nominal at 1.8 V, ss high at 1.62 V, ff low at 1.98 V).

## The fault over temperature

Drain peak at P1dB with every RF supply at 3.6 V (V):

| devices | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 5.66 | 5.41 | 5.25 |
| ss | 5.25 | 5.09 | 4.96 |
| ff | 4.95 | 5.28 | 4.99 |

A copy of the power bench whose staircase has two small-signal levels (-30 and -28.5 dBm, 30 ns each) and then -8.5 to -5.5 dBm of input in 1 dB steps, each held for 400 ns so that the centre taps and vcas have settled, gives 5.71 V at tt and -40 C (P1dB 16.50 dBm), against 5.66 V from the staircase.

## Cause

The power stage is current-limited. At the peak of each cycle its CS device runs in triode at a drain voltage that vcas sets, and its current there grows as the mobility rises at cold. At tt and -40 C the gain rises by up to 0.21 dB, is back at its small-signal value at 15.0 dBm and then falls steeply, so P1dB (16.26 dBm) is close to saturation and each drain swings 2.12 V about 3.53 V. At 27 C the same corner reaches P1dB at 15.13 dBm with 1.86 V of swing. vcas is flat over temperature (1.984 V at -40 C, 1.987 V at 27 C in these runs).

The two corners that hold P1dB nearest to 12 dBm behave differently. At ff_cold the stage sits above its gm3 crossing and compresses from small signal on, so P1dB (12.29 dBm) comes at 1.39 V of swing. At ff, 85 C, vdd 1.62 V and vrf 3.0 V, P1dB is 12.05 dBm at 1.36 V of swing, and about half of that compression is in the driver path. ff_cold shares its temperature and supply with the failing corner, so any cure that lowers the stage's current limit through vcas, the load line or the cascode also lowers ff_cold's P1dB, unless it raises vcas at ff relative to tt. Every tracking element that the generator has does the opposite (doc/failures/vcas_corner_symmetry.md).

## Attempts

| attempt | tt, -40 C, 3.6 V: peak (V) / P1dB (dBm) | ff_cold: P1dB (dBm) / PAE (%) | ff, 85 C, 3.0 V: P1dB (dBm) |
|---|---|---|---|
| none (circuits of commit 25049f3) | 5.66 / 16.26 | 12.29 / 16.66 | 12.05 |
| 1. vcas 80 mV lower | 5.47 / 15.44 | 11.39 / 14.64 | |
| 2. drain clamps, 40 um | 5.54 / 15.82 | | 11.98 |
| 2. drain clamps, 160 um | 5.35 / 15.09 | | 11.78 |
| 2. drain clamps, 110 um | | 12.05 / 16.24 | |
| 3. clamps of 110 um, generator rising with temperature | 5.41 / 15.35 | 12.11 / 16.38 | 12.03 |
| 3. clamps of 140 um, the diode at 18 um (vcas 12 to 16 mV higher) | 5.38 / 15.26 | 12.13 / 16.43 | 12.01 |

1. A source of -80 mV under the level resistor of vcas_gen moves vcas down by 79 mV, which is what a generator falling toward cold would do at -40 C. The peak is met, but P1dB at ff_cold falls 0.9 dB, below 12 dBm.
2. A thick nfet (nfet_g5v0d10v5, L = 0.5 um, body at vss) from each drain to vrf_ps, gate on the drain, conducts once the drain rises about 1.5 V above vrf_ps (10 uA/um in a DC sweep at tt and -40 C). Its threshold is lowest at the fast corners (1.44 V at ff_cold, 1.35 V at ff, 85 C and 3.0 V), where P1dB has the least room, and its square-law turn-on is too soft to spare the 1.36 to 1.39 V of swing at the fast corners' P1dB while holding tt at -40 C near 1.85 V. Every width that helps the peak lowers P1dB at ff, 85 C below 12.05 dBm.
3. The clamps with a level stack whose pfet diode is narrowed from 22 to 18.5 um, above its zero-temperature-coefficient density, and whose level resistor is removed. vcas then rises with temperature and stands 8 mV higher at ff_cold and 29 mV higher at ff, 85 C, 3.0 V, with tt at -40 C unchanged. The model bench at tt on the 110 um copy gives IMD3 -33.76 dBc (-33.38 dBc in CI), but the stretch row's advantage falls from -1.60 to -2.08 dB, more than a tenth worse. P1dB at ff, 85 C stays 0.02 dB below today's, and ff_cold loses 0.17 dB of its 0.29 dB. vcas has little authority there, because the driver path carries half of the compression. With the 110 um clamps and vcas raised 35 mV by a source under the level resistor, P1dB at ff, 85 C, 3.0 V only returns to 12.05 dBm.

## What would cure it

The lever that separates ff_cold from tt at -40 C is the power stage's density against its gm3 crossing. A calibration target that follows the crossing would put ff_cold below it. At ff_cold, holding the code 6 below the trim code took P1dB from 12.63 to 15.90 dBm (doc/rf_design.md, section Load line and room), which leaves room for a generator that falls toward cold as in attempt 1. That target is a new block and is not built, so the row stays pending with its best figure, 5.66 V from the present circuit.
