# Cascode gate generator (vcas_gen)

vcas is the gate of every thick-oxide cascode in the driver and the power stage. The power stage is current-limited, so vcas sets the current at which it compresses, and with it P1dB, PAE and the drain peak at 3.6 V. Each corner therefore has a window of vcas: its lower edge is set by P1dB and PAE at the corner's own vrf, its upper edge by the 5.5 V drain peak at 3.6 V. The window moves with the corner in a way that no single device copies, so we make vcas from a level stack whose spread over the corners follows the windows: a thick pfet diode at 30 uA/um over a poly resistor, fed by a copy of iref.

## How vcas is set

bias_ref sinks a 50 uA copy of iref from the ivcas pin. A thick pfet mirror on vrf_aux (L = 4 um) multiplies it by three into vrep. There the current flows through a diode-connected pfet_g5v0d10v5 (W = 5 um, L = 0.5 um, well tied to its source) and a short res_high_po_1p41 (l = 1 um, about 300 ohm) to vss. The diode is W = 22 um, L = 2 um (two fingers) since the gate varactors landed; the text and tables below describe the first diode (W = 5 um, L = 0.5 um, with a 1 kohm resistor) where they say 30 uA/um. At 30 uA/um the pfet's Vsg rises with temperature and falls at the fast corner, and the resistor follows the resistor corner, which is high at the ss corners and low at ff_cold. The sum lands at the corners as follows.

| corner | vcas at vrf 3.0 V (V) | at 3.6 V (V) | at its own vrf (V) |
|---|---|---|---|
| tt | 1.917 | 1.913 | 1.916 (3.3 V) |
| ss_hot | 1.993 | 1.993 | 1.993 (3.0 V) |
| ss_cold | 2.016 | 2.012 | 2.016 (3.0 V) |
| ff_cold | 1.835 | 1.827 | 1.827 (3.6 V) |

The iref copy from bias_ref rises by about 1% from vrf 3.0 to 3.6 V. A thick nfet of W/L = 0.42/8 with its gate on the mirror's diode node takes a few microamperes more from vrep as vrf rises, so vcas stays flat or falls by up to 9 mV over that range.

A 5 kohm res_high_po_0p35 joins vrep to vcas, which carries the 70 x 70 um MIM of spurcal_core and the gates of 880 um and 160 um of cascodes. No load draws DC current from vcas. The stack's own impedance is near 3 kohm, so vcas settles within about 0.5 us of the reference.

| port | direction | level | use |
|---|---|---|---|
| ivcas | sink to bias_ref | one pfet Vsg below vrf_aux | 50 uA copy of iref |
| vrf_aux | supply | 3.0 to 3.6 V | mirror, level stack, settle comparator |
| vdd | supply | 1.62 to 1.98 V | vcas_ok logic |
| vss | ground | | |
| vcas | output | 1.8 to 2.05 V | cascode gates of both stages |
| vcas_ok | output, vdd logic | | high once vcas is within about 2% of its final value |

The block draws about 230 uA from vrf_aux (0.75 mW at 3.3 V) and a few microamperes from vdd.

## vcas_ok

vrep - vcas is the drop of the decoupling cap's charging current across the 5 kohm resistor, so it is zero once vcas has settled, and nothing has to match vcas. A thick nfet pair compares the two ends. The vcas side is 3/2 as wide as the vrep side, so the pair balances with vcas about 15 mV below vrep. Two thick inverters on vrf_aux give the level shifter a full-swing gate, and three inverters on vdd give the output edge. With no iref a 20 um long nfet holds the comparator output low, and with vrf_aux down the level shifter is off, so vcas_ok is low in both cases.

vcas_ok only tells that vcas has settled to the present reference. A reference that ramps slowly drags vcas along with it, and vcas_ok can then be high before the reference itself is final.

## Results

