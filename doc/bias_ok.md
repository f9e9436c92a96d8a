# bias_ok

The calibration must not start before the replica's mirror has headroom on vrf_aux and vcas has settled, or the search can settle at a wrong code with no cal_err (R16, R17 and R20 in the design review). One signal, bias_ok, holds the SAR in its wait state until both are in range. It is the AND of two flags, made by a sky130_fd_sc_hd__and2_1 in spurcal_core:

| signal | source | high when |
|---|---|---|
| vrf_ok | vrf_aux detector in bias_ref | vrf_aux above about 2.3 to 2.8 V at tt, ss and ff, with 0.2 V of hysteresis |
| vcas_ok | cascode-gate generator | vcas within about 2 % of its final value |
| bias_ok | and2_1 in spurcal_core, to cal_ctrl | both |

vcas_ok is the cascode-gate generator's own output (doc/vcas_gen.md).

## vrf_aux detector

A res_high_po of about 170 kohm (w = 0.35, l = 168) from vrf_aux feeds a diode-connected nfet_01v8. Its current is mirrored up through a pfet pair into a node that a cascoded 10 uA copy of iref pulls down, so the node rises once (vrf_aux - Vgs) / R passes 10 uA. Two minimum inverters make vrf_ok and its complement. While vrf_ok is low, a further 1 uA copy of iref is switched onto the node, so the falling trip point lies about 0.2 V below the rising one. The detector draws about 15 uA from vrf_aux at 3.3 V, and no thin gate sees vrf_aux.

