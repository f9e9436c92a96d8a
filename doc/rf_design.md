# RF path: tuning, damping and the IM3 budget

The RF path is a cascoded driver, an interstage transformer (4 nH to 4 nH, Q 10, k 0.7) tuned by kit MIMs and the tank trim, a cascoded power stage and an output balun. This note records how the interstage was set, what it does to the AM-AM and AM-PM of each stage, and what the transistor two-tone gives. Every figure here is a schematic figure unless it says extracted power stage, and each names the run that made it. The tools/rf_design.py runs in the sections on damping, the IM3 budget and the two-tone over corners were made before that tool took sign-off's ngspice settings, in ngspice's default mode with the first cut's diode bias devices and the first load line. Sign-off runs ngspice in its HSPICE-compatible mode, which gives other device currents, so those tables compare variants with each other and not with sign-off figures. Every design tool in tools/ now writes sign-off's start-up file into its run folder (tools/kit_corner.py), and `make twotone` runs on the circuit as it now stands.

## Load line and room

The power stage is current-limited. Its CS device's drain sits at vcas minus the cascode's Vgs, so at high current the CS device is pushed into triode, and vcas sets the current at which the stage compresses. The first landing ran the output balun at about 215 ohm drain to drain, so 13 dBm needed about 1.8 V a side, the same swing that the 5.5 V drain peak allows at 3.6 V. P1dB and the peak then shared a vcas window of 10 to 30 mV at each corner.

We now run the output balun's primary at 0.68 of its first inductance (1.27 nH a half, 4.8 nH differential) with its series loss scaled alike, so Q stays 10 and k stays 0.7, and 20.5 um primary MIMs. With the transistors biased at tt, the drains see 158 ohm drain to drain at 2.5 GHz (the resonance within 1 Hz of reactance), against 212 ohm with the first balun (`python3 tools/load_sweep.py --bench zout --corner tt --vrf 3.3 --primary 0.68 --mim 22`, schematic power stage, a differential AC current into the drains). 13 dBm then needs about 1.5 V a side.

Two more changes came out of the same sweep:

- At the first widths (300 um a side) the lower load needed vcas near 2.35 V for 13 dBm at ss_hot and ff_cold, so the arrays were widened to 440 um a side. The gate capacitance that this adds replaced the interstage's fixed gate MIMs (10.5 um square), and the trim codes are again 2 at tt, 1 at the cap-high corners and 3 at ff_cold.
- At ff_cold the power stage compressed from small signal on, 0.44 dB by -15 dBm of input, at any vcas. Holding the code 6 below the trim code (about 8.4 uA/um in place of 10) took its P1dB from 12.63 to 15.90 dBm at vcas 2.15 V, and 12 below to 17.56 dBm. The stage sits too near its gm3 zero crossing there. A lower density, however, costs IMD3 at every corner (section "Density against IMD3" below), so the array stays at 10 uA/um and P1dB at ff_cold stays short.

The sweep runs the power bench with its trim searches, on copies of circuits/ with the change, vcas from a voltage source (in these design runs only) and the schematic power stage, in sign-off's ngspice settings: `python3 tools/load_sweep.py --build DIR --corner C --vrf V --primary 0.68 --mim 20.5 --width 1.5 --replica 200 --vcas 1.85,2.0,2.15` (450 um a side, a 200 um replica, so the array at 7.5 uA/um, before the interstage was re-centred). P1dB (dBm), PAE (%) and drain peak (V):

| corner, vrf | vcas 1.85 V | 2.0 V | 2.15 V |
|---|---|---|---|
| tt, 3.3 V | 13.82, 20.0, 4.88 | 15.47, 25.1, 5.22 | 16.67, 29.5, 5.51 |
| tt, 3.6 V | 13.96, 19.1, 5.21 | 15.62, 23.9, 5.55 | beyond the sweep |
| ss_hot, 3.0 V | 11.05, 14.1, 4.07 | 12.93, 18.5, 4.33 | 14.41, 22.6, 4.58 |
| ss_hot, 3.6 V | 11.43, 12.8, 4.72 | 13.30, 16.7, 4.99 | 14.81, 20.4, 5.26 |
| ss_cold, 3.0 V | 12.78, 18.9, 4.31 | 14.70, 24.7, 4.64 | 16.13, 29.8, 4.93 |
| ss_cold, 3.6 V | 13.18, 17.2, 4.97 | 15.09, 22.2, 5.31 | 16.64, 27.2, 5.65 |
| ff_cold, 3.6 V | 13.43, 18.1, 5.14 | 15.22, 23.4, 5.50 | 16.39, 27.4, 5.77 |

