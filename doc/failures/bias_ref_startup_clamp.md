# bias_ref start-up device clamped the two gate lines

The first start-up device of the beta multiplier was an nfet from the pfet gate line (pg) to the nfet gate line (ng). At ss_cold with vdd at 1.62 V it shorted the two lines at about 0.55 V, where neither the pfets nor the nfets conduct, so the reference stayed off with the start-up fully on. We now kick ng from vdd through the start-up nfet (drain on vdd, source on ng), which turns the nfets on first and lets them pull pg down. The reference starts from the zero-current state within 0.25 us at every corner.

The figures above come from schematic runs made while the block was designed. Those decks were not kept, so the figures are not reproduced by a committed bench.
