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

Every figure below comes from the CI run of commit 6d72e16 on a clean clone (`signoff run` on each configuration, 1724 s of wall time on 8 cores for the whole of CI). The power stage is the extracted layout (capacitance) in every row; the other blocks are transistor schematics with junction areas and estimated wire loads. No figure comes from the model, which is not built yet. Rows that are not met stand in signoff/pending with their figures and reasons.

| row | limit | typical (tt) | worst corner | status |
|---|---|---|---|---|
| main gain after calibration | >= 14 dB | 21.40 dB | 18.65 dB (ss_hot) | met |
| calibration time | <= 200 cycles | 97 | 97 (every corner) | met |
| power-stage Iq error | <= 10 % | 2.11 % | 4.91 % (ff_cold) | met |
| Iq error over 20 mismatch samples | <= 15 % | | 7.11 % | met |
| total quiescent current | <= 30 mA | 15.95 mA | | met, logic core not included |
| small-signal gain at 2.5 GHz | >= 14 dB | 21.47 dB | 18.73 dB (ss_hot) | met |
| least K, 0.1 to 10 GHz | > 1 | 170 | 165 (ss_cold) | met |
| largest delta, 0.1 to 10 GHz | < 1 | 0.932 | 0.940 (ss_cold) | met |
| output P1dB | >= 12 dBm | 12.37 dBm | 5.04 dBm (ff_cold) | not met |
| PAE at P1dB | >= 15 % | 18.07 % | 4.88 % (ff_cold) | not met |
| cascode drain peak at P1dB, vrf 3.6 V | <= 5.5 V | 5.31 V | 5.37 V (ss_hot) | met |
| reference start-up, 1 and 100 us ramps | <= 5 us | 0 us | 0 us | met |
| IMD3 at 6 dB back-off | <= -30 dBc | | | model not built |
| model against transistors | <= 3 dB | | | model not built |
| logic bench, reset test, flow slacks | | | | not built |
| ps_iq, power stage alone, extracted | <= 10 % | 3.60 % | 5.57 % (ff_cold) | met, DRC and LVS clean |

Rows of our own configuration:

| row | limit | typical (tt) | worst corner | status |
|---|---|---|---|---|
| in-band tilt, 2.55 minus 2.45 GHz | -1 to 1 dB | +0.18 dB | +2.38 dB (ff_cold), -2.37 dB (ss_cold) | not met |
| phase at the power-stage gates up to P1dB - 3 dB | <= 1 deg | 3.26 deg | | not met |
| vcas settling after the supply ramp | <= 1 us | 0.33 us | 0.51 us (ss_cold) | met |
| Iq at -40 and 85 C with 27 C codes | <= 10 % | 3.20 % | 4.55 % (ff_cold) | met |
| RF supply ramping over 100 us: cycles, Iq error, cal_err | 200, 10 %, 0 | | 97.3 cycles, 3.22 % (ff_cold), 0 | met (ss_hot, ff_cold) |
| reference 2 us late: cycles, Iq error, cal_err | 200, 10 %, 0 | 97.9, 2.13 % | 4.92 % (ff_cold), 0 | met |

Codes found by main were 39 (tt), 40 (ss_hot), 43 (ss_cold) and 36 (ff_cold). At ff_cold both stages compress early because the replica-made cascode gate is 1.72 V there (doc/vcas_gen.md), and the cap corners tilt the band by about 2.4 dB, which the switched MIM trim chosen in doc/rf_design.md would take out. An earlier CI run (commit 1e4ebe1) read the ff_cold cycle count of the RF-ramp case as 29.0, from a bias_ok dip shorter than a clock period that the logic did not see; the bench now counts from the last release that a clock edge saw, and gives 97.3 cycles there (doc/bias_ok.md).

Design runs outside sign-off are recorded in doc/: the RF tuning, the damping and the IM3 budget (doc/rf_design.md), the transistor two-tone at each corner (doc/twotone.md, `make twotone`), the cascode-gate generator (doc/vcas_gen.md, `make vcas-ok`, `make vcas-switch`), the bias devices and the bias_ok hold (doc/bias_dev.md, doc/bias_ok.md, `make bias-dev`, `make vrf-detect`), the layout (doc/power_stage_layout.md, `make layout`), the crossing runs (doc/crossings.md, `make crossings`), the gm3 sweep (doc/gm3_bias.md, `make gm3`) and the comparator checks (doc/comparator_check.md, `make comparator-check`, `make comparator-powerup`). doc/design_review.rst holds the review findings with the run that covers each, and doc/failures/ the design failures with their causes and fixes.

## Getting started

```
make        # the main job: calibration and a small tone at the typical corner
make test   # the tests
```

Both need the tools of the machine image: ngspice 45 with its d_cosim Icarus bridge (ivlng), Icarus Verilog, KLayout's Python module (PYTHON_EXE), Magic and netgen, the SKY130 PDK under PDK_ROOT, python3 with numpy and pytest, and the sign-off command `signoff`, which the project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off. CI (.ci/run) installs the packages, builds from source, runs `signoff run` on each configuration in signoff/ and then `make test`. `make gm3` also needs matplotlib.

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
