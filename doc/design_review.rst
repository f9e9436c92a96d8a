Design review
=============

The architecture was reviewed before design work. Each finding, its fix and the run that covers it are listed below. None of the covering runs has passed on the whole circuit yet.

.. list-table::
   :header-rows: 1

   * - id
     - severity
     - failing case
     - fix
     - covering test or run (status)
   * - R1
     - high
     - thick-oxide clamp with its gate at vdd holds the comparator node below any thin-oxide trip point at ss_cold
     - divided replica current through a thick NMOS biased from a vrf_aux divider into a thin diode, mirrored against a pfet copy of iref
     - comparator half-LSB bench at ss_cold and ff_cold, main at every corner (not run yet)
   * - R2
     - high
     - a knee-limited power stage peaks near 6 V at 3.6 V
     - P1dB set by driver compression at 1.8 V per side
     - power at ff_cold and 3.6 V (not run yet). The exploratory run at 3.3 V shows the stage still knee-limited (5.44 V peak)
   * - R3
     - high
     - a self-biased DAC unit makes the code span too wide over corners
     - DAC unit copied from iref
     - main prints the power-stage code at every corner (not run yet)
   * - R4
     - medium
     - a fixed offset moves the driver's gm3 margin with the code
     - k_d and OFFSET set from gm3 sweeps at the code extremes
     - gm3 sweep (run at three corners for the zero crossing only), model imd3 (not built)
   * - R5
     - medium
     - truncating search and a doubly stated target
     - half-unit cell with cal_done, target N x M x iref, replica 22 um2
     - main iq and iq_mismatch (not run yet), unit test of the Iq error (runs in make test)
   * - R6
     - medium
     - no DC block at the inputs
     - kit MIM DC blocks and 2 kohm gate resistors in the driver
     - main and sparam with DC-coupled sources (benches written, not run yet)
   * - R7
     - medium
     - 16-cycle wait and no end checks
     - 64-cycle wait, end checks at codes 1 and 63, 98 cycles
     - Icarus testbench of cal_ctrl, main for the cycle count (not run yet)
   * - R8
     - medium
     - PAE worst at ff_cold and 3.6 V
     - 13.5 dBm target, least driver current, replica off after calibration
     - power at ff_cold and ss_hot (not run yet)
   * - R9
     - medium
     - replica and mirror too small for 15% over mismatch
     - 150 um replica, 25 um2 mirror output, 10 um2 bias devices
     - iq_mismatch (not run yet)
   * - R10
     - medium
     - gate-level logic in main would multiply CI time
     - d_cosim logic in main, operating-point trim search in the RF benches
     - CI wall time (reported with each run)
