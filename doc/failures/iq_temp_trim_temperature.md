# Trim search run at the corner's temperature

The first iq_temp bench set the temperature option to 27 C before the trim search. The search resets the circuit at each step, which reads the deck again with the corner's .temp, so at ss_cold the codes came from -40 C and the "27 C" current equalled the -40 C one (6.094 mA both, `signoff sim signoff/spurcal.toml iq_temp --corner ss_cold --samples 0`). The deck now carries a .temp line of its own after the corner header, and the run log shows the nine operating points of the search at 27 C.
