# Calibration logic

cal_ctrl (rtl/cal_ctrl.sv) runs the start-up calibration described in the README: a 64-cycle wait from the bias_ok release, end checks at codes 1 and 63, a 6-bit SAR on the power-stage code and the driver code set to that result plus OFFSET. Besides this sequence it has a small serial register port, through which a tester sets the interstage tank trim once per die, reads the codes and flags, overrides the codes and restarts the calibration. With reg_sel and reg_din held low, the port does nothing and the sequence is exactly that of the README.

## Ports

| port | direction | function |
|---|---|---|
| clk, rst_n | in | 10 MHz clock, active-low reset |
| cmp | in | comparator, high when the replica carries more than its target |
| bias_ok | in | vrf_aux and vcas in range |
| code_ps[5:0], code_drv[5:0] | out | DAC codes of the power stage and the driver |
| half_en | out | half-unit cell of the power-stage DAC |
| cal_done, cal_err | out | calibration finished, range or offset fault |
| reg_sel, reg_din | in | register frame select and serial data in |
| reg_dout | out | serial read data |
| trim_is[1:0] | out | switched-MIM code of the interstage tank (circuits/tank_trim.spice) |

In circuits/cal_ctrl.spice the new ports follow the old ones as `reg_sel reg_din reg_dout ti0 ti1`. The top cell spurcal has reg_sel, reg_din and reg_dout as its last three ports. reg_dout leaves through a sky130_fd_sc_hd__buf_2, and the trim bits enter spurcal_core as lt0 and lt1, where buffers of the same kind drive the switches of the two trim bits on the power-stage gates. The output balun has no trim, because its loaded Q is low: 10 % more MIM on it moves the gain peak by less than 10 MHz (doc/rf_design.md, section Tank trim). Every bench that instantiates spurcal ties reg_sel and reg_din low through 100 ohm.

## Register map

| address | register | access | contents | reset |
|---|---|---|---|---|
| 0 | control | read, write | bit 0 recal (reads 0), bit 1 override | 0x00 |
| 1 | trim | read, write | bits 1:0 trim_is | 0x02 |
| 2 | code_ps | write sets the override value, read gives the code_ps output | bits 5:0 | 0x00 |
| 3 | code_drv | write sets the override value, read gives the code_drv output | bits 5:0 | 0x00 |
| 4 | status | read only | bit 0 cal_done, bit 1 cal_err, bit 2 bias_ok, bit 3 cmp | |
| 5 to 7 | | read 0, writes ignored | | |

