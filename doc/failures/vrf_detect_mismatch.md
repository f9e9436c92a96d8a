# vrf_aux detector tripping above the RF supply under mismatch

The mismatch run of main at ss_cold (`signoff sim signoff/spurcal.toml main --corner ss_cold --samples 20`, commit 83150ec, power stage extracted and the other blocks schematic) left 6 of 20 samples at code 0 with no cal_err: bias_ok never released the search. The same six failed at ss_hot. The vrf_aux detector's trip current passes through two pairs of 2/1 um devices (xnokd and xnokm, xpokd and xpokm), whose mismatch gave about 0.12 V of trip sigma against the 0.11 to 0.15 V left between the nominal trip and the 3.0 V supply at ss. A slow vrf_aux ramp on the deck of one failing sample (a design run with the same seed, not kept) put its trip at 3.04 V. Both pairs are now 4/2 um, which halves their share, and all 20 samples calibrate at ss_cold and ss_hot. The budget is in doc/iq_mismatch.md, section Slow-cold mismatch run.
