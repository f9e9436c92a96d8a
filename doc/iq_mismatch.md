# Power-stage Iq under mismatch

The calibration sets the power-stage quiescent current through a chain of current ratios. The SAR trims the power-stage DAC until the replica (150 um, 30 fingers inside the 880 um array) carries 1/N of the target. The comparator divides the replica current by M = 30 in a thick-oxide pfet mirror, passes it through a thin-oxide nfet copy (n1 to n2) into the decision node, and sets it there against a pfet copy (p1 to p2) of icmp, which bias_ref mirrors from iref (xnmin to xnmcmp). After cal_done the replica is off and the array carries N x M x iref. Every ratio along that chain moves Iq one for one. The DACs and the bias devices do not, because the code absorbs them. Quantisation adds up to half an LSB either way, and one code is about 2.8 % of Iq near code 35.

The figures below come from the main bench, in which the power stage is extracted (capacitance only) and every other block is a schematic, unless a run is marked schematic.

## Mismatch model

Sign-off includes the kit's continuous models, where mismatch is one threshold shift per device with sigma = A / sqrt(W L). Oxide and mobility terms are not drawn. A is 5.856 mV um for pfet_01v8, 8.2 mV um for nfet_g5v0d10v5 and 12 mV um for pfet_g5v0d10v5. For nfet_01v8 it is 3.356 mV um times a geometry factor, which is 1.37 for the 150 um replica as a schematic, 1.545 for a single 5 um by 0.15 um finger and 1.03 to 1.06 at L = 1 um. The extracted power stage has every finger as a device of its own with its own draw, so the replica averages 30 draws and the array 176. Each extracted finger has a sigma of 5.98 mV, which gives 1.09 mV for the replica and 0.45 mV for the array. The extracted stage therefore has about 12 % more mismatch than the schematic (1.05 mV for the pair).

The kit's binned models carry other mismatch slopes (threshold, voff and oxide, by bin), but sign-off does not simulate them, so they do not apply here.

## Budget

Each pair's sigma of current ratio is its threshold sigma times the gm/Id of its devices at the calibration point. We took gm/Id 60 ns before cal_done, when the last SAR step holds the replica within an LSB of its target, and took the array's 0.8 us after cal_done. The runs were a copy of the main deck that also records the devices' gm, id and gds, `signoff sim signoff/spurcal.toml main --corner C --samples 0 --schematic` at tt and ss_cold (schematic, because the extracted stage renumbers its devices). They calibrate to code 35 (+2.163 %) and code 37 (+2.351 %). A cascode mismatch acts through the output conductance of the device under it, so those rows use gds/Id.

| pair | devices | sigma of dVth | gm/Id, tt / ss_cold | sigma of ratio, tt | sigma of ratio, ss_cold | share of variance, tt |
|---|---|---|---|---|---|---|
| comparator pfet copy | xp1_0..3 against xp2_0..3, pfet_01v8 50/0.15, 30 um2 a side | 1.51 mV | 15.4 / 20.0 | 2.33 % | 3.02 % | 37 % |
| array against replica | xcsp, xcsn against xrcs, nfet_01v8 fingers 5/0.15 | 1.18 mV | 14.3 / 16.4 | 1.69 % | 1.93 % | 20 % |
| comparator 30:1 mirror | xpm0..29 against xpmo, pfet_g5v0d10v5 50/1 | 1.73 mV | 9.2 / 10.5 | 1.59 % | 1.80 % | 17 % |
| iref copy | xnmin against xnmcmp, nfet_01v8 20/1 | 1.10 mV | 12.8 / 14.6 | 1.41 % | 1.60 % | 14 % |
| comparator nfet copy | xn1_0..3 against xn2_0..3, nfet_01v8 40/1, 160 um2 a side | 0.39 mV | 20.9 / 24.4 | 0.80 % | 0.94 % | 4 % |
| pfet copy cascodes | xpc1_0..3 against xpc2_0..3, pfet_01v8 10/0.15 | 3.38 mV | gds/Id 2.1 / 1.9 | 0.71 % | 0.65 % | 3 % |
| other cascodes | xrca against xcap, xnc1 against xnc2, xncin against xnccmp | 0.8 to 1.7 mV | gds/Id 0.2 to 0.7 | under 0.1 % each | under 0.1 % each | 0 % |
| quantisation | half-unit cell on, uniform over one code | | | 0.81 % | 0.75 % | 5 % |
| total | root sum of squares | | | 3.82 % | 4.53 % | |

