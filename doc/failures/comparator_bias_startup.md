# Comparator bias loop could rest with no current

The comparator's cascode biases (vbp, vbn and the thick-oxide vbt) are made from a copy of its own icmp diode current. That loop has a second stable state with no current: vbp at vdd turns the icmp diode's cascode off, the bias_ref sink pulls icmp to vss, and nothing feeds the nfet diode that would pull vbp down. The operating-point trim search always found the working state, but the main bench's power-up at ss_cold (`signoff run`, schematic) ended in the dead one. The comparator then read high at every code, the code-1 end check failed and cal_err stayed up. The power-up deck benches/comparator_powerup.sp, run at ss_cold on a copy without the start-up device, gives icmp = 36 uV and cmp at vdd with no replica current.

A long pfet (W = 0.42 um, L = 4 um) from vdd into vbn, gated by icmp, now starts the loop. Its threshold at that length is well above the icmp diode's Vsg, so it carries under 2 nA in normal operation at every corner, and about a microampere while icmp sits at vss. `make comparator-powerup` (schematic, every locked corner) now ends with the comparator low at zero replica current and high at 1.6 mA, with 0.37 to 1.57 nA in the start-up device.
