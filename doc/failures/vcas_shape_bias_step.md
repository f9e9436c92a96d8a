# CS copy gate at bias plus a step cannot lift ff_cold

The replica generator gave vcas 0.2 V lower at ff_cold than at tt, where the fixed-vcas sweep asked for about the same value. We moved the CS copy's gate from vdd to a copy of the array's bias (an nfet_01v8 diode at 7.5 uA/um fed by a 12.5 uA iref copy) plus a step across a res_high_po carrying the same current, so the copy would see bias plus swing as the array does at its peak. The CS copy's triode drop stayed 0.07 to 0.19 V at every step, and ff_cold stayed 0.15 to 0.18 V below tt. The bias diode sits at the same voltage at ff_cold as at tt (0.755 V), because the cold temperature cancels the fast threshold, and the cold mobility makes the CS copy stronger there whatever its gate. With a small step the CS copy saturates and vrep runs to the rail, and between the two regions vcas moved by hundreds of millivolts for a 10% change of the step, so there is no usable middle.

Fits of the four targets with one or two diodes (thick and thin nfets, thick pfets, L from 0.15 to 2 um, 1 to 150 uA/um) and a series res_high_po left at least 70 mV of error at some corner, always with tt and ss_cold high and ss_hot and ff_cold low. We kept a thick pfet diode at 30 uA/um over a 1 kohm resistor, which best fits the windows of P1dB and drain peak (doc/vcas_gen.md).

The figures come from schematic operating points in sign-off's ngspice mode, made while the block was designed. Those decks were not kept.
