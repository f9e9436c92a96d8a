# Driver at the cancellation's least current loses the gain at ss_hot

With the driver's copy at 15 um and its DAC fed from 0.25 x iref (bias_ref xnmdd at 5 um), the driver ran at 2.77 mA at tt, the least current that the transistor two-tone allowed. Main passed at tt with 16.77 dB, but `signoff sim signoff/spurcal.toml main --corner ss_hot --samples 0` gave 13.33 dB against the 14 dB row, with 2.83 mA in the driver (schematic blocks, extracted power stage, work tree of 2026-12-23). The small-signal gain at tt fell by 2.6 dB from the 5.05 mA driver, and main at ss_hot, where the tank keeps its reset trim, lies 3.4 dB below tt. The DAC input was raised to 0.35 x iref (xnmdd at 7 um), which puts the driver at 4.09 mA at tt, and main then gives 18.57 dB at tt and 15.21 dB at ss_hot.
