# Tank trim steps too small for the MIM corners

The first interstage trim switched 0.19 and 0.38 pF a side, with code 2 centred at tt. At the cap-high corners the trim search then chose code 0, not code 1, and left the peak at 2.57 GHz with a tilt of +1.65 dB at ss_hot and +1.73 dB at ss_cold; ff_cold took code 3 with +0.88 dB (`signoff sim signoff/spurcal.toml sparam --corner C --samples 0`, extracted power stage). A step of 0.19 pF moves the peak by about 90 MHz, while the MIM corners need about 1.4 steps either way. With the right code missing, the gain at 2.5 GHz favours the lighter code, whose tank has less switch loss and a higher impedance.

The steps are now 0.25 and 0.5 pF a side, near one step for the 11 % of MIM capacitance that a cap corner moves, and the fixed gate MIMs were cut from 19 um to 10.5 um square so that code 2 still centres tt. The same runs give codes 1, 1 and 3 at ss_hot, ss_cold and ff_cold, and a tilt within 0.35 dB at every corner.
