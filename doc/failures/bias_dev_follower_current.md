# Power-stage follower at a quarter of its current

To bring vdd under 1 mA we first put both follower loads at 40 um (about 57 uA) with a 45 um power-stage copy. main then did not finish at ss_cold. The end check at code 63 read the comparator low and cal_err rose at 8.6 us: after the step from code 1 the bias line climbed from 0.76 to 0.84 V over 400 ns, while dac sat at the top of the DAC (1.61 V with vdd at 1.62 V). The line also charges the interstage centre tap, about 11 kohm into 20 pF, and the divider of rsh and rld is the source impedance of that charge. At 57 uA it is four times what it was at 220 uA, and with shift 21 dac already sat at 1.42 V at ss_cold, so the follower had no room to drive it (`signoff sim signoff/spurcal.toml main --corner ss_cold --samples 0`, and a rerun of the same deck with the bias nodes saved).

With shift 14, dac fell to 1.19 V at ss_cold and main calibrated at all four corners. The copy's cascode was then in triode at ff and 85 C (dac 0.69 V, cascode source 0.60 V), the copy's drain fell with temperature, and `signoff sim signoff/spurcal.toml iq_temp --corner ff_cold --samples 0` gave 14.2 % against the 10 % row (8.35 % on commit 83150ec).

Design decks of the end check at ss_cold and of the array-to-copy ratio at ff from -40 to 85 C (not kept) gave the same trade for a 20 um load, a 13 um load and narrower natives. Across the corners dac moves by about 0.5 V for every follower we tried, so the current is what buys the room. The power-stage follower is back at 10 um and shift 3.5, and the copy is 35 um to pay for it. Its iq_temp at ff_cold is 6.03 %, and `make bias-dev` now runs the end check (benches/bias_dev_startup.sp). The driver runs on an 80 um load, because its gate has no centre tap to charge.

This also answers the open question of the earlier 40 um attempt (doc/failures/vcas_dip_code_step.md): the load alone can stop the end check at ss_cold, depending on where the shift puts dac.
