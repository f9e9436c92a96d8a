# comparator threshold moved by the first inverter

The decision node has only about 100 kohm of output resistance, set by the short-channel pfet cascodes that keep icmp above 0.7 V at ss_cold. With an inverter straight after it, the node had to move 50 to 100 mV away from the point where the pfet copy matches its diode, and the threshold moved by -0.9 to -1.8 %. The first stage is now a cascoded copy of one icmp diode unit against a 12.5 uA cascoded sink, so it trips with the decision node at the icmp level, where both mirrors are matched. The nfet bias diode also got its own cascode so that the sink copies match it. The threshold error is now within 0.07 % at every corner.

The figures above come from schematic runs made while the block was designed. Those decks were not kept, so the figures are not reproduced by a committed bench.