Trip points from `make vrf-detect` on the circuits of commit 9de9d08 (benches/vrf_detect.sp, vrf_aux ramped up and down at 20 mV/us, schematic, sign-off's ngspice settings):

| corner | rising (V) | falling (V) | hysteresis (V) |
|---|---|---|---|
| tt | 2.540 | 2.349 | 0.191 |
| ss_hot | 2.793 | 2.586 | 0.207 |
| ss_cold | 2.767 | 2.545 | 0.222 |
| ff_cold | 2.315 | 2.124 | 0.191 |

The rising point has to lie between the replica mirror's headroom limit and the lowest RF supply of 3.0 V. In trim searches made while designing (not kept, ngspice's default mode, with the first cut's diode-connected bias devices), the code at tt held at 33 from 2.8 down to 2.5 V of vrf_aux and moved to 34 at 2.4 V and 39 at 2.2 V, and at ss_cold it moved from 35 to 36 at 2.5 V and the search failed at 2.4 V. The trip point follows the res_high_po corner, which is high at ss, where the limit is highest too. Of the four corners in the table, the margin to 3.0 V is smallest at ss_hot (0.21 V). At the four crossings of doc/crossings.md the rising trip lies between 2.28 and 2.83 V (`make crossings` on the circuits of commit 9de9d08, schematic). These trip points hold at the tt, ss and ff corners. On sf silicon the rising trip climbs as vdd falls and with cold, and at -40 C with vdd at 1.62 V it lies above 3.0 V, so bias_ok is never released and the IP does not calibrate with the RF supplies at 3.0 V.

The sense diode, its copy and the pfet mirror are 4/2 um. They were 2/1 um, with rising trips of 2.603, 2.887, 2.855 and 2.351 V at the four corners, and their mismatch then gave about 0.12 V of trip sigma, so 6 of 20 mismatch samples of main at ss_cold never released bias_ok at 3.0 V. The larger pairs halve that, and the trips fell by 0.04 to 0.09 V with them. The detector's mismatch budget is in Power-stage Iq under mismatch, section Slow-cold mismatch run.

Note that the detector compares against iref. With iref missing, vrf_ok rises as soon as vrf_aux passes about 0.8 V, but vcas_ok stays low, so bias_ok holds the wait. cal_ctrl raises cal_err once that hold has lasted 4096 cycles (doc/logic.md, section Missing iref).

## cal_ctrl

cal_ctrl takes bias_ok through a two-flop synchroniser that clears with rst_n, so a bias_ok that is already high at reset release costs no cycle and the search still ends 98 cycles after release.

| bias_ok low | what cal_ctrl does |
|---|---|
| from reset release | holds the wait count at its start, and counts the 64 cycles from the release of bias_ok, so cal_done comes 98 cycles after it |
| in the wait, the end checks or the search | goes back to the wait with code_ps at 0 within three cycles, leaves cal_err as it was, and starts again in full once bias_ok returns |
| after cal_done | nothing; the codes, half_en, cal_done and cal_err hold until the next reset |

We keep the codes after cal_done because they depend on device ratios, not on vrf_aux, and a new search with the RF path running would step both stages' bias. A dip of bias_ok is not a range fault, so it raises no cal_err, while a cal_err from an earlier failed check stays up until a calibration completes. A pulse shorter than a clock period may or may not reach the synchroniser's output. Either way the result is one of the cases above.

The Icarus testbench (tests/logic/cal_ctrl_tb.sv, `make test`) checks bias_ok released at cycles 40 and 230 (cal_done exactly 98 cycles later with the right codes and no cal_err), bias_ok falling for 5 cycles in the wait, for 12 cycles during the end checks and for 1 cycle during the search (code 0 from three cycles after the fall, full restart, no cal_err), and bias_ok falling after cal_done with the target moved (codes and flags hold). It reported 154 checks passed when bias_ok was added; with the register port it now reports 162. The d_cosim wrapper passes bias_ok as the fourth bit of its input vector.

## bias_ok bench

benches/bias_ok.sp runs the whole IP with cal_ctrl in d_cosim. Its parameters are rf_ramp_us, the ramp of all three RF supplies from reset release at 1.5 us, and iref_delay_us, the time after reset release at which iref reaches 50 uA after a 1 us ramp. A timer starts at cal_done, the 2.5 GHz tone (5 mV per side) begins 0.5 us after it and the run stops 30 ns later, so the tone follows cal_done wherever it falls. benches/bias_ok_post.py counts cycles from the last release of bias_ok that a rising clock edge saw (the first rise after the last edge that found it low, or reset release), since a dip between two edges never reaches the logic, takes Iq between 0.3 us after cal_done and the tone, and fails on a log that shows the logic model did not load.

| figure | meaning |
|---|---|
| ok_cycles | clock cycles from the release to cal_done |
| release_us | time of the release |
| code_ps | power-stage code |
| iq_error_pct | power-stage Iq against N x M x iref |
| iq_ps_ma | power-stage Iq |
| cal_err | 1 if cal_err rose after reset release, else 0 |
| gain_db | gain of the tone |

The rows of the project's own configuration are late_rf_cycles, late_rf_iq and late_rf_cal_err (rf_ramp_us = 100, iref_delay_us = 0) and late_iref_cycles, late_iref_iq and late_iref_cal_err (rf_ramp_us = 1, iref_delay_us = 2), with at most 200 cycles, at most 10 % and exactly 0.

Results from `signoff sim signoff/spurcal.toml bias_ok --corner C --samples 0 --at rf_ramp_us=R --at iref_delay_us=D` (schematic), with the CPU time of each run. These runs were made before vcas_ok was joined and before the interstage was damped, so the late-reference rows and the gain column are superseded by the README's CI figures:

| case | corner | release (us) | ok_cycles | code_ps | iq_error_pct | cal_err | gain_db | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| RF ramp of 100 us | tt | 80.41 | 97.92 | 39 | 2.31 | 0 | 28.28 | 385 |
| RF ramp of 100 us | ss_hot | 97.77 | 97.31 | 40 | 1.39 | 0 | 22.07 | 359 |
| RF ramp of 100 us | ss_cold | 96.69 | 97.09 | 41 | 1.79 | 0 | 26.07 | 406 |
| RF ramp of 100 us | ff_cold | 66.84 | 97.63 | 37 | 4.23 | 0 | 28.73 | 333 |
| iref 2 us late | tt | 1.71 | 97.95 | 39 | 2.82 | 0 | 28.43 | 75 |
| iref 2 us late | ss_hot | 1.72 | 97.83 | 40 | 1.39 | 0 | 22.07 | 109 |
| iref 2 us late | ss_cold | 1.76 | 97.46 | 41 | 1.79 | 0 | 26.07 | 121 |
| iref 2 us late | ff_cold | 1.70 | 97.02 | 36 | 3.55 | 0 | 28.78 | 93 |

With the RF supplies ramping, the search now ends at the codes that main finds with the supplies up (39, 40, 41 and 36), except at ff_cold, where it ends one code higher. There the release comes at 2.35 V and vrf_aux is still rising through the search, so the trip point at ff_cold is close to the mirror's limit, though the error stays at 4.2 %.

In the runs above, made with vcas_ok tied high, the late-reference case tested little: without iref the detector's sink is off, so vrf_ok rises at about 0.8 V of vrf_aux and bias_ok was released at 1.7 us, before iref arrived at 3.5 us. With vcas_ok joined, bias_ok also waits for vcas to settle on the reference, which is the failing case of R17.

## Cost in CI

A run with the 100 us ramp takes 333 to 406 s of CPU, about 2.5 times main, and the late-reference run 75 to 121 s. All eight runs would add about 1900 core-seconds to CI, which the architecture budgets at about 10,000. The late-reference rows therefore run at every corner, and the ramp rows only at ss_hot and ff_cold, with that reason in the configuration. Of the four locked corners, ss_hot has the trip point nearest the lowest RF supply (0.21 V below 3.0 V) and ff_cold the lowest trip point against the mirror's headroom. The tt and ss_cold figures above stay here as the record of the runs left out of CI. Since then KLU, 2 ns clock edges and a 25 ns step limit (doc/failures/ci_wall_time.md) brought the ramp run to 225 s of CPU at ss_hot and 232 s at ff_cold, and the late-reference run to about 80 s, each alone on the machine with `signoff sim`, on the extracted power stage, with the same codes and Iq errors.

## A dip between clock edges

In the CI run of commit 1e4ebe1 the RF-ramp case at ff_cold read 29.0 cycles. bias_ok dipped twice while vrf_aux was still rising: for 98 ns at 73.37 us, which a clock edge caught and which restarted the search, and for 29 ns at 80.27 us, between two edges, which the logic never saw. The post script then counted from the second rise. It now counts from the last release that an edge saw, which gives 97.3 cycles on the same record, with the Iq error (3.22 %) unchanged. The dips come from vcas_ok while vcas follows the rising vrf_aux, and they are harmless, since a dip seen by the logic restarts the search in full.
