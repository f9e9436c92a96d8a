# bias_ref start-up stayed on at ff_cold

The pull-down that switches the start-up off (su3) was first a small copy of the diode (W = 2, L = 2). At ff_cold the weak pull-up (su1) won, su stayed at 1.4 V and the start-up kept injecting current into ng, moving the reference current. su3 is now a full copy of na (W = 10, L = 1), which holds su below 10 mV at every corner.

The figures above come from schematic runs made while the block was designed. Those decks were not kept, so the figures are not reproduced by a committed bench.
