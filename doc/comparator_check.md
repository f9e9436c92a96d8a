# Comparator decision at half an LSB

This record was made on the circuit before commit a5f559f, which changed the output balun, the power-stage widths and the bias, and it has not been run again on the present circuit.

The calibration comparator must decide correctly for a replica current half an LSB either side of its target (30 x iref), at every corner. At the highest code that the search can leave (55), half an LSB is 0.9 %, so the check uses steps of +-0.8 %, which covers every code above 31 with margin and the typical code (near 32) by a factor of two.

The check (`make comparator-check`) runs benches/comparator_check.sp on the schematics of bias_ref and comparator at each locked corner. A 1 Mohm current sink stands in for the replica, trimmed at an operating point so that the current at the comparator pin is (1 +- 0.008) x 30 x iref, where iref is measured at its own pin. It then steps the sink from far above the target to just below, just above and just below again, and measures the delay of each decision to vdd/2.

## Result

Run on the schematic with `make comparator-check` (ngspice 45, one thread each) on 2026-12-22:

| corner | +0.8 % reads | -0.8 % reads | decision delays (ns) | icmp copy error |
|---|---|---|---|---|
| tt | high | low | 44 / 13 / 13 | +0.069 % |
| ss_hot | high | low | 84 / 23 / 21 | +0.057 % |
| ss_cold | high | low | 69 / 17 / 19 | -0.021 % |
| ff_cold | high | low | 16 / 7 / 6 | +0.079 % |

Every decision is correct and settles within 84 ns, well inside the two clock cycles (200 ns) that the SAR allows before the synchroniser samples. The first delay is the slowest because the decision node starts from far above the target. The check does not include device mismatch, and the crossing corners (slow devices with cap low, fast devices with cap high, fast and hot at the low supply) have not been run.
