# ff_cold P1dB set by the driver's droop

At ff_cold the small-signal gain starts to fall at about -6 dBm of output and is 1 dB down at 4.8 dBm, with the replica's vcas of 1.72 V (`signoff sim signoff/spurcal.toml power --corner ff_cold --samples 0`, schematic). The saturated output is near 13.4 dBm, so the compression that vcas sets is not what ends the range.

A probe deck at fixed codes (power-stage code 25, driver 33, vcas from a voltage source) split the gain into the driver with the interstage and the power stage. With 0.2 V of differential input the first part fell by 1.3 dB while the power stage expanded by 1 dB, both with vcas at 1.95 V and at 2.25 V. The driver's bias at ff_cold, not the cascode gate, has to move to fix this. The driver's cascode shares vcas, and a lower vcas also lowers its CS drain (0.75 V at a fixed 1.95 V), which took P1dB from 6.3 dBm at 1.95 V to 4.8 dBm with the replica.

The probe deck ran on the power bench's netlist and was not kept.