The pfet copy in the comparator has the largest share. Its devices are only 30 um2 a side at L = 0.15 um, with a pfet mismatch coefficient nearly twice the nfet's, and they run at a high gm/Id. Its cascodes add another 0.7 %, because the short main devices have a gds/Id of 2 /V.

The 20 samples of the CI run of commit 83150ec (row iq_mismatch, tt) spread less than the budget. Their signed errors have a mean of +2.66 % (the nominal run gives +2.17 %, code 35) and a standard deviation of 2.80 %, against 3.82 % predicted, and the worst is +7.96 %. At ss_cold the 20 samples below give a mean of +2.80 % and a standard deviation of 3.32 %, against 4.53 %. A standard deviation taken from 20 samples is known only to about plus or minus 30 % (95 %), so both are at the low edge of what the budget allows. The sensitivity runs below also put the array pair 9 % below its gm/Id estimate, so the budget is a little pessimistic. A worst case of the 20 samples near the mean plus two sigma (about 10 %) is what the budget predicts, so the 15 % row holds with margin, and a 10 % aim is met by the samples we have but not with certainty.

## Sensitivity runs

Each run is a copy of the project with a DC source in series with the gates of one side of a pair, run with `signoff sim signoff/spurcal.toml main --corner tt --samples 0`. A positive shift raises the gate voltage. The array's shift sits between the bias device's output and the interstage centre tap, so it moves both array halves against the replica and leaves the code alone. Every other shift moves the code, so its effect comes in whole codes and is bracketed by where the code changes. The nominal run gives code 35, 8.9779 mA and +2.168 %, the same as CI.

| shifted gates | shift | code | iq_error_pct (signed) | change of Iq |
|---|---|---|---|---|
| array (xcsp, xcsn) | +1.18 mV (1 sigma of the pair) | 35 | +3.75 % | +1.55 % |
| array (xcsp, xcsn) | -1.18 mV | 35 | +0.60 % | -1.53 % |
| xp2_0..3 | +0.25, +0.5 sigma (1 sigma = 1.51 mV) | 35 | +2.17 % | 0 |
| xp2_0..3 | +0.75, +1 sigma | 34 | -0.54 % | -2.65 % |
| xp2_0..3 | +3 sigma | 33 | -3.48 % | -5.53 % |
| xp2_0..3 | -0.25, -0.5 sigma | 35 | +2.17 % | 0 |
| xp2_0..3 | -0.75, -1 sigma | 36 | +5.20 % | +2.97 % |
| xp2_0..3 | -3 sigma | 37 | +7.91 % | +5.62 % |
| xpmo | +0.25 to +0.75 sigma (1 sigma = 1.73 mV) | 35 | +2.17 % | 0 |
| xpmo | +1 sigma | 36 | +5.20 % | +2.97 % |
| xpmo | +3 sigma | 37 | +7.91 % | +5.62 % |
| xpmo | -0.25 to -0.75 sigma | 35 | +2.17 % | 0 |
| xpmo | -1 sigma | 34 | -0.54 % | -2.65 % |
| xpmo | -3 sigma | 33 | -3.48 % | -5.53 % |
| xnmcmp (bias_ref) | +3 sigma (1 sigma = 1.10 mV) | 36 | +5.20 % | +2.97 % |
| xnmcmp (bias_ref) | -3 sigma | 33 | -3.48 % | -5.53 % |

