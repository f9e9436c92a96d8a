# One calibrated density for P1dB at ff_cold and for IMD3

With the new load line the power stage at 10 uA/um compressed from small signal on at ff_cold, so P1dB there stayed near 9 dBm whatever vcas the generator could give. Moving the calibrated density to 7.5 uA/um (a 200 um replica) lifted P1dB at ff_cold to 13.58 dBm and PAE to 19.9 %, but the AM-AM at ss_hot then expanded by 1.14 dB before compressing and the model's IMD3 fell to -27.8 to -29.7 dBc at every corner. 8.8 uA/um failed both rows.

The cause is that one density, N x M x iref over the array, cannot sit on the right side of the stage's balance at every corner: ff_cold needs the array further below its crossing and ss_hot nearer to it. We kept 10 uA/um, so IMD3 holds, and P1dB and PAE at ff_cold stay pending. The fix is a calibration target that follows the crossing, for example a reference current with a temperature and process shape added to the iref copy at the comparator, stated once and measured against in the Iq rows. The runs are in doc/rf_design.md, section "Density against IMD3".
