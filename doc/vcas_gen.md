# Cascode gate generator (vcas_gen)

vcas is the gate of every thick-oxide cascode in the driver and the power stage. The power stage compresses when its peak current needs more cascode Vgs than vcas leaves above the CS device's triode drop, so vcas sets the compression current. We make vcas from a replica of one array side at the compression density, fed by a copy of iref, so the compression current follows the devices at every corner instead of a fixed voltage.

## How vcas is set

bias_ref sinks a 50 uA copy of iref (xnv, a mirror unit on the iref gate, behind a thick cascode with its gate at vdd) from the ivcas pin. A thick pfet mirror on vrf_aux multiplies it by three into the replica node vrep. The replica is three 0.48 um fingers of each array device, W/208 of one side: a diode-connected nfet_g5v0d10v5 (L = 0.5 um) on top of an nfet_01v8 (L = 0.15 um) with its gate at vdd, the CS device at full drive. At 150 uA (about 100 uA/um) vrep is the cascode's Vgs at that density plus the CS copy's triode drop.

A 5 kohm res_high_po_0p35 joins vrep to vcas, which carries the 10 pF MIM of spurcal_core. The replica drives vcas through about 8 kohm, so vcas settles with a time constant near 80 ns and carries no DC current.

| port | direction | level | use |
|---|---|---|---|
| ivcas | sink to bias_ref | about 2 V | 50 uA copy of iref |
| vrf_aux | supply | 3.0 to 3.6 V | mirror, replica, settle comparator |
| vdd | supply | 1.62 to 1.98 V | CS copy gate, vcas_ok logic |
| vss | ground | | |
| vcas | output | 1.7 to 2.2 V | cascode gates of both stages |
| vcas_ok | output, vdd logic | | high once vcas is within about 2% of its final value |

The block draws about 235 uA from vrf_aux (0.8 mW at 3.3 V) and a few microamperes from vdd.

## vcas_ok

vrep - vcas is the drop of the decoupling cap's charging current across the 5 kohm resistor, so it is zero once vcas has settled and no copy of the replica can mismatch against vcas. A thick nfet pair compares the two ends. The vcas side is 3/2 as wide as the vrep side, so the pair balances with vcas about 15 mV below vrep. Two thick inverters on vrf_aux give the level shifter a full-swing gate, and three inverters on vdd give the output edge. With no iref a 20 um long nfet holds the comparator output low, and with vrf_aux down the level shifter is off, so vcas_ok is low in both cases.

vcas_ok only tells that vcas has settled to the present reference. A reference that ramps slowly drags vcas along with it, and vcas_ok can then be high before the reference itself is final.

## Results

Every figure below is from the schematic (ngspice 45, one thread).

vcas at its operating point with the replica on and vrf of the corner, from `make vcas-switch`:

| corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| vcas (V) | 1.929 | 2.174 | 1.971 | 1.720 |

