# Replica vcas too high at ss_hot for the drain peak

With the replica at about 100 uA/um and its CS copy's gate at vdd, vcas is 1.93 V at tt and 2.23 V at ss_hot with vrf at 3.6 V. The power bench at ss_hot and 3.6 V gave P1dB of 14.15 dBm with a 5.52 V drain peak, over the specification's 5.5 V, while tt gave 12.76 dBm and 5.32 V (`signoff sim signoff/spurcal.toml power --corner ss_hot --samples 0` and `--corner tt`, schematic).

Runs with vcas fixed at 1.95 V put the power stage's needs at about 1.95 to 1.97 V at tt and 2.10 to 2.19 V at ss_hot, a spread of about 0.22 V where the replica gives 0.29 V. Part of the excess is the CS copy's gate at vdd, which is 1.62 V at the ss corners, and part is the cascode copy's temperature slope at its density. Twelve CS fingers in place of three bring the spread to 0.255 V in operating points. This is not fixed yet.

The fixed-vcas runs used a voltage source in place of vcas_gen and were not kept as a committed bench.
