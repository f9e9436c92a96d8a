Design review
=============

The architecture was reviewed before design work, and again after the first RF path was simulated. Each finding below gives its failing case, severity, fix and the run that covers it. The figures of R1 to R12 are from the CI run of the first cut of the whole circuit (``signoff run signoff/spurcal.toml`` in a clean clone, schematic). R11 to R25 were found in the review of that first cut and R26 to R41 in the review of the corners, layout and model landing. Their figures come from the runs named in each row, on the schematic unless the row says extracted power stage. The README's results table has the figures of the latest CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - covering run and status
   * - R1
     - high
     - A thick-oxide clamp with its gate at vdd holds the comparator node below any thin-oxide trip point at ss_cold.
     - The divided replica current enters a thin diode through a thick NMOS biased from a vrf_aux divider, and is mirrored against a pfet copy of iref.
     - ``make comparator-check``: correct decisions at +-0.8 % at all four corners (doc/comparator_check.md). main calibrates at every corner after the comparator's bias loop got a start-up (doc/failures/comparator_bias_startup.md), and ``make comparator-powerup`` shows the comparator low with no replica current and high at 1.6 mA after power-up at all four corners.
   * - R2
     - high
     - A knee-limited power stage peaks near 6 V at 3.6 V.
     - P1dB is set by a current limit that does not move with vrf.
     - power at vrf 3.6 V in the CI run of commit 797a09b: 5.28 V at tt and at most 5.32 V (ss_hot), with vcas from the replica of R14. Met.
   * - R3
     - high
     - A self-biased DAC unit spreads the code too wide over corners.
     - The DAC unit is a copy of iref, and the code must stay between 24 and 55.
     - main in the CI run of commit 797a09b: codes 39 (tt), 41 (ss_hot), 43 (ss_cold) and 36 (ff_cold), all inside 24 to 55, with Iq errors of 0.71 to 4.91 %. Met.
   * - R4
     - medium
     - A fixed offset moves the driver's gm3 margin with the code.
     - k_d and OFFSET are set from gm3 sweeps at the code extremes.
     - ``make gm3`` at tt, ss_cold and ff_cold (doc/gm3_sweep.png): the driver is above the zero crossing at codes 24, 32 and 55, and the power stage below it at 24 and 32 but at it at 55. The model's IMD3 in the CI run of commit 797a09b: -31.80 (tt), -30.23 (ss_hot), -31.97 (ss_cold) and -33.53 dBc (ff_cold). Met, with 0.2 dB of margin at ss_hot.
   * - R5
     - medium
     - A truncating search and a doubly stated target.
     - Half-unit cell with cal_done, target N x M x iref, replica of 22 um2.
     - main iq: 0.49 to 2.41 % at the four corners. iq_mismatch: worst 6.47 % of 20 samples. The Iq-error measurement has unit tests in ``make test``.
   * - R6
     - medium
     - No DC block at the inputs.
     - Kit MIM DC blocks and gate resistors of at least 2 kohm in the driver.
     - main and sparam with DC-coupled 25 ohm sources per side: 22.1 to 27.8 dB of gain. Met.
   * - R7
     - medium
     - A 16-cycle wait and no end checks.
     - 64-cycle wait, end checks at codes 1 and 63, 98 cycles in all.
     - main: 97.02 cycles from reset release to cal_done at every corner. The logic bench (doc/logic.md) covers the typical case, both code extremes, a missing iref, a late RF supply, a slow reference, a reset during the search and the register port, with 0 failures and 0 unknown outputs after reset in the CI run of commit 797a09b. Met.
   * - R8
     - medium
     - PAE is worst at ff_cold and 3.6 V.
     - 13.5 dBm target, least driver current, replica off after calibration.
     - power in the CI run of commit 797a09b: 17.68 % at tt and 19.14 % at ss_hot, but 7.80 % at ff_cold, where both stages compress early (R14). Not met, pending.
   * - R9
     - medium
     - Replica and mirror too small for 15 % over mismatch.
     - 150 um replica, 25 um2 mirror output, 10 um2 bias devices.
     - iq_mismatch at tt in the CI run of commit 797a09b: 0.23 to 12.26 % over 20 samples. Met. The slow-cold mismatch crossing run has not been run.
   * - R10
     - medium
     - Gate-level logic in main would multiply CI time.
     - d_cosim logic in main, operating-point trim search in the RF benches.
     - main keeps the logic as d_cosim; only its nominal run at tt adds a 30-cycle run of the routed logic in kit cells for the supply current. The whole of CI took 1155 s of wall time on 8 cores in the CI run of commit 797a09b, of which the spec check of spurcal took 717 s and its fault runs 324 s. See R25.
   * - R11
     - critical
     - The replica-off switch pulls vcas through 55 kohm to vss, so both stages turn off when calibration ends.
     - A series pfet from vcas and a shunt nfet to vss on the replica's cascode gate, with the series gate level-shifted to vrf_aux.
     - ``make vcas-switch``: vcas moves by under 0.0001 % when cal_done rises, at every corner. main's gain is taken after cal_done. Fixed (doc/failures/replica_switch_vcas.md).
   * - R12
     - high
     - The command benches listed only power_stage in cell, so ngspice stopped on an unknown subcircuit.
     - Each command bench lists every leaf block it uses.
     - sparam and power give figures at every corner. Fixed.
   * - R13
     - high
     - The gain peaked at 2.55 GHz, so the two IM3 sidebands of a 50 MHz two-tone differed by 6 dB.
     - Both tanks centred with the device capacitances; sparam prints the in-band tilt as the row tilt of our own.
     - sparam on the extracted power stage with the tank trim (R18, R24): tilt +0.01 (tt), -0.00 (ss_hot), -0.06 (ss_cold) and +0.35 dB (ff_cold) in the CI run of commit 797a09b. Met.
   * - R14
     - high
     - The stage compressed at a current that vcas did not set, so the drain peak followed vrf (5.63 V at tt and 3.6 V).
     - vcas from a replica of one array side at its compression density, fed by a copy of iref (vcas_gen).
     - power at every corner, with vrf 3.6 V for the drain peak, in the CI run of commit 797a09b: the drain peak is met at every corner (at most 5.32 V), and P1dB is 12.27 to 12.47 dBm at tt and the ss corners, but 7.65 dBm at ff_cold, where the replica's vcas is 1.72 V. Three attempts are recorded in doc/vcas_gen.md. Open, pending.
   * - R15
     - high
     - The complementary balance moved with the corner at fixed bias currents.
     - Both stages at their planned currents (R19 and calibration), then the movement found per stage and fixed in the circuit.
     - ``make twotone`` records the transistor two-tone at each corner (doc/twotone.md), and doc/rf_design.md has the per-stage AM-AM and AM-PM. The model's IMD3 meets -30 dBc at every corner in the CI run of commit 797a09b, but only by 0.2 dB at ss_hot, and the stretch row (advantage over one stage at its zero crossing) is -3.2 to +3.6 dB against 4 dB, so the balance is held by little. Partly met.
   * - R16
     - medium
     - A late RF supply let the end checks pass and the search settle high with no cal_err.
     - A vrf_aux detector in bias_ref, ANDed with vcas_ok into bias_ok, holds the SAR in its wait.
     - The bias_ok bench with the RF supplies ramping over 100 us after reset release, rows late_rf_cycles, late_rf_iq and late_rf_cal_err at ss_hot and ff_cold (doc/bias_ok.md). Met.
   * - R17
     - high
     - vcas needed 6.7 us to settle at ss_cold, so a late reference moved the code by 4 and Iq by 14 % with no cal_err.
     - vcas driven from the replica node through 5 kohm, and vcas_ok from the drop across it.
     - ``make vcas-ok``: vcas within 1 % 0.49 to 0.82 us after the reference, and vcas_ok low until vcas is within 2 %. The startup bench's row vcas_settle and the bias_ok bench's late-reference rows. Met.
   * - R18
     - high
     - The MIM corners move the gain peak by about 5 %, and the tilt reached 0.5 dB per 10 MHz.
     - The crossing runs decide between a 2-bit switched MIM trim per tank and a lower loaded Q.
     - Lower Q in one or both tanks (three attempts, doc/rf_design.md) only reached plus or minus 1.4 dB of tilt, so the switched trim was chosen and built: two bits on the interstage (circuits/tank_trim.spice), set through the register port, picked by the trim search in every RF bench. sparam in the CI run of commit 797a09b: trim codes 2, 1, 1 and 3, tilt within 0.35 dB. Met.
   * - R19
     - high
     - Diode bias devices at 0.75 V of Vds against the array's 0.98 V made a part calibrated at 27 C run 13 % high at -40 C.
     - Each bias device is cascoded from vcas, with a native follower loop driving the CS gate.
     - The iq_temp bench (row iq_temperature of our own): the worse of -40 and 85 C is within 2.94 to 4.55 % of the target with the 27 C codes held in the CI run of commit 797a09b (doc/bias_dev.md). ``make bias-dev``: phase margin 83.5 to 113.2 degrees. Met.
   * - R20
     - medium
     - With the detector holding the SAR, main's fixed tone time fell before cal_done and the case gave no figure.
     - A deck of its own counts cycles from the bias_ok release and puts its tone after cal_done.
     - benches/bias_ok.sp with benches/bias_ok_post.py, and its rows. Met.
   * - R21
     - critical
     - The driver took no part in the cancellation; IMD3 at tt stayed at -29.4 and -27.0 dBc whatever the driver current.
     - An IM3 budget sets the split of gain and the bias points, so the driver's third-order term counts at 6 dB back-off.
     - doc/rf_design.md: with the damped interstage the worse sideband at tt moves only from -31.17 to -30.45 dBc as the driver code offset goes from 0 to 16. The model bench in the CI run of commit 797a09b gives -31.80 dBc at tt (transistor two-tone -31.73 dBc, agreement 0.07 dB). The driver's term is still small, so this stays open. On commit 4739392 the offset was swept again from 0 to 16 with the model bench at tt and ss_hot: IMD3 moved by at most 0.15 dB (doc/rf_design.md, section The driver's share on the circuit with the gate varactors), so AM-PM, not the gm3 balance, sets IMD3 here, and OFFSET stays 8.
   * - R22
     - critical
     - AM-PM at the interstage set IMD3; the phase at the power-stage gates moved by about 9 degrees up to 3 dB below P1dB.
     - A lower loaded Q and a compensated gate capacitance, and the phase printed as the row gate_phase of our own.
     - The damping resistor across the gates (769 ohm at tt) and, since this landing, the pfet varactors of circuits/gate_comp.spice, biased a little less than a pfet threshold above the gates' rest level. In design runs of the power bench the phase at the gates fell from 3.97 to 1.67 degrees at tt and to 1.3 to 3.5 degrees over the corners, and the model's IMD3 improved by 1.3 to 2.5 dB (doc/rf_design.md, section Gate capacitance compensation). The row of 1 degree is still missed, so it stays pending.
   * - R23
     - high
     - Once vcas_ok joined bias_ok, a missing iref held the SAR in its wait for good, so neither cal_done nor cal_err rose and a tester could not tell a missing reference from a slow start.
     - cal_ctrl raises cal_err once bias_ok has held it for 4096 cycles (410 us, past the 85 us of the RF-ramp case), keeps waiting, and clears cal_err when a later calibration completes.
     - The logic bench's missing-iref case: cal_err after 4098 cycles with status 0x02, then a normal calibration once iref arrives (doc/logic.md). The bias_ok bench's late_rf_cal_err row shows no cal_err for the 100 us ramp. Met.
   * - R24
     - medium
     - The first tank trim had steps of 0.19 pF a side, half of the MIM corner's move, and the trim search on gain at 2.5 GHz then chose the lighter code at both ss corners (peak 2.57 GHz, tilt +1.7 dB).
     - Steps of 0.25 and 0.5 pF a side, with the fixed gate MIMs cut so that code 2 centres tt on the extracted power stage. Only the interstage is trimmed, because 10 % more MIM on the output balun moves the peak by less than 10 MHz.
     - sparam at every corner with the trim search (doc/rf_design.md, section Tank trim): tilt within 0.35 dB. Met.
   * - R25
     - medium
     - The model bench and the logic core's current would have taken CI past 30 minutes: a power sweep restarted from the operating point at each of 19 levels (about 480 s a run, 8 runs), and a transistor-level calibration of the routed logic took 1163 s. Later the whole of CI still took 1798 to 1822 s: sign-off starts runs in the order of their rows, the specification's first, so the two bias_ok runs with the RF supplies ramping over 100 us (about 500 s each) started about 740 s into the spec check and ran alone at its end.
     - The power sweep is one staircase transient (6 ns a level, within 0.01 dB of the reset method, doc/rf_design.md section Power sweep). The logic reaches its done state through the register port's override in 20 cycles, and only main's nominal run at tt simulates it. Then (doc/failures/ci_wall_time.md): KLU in every sign-off simulation, 2 ns clock edges and a 25 ns step limit in main and bias_ok, main's tone window guided at 10 ps in place of 3 ps, the bias_ok rows first of the project's own, the model bench's two staircases side by side, and the flow on 8 threads.
     - CI took 1822 s on an earlier commit that was not kept in the history, 1798 s on commit 381d566 and 1155 s (19.3 minutes) on commit 797a09b, with the spec check of spurcal at 717 s, its fault runs at 324 s and the RF-ramp runs at 225 s of CPU (ss_hot, alone) against 528 s before. Met.
   * - late RF supply
     - high
     - With reset released before the RF supply is up, the end checks can pass while the replica's mirror lacks headroom, and the search settles high.
     - The bias_ok hold of R16 and R17.
     - The bias_ok bench's late-RF rows: the search ends at the codes that main finds with the supplies up (doc/bias_ok.md). Met.
   * - R26
     - critical
     - On a load line of about 215 ohm drain to drain, P1dB and the 5.5 V drain peak shared a vcas window of 10 to 30 mV, and the replica-made vcas of 1.72 V at ff_cold put P1dB at 7.65 dBm there.
     - The output balun's primary at 0.68 of its inductance (158 ohm drain to drain at tt), CS and cascode arrays 440 um a side, the array at 10 uA/um (replica 150 um, doc/rf_design.md, section Density against IMD3), vcas from a generator shaped to the corners (doc/vcas_gen.md), and pfet varactors on the power-stage gates (R22). The bias copies mirror at 1:25 (power stage) and 1:32 (driver), which takes vdd at tt from 1.89 to 0.87 mA with the codes held (doc/bias_dev.md). The driver keeps about 4.1 mA, because its current is set by the whole-circuit gain at ss_hot, and its code offset moves IMD3 by at most 0.15 dB (doc/rf_design.md).
     - The load and vcas sweep in doc/rf_design.md, section Load line and room (tools/load_sweep.py, schematic power stage, fixed vcas in design runs only), and the vcas margin runs in doc/vcas_gen.md (ss_hot and ff_cold only, at 7.5 uA/um). In the CI run of commit 9de9d08, with the gate varactors, a level stack that moves less with process (doc/vcas_gen.md, section Results) and the smaller bias copies, P1dB is 12.29 dBm at ff_cold and 12.85 to 14.96 dBm elsewhere, PAE at least 16.66 %, drain peak at most 5.41 V (tt), and the whole circuit draws 14.25 mA at tt. Every locked row is met, but by 0.29 dB at ff_cold and 0.09 V at tt (25 and 42 mV of vcas in the margin runs of doc/vcas_gen.md on commit 9de9d08), not the 50 mV either way asked for; the reason is in doc/failures/vcas_corner_symmetry.md. Open for room.
   * - R27
     - high
     - tools/rf_design.py ran ngspice in its default mode, so its finding of a driver droop at ff_cold did not hold in sign-off's mode.
     - Every design tool writes sign-off's start-up file into its run folder (tools/kit_corner.py), and the records of default-mode runs say so.
     - The load sweep (power bench with trim searches in sign-off's settings) shows the ff_cold compression in the power stage, which a lower density cured (doc/rf_design.md). doc/rf_design.md's introduction marks the older tables.
   * - R28
     - high
     - IMD3 at ss_hot held by 0.24 dB, and the lower product was 0.7 to 1.35 dB worse than the upper at every corner.
     - The lower-product excess came from a 50 MHz ripple on the power-stage gate bias at the interstage centre tap; its MIM went from 30 to 100 um square (about 20 pF).
     - Transistor two-tone at tt on copies of the circuit (doc/rf_design.md, section Lower IM3 product, doc/failures/centre_tap_beat.md): the excess fell from 1.14 to 0.12 dB. With the gate varactors (R22) the CI run of commit 4739392 gives the model's imd3 at -31.51 dBc at ss_hot, its worst corner, so the 1.5 dB asked for is just reached there. The transistor two-tone at tt then had its lower product 0.97 dB above the upper one. Design runs of the model bench at tt (doc/rf_design.md, section Lower IM3 product) show that no bias node and neither tank's centring carries it this time: it comes with the drawn stage's capacitances, and the largest of them, 94 fF between sp and sn at the boundaries of p and n columns, was halved by putting the columns in pairs (0.42 dB of model IMD3 at ss_hot). The excess itself stays near 0.95 dB and is left to the redrawn stage of R30 to R33.
   * - R29
     - medium
     - The two-tone level was set 10 dB below the input P1dB and landed at 5.57 to 6.51 dB of output back-off.
     - Both two-tones set the tone so that the total output is 6 dB below P1dB on the table, confirmed on the transistors within 0.1 dB, and print the back-off reached.
     - The model bench prints backoff_db and, at tt, backoff_transistor_db (6.000 and 6.037 dB at tt in its first run, doc/model.md).
   * - R34
     - medium
     - iq_mismatch was 12.26 % of 15 % with no budget.
     - The replica went from 150 to 200 um for a lower density and back to 150 um when the density returned to 10 uA/um (doc/rf_design.md, section Density against IMD3).
     - A per-pair budget (doc/iq_mismatch.md): the comparator's pfet copy has 37 % of the variance, the array against the replica 20 %, the 30:1 mirror 17 % and the iref copy 14 %, with sensitivity runs confirming the first two. No pair was resized, since every sample is under 10 %. The slow-cold mismatch run (main, ss_cold, 20 samples) found six samples that never calibrated, from the vrf_aux detector, which is mended (see the row vrf_aux detector under mismatch). On the circuits of commit 9de9d08 the worst samples are 6.64 % at ss_cold and 5.13 % at ss_hot, and the CI run gives the tt row.
   * - vrf_aux detector under mismatch
     - high
     - The detector's 2/1 um sense pairs gave about 0.12 V of trip sigma against 0.11 to 0.15 V of margin below the 3.0 V supply at ss, so 6 of 20 mismatch samples at ss_cold and at ss_hot never released bias_ok and never calibrated.
     - The sense diode, its copy and the pfet mirror at 4/2 um (doc/failures/vrf_detect_mismatch.md).
     - main at ss_cold and ss_hot over 20 samples: all calibrate (doc/iq_mismatch.md). ``make vrf-detect``: rising trips 2.54 to 2.79 V at tt, ss_hot and ss_cold, 2.32 V at ff_cold. The late-RF rows at ss_hot and ff_cold in CI.
   * - driver DAC compliance at ss
     - high
     - The driver's DAC node sat at 1.50 to 1.57 V of the 1.62 V supply at ss, so its bias loop lost its gain and the driver drew 2.96 mA at ss_cold against the 3.99 mA of its code. ``make bias-dev`` failed at ss_cold on commit 83150ec.
     - The driver's follower on an 80 um load with shift 34, which puts the node at 1.41 V at ss_cold (doc/failures/driver_dac_compliance.md).
     - ``make bias-dev`` at all four corners: 33.7 to 38.7 dB of loop gain in the driver's loop (doc/bias_dev.md); main in CI.
   * - drain peak, tt at -40 C
     - medium
     - 5.66 V at P1dB with 3.6 V supplies, against 5.5 V.
     - None yet. Three attempts cost the fast corners' P1dB (doc/failures/drain_peak_cold.md).
     - Own row drain_peak_cold in CI. Open, pending.
   * - vrf_aux trip, sf cold
     - medium
     - At sf, -40 C and vdd 1.62 V the rising trip lies above 3.0 V, so bias_ok never releases.
     - None. The specification binds tt, ss and ff.
     - Open. Datasheet and bias_ok record narrowed.
   * - R35
     - high
     - The gm3 sweep held vcas at 2.2 V at every corner, and the power stage sat near its crossing at ff_cold.
     - The sweep takes the circuit's own vcas at each corner from its bias operating point (tools/gm3_sweep.py), and the array runs at 7.5 uA/um.
     - ``make gm3`` at all four corners (doc/gm3_bias.md).
   * - R36
     - medium
     - The damping resistor called 1.2 kohm is 769 ohm at tt, and the fault patch's 35 um is 5.9 kohm, not 12 kohm.
     - Values taken from an operating point of the kit device; records, netlist comment and patch corrected, and the damping chosen again on its true value.
     - Operating point of res_high_po w = 2 um at every corner, in doc/rf_design.md section Interstage damping.
   * - R38
     - medium
     - Records described an older circuit as the present one.
     - Records rerun on the new circuit name their commit, and those not rerun say so at their top.
     - On the circuits of commit 9de9d08: ``make twotone`` (doc/twotone.md), ``make crossings`` (doc/crossings.md, where the vcas settling check still fails at three crossings), ``make gm3`` (doc/gm3_bias.md) and ``make datasheet-plots``; the README and datasheet tables from its CI run. doc/twotone.md says it is schematic only. The vcas margin runs of doc/vcas_gen.md and the sign-off benches at ff_hot_low in doc/crossings.md are from commit 4739392 and say so.
   * - R39
     - medium
     - The routes outside the drawn power stage carried no estimated load.
     - 30 fF on gp, gn, pdp and pdn and 20 fF on irep in circuits/spurcal.spice.
     - sparam, power and main in CI.
   * - R30 to R33
     - critical to medium
     - With wire resistance extracted, ps_iq is 9.1 to 16.2 %; the drain buses and the vss ring carry four to five times the kit's current density; gate fingers are contacted at one end; p and n are not mirrored.
     - vss on wide upper metal with taps and a spread replica, straps sized at 90 C, gates contacted at both ends, mirrored sides.
     - Open. Not run here: the drawn stage has only taken the new finger counts (88 a side, 30 in the replica) so that LVS matches.
   * - R37, R40, R41
     - medium to low
     - make test stops in a path with capitals; ideal parts remain on the reset path, in the startup and comparator decks and in ps_bias.sp; main_post has no tests and iq_temp keeps its own runner.
     - As in the review.
     - Open. Not run here. ps_bias.sp took N = 4.4, still typed in.
