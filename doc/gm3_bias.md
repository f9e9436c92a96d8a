# gm3 bias points of the driver and power stage

The power stage biases its nfet_01v8 common-source devices (L = 0.15 um) in deep class AB, below the density where gm3 of the device crosses zero, so its gm3 is positive. The driver uses the same device in light class AB above that density, where gm3 is negative, and the two third-order products cancel (Jin et al., "A highly linear fully integrated CMOS power amplifier with an analog predistortion technique", sections 2 and 3). Both densities are set by the DACs. The power-stage DAC runs from iref with a unit of iref / 2 into a 96 um bias device that mirrors into 300 um per side. The driver DAC runs from 2 x iref with a unit of iref into a 68 um bias device that mirrors into 80 um per side, and its code is the power-stage code plus OFFSET = 8.

We call the ratio of driver density to power-stage density k_d. From the widths alone, one DAC unit gives the driver 2 x 96 / 68 = 2.82 times the density it gives the power stage, and the offset raises that to 2.82 x (code + 8) / (code + 0.5) at a given code. The simulated k_d is lower, because each CS device runs at a higher Vds than its diode-connected bias device. At L = 0.15 um that gives the power-stage CS 3.4 to 4.6 times its bias current per side, where the width ratio is 3.125.

## How the figures were made

Every figure here comes from schematic runs made by `make gm3`, which runs `python3 tools/gm3_sweep.py --build build/gm3 --plot doc/gm3_sweep.png` at tt, ss_cold and ff_cold. At each corner it runs two decks:

- benches/gm3_sweep.sp is a DC sweep of the gate of one power-stage CS side (w = 300 um, nf = 60) under its nfet_g5v0d10v5 cascode, with the cascode gate at 2.2 V and the drain at vrf. Vgs runs from 0.2 V to 1.2 V in 0.5 mV steps.
- benches/gm3_bias.sp is an operating point of spurcal_core with the codes held as logic levels, the half cell on and cal_done high, at power-stage codes 24, 32 and 55. It prints the drain current of every CS device.

gm3 is the third Taylor coefficient of Id(Vgs), that is (1/6) d3Id/dVgs3, taken from a fifth-order polynomial fitted over ±20 mV about each point. The zero crossing is where gm3 first falls from positive to negative, read as Id / W.

![gm3 per um against density](gm3_sweep.png)

## Results

| corner | gm3 zero crossing | power stage at 24 / 32 / 55 | driver at 24 / 32 / 55 | k_d at 24 / 32 / 55 |
|---|---|---|---|---|
| tt | 13.96 | 7.99 / 10.17 / 16.02 | 24.14 / 29.16 / 42.89 | 3.02 / 2.87 / 2.68 |
| ss_cold | 12.53 | 7.47 / 9.57 / 15.32 | 23.40 / 28.52 / 42.72 | 3.13 / 2.98 / 2.79 |
| ff_cold | 12.90 | 9.28 / 11.80 / 18.45 | 27.36 / 32.66 / 46.50 | 2.95 / 2.77 / 2.52 |

Densities are in uA/um. The columns are power-stage codes, and the driver runs at code + 8 (32, 40 and 63).

The driver is above the crossing at every corner and code extreme, by at least 1.7 times (tt, code 24). The power stage is below the crossing at codes 24 and 32 at every corner, with the least margin at ff_cold and code 32 (11.80 against 12.90). At code 55 the power stage is above the crossing at all three corners (15.3 to 18.5 uA/um against 12.5 to 14.0). So with the codes held, the fixed offset keeps the driver on its side at every corner and code extreme, but the power stage is on the wrong side at code 55.

## What this means for k_d and OFFSET

The driver side has a large margin. With the power stage near 10 uA/um, the driver stays above the crossing for any k_d above about 1.4, and the offset only moves k_d by 11 to 15 percent between codes 24 and 55. We therefore see no reason from these runs to change k_d or OFFSET = 8.

The power stage is the side to watch. Its density is what the calibration sets, because the SAR trims the DAC until the replica, which sits at the CS gate voltage, carries 30 x iref (1.5 mA), and that is 10 uA/um in its 150 um. Interpolating the table, 10 uA/um is reached near code 31 at tt, 34 at ss_cold and 26 at ff_cold, so with an exact iref the corners alone do not take the code to either extreme. A code of 55 after calibration would mean the DAC unit is 1.6 to 2 times low, and the driver unit would then be low too, so the driver would sit near k_d x 10 = 25 to 28 uA/um. These are inferences from the held-code runs, since the calibration itself has not been run at these corners. The margin below the crossing at 10 uA/um is 20 to 28 percent, smallest at ss_cold.

## Caveats

Note that the crossing from this bench is lower than the 15 to 18 uA/um that earlier sweeps at a fixed Vds gave. This bench keeps the cascode, so the CS Vds falls as the current rises (at tt from 1.04 V at 8 uA/um to 0.96 V at 16 uA/um), as it does in the stage. The fixed-Vds sweeps are not part of any committed bench, so their figure is not reproduced here.

The sweep holds the cascode gate at 2.2 V, while the operating points give vcas = 2.18 V at tt, 2.30 V at ss_cold and 2.25 V at ff_cold. The sweep's CS Vds at ss_cold is therefore about 0.1 V lower than in the stage.

These are DC figures and show only the sign of gm3 at each bias point. Whether the two products cancel also depends on their size and on the interstage, which the two-tone model bench will judge once it is built.
