# spurcal

spurcal is a self-calibrating 2.5 GHz differential PA driver for SKY130. A driver in light class AB feeds a power stage in deep class AB through an interstage transformer, and an output balun drives a 50 ohm load. The power stage sits below the gm3 zero crossing of its common-source device and the driver above it, so their third-order products cancel (Jin et al., "A highly linear fully integrated CMOS power amplifier with an analog predistortion technique", sections 2 and 3). At start-up a 6-bit SAR trims the power-stage DAC until a replica inside the power-stage array carries N x M x iref, and the driver code is the power-stage code plus 8.

```
 rf_inp/rf_inn -> driver (CS + cascode) => interstage => power_stage (CS + cascode, replica) => balun -> rf_out
                        ^ idac6 (driver)                     ^ idac6 (power stage)   | i_rep
   iref -> bias_ref ----+----------------------------------------+                   v
   clk, rst_n -> cal_ctrl (SAR, SystemVerilog) <--------------------------------- comparator
```

## Getting started

```
make        # the main job: calibration and a small tone at the typical corner
make test   # the tests
```

Both need the tools of the machine image: ngspice 45 with its d_cosim Icarus bridge (ivlng), Icarus Verilog, the SKY130 PDK under PDK_ROOT, python3 with numpy and pytest, and the sign-off command `signoff`, which the project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off. CI (.ci/run) installs the packages, builds from source, runs `signoff run` on each configuration in signoff/ and then `make test`.

## Status and results

The design is a first cut in progress. No row of the specification is met on the whole circuit yet, because the comparator and DAC blocks are not finished, and every row stands in signoff/pending with its reason. The figures below come from exploratory schematic runs of the RF path with ideal bias sources in place of the bias blocks, at tt, 3.3 V, and are not sign-off figures.

| figure | value | run |
|---|---|---|
| small-signal transducer gain at 2.5 GHz | 25.7 dB | AC run of driver, power stage and passives, ideal bias, schematic |
| output power at 1.3 dB compression | about 14.5 dBm | transient power steps of the same circuit, schematic |
| power-stage drain peak there (3.3 V) | 5.44 V | same run, schematic |
| replica current at DAC current 0.8 mA | 1.53 mA | operating point of the same circuit, schematic |
| gm3 zero crossing of nfet_01v8, L = 0.15 um | 15 to 18 uA/um | DC sweep at tt, ss (-40 and 85 C) and ff (-40 C), schematic |

The power stage runs at about 10 uA/um and the driver at about 30 uA/um, below and above that zero crossing.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top netlist spurcal.spice |
| rtl/ | cal_ctrl.sv, the calibration SAR |
| benches/ | ngspice decks and the RF command benches |
| meas/ | measurement code used by the benches, tested in tests/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
