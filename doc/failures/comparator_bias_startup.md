# Comparator bias loop could rest with no current

The comparator's cascode biases (vbp, vbn and the thick-oxide vbt) are made from a copy of its own icmp diode current. That loop has a second stable state with no current: vbp at vdd turns the icmp diode's cascode off, the bias_ref sink pulls icmp to vss, and nothing feeds the nfet diode that would pull vbp down. The operating-point trim search always found the working state, but the main bench's power-up at ss_cold ended in the dead one. The comparator then read high at every code, the code-1 end check failed and cal_err stayed up (the same block powered up alone at ss_cold gave icmp = 36 uV and cmp high with no replica current).

A long pfet (W = 0.42 um, L = 4 um) from vdd into vbn, gated by icmp, now starts the loop. Its threshold at that length is well above the icmp diode's Vsg, so it carries under 2 nA in normal operation at every corner, and about a microampere while icmp sits at vss. The block-level power-up now ends with the comparator low at zero replica current and high at 1.6 mA at tt, ss_hot, ss_cold and ff_cold.
