# gm3 bias points of the driver and power stage

Stale in part: these runs predate the gate varactors and the 0.05 V higher vcas of the present circuit (doc/vcas_gen.md, section Results), and `make gm3` was not run again on it. The crossings below are at the older vcas of each corner. The model bench, which fits the crossing against vcas at each corner, gave 8.22, 8.97 and 9.78 uA/um at ff_cold for vcas of 1.827, 1.975 and 2.124 V (design runs of `signoff sim signoff/spurcal.toml model --corner ff_cold`, doc/failures/vcas_corner_symmetry.md), about 5 uA/um per volt, so the 0.05 V adds about 0.25 uA/um there; the CI run prints the crossing at each corner as zero_crossing_ua_um.

The power stage biases its nfet_01v8 common-source devices (L = 0.15 um) in deep class AB, below the density where gm3 of the device crosses zero, so its gm3 is positive. The driver uses the same device in light class AB above that density, where gm3 is negative, and the two third-order products cancel (Jin et al., "A highly linear fully integrated CMOS power amplifier with an analog predistortion technique", sections 2 and 3). Both densities are set by the DACs. The power-stage DAC runs from a 50 uA copy of iref with a unit of iref / 2 into a 90 um bias device that mirrors into 440 um per side. The driver DAC runs from 0.35 x iref with a unit of 0.175 x iref into a 15 um bias device that mirrors into 80 um per side, and its code is the power-stage code plus OFFSET = 8.

## How the figures were made

Every figure here comes from schematic runs made by `make gm3` on commit d4fd4a0 (sign-off's ngspice settings), which runs `python3 tools/gm3_sweep.py --build build/gm3 --plot doc/gm3_sweep.png` at tt, ss_hot, ss_cold and ff_cold. At each corner it runs two decks:

- benches/gm3_sweep.sp is a DC sweep of the gate of one power-stage CS side (w = 440 um, nf = 88) under its nfet_g5v0d10v5 cascode, with the cascode gate at the circuit's own vcas at that corner (read from the bias deck's operating point at code 32) and the drain at vrf. Vgs runs from 0.2 V to 1.2 V in 0.5 mV steps.
- benches/gm3_bias.sp is an operating point of spurcal_core with the codes held as logic levels, the half cell on and cal_done high, at power-stage codes 24, 32 and 55. It prints the drain current of every CS device.

gm3 is the third Taylor coefficient of Id(Vgs), that is (1/6) d3Id/dVgs3, taken from a fifth-order polynomial fitted over ±20 mV about each point. The zero crossing is where gm3 first falls from positive to negative, read as Id / W.

![gm3 per um against density](gm3_sweep.png)

## Results

| corner | vcas (V) | gm3 zero crossing | power stage at 24 / 32 / 55 | driver at 24 / 32 / 55 |
|---|---|---|---|---|
| tt | 1.916 | 12.78 | 7.04 / 9.32 / 15.82 | 19.10 / 23.79 / 37.19 |
| ss_hot | 1.993 | 13.31 | 6.81 / 9.02 / 15.27 | 18.51 / 23.11 / 36.19 |
| ss_cold | 2.016 | 10.79 | 6.63 / 8.64 / 13.36 | 18.26 / 22.70 / 34.22 |
| ff_cold | 1.827 | 8.19 | 7.49 / 9.91 / 16.82 | 20.41 / 25.43 / 39.61 |

Densities are in uA/um. The columns are power-stage codes, and the driver runs at code + 8 (32, 40 and 63).

The calibration puts the array at 10 uA/um (30 x iref in the 150 um replica). That is below the crossing at tt, ss_hot and ss_cold, by 22, 25 and 7 %, but above it at ff_cold, where the crossing falls to 8.2 uA/um with the generator's vcas of 1.83 V. This is why the stage compresses from small signal on at ff_cold and P1dB there is short (doc/rf_design.md, sections Load line and room and Density against IMD3). The driver is above the crossing at every corner and code by at least 1.4 times.

## Caveats

This bench keeps the cascode, so the CS Vds falls as the current rises, as it does in the stage, and the crossing moves with vcas: at ff_cold it was 12.9 uA/um with vcas held at 2.2 V in the sweep of the first landing. These are DC figures and show only the sign of gm3 at each bias point; the two-tone model bench judges the cancellation.
