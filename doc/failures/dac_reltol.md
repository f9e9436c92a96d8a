# false DAC settling tails from the default tolerance

The first idac6 transient showed a 0.3 % drift of the output current for several microseconds after the MSB step, and DNL near 0.3 LSB, while every inner node had settled. The drift was the default reltol of 1e-3 acting on a 1.6 mA current. With reltol = 1e-5, abstol = 1e-12 and vntol = 1e-7 the same step settles within 0.003 LSB in 100 ns, so DAC linearity runs must use the tighter tolerances.

The figures above come from schematic runs made while the block was designed. Those decks were not kept, so the figures are not reproduced by a committed bench.
