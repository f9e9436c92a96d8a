Design review
=============

The architecture was reviewed before design work, and again after the first RF path was simulated. Each finding below gives its failing case, severity, fix and the run that covers it. The figures of R1 to R12 are from the CI run of the first cut of the whole circuit (``signoff run signoff/spurcal.toml`` in a clean clone, schematic). R11 onwards were found in the review of that first cut, and their figures come from the runs named in each row, on the schematic unless the row says extracted power stage. The README's results table has the figures of the latest CI run.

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
     - power at vrf 3.6 V: 5.80 V at tt and 6.18 V at ss_cold, against 5.5 V. Not met, pending. The compression current set by vcas (R14) is the repair.
   * - R3
     - high
     - A self-biased DAC unit spreads the code too wide over corners.
     - The DAC unit is a copy of iref, and the code must stay between 24 and 55.
     - main codes 33 (tt), 38 (ss_hot), 35 (ss_cold) and 18 (ff_cold). The offset fits everywhere, but ff_cold sits below the intended window, so half an LSB there is 2.7 %. Open.
   * - R4
     - medium
     - A fixed offset moves the driver's gm3 margin with the code.
     - k_d and OFFSET are set from gm3 sweeps at the code extremes.
     - ``make gm3`` at tt, ss_cold and ff_cold (doc/gm3_bias.md): the driver is above the zero crossing at codes 24, 32 and 55, and the power stage below it at 24 and 32 but above it at 55. The model's IMD3 is not built yet.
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
     - main: 97 cycles from reset release to cal_done at every corner. The Icarus testbench of cal_ctrl runs in ``make test``. The logic bench cases (missing iref, late RF supply, slow reference) are not built yet.
   * - R8
     - medium
     - PAE is worst at ff_cold and 3.6 V.
     - 13.5 dBm target, least driver current, replica off after calibration.
     - power: 10.85 % at ff_cold, where the early gain droop sets P1dB, and 20.8 % at ss_hot. Not met, pending.
   * - R9
     - medium
     - Replica and mirror too small for 15 % over mismatch.
     - 150 um replica, 25 um2 mirror output, 10 um2 bias devices.
     - iq_mismatch at tt: 0.07 to 6.47 % over 20 samples. Met. The slow-cold mismatch crossing run has not been run.
   * - R10
     - medium
     - Gate-level logic in main would multiply CI time.
     - d_cosim logic in main, operating-point trim search in the RF benches.
     - The whole of CI took 1262 s of wall time on 8 cores, of which the spec check of spurcal took 1109 s and its fault run 145 s (an earlier sign-off run in the work tree used 113 core-minutes). main took 140 s of CPU at tt, and the power sweep 7.3 minutes at ff_cold with 27 input steps, which are now 19. The CPU time of each bench at ss_cold has not been measured yet.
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
     - sparam on the extracted power stage at tt: peak 2.50 GHz, tilt +0.15 dB (doc/rf_design.md). Met at tt; the cap corners are R18.
   * - R14
     - high
     - The stage compressed at a current that vcas did not set, so the drain peak followed vrf (5.63 V at tt and 3.6 V).
     - vcas from a replica of one array side at its compression density, fed by a copy of iref (vcas_gen).
     - power at every corner, with vrf 3.6 V for the drain peak (doc/vcas_gen.md). The drain peak is met at tt, ss_cold and ff_cold, but ss_hot peaks at 5.52 V and ff_cold compresses early (P1dB near 5 dBm), because the replica's vcas falls to 1.72 V there. Three attempts are recorded in doc/vcas_gen.md. Open, pending.
   * - R15
     - high
     - The complementary balance moved with the corner at fixed bias currents.
     - Both stages at their planned currents (R19 and calibration), then the movement found per stage and fixed in the circuit.
     - ``make twotone`` records the transistor two-tone at each corner (doc/twotone.md), and doc/rf_design.md has the per-stage AM-AM and AM-PM. The driver still expands with the power stage at ss and compresses at ff_cold, so the balance is not yet held by the bias. Open; the IMD3 row is judged on the model, which is not built.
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
     - sparam at every corner: tilt -2.37 to +2.38 dB at the cap corners. Lower Q in one or both tanks (three attempts, doc/rf_design.md) only reaches plus or minus 1.4 dB and costs 2 to 3 dB of gain, so the switched trim is chosen. It needs the logic's register interface and is not built. The tilt row is pending.
   * - R19
     - high
     - Diode bias devices at 0.75 V of Vds against the array's 0.98 V made a part calibrated at 27 C run 13 % high at -40 C.
     - Each bias device is cascoded from vcas, with a native follower loop driving the CS gate.
     - The iq_temp bench (row iq_temperature of our own): the worse of -40 and 85 C is within 1.19 to 7.33 % of the target with the 27 C codes held (doc/bias_dev.md). ``make bias-dev``: phase margin 83.5 to 113.2 degrees. Met.
   * - R20
     - medium
     - With the detector holding the SAR, main's fixed tone time fell before cal_done and the case gave no figure.
     - A deck of its own counts cycles from the bias_ok release and puts its tone after cal_done.
     - benches/bias_ok.sp with benches/bias_ok_post.py, and its rows. Met.
   * - R21
     - critical
     - The driver took no part in the cancellation; IMD3 at tt stayed at -29.4 and -27.0 dBc whatever the driver current.
     - An IM3 budget sets the split of gain and the bias points, so the driver's third-order term counts at 6 dB back-off.
     - doc/rf_design.md: with the damped interstage the worse sideband at tt is -31.25 dBc (schematic two-tone), but it moves only from -31.17 to -30.45 dBc as the driver code offset goes from 0 to 16. The gain is lower (20 dB at tt), and the gain of the driver's term is not yet set. Open.
   * - R22
     - critical
     - AM-PM at the interstage set IMD3; the phase at the power-stage gates moved by about 9 degrees up to 3 dB below P1dB.
     - A lower loaded Q and a compensated gate capacitance, and the phase printed as the row gate_phase of our own.
     - The 1.2 kohm damping resistor across the gates brings the phase to about 4.5 degrees at tt (doc/rf_design.md). A pfet compensation biased from vdd gave no change and is not in the circuit. The gate_phase row is pending where it is missed.
   * - late RF supply
     - high
     - With reset released before the RF supply is up, the end checks can pass while the replica's mirror lacks headroom, and the search settles high.
     - The bias_ok hold of R16 and R17.
     - The bias_ok bench's late-RF rows: the search ends at the codes that main finds with the supplies up (doc/bias_ok.md). Met.
