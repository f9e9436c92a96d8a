Design review
=============

The architecture was reviewed before design work, and again after the first RF path was simulated. Each finding below gives its failing case, severity, fix and the run that covers it, with the status of that run on the first cut of the whole circuit. All figures are from schematic runs on 2026-12-22, from the sign-off run ``signoff run signoff/spurcal.toml`` that .ci/run made in a clean clone unless another command is named. The repairs R13 to R22 belong to the corner work that follows this first cut, and their covering runs are not built yet.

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
   * - R13 to R22
     - high to critical
     - Tank centring, cap corners, the compression current, bias temperature drift, vcas settling, the vrf_aux detector, and the IM3 and AM-PM budget of the cancellation.
     - As planned in the architecture's revised sections.
     - Not addressed in the first cut. The drain-peak, P1dB and PAE misses above are R14 and R15 in the whole circuit.
   * - late RF supply
     - high
     - With reset released before the RF supply is up, the end checks can pass while the replica's mirror lacks headroom, and the search settles high.
     - A detector holds the search until vrf_aux and vcas are in range (with R16 and R17).
     - The RF benches' trim search, which now makes both end checks, at tt with every RF supply held at 1.8, 2.0, 2.2 and 2.5 V (``signoff sim signoff/spurcal.toml sparam --corner tt --at vrf=...``): the end checks fail at 1.8 and 2.0 V, but at 2.2 V both pass and the search ends at code 40 where 3.3 V gives 33, so the power stage would run about 20 % high with no cal_err. The case holds. Still open and listed as pending.
