# Envelope model of the RF path

model/spurcal_model.sv is a real-number SystemVerilog model of the whole amplifier at 2.5 GHz, for the chip's simulations in Icarus (`iverilog -g2012`). It works on the complex envelope of the carrier. The envelope in, x = in_i + j in_q, is passed through the amplifier's AM-AM and AM-PM at its amplitude r = |x|:

    y = (A(r) / r) exp(j phi(r)) x

A(r) is the output amplitude and phi(r) the phase of rf_out against the source, both read from a table and interpolated linearly in r between rows. The model has no memory, so two equal tones always give equal IM3 sidebands.

For a chip simulation the whole IP is model/spurcal_ip.sv. It joins the calibration logic as drawn (rtl/cal_ctrl.sv), the bias loop of model/spurcal_bias.sv (DAC currents, replica, comparator and bias_ok, doc/logic.md) and this envelope model, which passes the envelope only once cal_done is high. Its ports are those of the top cell with the RF pins as envelopes and iref and vrf_aux as reals, plus the stages' quiescent currents iq_ps and iq_drv at the calibrated codes. tests/test_model_ip.py runs a calibration through it (6 mA in the array within 3 %, the envelope passed at the table's gain) and a missing reference (cal_err after the 4096-cycle hold, no output).

## Units and table

Envelopes are peak volts across 50 ohm. A tone of P watts is sqrt(2 x 50 x P) V, which at the input means the available power of the 50 ohm differential source and at the output the power into the 50 ohm load. So 0 dBm is 0.316 V and 10 dBm is 1 V at either port.

The table is a text file of rows `pin_dbm pout_dbm phase_deg`, pin strictly increasing, and lines that start with `#` are comments:

```
# spurcal AM-AM and AM-PM at tt, transistors, trim code 39
# pin_dbm pout_dbm phase_deg
-27.000000 -5.510455 -54.659522
-25.500000 -4.004754 -54.525480
...
```

Below the first row the gain and phase of that row hold. Above the last row the output holds at the last row and the model counts the sample in `overrange`, which the bench treats as a failed run.

| port or setting | kind | function |
|---|---|---|
| in_i, in_q | input real | envelope in, peak volts across 50 ohm |
| out_i, out_q | output real | envelope out, peak volts across the 50 ohm load |
| TABLE | parameter | path of the table file |
| +model_table=PATH | plusarg | path of the table file, in place of TABLE |
| MAX_ROWS | parameter | largest table, 1024 rows |
| overrange | integer variable | samples whose amplitude passed the last row |

A missing file, a line that is not three numbers, a pin that does not increase, or fewer than two rows stops the simulation with `$fatal`.

model/twotone_tb.sv drives the model with two equal tones at -25 and +25 MHz of envelope offset (2.475 and 2.525 GHz), each at the available power given by `+tone_dbm`. It writes one 40 ns period in 4096 samples to `+log`, and then the over-range and sample counts. The bench takes the tones and the products at -75 and +75 MHz from that record and gives each product against its neighbouring tone.

## How the bench builds the model

The `model` bench (benches/model_bench.py) runs at its corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the power stage is the extracted layout, and the table is made in the run and never committed.

1. A DC sweep of one power-stage CS side under its cascode (benches/gm3_sweep.sp) at twelve cascode-gate voltages from 1.5 to 2.6 V gives the gm3 zero crossing in current density, fitted by a quadratic in vcas.
2. The amplifier's input is swept from -27 to -3 dBm in 1.5 dB steps as a staircase transient. Each level is held for 5 ns and read over its last 5 carrier periods. Gain, P1dB and the phase of rf_out against the source come from this staircase, and it is written as the table.
3. For the zero-crossing stage the driver is turned off (code 0), the power-stage code is set to put the array at the crossing density for the vcas of the trim code's operating point, and a differential current between the driver drains, as the driver's cascodes would give, sweeps the power stage through the interstage in the same way, from -30 to -3 dBm.

   The two staircases are two ngspice runs side by side, each starting with the trim search of the RF benches (a few seconds), and the bench fails if the two searches disagree. The bench can also cut each staircase into pieces run side by side (STAIRCASE_PARTS), each after a lead-in level of its own (section "Staircase settling"). At tt (`signoff sim`, on commit 381d566 and on the two-run bench just before it, on a quiet machine) two pieces took the staircases from about 135 to 85 s of wall time, the whole bench from 220 to 173 s, for 25 % more CPU (322 against 257 s), and moved the figures by at most 0.015 dB (IMD3 -31.796 against -31.803 dBc, P1dB 12.238 against 12.245 dBm, agreement 0.060 against 0.074 dB). But every ngspice run of the whole circuit holds 0.85 to 0.9 GB (its peak resident size), since each of the kit's devices carries a model of its own, and sign-off starts the four corners at once beside the power and S-parameter runs: 24 such runs would hold about 21 GB of the machine's 23 GB. The bench keeps one run a staircase.
