# spurcal

spurcal is a self-calibrating 2.5 GHz differential PA driver for SKY130. A driver in light class AB feeds a power stage in deep class AB through an interstage transformer, and an output balun drives a 50 ohm load. The power stage sits below the gm3 zero crossing of its common-source device and the driver above it, so their third-order products have opposite sign and cancel (Jin et al., "A highly linear fully integrated CMOS power amplifier with an analog predistortion technique", sections 2 and 3). At start-up a 6-bit SAR trims the power-stage DAC until a replica inside the power-stage array carries N x M x iref (4 x 30 x 50 uA, so 6 mA in the array), and the driver code is the power-stage code plus 8.

```
                 vrf_drv (centre tap)              vrf_ps (centre tap)
                      |                                  |
 rf_inp --+    +------+------+    +-------------+   +-----+------+
 rf_inn --+--->|   driver    |===>| interstage  |==>| power_stage|===> output balun ===> rf_out (50 ohm)
               | CS + casc.  |    | transformer |   | CS + casc. |
               +------+------+    +------+------+   | + replica  |
                      ^ gate bias        ^ gate bias +-----+------+
                      |                  |                 | i_rep
        idac6 -> bias_dev (driver)  idac6 -> bias_dev      v
          ^                           ^               comparator <--- iref copy
   iref --+-- bias_ref ---------------+                    |
                 |  vrf_ok     vcas_gen -> vcas (all cascodes)
                 |               | vcas_ok                 |
                 +---> AND <-----+                         |
                        | bias_ok                          |
   clk, rst_n ---> cal_ctrl (SystemVerilog SAR) <----------+
                        |
                        +--> codes, cal_done, cal_err
```

## Results

The design is a first cut on schematics. Every figure below comes from ngspice runs of the transistor schematics (with junction areas and estimated wire loads) through the sign-off command, on 2026-12-22. None comes from the model or from an extracted layout, since neither exists yet. Rows that are not met stand in signoff/pending with their figures and reasons.

| row | limit | typical (tt) | worst corner | status | run |
|---|---|---|---|---|---|
| main gain after calibration | >= 14 dB | 27.68 dB | 22.06 dB (ss_hot) | met | main, schematic |
| calibration time | <= 200 cycles | 97 | 97 (every corner) | met | main, schematic |
| power-stage Iq error | <= 10 % | 2.21 % | 2.41 % (ss_cold) | met | main, schematic |
| Iq error over 20 mismatch samples | <= 15 % | | 6.47 % (sample 13) | met | main at tt, schematic |
| total quiescent current | <= 30 mA | 14.07 mA | | met, logic core not included | main, schematic |
| small-signal gain at 2.5 GHz | >= 14 dB | 27.80 dB | 22.21 dB (ss_hot) | met | sparam, schematic |
| least K, 0.1 to 10 GHz | > 1 | 50.1 | 25.6 (ff_cold) | met | sparam, schematic |
| largest delta, 0.1 to 10 GHz | < 1 | 0.930 | 0.938 (ss_cold) | met | sparam, schematic |
| output P1dB | >= 12 dBm | 14.61 dBm | 8.94 dBm (ff_cold) | not met | power, schematic |
| PAE at P1dB | >= 15 % | 26.98 % | 10.85 % (ff_cold) | not met | power, schematic |
| cascode drain peak at P1dB, vrf 3.6 V | <= 5.5 V | 5.80 V | 6.18 V (ss_cold) | not met | power at vrf 3.6 V, schematic |
| reference start-up, 1 and 100 us ramps | <= 5 us | 0 us | 0 us | met | startup, schematic |
| IMD3 at 6 dB back-off | <= -30 dBc | | | model not built | |
| model against transistors | <= 3 dB | | | model not built | |
| logic bench, reset test, flow slacks | | | | not built | |

Every figure comes from one run of `signoff run signoff/spurcal.toml` made by .ci/run in a clean clone (21 minutes of wall time on 8 cores for the whole of CI). The power-stage codes found were 33 (tt), 38 (ss_hot), 35 (ss_cold) and 18 (ff_cold). P1dB, PAE and the drain peak miss because the power stage does not yet compress at a current set by its cascode gate. At ff_cold the gain droops slowly from small signal on, and at 3.6 V the swing grows with the supply.

Design runs outside sign-off are recorded in doc/: the gm3 sweep with both bias points (doc/gm3_bias.md, `make gm3`), the comparator decision at half an LSB (doc/comparator_check.md, `make comparator-check`), the comparator's power-up from zero supplies (`make comparator-powerup`), and vcas with the replica switched on and off (`make vcas-switch`). doc/design_review.rst holds the review findings with the run that covers each, and doc/failures/ the design failures with their causes and fixes.

## Getting started

```
make        # the main job: calibration and a small tone at the typical corner
make test   # the tests
```

Both need the tools of the machine image: ngspice 45 with its d_cosim Icarus bridge (ivlng), Icarus Verilog, the SKY130 PDK under PDK_ROOT, python3 with numpy and pytest, and the sign-off command `signoff`, which the project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off. CI (.ci/run) installs the packages, builds from source, runs `signoff run` on each configuration in signoff/ and then `make test`. `make gm3` also needs matplotlib.

## Calibration

| step | cycles (10 MHz) | what happens |
|---|---|---|
| wait | 64 | counted from the release of bias_ok (vrf_aux up and vcas settled), so the reference and vcas are in range |
| end checks | 8 | the comparator must read low at code 1 and high at code 63, or cal_err rises and the sequence restarts |
| search | 24 | one bit a step from the MSB, 4 cycles a step through a two-flop synchroniser |
| finish | 2 | half-unit cell on, driver code = power-stage code + 8, cal_done rises |

When cal_done rises, the replica's cascode gate is switched from vcas to vss, so the replica draws no current during operation. The codes hold until the next reset. If bias_ok falls before cal_done, the search returns to its wait and starts again once bias_ok is back (doc/bias_ok.md).

## Repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top netlist spurcal.spice |
| rtl/ | cal_ctrl.sv, the calibration SAR |
| benches/ | ngspice decks, the RF command benches and the design benches |
| meas/ | measurement code used by the benches |
| tools/ | runners of the design benches at the locked and crossing corners |
| layout/ | the klayout.db script that draws the power stage with its replica, and its picture |
| tests/ | tests of the measurement code and the logic, their cases, and the planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design review, design records and failure notes |
