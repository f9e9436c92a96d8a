# Bias devices

Each stage's DAC current is turned into a gate voltage by a bias device, a copy of the stage's common-source device that the array mirrors. The copy is an nfet_01v8 at L = 0.15 um with 5 um fingers, as in the arrays, under an nfet_g5v0d10v5 cascode at L = 0.5 um of the same width, whose gate is at vcas. Both run at the array's current density, so the cascode's source, which is the copy's drain, sits near the array's CS drain at vcas minus the cascode's Vgs. The first cut used a diode-connected copy at Vds = Vgs (about 0.75 V) against the array's 0.98 V, and the output conductance of the short device then set a ratio of 7.30 for a width ratio of 6.25 that moved with temperature (R19 in the design review).

A cascoded diode cannot be used as it stands, because its gate would have to sit above vcas minus a threshold while the CS gate wants 0.7 to 0.8 V. We therefore close a loop. The DAC current enters the cascode's drain (dac), and a follower from that node drives the CS gate (gate), which is also the bias line of the stage. If the DAC gives more current than the copy draws, dac rises, the follower lifts the gate and the copy draws more. The follower is a native nfet_03v3_nvt with a res_high_po in its source (rsh, length shift) and a second res_high_po as its load (rld, length load), so dac sits at the native's Vgs plus gate x (1 + rsh/rld) above ground.

The level shift is what makes the loop fit. The DAC output is a pfet cascode on vdd and loses 1 % of its current at about 1.30 V (ss_hot) to 1.36 V (ss_cold) with vdd at 1.62 V, while the bias cascode needs about 0.15 V above its source. An lvt follower alone put dac at 1.52 to 1.57 V at ss and a native one alone at 0.72 to 0.90 V, where the cascode was in triode (see the failure note). A 5 pF MIM capacitor on dac sets the dominant pole, and a 1.8 pF MIM capacitor across rsh keeps the resistor out of the loop at high frequency.

The follower load is where the two stages differ. The power stage's bias line also charges the interstage centre tap (about 11 kohm into 20 pF), and at the end check of the search the line has to climb from its code-1 level to its code-63 level before the comparator is read. The divider of rsh and rld is then the source impedance of that charge, and dac needs room below vdd to drive it. At the same time dac has to stay above the copy cascode's knee at ff and 85 C, or the copy's drain falls with temperature and the array current drifts. Across the corners dac moves by about 0.5 V for every follower size we tried, so the power stage keeps its 10 um load (about 200 uA at tt) and shift 3.5. A 40 um load saved 0.15 mA but failed one end of that window or the other (doc/failures/bias_dev_follower_current.md). The driver's gate only sees its two bias resistors and the input DC blocks, so its follower runs on an 80 um load (about 32 uA) with shift 34, the ratio of its earlier 10 um version. That puts the driver's dac at 1.41 V at ss_cold, where the 10 um load had put it at 1.57 V and out of the DAC's compliance. The cost is at ff and 85 C, where the driver's copy cascode nears its knee: at code 40 the driver current rises by 7.4 % from -40 to 85 C at ff, against 2.8 % with commit 83150ec (operating points made while designing, not kept). No row reads the driver at 85 C.

## Ports and instances

| port | function |
|---|---|
| dac | DAC current in, cascode drain |
| sense | follower gate, tied to dac at the instance so that a testbench can open the loop there |
| gate | CS gate, the stage's bias line |
| vcas | cascode gate |
| vdd, vss | supplies |

| instance | stage | w, nf | gate area | load | shift | mirror ratio | DAC input |
|---|---|---|---|---|---|---|---|
| xbdp | power stage | 35 um, 7 | 5.25 um2 | 10 | 3.5 | 1:25.1 (880 um of array) | 0.39 x iref (bias_ref xnmdp, 7.84 um) |
| xbdd | driver | 5 um, 1 | 0.75 um2 | 80 | 34 | 1:32 (160 um) | 0.11 x iref (bias_ref xnmdd, 2.54 um) |

Each DAC input scales with its copy, so the current at a given code is what it was with the 90 um and 15 um copies (see the table below). The mirror widths are not exact fractions of the 20 um unit. xnmdp is trimmed to the array current at tt, because the shorter copy sits at a slightly different drain, and xnmdd is wider than a third of 7 um because narrow l = 1 um devices carry less current per width (2.33 um gave 10 % less).

