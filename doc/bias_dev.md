# Bias devices

Each stage's DAC current is turned into a gate voltage by a bias device, a copy of the stage's common-source device that the array mirrors. The copy is an nfet_01v8 at L = 0.15 um with 5 um fingers, as in the arrays, under an nfet_g5v0d10v5 cascode at L = 0.5 um of the same width, whose gate is at vcas. Both run at the array's current density, so the cascode's source, which is the copy's drain, sits near the array's CS drain at vcas minus the cascode's Vgs. The first cut used a diode-connected copy at Vds = Vgs (about 0.75 V) against the array's 0.98 V, and the output conductance of the short device then set a ratio of 7.30 for a width ratio of 6.25 that moved with temperature (R19 in the design review).

A cascoded diode cannot be used as it stands, because its gate would have to sit above vcas minus a threshold while the CS gate wants 0.7 to 0.8 V. We therefore close a loop. The DAC current enters the cascode's drain (dac), and a follower from that node drives the CS gate (gate), which is also the bias line of the stage. If the DAC gives more current than the copy draws, dac rises, the follower lifts the gate and the copy draws more. The follower is a native nfet_03v3_nvt with a res_high_po in its source (rsh, length shift) and a second res_high_po of 10 um as its load (rld, about 3.3 kohm and 220 uA at tt), so dac sits at the native's Vgs plus gate x (1 + rsh/rld) above ground.

The level shift is what makes the loop fit. The DAC output is a pfet cascode on vdd and loses 1 % of its current at about 1.30 V (ss_hot) to 1.36 V (ss_cold) with vdd at 1.62 V, while the bias cascode needs about 0.15 V above its source. An lvt follower alone put dac at 1.52 to 1.57 V at ss and a native one alone at 0.72 to 0.90 V, where the cascode was in triode (see the failure note). A 5 pF MIM capacitor on dac sets the dominant pole, and a 1.8 pF MIM capacitor across rsh keeps the resistor out of the loop at high frequency.

The follower load is most of the block's own current, 0.44 mA from vdd for the two followers. A 40 um load (55 uA, with shift 23 and 17) cut that to 0.12 mA, but with it the whole-circuit calibration in main did not finish at ss_cold, so the load is back at 10 um with shift 3.5 (power stage) and 4.25 (driver, the ratio of the 40 um version). We did not find which of the two changes made in that step (this one and a 20 pF vcas decoupling, doc/failures/vcas_dip_code_step.md) cured ss_cold, and kept both.

## Ports and instances

| port | function |
|---|---|
| dac | DAC current in, cascode drain |
| sense | follower gate, tied to dac at the instance so that a testbench can open the loop there |
| gate | CS gate, the stage's bias line |
| vcas | cascode gate |
| vdd, vss | supplies |

| instance | stage | w, nf | gate area | shift | mirror ratio | DAC input |
|---|---|---|---|---|---|---|
| xbdp | power stage | 90 um, 18 | 13.5 um2 | 3.5 | 1:9.8 (880 um of array) | 1 x iref (bias_ref xnmdp, 20 um) |
| xbdd | driver | 15 um, 3 | 2.25 um2 | 4.25 | 1:10.7 (160 um) | 0.35 x iref (bias_ref xnmdd, 7 um) |

The driver's copy is smaller than the 10 um2 that the DAC-fed bias devices should have for matching. We accept that because its mismatch only moves the driver current, which no row holds to within a few per cent, while the power stage's copy is calibrated out through the replica. The driver's DAC unit is 0.175 x iref, so the driver code of 43 at tt (power-stage code 35 plus OFFSET = 8) gives 0.37 mA of DAC current and 4.09 mA in the driver. That current is set by the whole-circuit gain at ss_hot rather than by the IM3 cancellation (doc/rf_design.md, section "IM3 budget and the driver").

## Supply currents

