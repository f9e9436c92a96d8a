# vcas spread from a PTAT resistor stack

Our first vcas stack was two wide thick nfet diodes plus a res_high_po carrying the PTAT reference current, meant to cancel the diode temperature coefficient. The resistor drop was too small to do so, and vcas ran from 2.11 V (ss_hot) to 2.32 V (ss_cold), 30 mV from the upper limit. Two narrow diodes near their flat-temperature current density alone spread only 0.12 V but sat at 2.31 to 2.43 V. We kept the narrow diodes (W = 10, L = 2) without the resistor and halved their current, which puts vcas between 2.11 and 2.31 V with at least 44 mV of margin on both sides.

The figures above come from schematic runs made while the block was designed. Those decks were not kept, so the figures are not reproduced by a committed bench.
