# Time-step guide of the main bench did nothing

The main bench first held the time step in its tone window with a zero-width pulse of 16 ps period. ngspice takes breakpoints from such a pulse only once, so the step grew to 30 to 50 ps and the tone measurement found 361 samples over 20 periods where it needs 32 a period. A PWL triangle repeated every 25 ps (`r=0 td=...`) keeps its breakpoints, so the window is now sampled at about 6 ps while the calibration before it keeps its 1 ns steps. The gain that main reads from the tone (27.68 dB at tt) agrees with the S-parameter bench (27.80 dB) within 0.12 dB, both from `signoff sim` on the schematic.

That PWL guide cost more than it had to: every corner cut the step to about 3 ps, so the 10 ns window took 3500 of the run's 9300 time points. A 6 GHz sine into an RC (1 kohm, 40 fF) now guides the window with no breakpoints of its own and holds the step near 10 ps, which gives 768 samples over the 20 periods where 640 are needed, and the gain at ss_cold moved from 21.146 to 21.089 dB (`signoff sim` on the extracted power stage; doc/failures/ci_wall_time.md).
