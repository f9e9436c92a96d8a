# Bias devices

Each stage's DAC current is turned into a gate voltage by a bias device, a copy of the stage's common-source device that the array mirrors. The copy is an nfet_01v8 at L = 0.15 um with 5 um fingers, as in the arrays, under an nfet_g5v0d10v5 cascode at L = 0.5 um of the same width, whose gate is at vcas. Both run at the array's current density, so the cascode's source, which is the copy's drain, sits near the array's CS drain at vcas minus the cascode's Vgs. The first cut used a diode-connected copy at Vds = Vgs (about 0.75 V) against the array's 0.98 V, and the output conductance of the short device then set a ratio of 7.30 for a width ratio of 6.25 that moved with temperature (R19 in the design review).

A cascoded diode cannot be used as it stands, because its gate would have to sit above vcas minus a threshold while the CS gate wants 0.7 to 0.8 V. We therefore close a loop. The DAC current enters the cascode's drain (dac), and a follower from that node drives the CS gate (gate), which is also the bias line of the stage. If the DAC gives more current than the copy draws, dac rises, the follower lifts the gate and the copy draws more. The follower is a native nfet_03v3_nvt with a res_high_po in its source (rsh, length shift) and a second res_high_po of 10 um as its load (rld, about 70 uA), so dac sits at the native's Vgs plus gate x (1 + rsh/rld) above ground.

The level shift is what makes the loop fit. The DAC output is a pfet cascode on vdd and loses 1 % of its current at about 1.30 V (ss_hot) to 1.36 V (ss_cold) with vdd at 1.62 V, while the bias cascode needs about 0.15 V above its source. An lvt follower alone put dac at 1.52 to 1.57 V at ss and a native one alone at 0.72 to 0.90 V, where the cascode was in triode (see the failure note). A 5 pF MIM capacitor on dac sets the dominant pole, and a 1.8 pF MIM capacitor across rsh keeps the resistor out of the loop at high frequency.

## Ports and instances

| port | function |
|---|---|
| dac | DAC current in, cascode drain |
| sense | follower gate, tied to dac at the instance so that a testbench can open the loop there |
| gate | CS gate, the stage's bias line |
| vcas | cascode gate |
| vdd, vss | supplies |

| instance | stage | w, nf | gate area | shift |
|---|---|---|---|---|
| xbdp | power stage | 100 um, 20 | 15 um2 | 3.5 (power-stage array 600 um, ratio 6) |
| xbdd | driver | 70 um, 14 | 10.5 um2 | 1 (driver 160 um) |

The driver's gate sits about 0.1 V higher than the power stage's at a lower cascode source, so it needs less shift.

## Results

All figures come from schematic runs made on 2026-12-23.

Calibration at 27 C with the trim search of the RF benches, codes held, then the power-stage array current (vrf_ps) at -40 and 85 C, from `signoff sim signoff/spurcal.toml iq_temp --corner C --samples 0`. The target is N x M x iref = 6 mA, and iq_drift_pct is the worse of the two temperatures against it. The bench sets every temperature itself, so ss_hot and ss_cold differ only in name. It took 19.8 s of CPU at ss_cold.

| corner | code | 27 C (mA) | -40 C (mA) | 85 C (mA) | iq_drift_pct |
|---|---|---|---|---|---|
| tt | 39 | 6.157 | 6.085 | 6.222 | 3.71 |
| ss_hot, ss_cold | 40 | 6.030 | 5.952 | 6.071 | 1.19 |
| ff_cold | 35 | 6.187 | 6.044 | 6.440 | 7.33 |

For comparison, the diode-connected first cut gave 7.14, 6.31 and 5.99 mA at tt for -40, 27 and 85 C at a fixed DAC current (R19).

Loop gain with the loop opened at sense (a 1 GH inductor closes it for DC and 1 F feeds the test signal), codes 40 with the half cell and 48, from `make bias-dev` (benches/bias_dev_loop.sp through tools/corner_deck.py).

| corner | stage | dac (V) | gate (V) | DC loop gain (dB) | unity gain (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|
| tt | power stage | 1.189 | 0.754 | 36.2 | 191 | 84.8 |
| tt | driver | 1.180 | 0.873 | 34.3 | 237 | 95.0 |
| ss_hot | power stage | 1.246 | 0.771 | 38.2 | 146 | 87.0 |
| ss_hot | driver | 1.245 | 0.897 | 27.9 | 151 | 108.0 |
| ss_cold | power stage | 1.400 | 0.817 | 28.3 | 166 | 97.0 |
| ss_cold | driver | 1.344 | 0.919 | 22.6 | 196 | 113.2 |
| ff_cold | power stage | 1.105 | 0.712 | 28.0 | 288 | 83.5 |
| ff_cold | driver | 1.074 | 0.810 | 26.1 | 342 | 95.1 |

The DC loop gain is low because the DAC output resistance falls near its compliance. It does not set the accuracy, since the copy carries exactly the DAC current whatever dac settles at.

Start-up from zero supplies (vdd, vrf and iref ramping in 1 us, codes held from the start, replica on) and a code step from 32 to 40 at 6 us, from the same `make bias-dev` (benches/bias_dev_startup.sp). Settling is counted from the end of the supply ramp to 1 % of the final current.

| corner | replica settles (us) | driver settles (us) | step settles (ns) |
|---|---|---|---|
| tt | 2.09 | 2.46 | 41.0 |
| ss_hot | 2.37 | 3.26 | 44.1 |
| ss_cold | 4.01 | 3.78 | 20.8 |
| ff_cold | 3.14 | 2.80 | 35.9 |

The loop itself settles in tens of nanoseconds, so the microseconds after power-up are the bias reference and vcas coming up. The SAR's step leaves two cycles (200 ns) for settling.

The whole circuit calibrates at every corner with the new bias devices, from `signoff sim signoff/spurcal.toml main --corner C --samples 0`. The codes now lie between 36 and 41, where the diode-connected devices gave 18 to 38 (README results), since the bias-device ratio no longer moves with the corner.

| corner | code | cal_cycles | iq_error_pct | iq_total_ma | gain_db |
|---|---|---|---|---|---|
| tt | 39 | 97 | 2.80 | 15.81 | 28.24 |
| ss_hot | 40 | 97 | 1.38 | 15.63 | 22.37 |
| ss_cold | 41 | 97 | 1.76 | 15.62 | 26.39 |
| ff_cold | 36 | 97 | 3.57 | 15.83 | 28.24 |

The total quiescent current at tt is 15.81 mA against 14.07 mA for the first cut in the README's results. We have not yet split the difference by supply.

## Limits and open points

At ff_cold the power-stage current still rises by 4.1 % from 27 to 85 C. The array's cascodes sit at vrf (3.6 V at that corner) and the bias cascode near 1.1 V, and the thick device's drain-induced barrier lowering puts the array's CS drain 0.12 to 0.18 V above the copy's there. At ss the DAC gives about 1 % less current at -40 C, where dac reaches 1.40 V. Both stay inside the specification's 10 %, with the 27 C quantisation error included. The driver's current over temperature is not a row. The design decks run with sign-off's ngspice settings, because the default mode gives other currents. In a single-device operating point made while designing (not kept), one nfet_01v8 of 96 um at 0.75 V of gate and 1 V of drain drew 1.168 mA in the default mode and 0.953 mA in sign-off's at tt.