Power bench, `signoff sim signoff/spurcal.toml power --corner C --samples 0` (each corner's own vrf, and vrf = 3.6 V for the drain peak):

| corner | P1dB (dBm) | PAE (%) | P1dB at 3.6 V (dBm) | drain peak at 3.6 V (V) |
|---|---|---|---|---|
| tt | 12.36 | 19.2 | 12.76 | 5.32 |
| ss_hot | 13.18 | 22.4 | 14.15 | 5.52 |
| ss_cold | 13.21 | 23.1 | 14.03 | 5.48 |
| ff_cold | 4.81 | 5.2 | 4.81 | 4.29 |

The tt and ss corners meet P1dB and PAE. ss_cold meets the drain peak by 17 mV and ss_hot misses it by 20 mV (see the open points below). The same circuit gives main at tt with 97 cycles, 2.0% Iq error and 27.3 dB of gain, and sparam at ff_cold with K above 51 (`signoff sim signoff/spurcal.toml main --corner tt --samples 0`, `... sparam --corner ff_cold --samples 0`). `make comparator-check` and `make comparator-powerup` pass at every corner.

Settling, from `make vcas-ok` (reference from the bench rising at 2 us with the supplies already up, whole spurcal_core as the load):

| corner | vcas settles to 1% (us after the reference) | vcas below final when vcas_ok rises (%) |
|---|---|---|
| tt | 0.64 | 1.24 |
| ss_hot | 0.82 | 1.76 |
| ss_cold | 0.70 | 1.01 |
| ff_cold | 0.49 | 0.58 |

vcas_ok stays low until vcas is inside 2% of its final value at every corner. The start-up bench gives vcas_settle_us of 0.33 (tt), 0.39 (ss_hot), 0.50 (ss_cold) and 0.26 us (ff_cold) after a 1 us supply ramp, and 0 after a 100 us ramp (`signoff sim signoff/spurcal.toml startup --corner C --samples 0`).

## Open points

The replica moves more with the corner than the power stage needs. At ss_hot with vrf at 3.6 V vcas is 2.23 V, so the stage swings 1.92 V per side and the drain peaks at 5.52 V, over the specification's 5.5 V. From fixed-vcas runs the power stage needs about 2.10 V at ss_hot and 3.0 V (P1dB near 12.5 dBm) and at most about 2.19 V at 3.6 V, against 1.95 to 1.97 V at tt. The replica spreads by 0.29 V from tt to ss_hot, where about 0.22 V is wanted. A wider CS copy lowers the spread (0.255 V with twelve fingers) but not enough alone.

vcas still follows vrf_aux by about 2.5% from 3.0 to 3.6 V (1.911 to 1.946 V at tt, 2.175 to 2.230 V at ss_hot), through the output conductance of the L = 1 um pfet mirror. L = 4 um takes this to under 0.7% at both corners.

At ff_cold the gain droops from small signal on, so P1dB is reached at 4.8 dBm, far below the compression that vcas sets (saturated output near 13.4 dBm). A probe at fixed codes shows the droop in the driver: with 0.2 V of differential input the gain from the input to the power-stage gates falls by 1.3 dB while the power stage expands by 1 dB, and the same happens with vcas at 2.25 V. The driver shares vcas, and a lower vcas also lowers its CS drain, which made P1dB fall from 6.3 dBm at a fixed 1.95 V to 4.8 dBm here.

## Attempts on the ff_cold compression

With the damped interstage (doc/rf_design.md) and the cascoded bias devices, the power bench at ff_cold gives P1dB 5.04 dBm and PAE 4.9 % on the extracted power stage (`signoff sim signoff/spurcal.toml power --corner ff_cold`). A schematic sweep at the same corner (`python3 tools/rf_design.py sweep --corner ff_cold --step 3`, ngspice's default mode) shows both stages compressing at -9 dBm of input, the power stage by 0.82 dB and the driver by 0.77 dB, where the same sweep with the first cut's vcas of 2.25 V had the power stage still expanding. So vcas at ff_cold is too low for both stages, which share it.

The replica's spread over the corners has the wrong shape rather than the wrong size. Three changes to the replica, each run with `make vcas-switch` on a copy of the circuits (default mode), vcas at tt, ss_hot, ss_cold and ff_cold:

| replica | vcas (V) | spread ss_hot to ff_cold (V) |
|---|---|---|
| as built, 3 cascode and 3 CS fingers | 1.929, 2.174, 1.971, 1.720 | 0.45 |
| 3 cascode and 12 CS fingers | spread tt to ss_hot 0.255 V | |
| 6 cascode and 6 CS fingers (50 uA/um) | 1.496, 1.659, 1.559, 1.359 | 0.30 |
| 3 cascode and 9 CS fingers | 1.841, 2.039, 1.874, 1.659 | 0.38 |

Every variant keeps ff_cold about 0.2 V below tt, and none raises it, because the cascode copy's Vgs at the compression density falls with both threshold and temperature. The fixed-vcas runs above ask for about 2.0 to 2.1 V at every corner. The next step is a reference with that shape, for example a replica near the density where Vgs does not move with temperature, or a sum of the replica and a reference that rises at the fast corner. Until then P1dB and PAE at ff_cold and the drain peak at ss_hot stay pending with their figures.
