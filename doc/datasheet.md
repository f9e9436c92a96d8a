# spurcal datasheet

spurcal is a self-calibrating differential PA driver for 2.5 GHz on SKY130. It takes a 50 ohm differential input and delivers about 12 dBm into a 50 ohm single-ended load through an on-chip output balun, with 20 dB of gain at typical. Its linearity comes from complementary gm3 bias: the driver sits above the gm3 zero crossing of its common-source device and the power stage below it, so their third-order products have opposite sign and partly cancel (Jin et al., "A highly linear fully integrated CMOS power amplifier with an analog predistortion technique", sections 2 and 3). At power-up a 6-bit SAR sets the power-stage bias against a replica inside the power-stage array, and the driver code follows at a fixed offset, so both bias points track process and temperature in current density. A small serial register port lets a tester set the interstage tank trim once per die, read the codes, override them and restart the calibration.

The power stage and its replica are drawn and extracted (capacitance). The other blocks are transistor schematics with junction areas and estimated wire loads. The transformers are lumped models with Q = 10 and k = 0.7, outside the drawn core.

## Block diagram

```
                 vrf_drv (centre tap)              vrf_ps (centre tap)
                      |                                  |
 rf_inp --+    +------+------+    +-------------+   +-----+------+
 rf_inn --+--->|   driver    |===>| interstage  |==>| power_stage|===> output balun ===> rf_out (50 ohm)
               | CS + casc.  |    | transformer |   | CS + casc. |
               +------+------+    | + tank_trim |   | + replica  |
                      ^           | + gate_comp |   +-----+------+
                      |           +------+------+         |
                      |                  ^ trim_is        | i_rep
        idac6 -> bias_dev (driver)  idac6 -> bias_dev      v
          ^                           ^               comparator <--- iref copy
   iref --+-- bias_ref ---------------+                    |
                 |  vrf_ok     vcas_gen -> vcas (all cascodes)
                 |               | vcas_ok                 |
                 +---> AND <-----+                         |
                        | bias_ok                          |
   clk, rst_n ---> cal_ctrl (SystemVerilog SAR) <----------+
   reg_sel, reg_din --->|---> reg_dout
                        +--> codes, trim, cal_done, cal_err
```

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| rf_inp, rf_inn | in | RF | differential input, 50 ohm differential source |
| rf_out | out | RF | single-ended output of the balun into 50 ohm |
| vrf_drv, vrf_ps | supply | 3.0 to 3.6 V | driver and power-stage drains, through the transformer centre taps |
| vrf_aux | supply | 3.0 to 3.6 V | replica mirror, cascode-gate generator and vrf_aux detector |
| vdd | supply | 1.62 to 1.98 V | bias, DACs, comparator, tank trim and logic |
| vss | ground | | one ground, substrate included |
| clk | in | vdd | 10 MHz clock |
| rst_n | in | vdd | active low; the calibration starts at its release |
| iref | in | vdd | 50 uA reference current sourced into the pin, present whenever the IP is on |
| cal_done, cal_err | out | vdd | calibration finished; end check failed, driver code out of range, or bias_ok held for 4096 cycles |
| reg_sel, reg_din | in | vdd | serial register port, sampled on rising clk edges; tie low when unused |
| reg_dout | out | vdd | register read data |

## Operating conditions

| quantity | range |
|---|---|
| RF supplies vrf_drv, vrf_ps, vrf_aux | 3.0 to 3.6 V |
| bias and logic supply vdd | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| reference current iref | 50 uA |
| clock | 10 MHz |
| source and load | 50 ohm differential source, 50 ohm single-ended load |
| centre frequency | 2.5 GHz, with the interstage trim set for the die |

## Supply currents

Quiescent currents after calibration at tt, with the codes held at 35 and 43 and the replica off, from `make bias-current` (schematic, doc/bias_dev.md). The whole circuit's total at tt, with the logic core in kit cells, is the 14.25 mA of the results table.

| supply | tt (mA) | ff_cold (mA) |
|---|---|---|
| vdd | 0.87 | 0.92 |
| vrf_ps | 8.99 | 9.61 |
| vrf_drv | 4.06 | 4.33 |
| vrf_aux | 0.30 | |

## Calibration

The calibration runs once after every release of rst_n, and again when a tester writes recal. It needs the 10 MHz clock, iref and both supplies.

| step | cycles | what happens |
|---|---|---|
| wait | 64 | counted from the release of bias_ok, which needs vrf_aux above the vrf_aux detector's rising trip and vcas settled |
| end checks | 8 | the comparator must read low at code 1 and high at code 63, or cal_err rises and the sequence restarts |
| search | 24 | one bit a step from the MSB, 4 cycles a step through a two-flop synchroniser |
| finish | 2 | half-unit cell on, driver code = power-stage code + 8, cal_done rises |