The gate varactors of circuits/gate_comp.spice gave 1.3 to 2.5 dB of IMD3, which paid for more vcas. The level stack now has a longer and wider diode (W = 22 um, L = 2 um, about 7 uA/um) over a 300 ohm resistor, in place of the 5 um by 0.5 um diode at 30 uA/um over 1 kohm. A longer diode at a lower density moves less with process than the short one with its larger resistor: relative to tt, ff_cold is 0.065 V lower against 0.095 V, and ss_hot 0.045 V higher against 0.083 V. A schematic operating point of bias_ref and vcas_gen alone (design deck, not kept) gives 1.991, 2.036, 2.040 and 1.926 V at tt, ss_hot, ss_cold and ff_cold at their own vrf, against 1.955, 2.038, 2.059 and 1.860 V with the first diode and a 1.3 kohm resistor. With it the power bench (design runs on the work tree of 2026-12-23, extracted power stage) gives P1dB of 14.94, 12.81, 14.49 and 12.31 dBm, PAE of 24.1, 18.1, 24.5 and 16.3 %, and a drain peak at 3.6 V of 5.41 V at tt, the highest. The README has the CI figures of this circuit. The tables below are of the first diode and the 1 kohm resistor and were not run again.

Figures are from the work tree of 2026-12-23 with ngspice 45 in sign-off's mode (one thread, HSPICE compatibility). The power and margin runs below were made with a 200 um replica, so with the array at 7.5 uA/um (commit 3d8fff0). The landed circuit went back to 10 uA/um for IMD3, and there P1dB at ff_cold is 9.07 dBm with this generator (doc/rf_design.md, section Density against IMD3). The README has the figures of the landed circuit.

The vcas table above comes from `make vcas-switch` with SPICE_USERINIT_DIR pointing at sign-off's start-up file (own vrf, schematic), and the 3.0 and 3.6 V columns from operating points of bias_ref and vcas_gen alone at each corner (design decks, not kept).

Power bench, `signoff sim signoff/spurcal.toml power --corner C --samples 0`, extracted power stage and schematic of the other blocks. The bench runs each corner at its own vrf and at 3.6 V.

| corner | vcas (V) | P1dB (dBm) | PAE (%) | P1dB at 3.6 V (dBm) | drain peak at 3.6 V (V) |
|---|---|---|---|---|---|
| tt | 1.916 | 14.43 | 21.3 | 14.59 | 5.31 |
| ss_hot | 1.993 | 12.51 | 16.4 | 12.89 | 4.91 |
| ss_cold | 2.016 | 14.80 | 23.8 | 15.17 | 5.30 |
| ff_cold | 1.827 | 14.53 | 21.0 | 14.53 | 5.36 |

At 7.5 uA/um every corner meets P1dB, PAE and the drain peak. `signoff sim signoff/spurcal.toml startup --corner ss_cold --samples 0` gives vcas_settle_us of 0.45 us after a 1 us supply ramp and 0 after a 100 us ramp.

## Margin runs

On the circuit of commit 4739392 (gate varactors, the 22 um by 2 um diode), each corner's power bench was run with the generator's output moved 50 mV down and up: `signoff sim signoff/spurcal.toml power --corner C --samples 0` on copies of that commit with a source under the level resistor (the `--trim` change of tools/load_sweep.py, design runs only), extracted power stage. Each corner at its own vrf for P1dB and PAE, and at 3.6 V for the drain peak:

| corner | vcas - 50 mV: P1dB (dBm) / PAE (%) / peak at 3.6 V (V) | nominal (CI) | vcas + 50 mV |
|---|---|---|---|
| tt | 14.44 / 22.5 / 5.30 | 14.94 / 24.1 / 5.41 | 15.42 / 25.7 / 5.51 |
| ss_hot | 12.26 / 16.8 / 4.87 | 12.81 / 18.1 / 4.95 | 13.30 / 19.3 / 5.03 |
| ss_cold | 13.95 / 22.9 / 5.13 | 14.49 / 24.5 / 5.24 | 15.02 / 26.3 / 5.35 |
| ff_cold | 11.75 / 15.1 / 4.87 | 12.31 / 16.3 / 4.95 | 12.83 / 17.6 / 5.04 |

