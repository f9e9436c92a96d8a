# comparator 1:30 ratio drifted with the output Vsd

With a plain thick pfet mirror the drain of the output device sits about 1.4 V below that of the diode (it is held near 0.7 V by the thin diode through the protection nfet), and the ratio was 7 % off. A single low-voltage cascode left 0.3 to 0.7 % because the L = 0.5 cascode still passes part of that drop to the main device. The output branch now has a second cascode whose gate is irep minus one thick nfet Vgs (a follower that only loads irep with a gate), so the first output cascode sees the Vsd of the input cascodes. The ratio error is now within 0.12 % at every corner, and it partly offsets the nfet mirror error of the opposite sign.

The figures above come from schematic runs made while the block was designed. Those decks were not kept, so the figures are not reproduced by a committed bench.
