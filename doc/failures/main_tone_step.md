# Time-step guide of the main bench did nothing

The main bench first held the time step in its tone window with a zero-width pulse of 16 ps period. ngspice takes breakpoints from such a pulse only once, so the step grew to 30 to 50 ps and the tone measurement found 361 samples over 20 periods where it needs 32 a period. A PWL triangle repeated every 25 ps (`r=0 td=...`) keeps its breakpoints, so the window is now sampled at about 6 ps while the calibration before it keeps its 1 ns steps. The gain that main reads from the tone (27.68 dB at tt) agrees with the S-parameter bench (27.80 dB) within 0.12 dB, both from `signoff sim` on the schematic.
