# Replica switch pulled vcas down after calibration

The first power stage turned its replica off by shorting the replica's cascode gate to vss through an nfet at the end of a 55 kohm res_high_po from vcas. vcas comes from a generator that gives only a few microamperes, so when cal_done rose the resistor pulled vcas from about 2.2 V to 0.4 V and both stages turned off. The main bench at tt (`signoff sim`, schematic) showed it as soon as it ran on the whole circuit: the power-stage supply current fell from 5.9 mA during the search to 1.4 mA and falling after cal_done.

The replica's cascode gate is now switched by a thick pfet in series from vcas and a thick nfet shunt to vss. The series pfet's gate is level-shifted to vrf_aux, which lies above vcas, so it is fully off while the shunt holds the gate at vss, and no switch state draws DC current from vcas. The level shifter's pull-up (1.3 to 2.8 uA in schematic operating points at tt, ss_cold and ff_cold) conducts only while calibrating. `make vcas-switch` (schematic, every locked corner) shows vcas moving by under 0.0001 % when cal_done rises.
