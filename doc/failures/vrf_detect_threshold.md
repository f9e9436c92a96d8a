# vrf_aux detector trip point above the lowest supply

The detector compares (vrf_aux - Vgs) / R with a 10 uA copy of iref. With a res_high_po of w = 0.35 and l = 225 vrf_ok rose between 3.2 and 3.3 V at tt and not below 3.4 V at ss_cold, while the RF supply may sit at 3.0 V. The sense diode drops 0.73 to 0.83 V, not the 0.55 V we had assumed. At l = 190 it rose at 2.84 V at tt but at 3.13 V at ss, where the resistor corner is high. At l = 168 the rising trip point is 2.60 V (tt), 2.85 to 2.89 V (ss) and 2.35 V (ff_cold), from `make vrf-detect` (schematic). The spread follows the resistor corner, which happens to move the same way as the replica mirror's headroom limit, so ss, where that limit is highest, also trips highest.

A first version of the detector deck swept vrf_aux up and then down in two DC sweeps. In sign-off's HSPICE-compatible mode the falling sweep showed no hysteresis at all, while the default mode showed 0.2 V, so the deck now ramps vrf_aux up and down in a slow transient.

The figures for l = 225 and l = 190 come from DC sweeps in ngspice's default mode made while the block was designed, which were not kept.
