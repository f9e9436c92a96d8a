# pfet_01v8 threshold depends strongly on channel length

In this kit the pfet_01v8 threshold rises from about 0.6 V at L = 0.15 to about 1.0 V at L = 1 (1 uA in W = 10 at tt, more at ss_cold). A long-channel pfet diode at icmp put the node near 0.2 V at ss_cold with vdd at 1.62 V, far below what the nfet sinks in bias_ref need. The comparator diode at icmp is therefore a wide L = 0.15 device with an explicit low-voltage cascode. In idac6 we use the effect instead: an L = 0.5 main device under an L = 0.15 cascode, both gated by iin, gets about 0.25 V of Vsd for free, at the price of an iin node down to 0.40 V at ss_cold.

The figures above come from schematic runs made while the block was designed. Those decks were not kept, so the figures are not reproduced by a committed bench.
