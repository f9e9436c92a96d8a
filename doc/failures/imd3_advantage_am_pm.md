# IMD3 advantage over a zero-crossing stage missed

The stretch row asks for IMD3 at least 4 dB better than a single stage biased at its gm3 zero crossing with the same gain and P1dB. The model bench builds that stage from the power stage alone, driven through the interstage with the driver off and the array set to its crossing density, and scales its table to the amplifier's gain and P1dB. Run through sign-off (`signoff sim signoff/spurcal.toml model --corner C --samples 0`, power stage extracted), the amplifier is 2.09 dB worse at tt, 3.57 dB worse at ss_hot, 0.47 dB better at ss_cold and 4.73 dB better at ff_cold, where both stages compress early.

The likely cause is the amplifier's AM-PM. Its output phase turns by about 7 degrees up to the peak of the two-tone envelope at tt, most of it at the interstage, and the driver's bias does not change it ("RF path: tuning, damping and the IM3 budget", section "IM3 budget and the driver"). In the tables of the tt run the zero-crossing stage turns by 3.4 degrees to 6 dB below its input P1dB, against 5.1 degrees for the amplifier. No fix is built. The row gates nothing and is printed at every corner.