4. Icarus runs the model's two-tone at the tone level that puts the total output of the two tones 6 dB below the output P1dB. The level is found on the table itself (section "Two-tone level"). The bench prints the back-off reached as backoff_db and the level as tone_dbm. imd3_dbc is the worse sideband.
5. At tt only, a transistor two-tone (tones 2.475 and 2.525 GHz, 24 ns of settling and one 40 ns window) starts at the same level. If its total misses P1dB - 6 dB by more than 0.1 dB, the level is moved by the miss and the two-tone runs once more, and a second miss fails the bench. It prints backoff_transistor_db and transistor_tone_dbm, and agreement_db is the difference of the two worse sidebands, each at its own 6 dB back-off.
6. The zero-crossing stage's table is shifted to the amplifier's small-signal gain and P1dB and goes through the same two-tone, at the level that puts its total 6 dB below that P1dB. imd3_advantage_db is its IMD3 minus the amplifier's, so a positive figure means the amplifier is better.

### Two-tone level

The gain at the tone level is not the small-signal gain, and the two-tone envelope swings from zero to twice a tone's amplitude, so no fixed offset from the input P1dB gives the same back-off at every corner. Each tone 10 dB below the input P1dB, the rule that the bench used before, landed at 5.57 dB (ss_hot) to 6.51 dB (ff_cold) of output back-off.

The level is therefore read off the table (meas/envelope.py, twotone_level). For two equal tones of amplitude a, the envelope is 2a cos(theta), and the model's output tone is the mean of G(2a |cos theta|) 2a cos^2(theta) over theta, where G is the table's complex gain, interpolated as the model does it. This gives the total output against the tone level at 0.1 dB steps, from the envelope peak at the first row to the peak at the last, and the level for P1dB - 6 dB is interpolated between the steps. The model's two-tone then reaches the back-off within a few thousandths of a dB. The transistor two-tone checks the level on the circuit, as in step 5.

A total that the table cannot reach, or one that does not rise with the level, fails the bench. For example, on the table of a tt run of commit 19ec10e (`signoff sim signoff/spurcal.toml model --corner tt --samples 0`, power stage extracted) the rule of 10 dB below the input P1dB gave -16.97 dBm a tone and a model total of 6.365 dBm, 5.88 dB below the P1dB of 12.245 dBm, while the level for 6 dB is -17.095 dBm.

A failed simulation, a missing or garbled table or log, a P1dB outside the sweep, an over-range sample, or a zero-crossing bias more than 5% off its target makes the bench exit with an error and print no figure.

### Staircase settling

A sweep that restarts from the operating point at every level costs 24 ns of transient a level, as the power bench once did. The staircase holds each level only as long as the tanks need. The tanks lag an amplitude step with a time constant of about 0.9 ns, so in early runs a level read 3 ns after its step was 0.3 dB low, and 0.04 dB low after 5 ns. We therefore put a lead-in level one step below the first, held for 12 ns, so every recorded level follows an equal step and carries about the same lag. The lag is then a common gain and phase offset, which the model's IMD3 does not see.

`make model-settle` compares the bench's staircase with reset points of 24 ns at the same source levels, read over the same 5 periods, at tt on the schematic in sign-off's ngspice settings:

| input (dBm) | staircase (dBm) | reset (dBm) | staircase (deg) | reset (deg) |
|---|---|---|---|---|
| -27 | -5.275 | -5.243 | -31.09 | -30.97 |
| -18 | 3.722 | 3.762 | -29.64 | -29.49 |
| -12 | 9.622 | 9.669 | -25.60 | -25.39 |
| -9 | 11.804 | 11.836 | -23.02 | -22.79 |
| -6 | 12.977 | 12.993 | -20.64 | -20.41 |
| -3 | 13.601 | 13.599 | -18.82 | -18.62 |

