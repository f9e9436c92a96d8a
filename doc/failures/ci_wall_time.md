# Whole CI run over 30 minutes

CI took 1822 s of wall time on an earlier commit of this work (not kept in the history) and 1798 s on commit 381d566, against the 30 minutes it aims at. The spec check of spurcal took 1173 and 1282 s and its fault runs 498 and 388 s. Sign-off starts runs in the order of their rows, the specification's rows first, so in the run of commit 381d566 the two bias_ok runs with the RF supplies ramping over 100 us started 740 s into the spec check and ran alone for the last 280 s of it (541 s at ss_hot with the other runs beside it, 422 s of CPU alone). The model bench then ran four ngspice runs a corner, and with the four corners, the power sweeps and the S-parameter runs at once about 24 runs of about 0.9 GB each were alive on a 23 GB machine.

Where the time points went:
- main's tone window: a PWL guide whose corners each cut the step to about 3 ps put 3500 of the run's 9300 points into the last 10 ns;
- the clock: after each breakpoint ngspice restarts its step at a tenth of the time to the next one and doubles it, so each 300 ps clock edge cost about 14 points, and a half period of the RF-ramp case's wait 15.6 points, with a 5 ns step limit adding more;
- the solver: ngspice's default sparse solver, where KLU gives the same figures for 12 to 22 % less CPU in the transients (A/B at ss_cold in main, sparam, power and bias_ok, all figures equal).

Fixes, each measured with `signoff sim` at one corner:
- main: a 6 GHz sine into an RC guides the window at about 10 ps (768 samples in the 20 periods where 640 are needed) and the tone starts 12 ns before the window: 9263 points became 5954 at ss_cold, and the gain moved from 21.146 to 21.089 dB;
- a 25 ns step limit in main and bias_ok, and 2 ns clock edges, as from a pad: the wait took 12.6 points a half period in place of 15.6;
- KLU for every simulation of spurcal's sign-off ([spice] options);
- the bias_ok rows first of the project's own rows, so their runs start before iq_temp's;
- the model bench's two staircases as two ngspice runs side by side, not one after the other; four pieces were tried and dropped for their memory (doc/model.md, section "How the bench builds the model");
- the flow on 8 threads: 99 s in place of 131 s, with the same routed netlist and SPEF.

The RF-ramp case at ss_hot went from 528 s to 225 s of CPU with the same figures (97.3 cycles, 0.76 %, no cal_err). CI on commit 797a09b took 1155 s: the RF-ramp runs started 446 s into a spec check of 717 s, and the fault runs took 324 s.