Two edges fall inside 50 mV: P1dB at ff_cold 50 mV low (11.75 dBm against 12) and the drain peak at tt 50 mV high (5.51 V against 5.5). Their room is about 29 mV and 44 mV of vcas. ss_hot and ss_cold keep 50 mV either way. The reason the two ends cannot both be widened by the generator is in doc/failures/vcas_corner_symmetry.md.

The two edges were run again on the circuit of commit 9de9d08 (smaller bias copies, array columns in pairs), in the same way, extracted power stage: P1dB at ff_cold with vcas 50 mV low is 11.72 dBm (PAE 15.37 %), against 12.29 dBm nominal in its CI run, and the drain peak at tt and 3.6 V with vcas 50 mV high is 5.52 V, against 5.41 V. Their room is about 25 mV and 42 mV of vcas. The other two corners were not run again.

### Earlier margin runs (first diode, 7.5 uA/um)


tools/load_sweep.py has a design-only option, `--trim`, that puts a voltage source under the level resistor in its own copy of circuits/, so vrep and vcas move together and vcas_ok and the calibration run as usual. The power stage in these runs is the schematic, so the nominal rows differ from the extracted figures above. The command for one row is

```
python3 tools/load_sweep.py --build DIR --corner C --vrf V --primary 0.68 --mim 20.5 --width 1.46667 --trim=-0.05,0,0.05 --jobs 1
```

where the primary, MIM and width arguments reproduce the drawn balun and the 440 um arrays (the primary's inductance and loss differ from the netlist in the fourth digit).

| corner, vrf | vcas - 50 mV: P1dB (dBm) / PAE (%) / drain peak (V) | nominal | vcas + 50 mV |
|---|---|---|---|
| ss_hot, 3.0 V | 11.72 / 15.5 / 4.16 | 12.31 / 16.9 / 4.24 | 12.88 / 18.3 / 4.33 |
| ff_cold, 3.6 V | 12.35 / 15.2 / 4.97 | 12.97 / 16.6 / 5.07 | 13.56 / 18.1 / 5.17 |

Only these two corners were run. tt, ss_cold and the 3.6 V drain peak at ss_hot have no margin rows yet. On the schematic, P1dB at ss_hot misses 12 dBm with vcas 50 mV low, and ff_cold keeps 0.35 dB. The extracted stage gives 0.2 dB more at ss_hot and 1.6 dB more at ff_cold than the schematic at nominal, but its drain peak at ff_cold is 0.3 V higher (5.36 V), which leaves about 70 mV of vcas to the 5.5 V limit if the schematic's slope of 2 V/V holds.

## Open points

The fixed-vcas sweep on the schematic power stage asked for about 1.83 (tt), 2.08 (ss_hot), 1.93 (ss_cold) and 1.86 V (ff_cold). No single stack of diodes and resistors that we tried comes within 70 mV of all four at once (doc/failures/vcas_shape_bias_step.md). The present stack spreads by 0.166 V between ss_hot and ff_cold, and the two tightest edges are P1dB at ss_hot (low side) and the drain peak at ff_cold on the extracted stage (high side), so a shift of the level trades one against the other. On the extracted stage about 10 mV more would give both edges about 55 mV, but on the schematic ss_hot needs about 25 mV more.

A wider spread is in reach with two branches averaged through a resistor divider: the pfet stack at 75 uA and a thick nfet diode (W = 2.5 um, L = 2 um, 30 uA/um) at 75 uA, each joined to vrep through 6 kohm. In operating points (design deck, not kept) this gives 1.907 (tt), 2.022 (ss_hot), 1.920 (ss_cold) and 1.778 V (ff_cold) at the corners' own vrf, a spread of 0.244 V, with the same block current and vcas still falling with vrf. It has not been run on the power bench. Note that on the schematic ff_cold would lose about 0.6 dB of P1dB with it, while the extracted stage has room there.

The gate phase row (doc/rf_design.md) is missed at every corner with this vcas too, 3.8 to 6.1 degrees against 1 degree.