The staircase reads 0.03 dB and 0.12 degrees low at the lowest level. Against that common offset, the gain departs by at most 0.03 dB and the phase by at most 0.11 degrees up to -6 dBm, about 1% of the 10.5 degrees of AM-PM there. In earlier runs a 4.5 ns hold gave a phase error about 1.7 times larger and a 5.5 ns hold about half of it, at 20% more CPU.

## Figures

On the present circuit (CI run of commit 720193d: the 160 ohm load line, 440 um arrays at 10 uA/um, the new vcas generator and the level for 6 dB of total back-off) the model gives -30.98 (tt), -30.36 (ss_hot), -30.65 (ss_cold) and -31.76 dBc (ff_cold), agreement 0.26 dB at tt, and an advantage of -1.41, -2.19, +0.34 and +3.13 dB. The lower load line cost IMD3 margin at every corner (doc/rf_design.md, section Density against IMD3). The tables below are older and name their runs.

Model figures come from the model bench in the CI run of commit 797a09b, with the power stage extracted (capacitance), the other blocks as transistor schematics, and the tank trim code that the trim search picked. The table and both two-tones are made in the same run. Transistor figures are the extracted power stage too.

| corner | code | trim | gain (dB) | P1dB (dBm) | model IMD3 (dBc) | transistor IMD3 lower / upper (dBc) | agreement (dB) | zero-crossing density (uA/um) | zero-crossing stage IMD3 (dBc) | advantage (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 39 | 2 | 20.22 | 12.25 | -31.80 | -31.73 / -32.58 | 0.07 | 12.78 | -33.77 | -1.96 |
| ss_hot | 41 | 1 | 19.37 | 12.44 | -30.23 | | | 14.25 | -33.46 | -3.24 |
| ss_cold | 43 | 1 | 23.46 | 12.28 | -31.97 | | | 10.63 | -31.93 | +0.04 |
| ff_cold | 36 | 3 | 20.93 | 8.03 | -33.53 | | | 7.70 | -29.94 | +3.59 |

The table above was made with the earlier level rule and the 1.8 pF centre-tap capacitor. On commit fb158d1 (level for 6 dB of total back-off, 20 pF at the centre tap) `signoff sim signoff/spurcal.toml model --corner tt --samples 0` gives, with the power stage extracted:

| figure | commit 19ec10e | commit fb158d1 |
|---|---|---|
| gain (dB) | 20.22 | 20.23 |
| P1dB (dBm) | 12.245 | 12.394 |
| tone level (dBm) | -16.97 | -17.09 |
| backoff_db, model | 5.88 | 6.000 |
| backoff_transistor_db | 5.89 | 6.037 |
| model IMD3 (dBc) | -31.80 | -32.35 |
| transistor IMD3 lower / upper (dBc) | -31.73 / -32.58 | -32.56 / -32.67 |
| agreement (dB) | 0.07 | 0.21 |
| zero-crossing stage IMD3 (dBc) | -33.77 | -34.28 |
| advantage (dB) | -1.96 | -1.93 |

The transistor two-tone met its total within 0.1 dB at the first level, so it did not run a second time. The staircase moved too, since the larger capacitor keeps the gate bias steadier while the levels step, which raised P1dB by 0.15 dB. The other corners have not been run on fb158d1.

The IMD3 row of the specification is met at every corner, with 0.2 dB of margin at ss_hot and 1.8 dB at tt. Before the tank trim was built the bench gave -31.00 dBc at tt and -31.53 dBc at ss_hot (`signoff sim` on a state of the work before the trim, whose commit was not kept in the history), so the trim, which detunes ss_hot less, has cost margin there. At ff_cold both stages compress early because vcas is only 1.72 V there ("Cascode gate generator"), so its P1dB is 8.0 dBm and its two-tone sits at a lower output, where it says little about the cancellation. The same low vcas puts the CS devices near 0.5 V of drain voltage, and their gm3 crossing falls to 7.7 uA/um, below the calibrated 10 uA/um of the power stage.

The stretch row is missed. The power stage alone at its gm3 zero crossing, scaled to the same gain and P1dB, gives about the same IMD3 as the amplifier at ss_cold, 2.0 to 3.2 dB less at tt and ss_hot, and 3.6 dB more at ff_cold, where the amplifier's two-tone sits low. The amplifier's IM3 at 6 dB back-off comes mostly from its AM-PM, and the driver's bias does not move it ("RF path: tuning, damping and the IM3 budget", section "IM3 budget and the driver"). In the tables of a tt run before the tank trim (`signoff sim`, on a commit that was not kept in the history), the amplifier's phase turns by 5.1 degrees from the lowest level to 6 dB below the input P1dB and by 7.0 degrees to 4 dB below it (the peak of the two-tone envelope), with 0.15 dB of gain expansion. The zero-crossing stage turns by 3.4 and 5.0 degrees there, with 0.15 and 0.2 dB of compression.

### CPU

The bench prints its CPU time by part (`cpu:` in the run's command.log):

| corner | gm3 sweeps (s) | trim search and both staircases (s) | model two-tones (s) | transistor two-tone (s) | total (s) | wall time (s) |
|---|---|---|---|---|---|---|
| tt | 1 | 233 | 0 | 82 | 316 | 267 |
| ss_hot | 1 | 226 | 0 | | 227 | 168 |
| ss_cold | 1 | 241 | 0 | | 242 | 194 |
| ff_cold | 1 | 257 | 0 | | 258 | 188 |

These are from the CI run of commit 797a09b, where the four corners ran at once beside the other benches on the 8 cores and every simulation used KLU. The CPU column sums the two staircase runs, which run side by side, so the wall time is about half of it plus the two-tone. The transistor two-tone repeats the trim search because its level follows the P1dB that the staircase gives. The two staircases hold 97 and 107 ns of transient. In the CI run of an earlier commit, before KLU and with one run for both staircases, the bench took 276 to 364 s of CPU and as much wall time.

## IMD3 against output power

`make imd3-curve` runs at tt on the schematic (power stage not extracted), in sign-off's ngspice settings. It builds the table as the bench does and writes build/imd3_curve/imd3_vs_pout.csv and the plot below, with the model at 1 dB steps of tone level and the transistor two-tone at four levels.

![IMD3 against total output power at tt](imd3_vs_pout.png)

The table and the plot were made when the bench set each tone 10 dB below the input P1dB, so the row at 0 dB sits at 5.8 dBm of total output, about 0.1 dB above the 6 dB back-off of the present level. `make imd3-curve` now steps from the present level and has not been run again.

| tone level against the bench's (dB) | total out, model (dBm) | model (dBc) | total out, transistors (dBm) | transistors lower / upper (dBc) |
|---|---|---|---|---|
| -6 | -0.12 | -44.54 | -0.16 | -46.03 / -43.86 |
| -3 | 2.88 | -38.31 | 2.84 | -39.53 / -37.96 |
| 0 | 5.85 | -33.57 | 5.83 | -34.29 / -33.51 |
| +3 | 8.55 | -28.71 | 8.57 | -28.21 / -29.58 |

At the bench's level the model and the transistors agree within 0.1 dB on the schematic, and within 2 dB of each other over the four levels. Below about -2 dBm of total output the model falls faster than a third-order slope, because most of the envelope then lies below the table's first row, where the gain is held constant. On the schematic the IMD3 at tt is 2.6 dB lower than with the extracted power stage (-33.57 against -31.00 dBc).

## Planted fault

tests/faults/interstage_damping_length.patch draws the interstage damping resistor 35 um long in place of 3.5 um. The resistor then has about 12 kohm, the interstage runs near its unloaded Q, and the power stage's gate capacitance turns the phase with the drive. In a copy of the project with the patch applied, `signoff sim signoff/spurcal.toml model --corner tt --samples 0` gives a gain of 25.97 dB, P1dB 12.94 dBm and a model IMD3 of -27.99 dBc, which misses the specification's -30 dBc. The transistor two-tone gives -28.16 / -29.93 dBc there, 0.17 dB from the model. At ss_hot the same copy gives -31.12 dBc, within the row, so the fault is caught at tt.
