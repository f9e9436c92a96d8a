# vcas dip at a code step of the search

With the 440 um arrays and a 10 pF MIM on vcas, main did not finish its calibration at ss_cold and ff_cold, and the bias_ok case with a late reference failed at ss_cold. The search ran its end checks at codes 1 and 63 and then returned to its wait, so no code was ever decided. The trim searches of the RF benches, which work on operating points, found their codes at the same corners.

A step from code 1 to code 63 moves the array's current from almost nothing to about 16 mA. The cascode sources fall with it, and the cascodes' gate capacitance (880 um of array and the driver's and bias devices' cascodes) pulls vcas down through the 5 kohm that joins it to the generator. vcas_ok compares vcas with the generator's own node, trips about 15 mV below it, and fell, so bias_ok fell and the search restarted.

The MIM on vcas is now 100 um square (about 20 pF), which halves the dip. main then calibrates at ff_cold in 97 cycles with 3.8 % Iq error, and the late-reference case at ss_cold in 97.8 cycles (`signoff sim signoff/spurcal.toml main --corner ff_cold --samples 0` and `... bias_ok --corner ss_cold --samples 0 --at iref_delay_us=2 --at rf_ramp_us=1`, on a copy of commit 522f786 with this change and the bias followers' loads back at 10 um, doc/bias_dev.md). A glitch filter on bias_ok in cal_ctrl would be the firmer fix and is not built.