Both copies are below the 10 um2 that the architecture asks of a DAC-fed bias device. For the power stage this only widens the spread of the code. With the kit's 4.8 mV um and a gm/Id of 14 /V at 10 uA/um, the 35 um copy has a sigma of about 2.1 mV or 2.9 % of current, which is one LSB at code 35, so three sigma moves the code by about three steps. The codes found at the corners (32 to 38) then stay well inside 24 to 55. The driver is not calibrated, so its copy and its mirror set its current directly. One 5 um finger at gm/Id 10 /V gives about 5.5 % of sigma against 3.2 % for the 15 um copy, and xnmdd at 2.54 um2 adds more than the 7 um mirror did. No row holds the driver current to a few per cent, but the gain at ss_hot has only 1.4 dB of room, and a driver 15 % low would take about 0.9 dB of it at the slope of the driver runs in doc/rf_design.md (section "IM3 budget and the driver"). The 20-sample mismatch run of main at ss_hot on these sizes gives a whole-circuit gain of 15.03 to 16.23 dB, so the least sample keeps 1.03 dB above the row (doc/iq_mismatch.md, section The same runs on the smaller bias copies).

The driver code of 43 at tt (power-stage code 35 plus OFFSET = 8) gives 0.121 mA of DAC current and 4.06 mA in the driver. That current is set by the whole-circuit gain at ss_hot rather than by the IM3 cancellation.

## Supply currents

