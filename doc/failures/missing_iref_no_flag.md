# No flag for a missing reference

When vcas_ok joined the vrf_aux detector in bias_ok, a missing iref stopped reaching the end checks: the cascode-gate generator holds vcas_ok low with no reference, so bias_ok kept the SAR in its wait and neither cal_done nor cal_err ever rose. The logic bench's missing-iref case showed it (`python3 benches/logic.py`, both flags low after 400 cycles with status 0x00), against the architecture's rule that a missing iref gives cal_err.

cal_ctrl now counts the cycles that bias_ok holds it and raises cal_err at 4096 (410 us), well past the 85 us that the RF-ramp case of the bias_ok bench takes. It keeps waiting, and a calibration that completes later clears cal_err. The logic bench checks cal_err at cycle 4098 and a normal calibration once iref arrives.