The trim reset value is the parameter TRIM_RESET (2'b10), so the interstage starts at code 2, the code that the circuit is centred on at tt. bias_ok and cmp are read after their two-flop synchronisers. Bits that a register does not have read as 0 and are ignored on write.

## Frames

A frame is 12 bits, sent MSB first while reg_sel is high: bit 11 is 1 for a write and 0 for a read, bits 10:8 are the address and bits 7:0 the data. cal_ctrl takes reg_sel and reg_din on rising clk edges, so a tester changes them after the falling edge. The first rising edge with reg_sel high takes bit 11 and the twelfth takes bit 0.

A write takes effect on the twelfth edge. reg_sel must then fall for at least one rising edge before the next frame. Bits after the twelfth are ignored, and a frame cut short by reg_sel falling is dropped with nothing written.

A read loads the addressed register on the fourth edge, the one that takes address bit 8, into a shift register whose MSB drives reg_dout. Register bit n is therefore on reg_dout from the edge that takes frame bit n + 1 until the edge that takes frame bit n, and the tester samples it on that edge, as if the chip were answering in the data field. reg_dout is low at every other time, and the value read is the register as it was at the fourth edge. For example, a read of the trim register after reset gives reg_dout low for the first four edges, then 0, 0, 0, 0, 0, 0, 1, 0 on edges 5 to 12.

The port is reset with the rest of the logic by the reset synchroniser, so it is held for the first two cycles after the rst_n release, and a frame must not start before the third rising edge.

## Override and recalibration

Writing 1 to override (control = 0x02) makes the codes follow registers 2 and 3 from the cycle after the write, with half_en and cal_done high and cal_err low, and the SAR idles. bias_ok is ignored. A code written while override is set applies from the next cycle. Because cal_done is high, the replica stays switched off. Clearing override (control = 0x00) sets the codes, half_en and cal_done low, and they stay there until a recal or a reset.

Writing 1 to recal (control = 0x01) restarts the calibration from the wait state as after reset. cal_done and cal_err fall on the next cycle, and the counting makes cal_done rise 98 cycles after the frame's twelfth edge, the same count as from a reset release. The bit clears itself, so it always reads 0. A recal keeps the trim register. Recal has no effect while override is set, but since a write sets the whole control register, control = 0x01 both clears override and restarts. Only rst_n returns the trim to its reset value.

## Bias model

model/spurcal_bias.sv is a real-number model of the bias loop as cal_ctrl sees it. The logic bench runs cal_ctrl around it, and the model of the RF path instantiates it for the quiescent currents. Its equations are:

- DAC current of the power stage = (code_ps + 0.5 half_en) x PS_UNIT x iref, and of the driver = code_drv x DRV_UNIT x iref.
- Array current iq_ps = PS_GAIN x power-stage DAC current, and driver current iq_drv = DRV_GAIN x driver DAC current.
- Replica current = iq_ps / N while cal_done is low, and 0 once it is high.
- cmp is high when replica current / M exceeds iref + CMP_OFFSET, after a delay of BIAS_SETTLE + CMP_DELAY.
- vrf_ok is high when (vrf_aux - DETECT_VGS) / DETECT_R exceeds iref / 5, plus iref / 50 while it is low.
- vcas follows iref with a time constant VCAS_TAU, and vcas_ok is high while iref is above IREF_MIN and vcas is within 2 % of it.
- bias_ok = vrf_ok and vcas_ok.

| port | direction | type | meaning |
|---|---|---|---|
| code_ps, code_drv | in | logic [5:0] | DAC codes |
| half_en | in | logic | half-unit cell of the power-stage DAC |
| cal_done | in | logic | switches the replica off |
| iref | in | real, A | reference current |
| vrf_aux | in | real, V | RF supply of the replica mirror and the detector |
| cmp | out | logic | comparator |
| bias_ok | out | logic | vrf_aux and vcas in range |
| iq_ps, iq_drv | out | real, A | quiescent currents of the power-stage array and of the driver |

| parameter | value | source |
|---|---|---|
| PS_UNIT, DRV_UNIT | 0.5, 1.0 | DAC unit over iref, idac6 and bias_ref |
| N, M | 4, 30 | power_stage and comparator widths (benches/ratios.py reads the same) |
| PS_GAIN | 6.076 | puts the search at code 39 with the array at exactly N x M x iref |
| DRV_GAIN | 2.346 | 5.513 mA in the driver at code 47 |
| CMP_OFFSET | 0 A | |
| BIAS_SETTLE, CMP_DELAY | 41 ns, 44 ns | code step settling at tt (`make bias-dev`), first decision at tt (`make comparator-check`) |
| DETECT_VGS, DETECT_R | 0.458 V, 195 kohm | fitted to the detector's tt trip points of 2.603 V rising and 2.408 V falling (`make vrf-detect`) |
| VCAS_TAU | 139 ns | 0.64 us to 1 % at tt (`make vcas-ok`) |
| IREF_MIN | 1 uA | |

The gains come from `signoff sim signoff/spurcal.toml main --corner tt --samples 0` on the schematic, which found code 39 with 6.118 mA in the array, 2.0 % above N x M x iref, and 5.513 mA in the driver. The model takes the power-stage gain that puts the search at code 39 and leaves that 2 % residual out. Every value is typical. main found codes from 36 to 43 over the corners, and the bench covers the corners' range by moving the gain.

Because both the DAC unit and the comparator's reference scale with iref, the code that the search finds does not depend on iref, only on N x M / (PS_UNIT x PS_GAIN). With the typical values that is 39.5, so the ideal code is 39.

## Logic bench

benches/logic_tb.sv is a self-checking Icarus testbench of the RTL of cal_ctrl around spurcal_bias, and benches/logic_reset_tb.sv is the reset test. benches/logic.py builds both with `iverilog -g2012`, runs them with vvp and prints two figures, which are the sign-off bench `logic` (`signoff sim signoff/spurcal.toml logic`, no corner):

| figure | row | meaning |
|---|---|---|
| failures | logic_bench, at most 0 | failed checks of logic_tb |
| unknown_outputs | logic_reset, at most 0 | output bits of cal_ctrl that were X or Z at any sample after reset was asserted |

A compile error, a simulator that exits with an error or a time-out, a case that did not run, or a summary that disagrees with the FAIL lines makes the script exit non-zero with no figure. logic_tb also has a watchdog of 20 ms in simulated time. tests/test_logic_bench.py tests the parsing on logs in tests/cases/.

The clock runs at 10 MHz, and iref is 50 uA and vrf_aux 3.3 V unless a case changes them. Cycles are rising clock edges counted from the reset release or from the bias_ok release.

| case | stimulus | expected |
|---|---|---|
| typical | reset release | cal_done after 98 cycles (and within 200), code 39, within one LSB of the ideal code, code_drv = code_ps + OFFSET, half_en high, array current within half an LSB of N x M x iref, no cal_err |
| extremes | five more pairs of cal_ctrl and model whose gains put the answer at 1, 0.5, 55.5, 56.5 and 63.5 | codes 1 and 55 with cal_done. cal_err after 68 cycles (code 1 reads high), 98 cycles (driver code above 63) and 72 cycles (code 63 reads low), with cal_err held and the driver code and half_en at 0 |
| missing iref | iref at 0 for 4100 cycles, then 50 uA | neither flag and code 0 for the first 400 cycles, status reads 0, cal_err from cycle 4098 with status 0x02. Then cal_done 98 cycles after the bias_ok release, same code, cal_err cleared |
| late RF supply | vrf_aux ramping from 0 to 3.3 V over 40 us | bias_ok rises more than 200 cycles after reset, nothing moves before it, then cal_done after 98 cycles, same code |
| slow reference | iref ramping from 0 to 50 uA over 20 us | bias_ok rises before iref is final, iref still below 95 % at cal_done, cal_done after 98 cycles, same code |
| reset during search | rst_n low at cycle 85 for three cycles | every output cleared at once, then a full calibration with the same code |
| trim reset | reset, write, reset | trim_is at 2 and the trim register at 0x02 after each reset, the written value in between |
| register port | frames after cal_done | every register read back, trim written and read, override codes applied with cal_done high, codes live in override, override cleared leaves everything low for 300 cycles, recal gives cal_done 98 cycles after the frame with the same code and the trim kept, status read during the search shows cmp, frames cut short dropped, bits past the twelfth ignored, reset clears override |

The reset test drives every input of cal_ctrl from time 0, asserts rst_n before the first clock edge and then between edges, with cmp, bias_ok, reg_sel and reg_din moving from a seeded generator, and once more with a calm start. It samples all 18 output bits 2005 times.

Results from `signoff sim signoff/spurcal.toml logic` (model and RTL, no analog corner, listed at tt):

| figure | value |
|---|---|
| failures | 0 of 152 checks |
| unknown_outputs | 0 |

tests/logic/cal_ctrl_tb.sv, run by `make test`, keeps its cycle-exact checks of the sequence and adds the trim reset, a trim write, override and a recal of 98 cycles. The d_cosim smoke deck, also in `make test`, checks through circuits/cal_ctrl.spice that the trim bits come out as 10 (ti1 ti0) at each supply and that reg_dout stays low. `make logic-bench` runs benches/logic.py outside sign-off.

### Missing iref

With no iref the cascode-gate generator holds vcas_ok low ("Cascode gate generator (vcas_gen)", section "vcas_ok"), so bias_ok keeps the SAR in its wait. To keep a missing reference from passing as a part that is merely slow to start, cal_ctrl raises cal_err once bias_ok has held it for 4096 cycles (410 us at 10 MHz, well past the 85 us that the RF-ramp case of the bias_ok bench takes). The wait goes on, and a calibration that completes later clears cal_err. A tester therefore sees cal_done low and cal_err high, with status bit 2 low. The end checks still catch a dead replica or a comparator stuck high or low, which the extremes case covers.