These currents were taken with the 40 um follower loads and the 200 um replica of that step; the 10 um loads add about 0.33 mA to vdd, and the README has the CI figures of the landed circuit. Operating point of spurcal_core at tt with the codes held at 35 (half cell on) and 43, cal_done high so the replica is off, from `make bias-current` (benches/bias_current.sp, schematic, sign-off's ngspice settings). The first column is commit a5f559f, the second the work tree of 2026-12-23.

| supply or branch | a5f559f (mA) | now (mA) |
|---|---|---|
| vdd: power-stage DAC, input and output | 0.695 | 0.694 |
| vdd: driver DAC, input and output | 2.218 | 0.385 |
| vdd: both followers | 0.444 | 0.119 |
| vdd: comparator, reference, vrf_aux detector and the rest | 0.152 | 0.152 |
| vdd in all | 3.508 | 1.351 |
| vrf_drv (driver) | 5.051 | 4.088 |
| vrf_ps (power-stage array) | 6.729 | 6.724 |
| vrf_aux | 0.288 | 0.288 |

At ff_cold with the same codes vdd falls from 3.591 to 1.387 mA and vrf_drv from 5.392 to 4.374 mA, about 8 mW in all at 1.98 V and 3.6 V. Half of what vdd still carries is the power-stage DAC. Bringing vdd under 1 mA needs that mirror at about 1:15 (a 60 um copy with a 1.1 x iref DAC input), or the comparator's 75 uA switched off after calibration. Neither is done yet.

## Results

All figures come from schematic runs on the work tree of 2026-12-23.

Loop gain with the loop opened at sense (a 1 GH inductor closes it for DC and 1 F feeds the test signal), codes 40 with the half cell and 48, from `make bias-dev` (benches/bias_dev_loop.sp through tools/corner_deck.py).

| corner | stage | dac (V) | gate (V) | DC loop gain (dB) | unity gain (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|
| tt | power stage | 1.193 | 0.750 | 40.6 | 148 | 76.7 |
| tt | driver | 1.258 | 0.858 | 37.9 | 26.2 | 106.8 |
| ss_hot | power stage | 1.217 | 0.755 | 37.9 | 116 | 77.6 |
| ss_hot | driver | 1.294 | 0.868 | 36.0 | 19.6 | 110.8 |
| ss_cold | power stage | 1.440 | 0.815 | 24.6 | 121 | 96.2 |
| ss_cold | driver | 1.465 | 0.908 | 22.2 | 7.3 | 118.1 |
| ff_cold | power stage | 1.155 | 0.726 | 40.3 | 205 | 77.4 |
| ff_cold | driver | 1.211 | 0.829 | 34.4 | 29.1 | 106.3 |

The DC loop gain is low at ss_cold because the DAC output resistance falls near its compliance. It does not set the accuracy of the copy, which carries exactly the DAC current whatever dac settles at, but the DAC itself gives a little less current there. The driver's loop is slower than before because its copy runs at a tenth of the current, and it still settles well inside the SAR's step.

Start-up from zero supplies (vdd, vrf and iref ramping in 1 us, codes held from the start, replica on) and a code step from 32 to 40 at 6 us, from the same `make bias-dev` (benches/bias_dev_startup.sp). Settling is counted from the end of the supply ramp to 1 % of the final current.

| corner | replica settles (us) | driver settles (us) | step settles (ns) |
|---|---|---|---|
| tt | 0 | 0.20 | 53.7 |
| ss_hot | 0.02 | 0.19 | 56.3 |
| ss_cold | 0.31 | 0.44 | 29.1 |
| ff_cold | 0 | 0.19 | 48.3 |

The SAR's step leaves two cycles (200 ns) for settling. `make comparator-check` passes at the four corners with these sizes (decisions at +0.80 and -0.80 %, first decision 44 ns at tt).

The whole circuit, from `signoff sim signoff/spurcal.toml main --corner C --samples 0` (power stage extracted, other blocks schematic). iq_total is printed at tt only, because the logic core's current is simulated at that corner.

| corner | code | cal_cycles | iq_error_pct | iq_total_ma | gain_db |
|---|---|---|---|---|---|
| tt | 35 | 97.02 | 2.05 | 12.48 | 18.57 |
| ss_hot | 37 | 97.02 | 0.99 | | 15.21 |

`signoff sim signoff/spurcal.toml power --corner ff_cold --samples 0` gives P1dB 12.66 dBm and PAE 17.16 % at 3.6 V, with code 32 and tank code 3. main at ss_cold and ff_cold, and iq_temp, were not run with these sizes.

## Limits and open points

The driver's dac reaches 1.465 V at ss_cold, close to the DAC's compliance at 1.62 V of vdd, where its loop gain is 22 dB. A shorter driver shift would lower it at the cost of the cascode's margin at tt. At ff_cold the power-stage current rose by 4.1 % from 27 to 85 C in the last iq_temp run (power-stage array of 600 um), because the array's cascodes sit at vrf and the thick device's drain-induced barrier lowering puts the array's CS drain above the copy's. That run has not been repeated. The design decks run with sign-off's ngspice settings, because the default mode gives other currents. In a single-device operating point made while designing (not kept), one nfet_01v8 of 96 um at 0.75 V of gate and 1 V of drain drew 1.168 mA in the default mode and 0.953 mA in sign-off's at tt.