The vrf_aux detector's rising trip is about 2.5 V at tt and stays below 3.0 V at the tt, ss and ff corners (`make vrf-detect` and `make crossings` on the circuits of commit 9de9d08, schematic, in doc/bias_ok.md, section vrf_aux detector). On sf silicon the rising trip climbs as vdd falls and with cold, and at -40 C with vdd at 1.62 V it lies above 3.0 V, so bias_ok is never released and the IP does not calibrate with the RF supplies at 3.0 V.

cal_done therefore rises 98 cycles (9.8 us) after bias_ok is released, or after the reset release when the supplies are already up. The target is N x M x iref = 5.87 x 30 x 50 uA, so 8.8 mA in the power-stage array (10 uA/um). When cal_done rises the replica's cascode gate is switched off, so the replica draws no current in operation. If bias_ok stays low for 4096 cycles (a missing iref, for example), cal_err is raised while the logic keeps waiting; a calibration that completes later clears it.

The interstage tank trim (register 1) is set once per die at test. The reset value is code 2. The benches pick the code with the most gain at 2.5 GHz, which is 1 at typical, 0 at the cap-high corners and 2 at the cap-low corner, so a part left at its reset value runs one code high at typical (the whole-circuit gain row runs that way, doc/failures/trim_reset_gate_level.md).

## Register port

reg_sel, reg_din and reg_dout form a serial port synchronous to clk. With reg_sel high, a frame of 12 bits is shifted in MSB first on rising edges: a write bit, a 3-bit address and 8 data bits. doc/logic.md gives the frame timing.

| address | register | access | bits | reset |
|---|---|---|---|---|
| 0 | control | read, write | 0 recal (self-clearing), 1 override | 0x00 |
| 1 | trim | read, write | 1:0 interstage tank trim | 0x02 |
| 2 | code_ps | read, write | write: override code, read: power-stage code | 0x00 |
| 3 | code_drv | read, write | write: override code, read: driver code | 0x00 |
| 4 | status | read | 0 cal_done, 1 cal_err, 2 bias_ok, 3 comparator | 0x00 |

## Results

Every figure comes from the CI run of commit 9de9d08 on a clean clone (`signoff run` on each configuration in signoff/). Unless a row says otherwise, the power stage is the extracted layout (capacitance) and the other blocks are transistor schematics with junction areas and estimated wire loads, including the routes outside the drawn stage. IMD3 comes from the model, built at each corner from single-tone sweeps of those transistors, with the tones set for a total output 6 dB below P1dB; the model bench's own transistor two-tone at tt (agreement row) is the evidence behind it. doc/twotone.md has the transistor two-tone at every corner (`make twotone` on the circuits of commit 9de9d08, every block a schematic, so about 2.3 dB better than the extracted stage at tt). doc/datasheet.md has the same table with the pins, the timing and the curves. The worst corner is the one nearest its limit.

| row | limit | typical (tt) | worst corner | from | status |
|---|---|---|---|---|---|
| small-signal gain at 2.5 GHz | >= 14 dB | 21.41 dB | 19.91 dB (ss_hot) | transistors | met |
| gain of the whole circuit after on-chip calibration | >= 14 dB | 19.63 dB | 15.50 dB (ss_hot) | transistors and logic | met |
| output P1dB | >= 12 dBm | 14.96 dBm | 12.29 dBm (ff_cold) | transistors | met |
| PAE at P1dB | >= 15 % | 24.74 % | 16.66 % (ff_cold) | transistors | met |
| two-tone IMD3 at 6 dB back-off | <= -30 dBc | -33.38 dBc | -31.88 dBc (ss_hot) | model | met |
| model against transistor two-tone, tt | <= 3 dB | 0.25 dB | | model and transistors | met |
| IMD3 advantage over one stage at its gm3 zero crossing (stretch) | >= 4 dB | -1.60 dB | -2.44 dB (ss_hot) | model | not met, gates nothing |
| power-stage Iq against N x M x iref | <= 10 % | 2.23 % | 4.68 % (ff_cold) | transistors | met |
| the same over 20 mismatch samples, tt | <= 15 % | | 6.61 % | transistors | met |
| calibration time | <= 200 cycles | 97.02 | 100.02 (ss_hot) | transistors and logic | met |
| total quiescent current, tt | <= 30 mA | 14.25 mA | | transistors, logic core in kit cells | met |
| least Rollett K, 0.1 to 10 GHz | > 1 | 153 | 108 (ss_cold) | transistors | met |
| largest delta, 0.1 to 10 GHz | < 1 | 0.932 | 0.941 (ss_cold) | transistors | met |
| cascode drain peak at P1dB, vrf 3.6 V | <= 5.5 V | 5.41 V | 5.41 V (tt) | transistors | met |
| reference start-up after 1 and 100 us ramps | <= 5 us | 0 us | 0 us | schematic | met |
| logic bench failures | 0 | 0 | | RTL and bias model | met |
| unknown outputs after reset | 0 | 0 | | RTL | met |
| setup slack, slow and fast Liberty, 5 % derate | >= 0 ns | | 74.82 ns (slow) | routed logic | met |
| hold slack, slow and fast Liberty, 5 % derate | >= 0 ns | | 0.097 ns (fast) | routed logic | met |
| route violations | 0 | 0 | | routed logic | met |
| power-stage array alone against N x replica current | <= 10 % | 3.60 % | 5.57 % (ff_cold) | extracted layout | met |

