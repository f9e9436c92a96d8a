# gm3 bias points of the driver and power stage

The power stage biases its nfet_01v8 common-source devices (L = 0.15 um) in deep class AB, below the density where gm3 of the device crosses zero, so its gm3 is positive. The driver uses the same device in light class AB above that density, where gm3 is negative, and the two third-order products cancel (Jin et al., "A highly linear fully integrated CMOS power amplifier with an analog predistortion technique", sections 2 and 3). Both densities are set by the DACs. The power-stage DAC runs from 0.39 x iref into a 35 um bias device that mirrors into 440 um per side. The driver DAC runs from about 0.11 x iref into a 5 um bias device that mirrors into 80 um per side, and its code is the power-stage code plus OFFSET = 8. Both give the stage currents at a code that the earlier 90 um and 15 um copies gave (doc/bias_dev.md).

## How the figures were made

Every figure here comes from schematic runs made by `make gm3` on the circuits of commit 9de9d08 (sign-off's ngspice settings), which runs `python3 tools/gm3_sweep.py --build build/gm3 --plot doc/gm3_sweep.png` at tt, ss_hot, ss_cold and ff_cold. At each corner it runs two decks:

- benches/gm3_sweep.sp is a DC sweep of the gate of one power-stage CS side (w = 440 um, nf = 88) under its nfet_g5v0d10v5 cascode, with the cascode gate at the circuit's own vcas at that corner (read from the bias deck's operating point at code 32) and the drain at vrf. Vgs runs from 0.2 V to 1.2 V in 0.5 mV steps.
- benches/gm3_bias.sp is an operating point of spurcal_core with the codes held as logic levels, the half cell on and cal_done high, at power-stage codes 24, 32 and 55. It prints the drain current of every CS device.

gm3 is the third Taylor coefficient of Id(Vgs), that is (1/6) d3Id/dVgs3, taken from a fifth-order polynomial fitted over ±20 mV about each point. The zero crossing is where gm3 first falls from positive to negative, read as Id / W.

![gm3 per um against density](gm3_sweep.png)

## Results

| corner | vcas (V) | gm3 zero crossing | power stage at 24 / 32 / 55 | driver at 24 / 32 / 55 |
|---|---|---|---|---|
| tt | 1.991 | 13.01 | 7.08 / 9.36 / 15.89 | 18.96 / 23.61 / 36.88 |
| ss_hot | 2.035 | 13.54 | 6.81 / 9.01 / 15.33 | 18.26 / 22.75 / 35.62 |
| ss_cold | 2.039 | 10.86 | 6.71 / 8.89 / 15.03 | 17.50 / 21.78 / 33.79 |
| ff_cold | 1.925 | 8.70 | 7.56 / 10.01 / 16.99 | 20.15 / 25.16 / 39.38 |

Densities are in uA/um. The columns are power-stage codes, and the driver runs at code + 8 (32, 40 and 63).

The calibration puts the array at 10 uA/um (30 x iref in the 150 um replica). That is below the crossing at tt, ss_hot and ss_cold, by 23, 26 and 8 %, but above it at ff_cold, where the crossing is 8.7 uA/um at the generator's vcas of 1.925 V. The power stage there compresses from small signal on; P1dB at ff_cold is met by 0.29 dB in the CI run of commit 9de9d08 because vcas was raised there (doc/vcas_gen.md), not because the stage is on its side (doc/failures/vcas_corner_symmetry.md). The driver is above the crossing at every corner and code, by at least 1.35 times. On commit 4739392 the driver's densities at ss were lower (20.10 uA/um at ss_cold and code 55), because its DAC ran out of compliance there (doc/failures/driver_dac_compliance.md).

## Caveats

This bench keeps the cascode, so the CS Vds falls as the current rises, as it does in the stage, and the crossing moves with vcas: at ff_cold it was 12.9 uA/um with vcas held at 2.2 V in the sweep of the first landing. These are DC figures and show only the sign of gm3 at each bias point; the two-tone model bench judges the cancellation.