One code is about 2.8 % of Iq here. For the pfet copy, the code leaves 35 between 0.5 and 0.75 sigma on both sides, so one code spans 1.0 to 1.5 sigma, and the 3 sigma runs (four codes apart) bound the step to 1.4 to 2.3 % a sigma. Together they give 1.9 to 2.3 % a sigma against 2.33 % from the budget. The same reading gives 1.4 to 1.9 % a sigma for the 30:1 mirror (budget 1.59 %) and 0.9 to 1.9 % for the iref copy (budget 1.41 %). The array pair moves Iq by 1.54 % a sigma, against 1.69 %. The two largest shares are therefore confirmed, in the order of the budget.

## Slow-cold mismatch run

`signoff sim signoff/spurcal.toml main --corner ss_cold --samples 20 --out DIR` (1.62 V, vrf 3.0 V, -40 C, the same seeds as the tt row). On the committed circuit six samples (2, 11, 14, 15, 16 and 19) never raised cal_done, so main_post found no calibration and gave no figure. The 14 that calibrated stay under 8 %, with the worst at +7.81 % (sample 9). Every sample that failed had code 0 until the end of the run and no cal_err, which means bias_ok never released the SAR.

The cause is the vrf_aux detector in bias_ref, not a pair of the Iq chain. A copy of sample 2's deck with vrf_aux ramped slowly from 2.6 to 3.2 V (sign-off's corner header and start-up file, seed 2) puts its vrf_ok rising trip at 3.043 V, above the 3.0 V supply, against 2.857 V for the nominal deck (power stage extracted). The detector's trip current passes through three small pairs: the sense diode and its copy (xnokd, xnokm, nfet_01v8 2/1), the pfet mirror (xpokd, xpokm, pfet_01v8 2/1) and the 10 uA sink against the iref diode (xnoks 4/1 against xnmin). With gm/Id taken at the trip (10, 5.6 and 14.8 at ss_cold), their ratio sigmas are 4.0 %, 3.3 % and 3.0 %, and the 1 uA hysteresis copy (xnokh, 0.42/1) adds 1.3 %. That is 6.1 % of a trip current set by about 2.0 V across the 170 kohm resistor, or 0.12 V of trip sigma, against the 0.145 V left between the nominal trip and 3.0 V at ss_cold and 0.11 V at ss_hot.

We resized the two 2 um2 pairs to 4/2 (8 um2, half the sigma at the same W/L), in bias_ref.spice:

| instance | was | now |
|---|---|---|
| xnokd | w=2 l=1 | w=4 l=2 |
| xnokm | w=2 l=1 | w=4 l=2 |
| xpokd | w=2 l=1 | w=4 l=2 |
| xpokm | w=2 l=1 | w=4 l=2 |