Rows of the project's own configuration:

| row | limit | typical (tt) | worst corner | from | status |
|---|---|---|---|---|---|
| in-band tilt, gain at 2.55 minus 2.45 GHz | -1 to 1 dB | -0.33 dB | +0.59 dB (ss_cold) | transistors | met |
| phase at the power-stage gates up to P1dB - 3 dB | <= 1 deg | 1.72 deg | 3.36 deg (ss_cold) | transistors | not met |
| cascode drain peak at P1dB, every RF supply 3.6 V, typical devices at -40 C | <= 5.5 V | | 5.66 V (tt, -40 C) | transistors | not met |
| vcas settling after the supply ramp | <= 1 us | 0.21 us | 0.40 us (ss_cold) | schematic | met |
| Iq at -40 and 85 C with the codes of 27 C | <= 10 % | 3.32 % | 6.03 % (ff_cold) | transistors | met |
| RF supply ramping over 100 us: cycles, Iq error, cal_err | 200, 10 %, 0 | | 97.7, 3.51 % (ff_cold), 0 | transistors and logic | met (ss_hot, ff_cold) |
| reference 2 us late: cycles, Iq error, cal_err | 200, 10 %, 0 | 97.2, 2.11 %, 0 | 97.6 (ss_hot), 4.70 % (ff_cold), 0 | transistors and logic | met |

The drain peak at typical devices and -40 C is a newer row. Its figure comes from a design run of the power bench on the circuits of commit 25049f3 (`signoff sim signoff/spurcal.toml power --corner tt --at temp=-40 --at vrf=3.6`, extracted power stage), and the CI run of commit 1ff416f gave the same 5.662 V.

Codes found at the four corners: power stage 35 (tt), 37 (ss_hot), 38 (ss_cold) and 32 (ff_cold), driver 8 more, and tank trim codes 1, 0, 0 and 2. The whole-circuit gain (main) runs with the trim at its reset value of 2, so it is lower than the trimmed small-signal gain at the cap-high corners, and at ss_hot it keeps 1.50 dB above its row (1.03 dB for the least of 20 mismatch samples, doc/iq_mismatch.md). vcas from the model bench is 1.991 V (tt), 2.035 V (ss_hot), 2.039 V (ss_cold) and 1.925 V (ff_cold).

Room at the worst corner of each binding row: IMD3 1.88 dB (ss_hot), P1dB 0.29 dB (ff_cold), PAE 1.66 points (ff_cold), the whole-circuit gain 1.50 dB (ss_hot), the drain peak 0.09 V (tt), small-signal gain 5.91 dB (ss_hot), Iq 5.32 points (ff_cold), Iq over mismatch 8.39 points, calibration time 99.98 cycles, total Iq 15.75 mA. The drain peak's own row at typical devices and -40 C has none, with 5.66 V against 5.5 V in the design and CI runs named above. P1dB at ff_cold and the drain peak at tt, with about 25 and 42 mV of vcas room in the margin runs of doc/vcas_gen.md, are short of what a design review accepts: no vcas generator built from tracking devices raises ff_cold without also raising ss_hot's opposite corner, and the calibration target that would move ff_cold's density instead is not built (doc/failures/vcas_corner_symmetry.md). The bias copies now mirror at 1:25 and 1:32, which takes the bias supply vdd at tt from 1.89 to 0.87 mA with the codes held (`make bias-current`, schematic) and returns the driver's DAC to its compliance at ss. Both copies are below the 10 um2 that the architecture asks of a DAC-fed bias device (5.25 and 0.75 um2); doc/bias_dev.md gives the reasons, and the mismatch runs at ss that bound the cost are in doc/iq_mismatch.md.

