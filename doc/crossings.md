# Crossing runs

## Run on the circuits of commit 9de9d08

`make crossings` was run again on the circuits of commit 9de9d08 (smaller bias copies with the driver's follower on an 80 um load, enlarged vrf_aux detector pairs), design decks only, schematic. The sign-off benches at the crossings (startup, ps_bias, main, sparam) were not run again. The driver's bias loop now has gain at every crossing, and the vcas settling check still fails at three of them.

| block | bench | ss_cold_high | ff_hot_low | ff_cap_high | ss_cap_low |
|---|---|---|---|---|---|
| comparator | comparator_check, half-LSB decisions | correct | correct | correct | correct |
| comparator | comparator_powerup | low at idle | same | same | same |
| vcas_gen | vcas_ok, settling after a late reference (1 us max) | 1.25 us, fails | 1.02 us, fails | 1.28 us, fails | 0.997 us |
| vcas_gen, power_stage | vcas_switch, vcas with cal_done high and low | 2.046 V, no shift | 1.914 V | 1.949 V | 2.011 V |
| bias_dev | bias_dev_loop, DC gain and phase margin, power stage / driver | 45.1 / 43.1 dB, 97.5 / 91.8 deg | 28.0 / 26.4 dB, 100.2 / 85.7 deg | 37.4 / 33.3 dB, 96.6 / 95.7 deg | 39.0 / 38.8 dB, 100.2 / 82.1 deg |
| bias_dev | bias_dev_startup, replica and driver settling, code step, end check short | 0.23 and 1.65 us, 77 ns, -0.2 % | 0.24 and 0.98 us, 95 ns, 0.0 % | 0.21 and 1.69 us, 79 ns, +0.5 % | 0.21 and 1.01 us, 95 ns, -3.2 % |
| bias_ref | vrf_detect, rising trip point | 2.58 V | 2.47 V | 2.83 V | 2.28 V |
| driver, passives, power_stage | rf_design ac at the trim code 2, output gain at 2.5 GHz and tilt | 19.16 dB, -1.41 dB | 11.48 dB, +0.51 dB | 18.19 dB, -1.22 dB | 12.99 dB, +0.67 dB |

- The driver's bias loop at ss_cap_low had no gain on commit 4739392 (its DAC node at 1.54 V of 1.62 V). Its node now sits at 1.26 V with 38.8 dB of loop gain (doc/failures/driver_dac_compliance.md).
- vcas settling after a late reference is unchanged at 1.0 to 1.3 us against the deck's 1 us, since nothing on the vcas path changed. At the locked corners the sign-off startup bench gives 0.16 to 0.40 us. Not mended.
- The code step of the bias devices settles in 77 to 95 ns against the deck's 100 ns, closer than before (doc/bias_dev.md). The SAR's step is 200 ns.
- The trimmed tilt of +1.19 dB at ff_hot_low below was not run again.

## Run on the circuits of commit 4739392

This run is older than the circuit.

`make crossings` was run again on the circuits of commit 4739392 (gate varactors, the new vcas level stack), design decks only, schematic. The sign-off benches at the crossings (startup, ps_bias, main) were not run again. Two checks fail, and both failed the same way on a copy of commit 5aafecd, the circuit before this landing, run alongside:

| block | bench | ss_cold_high | ff_hot_low | ff_cap_high | ss_cap_low |
|---|---|---|---|---|---|
| comparator | comparator_check, half-LSB decisions | correct | correct | correct | correct |
| comparator | comparator_powerup | low at idle | same | same | same |
| vcas_gen | vcas_ok, settling after a late reference (1 us max) | 1.25 us, fails | 1.01 us, fails | 1.29 us, fails | 0.99 us |
| vcas_gen, power_stage | vcas_switch, vcas with cal_done high and low | 2.046 V, no shift | 1.914 V | 1.949 V | 2.011 V |
| bias_dev | bias_dev_loop, phase margin of the power stage's loop / driver's loop | 83.6 / 102.7 deg | 90.2 / 117.8 deg | 82.2 / 105.5 deg | 100.0 deg / the driver's loop has -3.7 dB of DC gain, fails |
| bias_dev | bias_dev_startup, replica and driver settling | 0 and 1.72 us | 0.02 and 0.94 us | 0 and 1.76 us | 0 and 1.00 us |
| bias_ref | vrf_detect, rising trip point | 2.63 V | 2.54 V | 2.87 V | 2.36 V |
| driver, passives, power_stage | rf_design ac at the trim code 2, output gain at 2.5 GHz and tilt | 18.37 dB, -1.22 dB | 11.55 dB, +0.50 dB | 19.13 dB, -1.41 dB | 12.36 dB, +0.67 dB |

- vcas settling. Since the vcas MIM went to 20 pF (doc/failures/vcas_dip_code_step.md) the design deck's settling after a late reference is 1.0 to 1.3 us at the crossings, against the 1 us that the deck holds it to (5aafecd: 1.32 us at ss_cold_high, 1.34 us at ff_cap_high). At the locked corners the sign-off startup bench gives 0.16 to 0.40 us. Not mended here.
- The driver's bias loop at ss_cap_low (slow devices, 85 C, vdd 1.62 V, resistors low). The driver DAC's node sits at 1.54 V of the 1.62 V supply, so the loop has no gain and its driver current is not held (5aafecd: -4.2 dB). The power stage's loop works there. Not mended here; the RF rows were not run at this crossing.
- The ac runs hold the trim at code 2, the reset value, so their tilts are not the trimmed tilts of the sign-off sparam bench.
- At ff_hot_low, with the least gain of the four in the ac runs, two sign-off benches were run: `signoff sim signoff/spurcal.toml main --corner ff_cold --samples 0 --at temp=85 --at vdd=1.62 --at vrf=3.0` gives 16.83 dB of whole-circuit gain, 97.02 cycles and an Iq error of 4.37 %, and `... sparam` with the same settings gives 17.15 dB with trim code 1 and a tilt of +1.19 dB, outside the -1 to 1 dB of our own tilt row (K at least 204). The crossing keeps the ff_cold corner's res and cap corners. The tilt there is listed, not mended. The ac runs' 'output' gain is the stage chain's, not the transducer gain of main, so the two differ.

The older record below was made on the circuit before commit a5f559f.


The locked corners pair the slow devices with heat or cold at the low supplies and the fast devices with cold at the high supplies. The specification's ranges also allow the crossings below, and each block's shortest bench was run once at them before the corners were closed. The crossing corners are in tools/crossings.toml.

| crossing | process | vdd (V) | vrf (V) | temp (C) | res, cap |
|---|---|---|---|---|---|
| ss_cold_high | ss | 1.98 | 3.6 | -40 | high, high |
| ff_hot_low | ff | 1.62 | 3.0 | 85 | low, low |
| ff_cap_high | ff | 1.98 | 3.6 | -40 | high, high |
| ss_cap_low | ss | 1.62 | 3.0 | 85 | low, low |

`make crossings` runs the design decks at these four corners in sign-off's ngspice settings, all on the schematic. The sign-off benches were run at the first two with `signoff sim` and `--at`, which changes vdd, vrf and temperature of a locked corner but not its res and cap corner; the power stage there is the extracted one.

## Results

| block | bench | ss_cold_high | ff_hot_low | ff_cap_high | ss_cap_low |
|---|---|---|---|---|---|
| comparator | comparator_check, half-LSB decisions | correct | correct | correct | correct |
| comparator | comparator_powerup | low at idle, high with the replica | same | same | same |
| vcas_gen | vcas_ok, settling after a late reference | 0.70 us, vcas_ok at 0.77 % | 0.58 us, 1.81 % | 0.69 us, 0.57 % | 0.60 us, 1.97 % |
| vcas_gen, power_stage | vcas_switch, vcas with cal_done high and low | 1.988 V, no shift | 1.852 V | 1.724 V | 2.168 V |
| bias_dev | bias_dev_loop, phase margin of the power stage's loop | 82.6 deg | 88.9 deg | 82.4 deg | 94.9 deg |
| bias_dev | bias_dev_startup, replica and driver settling | 0 and 0.26 us | 0.005 and 0.06 us | 0 and 0.28 us | 0 and 0.09 us |
| bias_ref | vrf_detect, rising trip point | 2.63 V | 2.54 V | 2.87 V | 2.36 V |
| driver, passives, power_stage | rf_design ac, transducer gain at 2.5 GHz and tilt | 23.7 dB, -1.95 dB | 15.0 dB, +2.74 dB | 22.8 dB, -1.94 dB | 17.3 dB, +2.67 dB |
| bias_ref, vcas_gen | startup, reference and vcas settling (signoff sim) | 0 and 0.32 us | 0 and 0.33 us | not run | not run |
| power_stage | ps_bias, extracted (signoff sim) | 2.29 % | 4.72 % | not run | not run |
| whole circuit | main (signoff sim), cycles, Iq error, gain | 97, 0.71 %, 22.53 dB | 97, 4.02 %, 15.63 dB | not run | not run |

The commands were `make crossings` for the design decks, and for the sign-off benches `signoff sim signoff/spurcal.toml startup --corner ss_cold --at vdd=1.98`, `... startup --corner ff_cold --at temp=85 --at vdd=1.62`, `signoff sim signoff/power_stage.toml ps_bias` with the same settings and vrf 3.6 and 3.0 V, and `signoff sim signoff/spurcal.toml main --samples 0` with `--at vdd=1.98 --at vrf=3.6` at ss_cold and `--at temp=85 --at vdd=1.62 --at vrf=3.0` at ff_cold.

## What the crossings found

Every block keeps working at the crossings. Two cases are worth a note.

The bias-device start-up deck failed at three of the four crossings on its first run, because the replica was already within 1 % of its final current when the supply ramp ended and the measure found no crossing after the ramp. The deck now takes the last fall through the band over the whole run and reads 0 when the device is in band by the end of the ramp. This was a fault of the deck, not of the circuit.

Fast devices that are hot at the low supply, and slow devices with the cap low, give the least gain: 15.0 and 17.3 dB at 2.5 GHz on the schematic, and 15.63 dB in main at ff_hot_low on the extracted power stage. The cap-low corner detunes both tanks upwards (peak near 2.67 GHz), which the switched MIM trim of doc/rf_design.md would take out. The margin to the specification's 14 dB is thin, so main at ff_hot_low is kept as a case to repeat after every change to the tanks. Both cases stay within the rows, so no new row was added.
