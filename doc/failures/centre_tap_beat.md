# Lower IM3 product lifted by the centre-tap ripple

The transistor two-tone at tt gave a lower IM3 product 0.85 dB above the upper one (model bench, commit 19ec10e) and 1.1 dB above it in the design runs. The power-stage gate bias reaches the interstage centre tap through 10.9 kohm and 1.8 pF, about 1.8 kohm at the 50 MHz beat of the two tones. The gates' even-order charge put a 2.2 mV ripple at the beat on that node, which mixes with the tones into both IM3 bins with opposite signs. A 20 pF MIM at the centre tap (xcct, 100 um square) cuts the ripple to 0.4 mV and the excess to about 0.1 dB at tt, with no loss of gain or P1dB ("RF path: tuning, damping and the IM3 budget", section "Lower IM3 product").