At 7.5 uA/um, read against the rows (P1dB and PAE at each corner's own supply, the drain peak at 3.6 V), the vcas that meets the locked limits lies in about 1.68 to 1.98 V at tt, 1.74 to 2.0 V at ff_cold, 1.79 to 2.07 V at ss_cold and 1.93 to 2.25 V at ss_hot. For our aim of 13 dBm and a 5.3 V peak the windows are about 1.78 to 1.89, 1.81 to 1.91, 1.87 to 2.0 and 2.0 to 2.17 V. A vcas of 1.83, 1.86, 1.93 and 2.08 V then keeps 50 mV either way inside the locked limits at every corner. No single voltage does that, so vcas comes from a generator that is higher at the slow corners (doc/vcas_gen.md).

The same sweep at the first widths and replica (300 um a side, 150 um replica, 10 uA/um) is kept for comparison. At vrf 3.6 V, P1dB at 1.9, 2.05, 2.2 and 2.35 V was 10.77, 12.42, 13.84 and 14.94 dBm at tt, and 7.42, 9.05, 10.92 and 12.50 dBm at ff_cold, where the gain drooped from small signal on.

## Density against IMD3

The density that the calibration sets decides between P1dB at ff_cold and IMD3. The same circuit (new balun, 440 um arrays, the generator of doc/vcas_gen.md, the 1:10.7 driver mirror and the 20 pF centre tap) was run with three replica widths, which put 30 x iref at three densities. `signoff sim signoff/spurcal.toml model --corner C --samples 0` and `... power --corner ff_cold --samples 0`, extracted power stage. The 200 um row ran on commits 59f2368 and fd8554d (the latter only widens the sweeps to +1.5 dBm of input), the other rows on copies of 59f2368 with the sweeps of fd8554d and the replica and the power-stage DAC input (bias_ref xnmdp) changed:

| replica (um) | density (uA/um) | model IMD3 tt (dBc) | model IMD3 ss_hot (dBc) | P1dB ff_cold (dBm) | PAE ff_cold (%) |
|---|---|---|---|---|---|
| 150 | 10 | -31.73 | -30.94 | 9.07 | 10.0 |
| 170 | 8.8 | | -29.71 | 11.14 | 14.0 |
| 200 | 7.5 | -28.51 | -27.77 | 13.58 | 19.9 |

At 7.5 uA/um the model's IMD3 was also -28.38 dBc at ss_cold and -29.67 dBc at ff_cold, so every corner failed the specification's -30 dBc. The AM-AM at ss_hot then expands by 1.14 dB before it compresses, with 17 degrees of AM-PM. The driver cannot cancel that much: its current moves IMD3 at tt by about 1 dB between 2.3 and 5 mA (section "IM3 budget and the driver"). No single density serves both rows, so we keep 10 uA/um, which holds the specification's headline row, and P1dB and PAE at ff_cold stay on the pending list. A target that follows the zero crossing with the corner (lower at ff_cold, higher at ss_hot) would serve both, and is not built (doc/failures/density_imd3_p1db.md).

## Interstage damping

The first cut's interstage ran at its unloaded Q of 10. The power stage's gate capacitance grows with the swing in deep class AB, so it detuned the interstage as the drive rose, and the phase at the power-stage gates moved by about 9 degrees up to 3 dB below P1dB at tt. That AM-PM, more than the AM-AM, set IMD3.

We now load the secondary with a kit res_high_po across the gates (xrdamp in circuits/passives.spice, w = 2 um, l = 3.5 um). Its operating point in sign-off's settings gives 769 ohm at tt, 891 ohm at ss_hot, 849 ohm at ss_cold and 648 ohm at ff_cold. The records and the netlist of the first landing called it 1.2 kohm, a label that no run supported, and the tables below keep the labels of their runs. It costs about 6 dB of gain at tt, which the budget leaves room for, and it lowers the impedance that the driver works into, so the driver's own swing grows for a given gate swing.

| variant (tt) | gain (dB) | phase at gates, P1dB - 3 dB (deg) | IMD3 lower / upper (dBc) |
|---|---|---|---|
| no damping (first cut) | 26.7 | 9 | -30.05 / -26.99 |
| 1.2 kohm across the gates, interstage MIMs 1 to 2 % wider | 20.7 | 4.7 | -31.68 / -31.25 |
| 0.6 kohm across the gates | 18.4 | 3.4 | -33.28 / -32.68 |

The runs are `python3 tools/rf_design.py twotone --corner tt --step 3 --root COPY --build DIR` on copies of circuits/ with the change in the first column (the first row is the committed circuit of the first cut, run with `--step 1.5`). Gain here is the transducer gain from the sweep's two lowest levels.

The row labelled 0.6 kohm was a resistor of about half the value of the kept one (its length was not recorded). It would meet the gate-phase aim better but left about 14 dB at ss_hot once the power stage was extracted, so the 769 ohm resistor was kept (see the cap corners below). We chose it again on its true value with the new load line: sparam on the extracted power stage gives 19.39 dB at tt and 17.78 dB at ss_hot with it (`signoff sim signoff/spurcal.toml sparam --corner C --samples 0` on commit a5f559f with the fixed gate MIMs removed), so a heavier damping would spend most of the 2 dB of gain above our 16 dB aim at ss_hot.

### Gate capacitance compensation

Where the AM-PM comes from. The power bench's staircase (`signoff sim signoff/spurcal.toml power --corner tt --samples 0` on commit 5aafecd, extracted power stage) was split by node with a scratch script (tones.staircase_phasors on power.dat, not kept). Up to -10.5 dBm of input, the level of the two-tone's envelope peak, the output phase turns by 6.84 degrees: 2.78 degrees from the source to the driver drains, 0.33 degrees from the driver drains to the power-stage gates, 3.73 degrees in the power stage from its gates to its drains, and none in the output balun. The driver-drain figure is mostly the interstage as the driver sees it, detuned by the power stage's gate capacitance. The model bench's tables (design runs of `signoff sim signoff/spurcal.toml model --corner ss_hot --samples 0` on copies of commit 5aafecd with vcas 0.1 V up, extracted power stage) show the same: at ss_hot the output phase turns by 7.8 degrees by the envelope peak, which alone gives about -29 dBc of IM3 (a phase of k A^2 gives sidebands of a quarter of the peak phase, in radians), and the driver's code offset moved IMD3 by under 0.05 dB (offsets 4, 8 and 12 at ss_hot with vcas 0.1 V up: -29.65, -29.69 and -29.68 dBc). AM-PM, not the gm3 balance, set the IMD3 row.

The power stage idles at about 10 uA/um, so its gates are inverted at rest and the low half of the swing turns them off: their mean capacitance falls as the drive rises. circuits/gate_comp.spice puts a pfet_01v8 (400 um by 0.15 um) on each gate with its source, drain and well at vpc, a little less than a pfet threshold above the gates' rest level. It is off at rest, and the low half of the swing turns it on, so its mean capacitance rises with the drive. vpc is the gates' rest level (ibps, which the centre tap's resistor passes with no DC drop) plus 0.64 of the Vsg of a pfet diode near its threshold, fed with about 10 uA from vrf_aux, so it follows the varactors' threshold over the corners. A 20 pF MIM holds vpc against the varactors' even-order charge, as xcct does on the centre tap.

An earlier try had the source at vdd (90 um by 0.5 um), 1.3 V above the gates, where the device stays in one state over the swing; it moved neither the tuning nor IMD3 and was not kept. The design runs below held vpc from a source (design runs only, on copies of the work tree of 2026-12-23 with the change, gate MIMs xcsp and xcsn removed), `signoff sim signoff/spurcal.toml model|power --corner C --samples 0`, extracted power stage:

| varactor a side, vpc | corner, vcas | IMD3 (model, dBc) | gate phase (deg) |
|---|---|---|---|
| none | ss_hot, 0.1 V up | -29.69 | 3.89 |
| 200 um, 1.2 V | ss_hot, 0.1 V up | -30.41 | |
| 400 um, 1.1 V | ss_hot, 0.1 V up | -31.28 | |
| 400 um, 1.2 V | ss_hot, 0.1 V up | -31.37 | |
| 400 um, 1.3 V | ss_hot, 0.1 V up | -30.91 | |
| 400 um, 1.4 V | ss_hot, 0.1 V up | -30.03 | |
| none | tt | -30.98 (CI of 720193d) | 3.97 |
| 200 um, 1.2 V | tt | | 2.94 |
| 400 um, 1.2 V | tt | | 2.25 |
| 400 um, 1.4 V | tt | | 2.56 |

The gates rest at 0.76 V at tt and 0.77 V at ss_hot (mean gate voltage at the lowest level of the power bench, design runs on copies of commit 5aafecd, extracted power stage), so the best vpc lies 0.33 to 0.43 V above them. With the varactors the driver-drain share of the phase at -10.5 dBm fell from 2.78 to 2.08 degrees (200 um) and the power stage's own share stayed at 3.73 degrees: the stage's AM-PM between its gates and drains is not a gate-capacitance effect and is not compensated here.

The varactors add capacitance on the gates at rest, about as much as 400 um of pfet held off. With the fixed gate MIMs removed the trim searches chose code 0 at tt with a tilt of +1.08 dB, so the interstage secondary was shortened from 1.053 nH to 0.98 nH a half (series loss scaled alike, Q and k kept): `signoff sim signoff/spurcal.toml sparam --corner C --samples 0` then gives tilts of -0.48, -0.09 and +0.32 dB at tt for 0.99, 0.96 and 0.93 nH, and at 0.96 nH +0.52 dB at ss_hot, +0.94 dB at ss_cold and -0.01 dB at ff_cold. At 0.98 nH the cap-low corner picked code 1 with +1.47 dB of tilt, and its response peaked at 2.57 GHz: the switched MIMs' own loss pulled the most-gain pick one code low. The trim switches were therefore doubled (nf 10 and 20 in circuits/spurcal.spice). Then 0.98, 0.97, 0.96 and 0.95 nH gave tilts (tt, ss_hot, ss_cold, ff_cold) of -0.66, -0.19, +0.24, +1.31 dB; -0.52, -0.05, +0.38, +1.43 dB; -0.39, +0.08, +0.51, -0.15 dB; and -0.25, +0.22, +0.65, -0.01 dB, the cap-low corner picking code 2 from 0.96 nH down. We took 0.955 nH a half (3.63 nH differential), a little away from that flip, and sparam there gives -0.32, +0.15, +0.58 and -0.08 dB with codes 1, 0, 0 and 2 (design runs on the work tree of 2026-12-23; the CI figures are in the README).

## Centring

With the extracted power stage (the wiring adds 52 and 66 fF on the gates and about 80 fF on the drains), the composite gain peaks at 2.50 GHz at tt with a tilt of +0.15 dB (gain at 2.55 GHz minus gain at 2.45 GHz), from `signoff sim signoff/spurcal.toml sparam --corner tt`. The schematic alone peaks about 20 MHz higher, so the tuning MIMs were left as they were for the extracted stage.

## Cap corners

The kit's MIM corners move the peak by about 5 %, and the damped interstage does not absorb that. sparam on the extracted power stage, 1.2 kohm damping:

| corner | gain (dB) | tilt (dB) | peak (GHz) |
|---|---|---|---|
| tt | 21.36 | +0.15 | 2.50 |
| ss_hot (cap high) | 18.57 | -2.30 | 2.39 |
| ss_cold (cap high) | 22.50 | -2.37 | 2.39 |
| ff_cold (cap low) | 23.68 | +2.27 | 2.62 |

The row of our own, tilt within plus or minus 1 dB, is missed at three corners. Three attempts, each a `signoff sim signoff/spurcal.toml sparam --corner C` run at tt, ss_hot and ff_cold:

1. Centring alone, 1.2 kohm across the gates: the table above, -2.30 to +2.27 dB.
2. 0.6 kohm across the gates: 19.23, 17.20 and 21.66 dB of gain, tilt +0.25, -1.67 and +1.72 dB. Lower Q in the interstage halves its share of the tilt, but the output balun, loaded by 50 ohm, moves with the same MIM corner and stays.
3. 1.2 kohm across the gates and 1.2 kohm across the driver drains: 18.01, 16.25 and 20.56 dB, tilt +0.20, -1.42 and +1.43 dB.

Each halving of the loaded Q costs about 1 to 2 dB of gain at ss_hot and buys only a few tenths of a dB of tilt. A lower Q alone cannot reach plus or minus 1 dB with 14 dB left at ss_hot, so we chose a 2-bit switched MIM trim, set once per die at test through the logic's register port and picked in the benches by a trim search on gain at 2.5 GHz.

## Tank trim

Before drawing the trim we checked which tank sets the tilt. With every tuning MIM of one tank made 10 % larger (`tools/rf_design.py ac --corner tt`, schematic, in a scratch copy), the interstage moved the peak from 2.54 to 2.45 GHz and the tilt from +1.26 to -1.00 dB, while the output balun moved the peak by less than 10 MHz and the tilt by 0.26 dB. The balun is loaded by 50 ohm and its Q is low, so only the interstage is trimmed. Its register field is trim_is (doc/logic.md), and the output balun has none.

Each trim bit (circuits/tank_trim.spice) is a pair of MIMs from the power-stage gates to a pair of nfet_01v8 switches, 0.25 pF a side for bit 0 and 0.5 pF for bit 1. The bottom plates idle at vmid, a res_high_po divider at half of vdd, through 100 kohm, so an off switch sees the plate swing about 0.9 V and never forward-biases its drain junction. The fixed gate MIMs were cut from 19 um to 10.5 um square so that code 2 centres the tank at tt with the extracted power stage. In a schematic AC run at tt (a scratch script on rf_bench's deck, not kept), a step of 0.19 pF moved the peak by about 90 MHz, so a step of 0.25 pF is near the 11 % of MIM capacitance that the cap corners move. The cap-high corners then take code 1 and the cap-low corner code 3.

The trim search runs after the code search in every RF command bench (benches/rf_bench.py). A differential current probe on the input, open outside the search, measures the voltage gain to rf_out at 2.5 GHz for codes 0 to 3, and the code with the most gain is held for the analysis. The S-parameter ports carry no AC drive during the search.

sparam on the extracted power stage (`signoff sim signoff/spurcal.toml sparam --corner C`):

| corner | trim code | gain (dB) | tilt (dB) | peak (GHz) |
|---|---|---|---|---|
| tt | 2 | 20.25 | +0.01 | 2.50 |
| ss_hot (cap high) | 1 | 19.38 | -0.00 | 2.50 |
| ss_cold (cap high) | 1 | 23.56 | -0.06 | 2.50 |
| ff_cold (cap low) | 3 | 21.05 | +0.35 | 2.52 |

A first size of 0.19 pF a step was too small. The search then chose code 0 at both ss corners (peak 2.57 GHz, tilt +1.7 dB) and code 3 at ff_cold (+0.88 dB), because the gain at 2.5 GHz favours the lighter code when the right one is missing. The switches cost about 1 dB of gain at tt against the untrimmed tank (21.47 dB in CI), while ss_hot, the corner of least gain, gained 0.7 dB from the centring.

### Trim with the new load line

The 440 um arrays, the 30 fF of estimated wiring on each gate and the new output balun moved the trim codes again. With no fixed gate MIM, the trim search took code 1 at tt and 2 at ff_cold, and the gain at 2.5 GHz was within 0.1 dB between two codes there, so the tilt reached +1.27 dB at tt and +1.19 dB at ff_cold in CI of commit 522f786. A 5 um square MIM on each gate gave -1.16 dB at ss_cold, and 7.5 um gave +1.05 dB at ss_cold. An 8.5 um square MIM on each gate (xcsp, xcsn) puts every corner inside the row. sparam on the extracted power stage, `signoff sim signoff/spurcal.toml sparam --corner C --samples 0` on a copy of commit 522f786 with the changes of commit 720193d:

| corner | trim code | gain (dB) | tilt (dB) | peak (GHz) |
|---|---|---|---|---|
| tt | 1 | 21.01 | +0.03 | 2.50 |
| ss_hot (cap high) | 0 | 19.40 | +0.68 | 2.53 |
| ss_cold (cap high) | 0 | 22.77 | +0.68 | 2.53 |
| ff_cold (cap low) | 2 | 23.18 | +0.05 | 2.50 |

The cap-high corners now sit at the lowest code, so the trim has no room left there. A third bit, or steps of about 0.15 pF, would centre them.

## IM3 budget and the driver

The driver is biased above the gm3 zero crossing and the power stage below it, so at 6 dB back-off the driver's compression takes back part of the power stage's expansion. With the 160 ohm output balun the power stage expands by 0.46 to 0.63 dB at -12 dBm of input at tt, while the driver compresses by only 0.09 to 0.18 dB at 2.26 to 3.27 mA (the sweeps named below). The driver therefore carries a small share of the cancellation, and we bias it at the least current that keeps that share and the gain.

The table is the transistor two-tone at tt against the driver current. The first row is the previous bias (a 70 um copy fed from 2 x iref). For the next five the copy is 15 um (1:10.7) with its DAC fed from 0.25 x iref, and the driver code offset is swept, so the driver runs at 2.26 to 3.27 mA. The last row is the bias that was kept, the same copy fed from 0.35 x iref at the offset of 8. The input per tone is set from each run's small-signal gain, so that every row has about 5.45 and 5.9 dBm per tone, which is 6 dB below the previous circuit's P1dB of 14.16 dBm in total.

| driver bias | offset | driver code | driver (mA) | small-signal gain (dB) | input per tone (dBm) | output per tone (dBm) | IMD3 lower / upper (dBc) |
|---|---|---|---|---|---|---|---|
| 70 um copy, 2 x iref | 8 | 43 | 5.05 | 20.00 | -14.85 | 5.46 / 5.89 | -30.73 / -29.72 |
| 15 um copy, 0.25 x iref | 0 | 35 | 2.26 | 16.30 | -11.14 | 5.60 / 6.03 | -29.96 / -28.66 |
| 15 um copy, 0.25 x iref | 4 | 39 | 2.51 | 16.89 | -11.73 | 5.52 / 5.95 | -30.31 / -29.15 |
| 15 um copy, 0.25 x iref | 8 | 43 | 2.77 | 17.39 | -12.23 | 5.48 / 5.91 | -30.51 / -29.46 |
| 15 um copy, 0.25 x iref | 12 | 47 | 3.02 | not swept | -12.67 | 5.45 / 5.88 | -30.63 / -29.64 |
| 15 um copy, 0.25 x iref | 16 | 51 | 3.27 | 18.22 | -13.06 | 5.44 / 5.87 | -30.70 / -29.74 |
| 15 um copy, 0.35 x iref | 8 | 43 | 4.09 | not swept | -14.00 | 5.48 / 5.91 | -30.74 / -29.80 |

Runs are `python3 tools/rf_design.py twotone --pin P --offset N --root R --build DIR` with SPICE_USERINIT_DIR pointing at a .spiceinit with sign-off's settings (as mk/bias_dev.mk writes it), where R is a copy of commit a5f559f for the first row and of the work tree of 2026-12-23 for the others. Every block is a schematic, and the power-stage code is 35 with tank code 2. The small-signal gains come from `twotone --step 3 --offset N` on the same copies. Those sweeps stop with no P1dB, because with the smaller driver the circuit has not compressed by 1 dB at -3 dBm of input, the last level of the sweep. The driver currents come from operating points with the codes held (benches/bias_current.sp).

Note that the rows differ by up to 0.16 dB in output, and IMD3 moves by 2 dB per dB of output. Taken at equal output, the worse sideband improves by 0.8 dB from 2.26 to 3.27 mA and by less than 0.15 dB beyond that, so the driver's share is kept from about 3 mA (offset 12 of the 0.25 x iref unit lies 0.2 dB from the best). The current is set higher by the gain. With the 0.25 x iref unit, main at ss_hot gave 13.33 dB against the 14 dB row (driver 2.83 mA there), so the unit was raised to 0.35 x iref and OFFSET stays 8. Main then gives 18.57 dB at tt and 15.21 dB at ss_hot, with 4.09 and 4.16 mA in the driver.

The worse sideband at tt is now -29.8 dBc in the transistor two-tone, where doc/twotone.md, recorded with the earlier output balun, has -33.51 dBc. The lower balun impedance raised it, and the driver's bias barely moves it. The IMD3 row is judged on the model, which has not been rebuilt for these circuits.

With the driver at 2.77 mA the phase at the power-stage gates still moves by 4.3 degrees at -6 dBm of input, and most of it is already at the driver's drain (3.9 degrees), the other winding of the same interstage. The gate-phase row of our own stays pending with that figure.

### The driver's share on the circuit with the gate varactors

On commit 4739392 the model bench was run at tt and ss_hot with the driver code offset at 0, 4, 8, 12 and 16 (`signoff sim signoff/spurcal.toml model --corner C --samples 0` on copies with OFFSET changed in rtl/cal_ctrl.sv; the row at 8 is the CI run). At tt the bench also runs its transistor two-tone at the model's tone; at ss_hot it does not, so that column is the model only. Extracted power stage.

| offset | tt: model IMD3 (dBc) | tt: transistor lower / upper (dBc) | tt: gain (dB) | ss_hot: model IMD3 (dBc) | ss_hot: gain (dB) |
|---|---|---|---|---|---|
| 0 | -32.80 | -32.59 / -33.60 | 20.30 | -31.41 | 18.77 |
| 4 | -32.85 | -32.65 / -33.64 | 20.79 | -31.51 | 19.20 |
| 8 | -32.92 | -32.65 / -33.62 | 21.15 | -31.51 | 19.54 |
| 12 | -32.87 | -32.62 / -33.56 | 21.56 | -31.48 | 19.80 |
| 16 | -32.77 | -32.58 / -33.49 | 21.86 | -31.51 | 20.00 |

The gain is the model table's small-signal gain. Over the whole range the worse figure moves by at most 0.15 dB at tt and 0.10 dB at ss_hot: with AM-PM setting IMD3 (section Gate capacitance compensation), the driver's third-order term is too small to be seen, and OFFSET stays 8, where both corners are within 0.01 dB of their best and the gain is kept. The cancellation that the specification describes is therefore not what holds IMD3 in this circuit; the damped interstage and the gate varactors are.

## Two-tone over corners

Worse sideband at 6 dB back-off, 1.2 kohm damping, interstage MIMs 1 to 2 % wider (the variant of the second row above), schematic, `tools/rf_design.py twotone --corner C --step 3`:

| corner | gain (dB) | P1dB (dBm) | IMD3 lower / upper (dBc) |
|---|---|---|---|
| tt | 20.67 | 14.48 | -31.68 / -31.25 |
| ss_hot | 17.36 | 11.57 | -32.64 / -36.16 |
| ss_cold | 21.43 | 15.33 | -31.51 / -34.93 |
| ff_cold | 24.75 | 14.89 | -32.19 / -30.32 |

The first cut gave -24.9 to -26.3 dBc on the worse sideband. The sidebands now split by up to 3.5 dB, following the tilt of the cap corners. The stage tables of these runs show why the balance moves with the corner: at ss_hot and ss_cold the driver expands slightly (up to +0.15 dB) along with the power stage, so nothing cancels there, while at ff_cold the driver compresses by 0.9 dB at -9 dBm of input. The driver's bias follows code plus offset, in absolute current, while its distance from its own zero crossing moves with the corner.

`make twotone` repeats these runs on the circuit as it now stands (cascoded bias devices, replica-made vcas, extracted wiring not included) in sign-off's ngspice settings, and writes doc/twotone.md. Its worse sideband is -33.51 dBc at tt, -31.95 at ss_hot and -33.04 at ss_cold; ff_cold is taken at its early P1dB of 4.95 dBm and does not count. The IMD3 row of the specification is judged on the model.

## Lower IM3 product

In the transistor two-tone the lower IM3 product (2.425 GHz) came out above the upper one, by 0.85 dB in the model bench at tt on commit 19ec10e and by 1.1 dB in the runs below. A memoryless model cannot give that. The cause is the power-stage gate bias at the interstage centre tap (vgct). The gates' swing-dependent capacitance draws an even-order charge from the centre tap, which includes the 50 MHz beat of the two tones. Through the 1.8 pF of xcct (about 1.8 kohm at 50 MHz) this put a 2.2 mV ripple on the gate bias, and the ripple mixes with the tones into both IM3 bins, adding to one product and subtracting from the other. We now use a 100 um square MIM for xcct (20 pF) and leave xrct as it was, so the ripple falls to 0.4 mV and the excess to about 0.1 dB.

The runs below are design runs at tt on copies of circuits/ in which power_stage.spice is the extracted netlist (capacitance) that `signoff sim signoff/spurcal.toml model --corner tt --samples 0` wrote on commit 19ec10e. The other blocks are schematics, and ngspice runs with sign-off's .spiceinit. Each run is the deck of `tools/rf_design.py twotone --corner tt --pin -17.095 --root COPY` (trim search, tank code 2, both tones at -17.095 dBm, which gives 6 dB back-off on that run's table) with more nodes saved and more 40 ns windows, made by a scratch script on rf_design's deck that was not kept. The two lines that use ideal 1 nF capacitors are design runs only. The ripple is the 50 MHz amplitude over the last window.

| circuit copy | total out, window ending 104 ns (dBm) | lower / upper, window ending 64 ns (dBc) | lower / upper, window ending 104 ns (dBc) | lower minus upper (dB) | vgct ripple (mV) | vcas ripple (mV) |
|---|---|---|---|---|---|---|
| as committed in 19ec10e, xcct 30 x 30 um (1.8 pF) | 6.27 | -31.79 / -32.72 | -31.72 / -32.86 | 1.14 | 2.31 | 2.55 |
| ideal 1 nF on vgct | 6.39 | -32.64 / -32.76 | -32.72 / -32.73 | 0.01 | 0.01 | 2.69 |
| ideal 1 nF on vcas | 6.28 | -31.85 / -32.65 | -31.86 / -32.72 | 0.86 | 2.23 | 0.03 |
| xcct 70 x 70 um | 6.34 | -32.37 / -32.69 | -32.45 / -32.69 | 0.24 | 0.80 | 2.65 |
| xcct 100 x 100 um (20 pF, kept) | 6.36 | -32.49 / -32.72 | -32.57 / -32.69 | 0.12 | 0.44 | 2.67 |

We first checked that the excess is not the 24 ns of settling, since the centre tap's RC was about 20 ns (xrct is 10.9 kohm at tt and xcct 1.82 pF, from an operating point and an AC run of the kit devices). On the committed copy, five windows in a row (ending at 64 to 224 ns) gave a lower product of -31.68 to -31.79 dBc and an upper one of -32.72 to -32.93 dBc, so the excess is there in the steady state. The cascode gate carries a ripple of the same size, but holding it flat leaves the excess, and the bias devices feed the centre tap only through xrct, so we did not test them apart. The supplies are ideal in these decks, so their decoupling cannot take part here.

The larger capacitor costs no gain or P1dB. `python3 tools/rf_design.py sweep --corner tt --step 3 --root COPY` (reset at every level) gives 20.24 dB and 12.14 dBm on the committed copy and 20.24 dB and 12.27 dBm with the 20 pF. The RC is now about 220 ns. The main bench reads the gain about 0.9 us after cal_done, and the last steps of the search move the power-stage bias by at most one LSB, so the gates settle well before then.

On commit fb158d1, with the 20 pF and the two-tone at 6 dB of total back-off, the model bench at tt (`signoff sim signoff/spurcal.toml model --corner tt --samples 0`, power stage extracted) gives -32.56 / -32.67 dBc on the transistors, 0.10 dB apart, against -31.73 / -32.58 dBc on commit 19ec10e. Its gain is 20.23 dB and its P1dB 12.39 dBm, against 20.22 dB and 12.25 dBm. The other corners have not been run.

### With the gate varactors and the drawn stage

On commit 83150ec the model bench at tt (`signoff sim signoff/spurcal.toml model --corner tt --samples 0`, power stage extracted) gives a transistor two-tone of -32.65 dBc on the lower product and -33.62 dBc on the upper one, so the lower is again the worse, by 0.97 dB. The same bench with every block a schematic (`--schematic`) gives -36.35 and -35.42 dBc, so there the upper product is the worse, by 0.93 dB. The design runs below are that bench at tt on copies of commit 83150ec with one change each. The ideal capacitors are in design runs only.

| copy | power stage | lower / upper (dBc) | model IMD3 (dBc) |
|---|---|---|---|
| as committed | extracted | -32.65 / -33.62 | -32.92 |
| 1 nF on vpc (gate_comp) | extracted | -32.67 / -33.65 | -32.95 |
| 1 nF on the centre tap (vgct) | extracted | -32.83 / -33.68 | -33.07 |
| 1 nF on both bias lines (ibps, ibdrv) | extracted | -32.65 / -33.60 | -32.94 |
| interstage secondary 0.93 nH a half | extracted | -32.75 / -33.37 | -32.84 |
| interstage secondary 0.98 nH a half | extracted | -32.62 / -33.90 | -33.04 |
| balun tuning MIMs 20 um | extracted | -32.67 / -33.60 | -32.91 |
| balun tuning MIMs 21 um | extracted | -32.63 / -33.62 | -32.91 |
| columns in pairs (p p n n) | extracted | -33.12 / -34.07 | -33.37 |
| as committed | schematic | -36.35 / -35.42 | -35.57 |
| 94 fF between sp and sn | schematic | -34.89 / -34.09 | -34.23 |
| 9 fF more from each gate to its sp or sn | schematic | -35.76 / -35.11 | -35.09 |
| 42 fF from each sp or sn to its drain | schematic | -36.78 / -36.14 | -36.15 |
| the drawn cell's larger capacitances (14, listed below) | schematic | -33.64 / -34.24 | -33.68 |

This time no bias node carries the excess: holding vpc, the centre tap or the bias lines flat with 1 nF moves each product by under 0.2 dB. Neither does the centring of either tank, which moves only the upper product. The excess comes with the drawn cell. Adding its larger extracted capacitances to the schematic stage reproduces it (0.60 of the 0.97 dB) and most of the loss of the lower product. Those are 42 fF from each CS drain node to its cascode drain, 94 fF from sp to sn, 9.6 and 7.4 fF from the gates to sp and sn, 55 and 75 fF from the gates to vss, 69 and 59 fF from sp and sn to vss, 51 and 49 fF from the drains to vcas, 44 fF from vcas to vss and 7 and 16 fF from the drains to vss (from the extracted netlist of the run as committed). The largest single cost is the 94 fF between sp and sn, 1.3 dB of the worse product alone. It comes from the boundaries between p and n columns, where the two sides' middle strips run 0.3 um apart over the cascode row, so the columns now go in pairs (layout/power_stage.py), which halves those boundaries. That gains 0.45 dB on both products at tt and 0.42 dB of model IMD3 at ss_hot (-31.93 against -31.51 dBc), and P1dB at ff_cold moves from 12.31 to 12.39 dBm. The excess itself is unchanged at 0.95 dB. What is left of it lies in the other capacitances of the drawn cell, which the redrawn stage with p and n as mirror images will have to take on. In the CI run of commit 9de9d08, which also carries the smaller bias copies of doc/bias_dev.md, the model's IMD3 is -33.38 dBc at tt and -31.88 dBc at ss_hot, the transistor two-tone at tt gives -33.13 / -34.05 dBc, and P1dB at ff_cold is 12.29 dBm.

## Power sweep

The power bench (`python3 benches/rf_bench.py power`) sweeps the 19 input levels from -30 to -3 dBm in one transient, as a staircase of source amplitude on the 2.5 GHz carrier. A lead-in level one step below the first is held for 12 ns, and every level after it for 6 ns. Each level is read over its last 5 carrier periods (2 ns): the output tone, the mean of each supply current (vvdd, vvdrv, vvps, vvaux), the highest of the four cascode drains, and the phase of the power-stage gates against the source. P1dB, PAE, drain peak and gate phase are then taken from these 19 points as before.

The bench used to restart from the operating point at every level and read the last 20 periods of a 24 ns transient. The staircase cuts the transient from 456 ns to 126 ns. The tanks lag an amplitude step by about 0.9 ns, and every recorded level follows an equal step of 1.5 dB, so the lag is nearly the same at every level (see "Envelope model of the RF path", section "Staircase settling"). The supply currents settle more slowly, because the power-stage gate bias comes through the RC at the interstage centre tap (xrct and xcct, 20 ns when these runs were made and 220 ns since the section "Lower IM3 product"). Neither method waits for that RC, so what matters is that the two agree. In the tt runs below, the power-stage current of the reset method still grows by about 0.03 mA between its 20-period and its 5-period window near P1dB, and the staircase's is within 0.035 mA of it at every level.

A 5 ns hold, as in the model bench, read 0.02 to 0.035 dB low in output and up to 0.07 mA short in power-stage current near P1dB, so PAE came out about 0.07 percent point low. That is inside what we accept, but 6 ns brings every figure to within 0.01 dB, 0.015 percent point and 3 mV of the reset method for 7 to 25 % more CPU, so we hold for 6 ns. The gate phase keeps a difference of about 0.03 degrees at ss_hot.

Runs are `signoff sim signoff/spurcal.toml power --corner C --samples 0`, which runs vrf 3.3 V at tt and 3.0 V at ss_hot, and 3.6 V at both. The power stage is extracted (capacitance) and the other blocks are transistor schematics, trim searches included. The three columns come from three states of the work whose commits were not kept in the history: the power bench with a reset at every level, then with a 5 ns staircase, then with the 6 ns staircase that it has now:

| run | reset | staircase, 5 ns | staircase, 6 ns |
|---|---|---|---|
| tt, P1dB (dBm) | 12.277 | 12.246 | 12.269 |
| tt, PAE (%) | 17.694 | 17.620 | 17.679 |
| tt, drain peak (V) | 4.913 | 4.907 | 4.910 |
| tt, gate phase (deg) | 2.732 | 2.702 | 2.717 |
| tt vrf=3.6, P1dB (dBm) | 12.625 | 12.595 | 12.619 |
| tt vrf=3.6, PAE (%) | 17.202 | 17.131 | 17.189 |
| tt vrf=3.6, drain peak (V) | 5.281 | 5.274 | 5.278 |
| tt vrf=3.6, gate phase (deg) | 2.731 | 2.702 | 2.717 |
| ss_hot, P1dB (dBm) | 12.469 | 12.446 | 12.466 |
| ss_hot, PAE (%) | 19.145 | 19.082 | 19.136 |
| ss_hot, drain peak (V) | 4.554 | 4.550 | 4.552 |
| ss_hot, gate phase (deg) | 3.057 | 3.001 | 3.027 |
| ss_hot vrf=3.6, P1dB (dBm) | 13.353 | 13.333 | 13.354 |
| ss_hot vrf=3.6, PAE (%) | 18.440 | 18.388 | 18.440 |
| ss_hot vrf=3.6, drain peak (V) | 5.320 | 5.317 | 5.320 |
| ss_hot vrf=3.6, gate phase (deg) | 3.055 | 2.997 | 3.023 |

CPU of one such run (one corner, both supplies), user plus system from `/usr/bin/time`:

| corner | reset (s) | staircase, 5 ns (s) | staircase, 6 ns (s) |
|---|---|---|---|
| tt | 1050 | 310 | 333 |
| ss_hot | | 274 | 343 |

At tt the staircase costs 3.2 times less than the reset method. The reset method was timed at tt only.