## Not met, and why

The list that CI prints (signoff/pending) holds two rows:

- The phase at the power-stage gates, a row of our own: 1.68 to 3.36 degrees up to 3 dB below P1dB, against 1 degree. The pfet varactors of circuits/gate_comp.spice took it from 3.97 to 1.72 degrees at tt and gave the model's IMD3 1.3 to 2.5 dB at every corner. What remains is the driver drain's own share, and at ss_cold the varactors sit further below their threshold (doc/rf_design.md, section Gate capacitance compensation).
- The drain peak at P1dB with every RF supply at 3.6 V and typical devices at -40 C, a row of our own: 5.66 V against the specification's 5.5 V. It is the highest drain peak of tt, ss and ff at -40, 27 and 85 C, followed by 5.41 V at tt and 27 C (design runs of the power bench, doc/failures/drain_peak_cold.md). With each level near P1dB held for 400 ns it is 5.71 V. Cold typical devices carry more current at the vcas that P1dB at ff_cold needs, so the stage saturates later and each drain swings 2.12 V. A vcas that falls toward cold costs ff_cold its P1dB, and clamps on the drains cost P1dB at ff, 85 C and 3.0 V. The cure waits for the calibration target that follows the gm3 crossing, which gives the fast corners their own P1dB room.

The stretch row (IMD3 advantage) gates nothing and is missed at every corner. The power stage's own AM-PM, 3.7 degrees from its gates to its drains by the envelope peak at tt, is not a gate-capacitance effect and the varactors do not touch it; the single stage at its zero crossing keeps the same share (doc/failures/imd3_advantage_am_pm.md).

At ff_cold the power stage still sits above its gm3 zero crossing (8.71 uA/um at its vcas of 1.925 V, from the model bench of the CI run, against the calibrated 10 uA/um), so there the cancellation that the specification describes does not hold and the stage compresses from small signal on; its IMD3 is met because the two-tone is set 6 dB below that early P1dB. In the transistor two-tone at tt the lower product is 0.91 dB above the upper one (-33.13 against -34.05 dBc). No bias node and neither tank's centring carries it: it comes with the drawn stage's capacitances, and the largest of them, between the two sides' CS drain nodes, was halved by putting the array's columns in pairs (doc/rf_design.md, section Lower IM3 product). The rest is left to the redrawn power stage.

The crossing runs of the specification's ranges (doc/crossings.md, design decks on the circuits of commit 9de9d08) find two cases outside their checks, listed and not mended: the design deck's vcas settling after a late reference takes 1.0 to 1.3 us against 1 us at three crossings, and the trimmed tilt at ff_hot_low was +1.19 dB (sign-off's sparam on commit 4739392, not run again). The driver's bias loop, which had no gain at ss_cap_low, now has 38.8 dB there.

## Curves

Every curve is made by `make datasheet-plots` from simulation output, last run on the circuits of commit 9de9d08. The gain and power curves come from the sign-off benches through `signoff sim` (extracted power stage, other blocks as schematics), the gm3 sweep from `make gm3` (schematic) and the IMD3 curve from `make imd3-curve` (model and schematic transistors).

Small-signal gain against frequency at the four corners, after calibration and the tank trim search:

![gain against frequency](gain_vs_freq.png)

Output power, gain and PAE against available input power at 2.5 GHz, at tt and at ff_cold, the corner with the least P1dB:

![power sweep](power_sweep.png)

IMD3 against total output power at tt, from the model and from the transistor two-tone (tones 2.475 and 2.525 GHz). The curve's transistor points are from the schematic power stage: at the specification's level (8.64 dBm in total) they give -36.38 / -35.40 dBc, where the model bench's transistor two-tone with the extracted stage gives -33.13 / -34.05 dBc at 8.91 dBm in the CI run. The extracted wiring costs about 2.3 dB of IMD3 there, and the model is built from the extracted stage:

![IMD3 against output power](imd3_vs_pout.png)

gm3 of the common-source device against current density, with the bias points of both stages over codes 24 to 55 (`make gm3` on the circuits of commit 9de9d08). At the codes that the calibration finds (32 to 38 for the power stage) the driver sits above the zero crossing at every corner and the power stage below it at tt, ss_hot and ss_cold; at ff_cold the power stage's 10 uA/um is above its crossing of 8.7 uA/um (doc/gm3_bias.md). At code 55, the top of the allowed range, the power stage is above the crossing at every corner:

![gm3 against current density](gm3_sweep.png)

The drawn power stage with its replica at the centre of the array:

![power stage layout](power_stage_layout.png)