This brings the pairs to 1.8 % and 1.6 %, and the detector to about 4.0 % (0.077 V of trip sigma). xnoks now has the largest share. It cannot grow at L = 1 um without leaving its 1:5 ratio to xnmin. A try with xnoks at 8/2, xnokh at 0.84/2 and the pairs at 8/4 put the tt trip at 3.36 V and never tripped at ss, so xnoks stays. Pairs at 8/4 alone gave trips 0.02 to 0.05 V lower than at 4/2 and a wider hysteresis at ss_cold (0.25 V), and a pfet pair at 8/4 alone raised the ss_cold trip to 3.05 V, so we kept the smaller step. The resize also lowers the nominal trips by 0.04 to 0.09 V. From `make vrf-detect` (schematic of bias_ref, sign-off's corner header and start-up file):

| corner | rising, before (V) | rising, after (V) | falling, after (V) | below 3.0 V, after (V) |
|---|---|---|---|---|
| tt | 2.603 | 2.540 | 2.349 | 0.460 |
| ss_hot | 2.888 | 2.793 | 2.586 | 0.207 |
| ss_cold | 2.855 | 2.767 | 2.545 | 0.233 |
| ff_cold | 2.351 | 2.315 | 2.124 | 0.685 |

The ss_cold margin is then about 3 sigma of the detector and the ss_hot margin about 2.7 sigma.

The late-RF rows, which release bias_ok on a 100 us supply ramp, do not move. `signoff sim signoff/spurcal.toml bias_ok --corner C --samples 0 --at rf_ramp_us=100 --at iref_delay_us=0` with the resize gives code 37 and 0.839 % at ss_hot (release at 94.62 us, 97.78 cycles) and code 33 and 5.338 % at ff_cold (release at 70.19 us, 97.11 cycles), against 0.838 % and 5.338 % with the same codes in the CI run of commit 83150ec. At ff_cold the release time is the same to 1 ns, so vcas_ok rather than vrf_ok sets it there.

With the resize, the same 20 samples all calibrate in 97.02 cycles. The samples that calibrated before give the same codes and figures, since the draws of every other device are unchanged. The sign of each error is that of Iq against N x M x iref, and the row takes its magnitude.

| sample | code | iq_error_pct (signed) | cal_cycles | committed circuit |
|---|---|---|---|---|
| nominal | 38 | +0.93 % | 97.02 | calibrated |
| 1 | 42 | +7.59 % | 97.02 | calibrated |
| 2 | 40 | +4.03 % | 97.02 | no cal_done |
| 3 | 40 | +5.00 % | 97.02 | calibrated |
| 4 | 39 | +4.53 % | 97.02 | calibrated |
| 5 | 38 | +3.57 % | 97.02 | calibrated |
| 6 | 36 | -1.04 % | 97.02 | calibrated |
| 7 | 38 | -1.01 % | 97.02 | calibrated |
| 8 | 37 | -5.05 % | 97.02 | calibrated |
| 9 | 39 | +7.81 % | 97.02 | calibrated |
| 10 | 42 | +6.91 % | 97.02 | calibrated |
| 11 | 40 | +2.02 % | 97.02 | no cal_done |
| 12 | 39 | +2.47 % | 97.02 | calibrated |
| 13 | 37 | +3.92 % | 97.02 | calibrated |
| 14 | 37 | -1.54 % | 97.02 | no cal_done |
| 15 | 38 | +3.82 % | 97.02 | no cal_done |
| 16 | 40 | +5.34 % | 97.02 | no cal_done |
| 17 | 39 | +4.21 % | 97.02 | calibrated |
| 18 | 38 | +1.22 % | 97.02 | calibrated |
| 19 | 36 | -0.44 % | 97.02 | no cal_done |
| 20 | 38 | +2.62 % | 97.02 | calibrated |

The worst sample is +7.81 % (sample 9), under the 10 % aim and the 15 % row, and the codes run from 36 to 42, inside 24 to 55.

The detector's margin is smallest at ss_hot, which has the same 3.0 V supply. `signoff sim signoff/spurcal.toml main --corner ss_hot --samples 20` fails the same six samples (2, 11, 14, 15, 16 and 19) on the committed circuit. With the resize all 20 calibrate in 99.02 to 100.02 cycles, with codes 35 to 40 and the worst sample at 6.74 % (sample 1). The tt row with the resize (`signoff sim signoff/spurcal.toml main --corner tt --samples 20`) repeats the CI samples of commit 83150ec to within 0.001 %, with the worst at 7.955 % (sample 1).

## The same runs on the smaller bias copies

The bias devices were then cut to 35 um (power stage) and 5 um (driver) to bring vdd under 1 mA (doc/bias_dev.md), and the array's columns were put in pairs (doc/power_stage_layout.md). The copies sit outside the Iq chain, but the power stage's copy now moves the code further under mismatch. The 20-sample runs on that circuit with the detector resize, `signoff sim signoff/spurcal.toml main --corner C --samples 20` on the circuits of commit 9de9d08, give:

| corner | samples calibrated | worst iq_error_pct | codes | cal_cycles | whole-circuit gain (dB) |
|---|---|---|---|---|---|
| ss_cold | 20 of 20 | 6.64 % (sample 1) | 35 to 43 | 97.02 | 19.31 to 20.66 |
| ss_hot | 20 of 20 | 5.13 % (sample 10) | 35 to 41 | 99.01 to 100.02 | 15.03 to 16.23 |

The codes stay inside 24 to 55, and the least whole-circuit gain at ss_hot over the samples is 15.03 dB, 1.03 dB above its row, with the driver's copy at one 5 um finger. The CI run of the same commit gives 6.61 % as the worst of the 20 samples at tt.