Operating point of spurcal_core at tt with the codes held at 35 (half cell on) and 43, cal_done high so the replica is off, from `make bias-current` (benches/bias_current.sp, schematic, sign-off's ngspice settings). The first column is commit 83150ec, the second the copies and mirrors above.

| supply or branch | 83150ec (mA) | now (mA) |
|---|---|---|
| vdd: power-stage DAC, input and output | 0.927 | 0.361 |
| vdd: driver DAC, input and output | 0.384 | 0.127 |
| vdd: power-stage follower | 0.197 | 0.197 |
| vdd: driver follower | 0.232 | 0.032 |
| vdd: comparator, reference, vrf_aux detector and the rest | 0.152 | 0.152 |
| vdd in all | 1.892 | 0.869 |
| vrf_drv (driver) | 4.046 | 4.056 |
| vrf_ps (power-stage array) | 8.987 | 8.990 |
| vrf_aux | 0.299 | 0.299 |

At ff_cold with the same codes vdd falls from 1.963 to 0.918 mA. The stage currents at a held code stay within 0.6 % of commit 83150ec at every corner except the driver at ss, where the old driver DAC ran out of compliance (the same deck with the codes of each corner):

| corner | codes | vrf_ps, 83150ec (mA) | vrf_ps, now (mA) | vrf_drv, 83150ec (mA) | vrf_drv, now (mA) |
|---|---|---|---|---|---|
| tt | 35, 43 | 8.987 | 8.990 | 4.046 | 4.056 |
| ss_hot | 37, 45 | 9.169 | 9.140 | 3.910 | 4.089 |
| ss_cold | 38, 46 | 9.223 | 9.256 | 2.962 | 3.994 |
| ff_cold | 35, 43 | 9.565 | 9.613 | 4.301 | 4.325 |

With commit 83150ec the driver's dac sat at 1.50 V at ss_hot and 1.57 V at ss_cold (loop opened at sense, codes 40 and 48), where its loop gain was 7 dB and -7 dB, and its DAC gave 6 % and 30 % less than its code asks. The driver therefore now carries more current at ss than it did, which is the current the driver was sized for, and the whole-circuit gain at ss_cold rises by 1.3 dB (see below). Most of what vdd still carries is the power-stage DAC and its follower. The comparator's 50 uA could be switched off after calibration, which is not done.

## Results

All figures come from schematic runs with the sizes above, except main, whose power stage is extracted.

Loop gain with the loop opened at sense (a 1 GH inductor closes it for DC and 1 F feeds the test signal), codes 40 with the half cell and 48, from `make bias-dev` (benches/bias_dev_loop.sp through tools/corner_deck.py). The bench now carries the gate varactors of gate_comp, which feed about 12 uA from vrf_aux into the power stage's bias line.

| corner | stage | dac (V) | gate (V) | DC loop gain (dB) | unity gain (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|
| tt | power stage | 1.187 | 0.769 | 39.5 | 64.9 | 98.4 |
| tt | driver | 1.195 | 0.854 | 37.2 | 8.0 | 87.0 |
| ss_hot | power stage | 1.237 | 0.782 | 40.7 | 51.2 | 99.1 |
| ss_hot | driver | 1.234 | 0.871 | 38.7 | 6.2 | 86.9 |
| ss_cold | power stage | 1.405 | 0.832 | 35.5 | 60.5 | 105.6 |
| ss_cold | driver | 1.406 | 0.902 | 36.4 | 6.4 | 97.8 |
| ff_cold | power stage | 1.109 | 0.733 | 38.1 | 93.2 | 97.5 |
| ff_cold | driver | 1.132 | 0.808 | 33.7 | 10.3 | 88.7 |

The unity-gain frequencies fell with the copies' gm, since the 5 pF on dac was kept. The loops still settle well inside the SAR's step, which is set by the DAC instead (below).

Start-up from zero supplies (vdd, vrf and iref ramping in 1 us, codes held from the start, replica on) and a code step from 32 to 40 at 6 us, from the same `make bias-dev` (benches/bias_dev_startup.sp). Settling is counted from the end of the supply ramp to 1 % of the final current. From 8 us the power-stage code then runs the end checks of the search (0, then 1 at 11 us and 63 at 11.4 us), and the last column is how far the replica falls short, 150 ns after the step to 63, of the code-40 current scaled to 63. The deck fails above 15 %.

| corner | replica settles (us) | driver settles (us) | step settles (ns) | end check short (%) |
|---|---|---|---|---|
| tt | 0.19 | 1.29 | 87.6 | -0.1 |
| ss_hot | 0.22 | 1.64 | 92.9 | -3.5 |
| ss_cold | 0.45 | 1.83 | 77.3 | 2.1 |
| ff_cold | 0.19 | 1.04 | 78.8 | 0.3 |

The step settles later than with the 90 um copy because the DAC input node, the gates of all 256 half cells, is kicked by each switching cell and recovers at a rate set by the input current (19 uA now, 50 uA before). The driver settles in 1 to 2 us for the same reason, with 5.7 uA in its DAC input. The driver's code is applied once, at cal_done, and main reads its Iq window from 0.3 us after cal_done and its tone from about 0.8 us, so the driver is about settled by the tone. A code step of the driver from 0 to 48 at tt settled to 1 % in 437 ns (with a 40 um driver follower load, a deck made while designing and not kept). Commit 83150ec gives 0.70 and 1.66 us of replica and driver start-up at ss_cold in this deck, and 0.01 and 1.12 us at tt. The end check reads 9.5 % short on 83150ec at ss_cold and 20.6 % with a 40 um load on the power-stage follower and shift 21, which did not calibrate in main. The bench is milder than main, so the bound is set well below that.

The whole circuit, from `signoff sim signoff/spurcal.toml main --corner C --samples 0` (power stage extracted, other blocks schematic), on commit 83150ec and on the sizes above. iq_total is printed at tt only, because the logic core's current is simulated at that corner.

| corner | code, 83150ec | code, now | cal_cycles | iq_error_pct, 83150ec | iq_error_pct, now | iq_total_ma, 83150ec | iq_total_ma, now | gain_db, 83150ec | gain_db, now |
|---|---|---|---|---|---|---|---|---|---|
| tt | 35 | 35 | 97.02 | 2.168 | 2.226 | 15.24 | 14.252 | 19.504 | 19.516 |
| ss_hot | 37 | 37 | 100.02 | 0.893 | 0.605 | | | 15.203 | 15.387 |
| ss_cold | 38 | 38 | 97.02 | 0.934 | 1.361 | | | 18.525 | 19.813 |
| ff_cold | 32 | 32 | 97.02 | 4.163 | 4.677 | | | 23.820 | 23.859 |

The gain at ss_cold rises by 1.29 dB and at ss_hot by 0.18 dB because the driver's DAC is back inside its compliance. iq_temp, `signoff sim signoff/spurcal.toml iq_temp --corner C --samples 0`, gives a drift of 3.32 % (tt), 3.24 % (ss_hot and ss_cold) and 6.03 % (ff_cold), against 8.35 % at ff_cold on 83150ec. The ff_cold trim search found code 31 there, against 32 on 83150ec. The RF benches (sparam, power, model) ran with these sizes in the CI run of commit 9de9d08, whose figures are in the README.

## Limits and open points

Both dac nodes reach 1.41 V at ss_cold, where the loop gains are 36 dB. The power-stage follower is now nearly a quarter of vdd, and the window for dac, between the copy cascode's knee at ff and 85 C and the DAC's top at ss_cold, is what holds it there. A level shift that tracks the cascode's threshold rather than the gate voltage would widen that window. At ff_cold the array's cascodes sit at vrf and the thick device's drain-induced barrier lowering puts the array's CS drain above the copy's, which moves the array current with temperature. The design decks run with sign-off's ngspice settings, because the default mode gives other currents. In a single-device operating point made while designing (not kept), one nfet_01v8 of 96 um at 0.75 V of gate and 1 V of drain drew 1.168 mA in the default mode and 0.953 mA in sign-off's at tt.
