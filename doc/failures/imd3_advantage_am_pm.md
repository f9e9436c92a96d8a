# IMD3 advantage over a zero-crossing stage missed

The stretch row asks for IMD3 at least 4 dB better than a single stage biased at its gm3 zero crossing with the same gain and P1dB. The model bench builds that stage from the power stage alone, driven through the interstage with the driver off and the array set to its crossing density, and scales its table to the amplifier's gain and P1dB. Run through sign-off (`signoff sim signoff/spurcal.toml model --corner C --samples 0`, power stage extracted), the amplifier is 2.09 dB worse at tt, 3.57 dB worse at ss_hot, 0.47 dB better at ss_cold and 4.73 dB better at ff_cold, where both stages compress early.

The likely cause is the amplifier's AM-PM. Its output phase turns by about 7 degrees up to the peak of the two-tone envelope at tt, most of it at the interstage, and the driver's bias does not change it ("RF path: tuning, damping and the IM3 budget", section "IM3 budget and the driver"). In the tables of the tt run the zero-crossing stage turns by 3.4 degrees to 6 dB below its input P1dB, against 5.1 degrees for the amplifier. No fix is built. The row gates nothing and is printed at every corner.

On commit 4739392, with the gate varactors of circuits/gate_comp.spice, the CI run gives (model) -1.54 dB at tt, -2.37 dB at ss_hot, +0.23 dB at ss_cold and +0.56 dB at ff_cold. The varactors lifted the amplifier's IMD3 by 1.3 to 2.5 dB, but the reference stage, driven through the same interstage with the same varactors, gained about as much. A split of the power bench's phase by node (doc/rf_design.md, section Gate capacitance compensation) puts 3.7 degrees of the 6.8 degrees at the envelope peak at tt inside the power stage, between its gates and drains, which no gate compensation reaches. Still no fix; the row gates nothing.
