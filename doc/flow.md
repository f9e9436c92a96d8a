# cal_ctrl through the OpenROAD flow

The calibration controller (rtl/cal_ctrl.sv) is built with the stock OpenROAD-flow-scripts flow for sky130hd, from synthesis to the filled and routed GDS. `make flow` runs flow/run.sh, which starts the flow from a clean build/flow on whatever RTL is there, then writes a second netlist of the final design that keeps the tap and fill cells. `make all` depends on it, because the logic-current bench reads that netlist. Nothing is written under $FLOW_HOME.

## Settings

| setting | value | why |
|---|---|---|
| platform | sky130hd | the kit's high-density cells |
| clock | clk, 100 ns (10 MHz) | the bench clock of the specification |
| clock uncertainty | 0.25 ns, setup and hold | jitter of the bench clock and margin |
| synthesis | SYNTH_HDL_FRONTEND = slang, SYNTH_ARGS = -noabc | SystemVerilog frontend; -noabc keeps Yosys's own mapping, which avoids slow ripple adders on sky130hd |
| corners | CORNERS = slow fast | the flow repairs both |
| slow Liberty | sky130_fd_sc_hd__ss_n40C_1v60 | slowest view at or below the 1.62 V logic supply; at 1.60 V the cold view is slower than the hot one |
| fast Liberty | sky130_fd_sc_hd__ff_n40C_1v95 | the kit has no view above 1.95 V; of the two 1.95 V views its flops and clock buffers are the faster |
| HOLD_SLACK_MARGIN | 0.1 ns | hold is repaired with margin for the difference between the flow's timing of both corners in one session and the bench's timing of one corner at a time |
| CORE_UTILIZATION, PLACE_DENSITY | 30%, 0.6 | a 132 um square die for the block of about 600 cells |
| OR_SEED, NUM_CORES | 1, 8 | repeatable runs: the routed netlist and its SPEF came out the same with 2 and with 8 threads, and 8 finish the build 32 s sooner |

The SDC (flow/constraint.sdc) names only clk and finds the other ports with all_inputs and all_outputs, so a new port of the RTL is constrained without an edit. Every data input is driven by a kit buf_1 and arrives between 0 and 20 ns after the clock edge. Those inputs come from the comparator, the bias_ok gate and the tester, and none of them is launched with a known delay, so the early arrival at the edge itself makes the flow repair hold for the worst case. Every output carries 5 fF (a buf_2 input of 1.7 fF and about 30 um of route) and must be valid 20 ns before the next edge. The SDC also sets the 5% derate (late 1.05, early 0.95), so the flow repairs against the same derate as the sign-off timing.

The flow's 6_final.v leaves out the physical-only cells. flow/run.sh therefore loads 6_final.odb once more and writes 6_final_physical.v with every tap and fill cell as placed. The flow places no decap cells on this block.

## Timing and route check

The `flow` bench (benches/flow.py) runs `make flow`, which does nothing when the build is current, and then times the routed design with OpenSTA one Liberty corner at a time. Each session reads 6_final.v, the SPEF that the flow extracted from the routed design, and the final SDC, sets propagated clocks and applies the 5% derate itself. The worst slack of each check is the least of the path groups (clk and the asynchronous reset checks). The route count is the DRC markers that the detailed router's checker finds on the final, filled layout (drt::check_drc) plus the nets that check_antennas flags. A missing file, a failed tool or a report that does not parse fails the bench and prints no figure for it.

Results of `python3 benches/flow.py`, the flow bench's command, after `make flow` on the RTL with the register port and the bias_ok hold limit (routed layout):

| figure | value | limit |
|---|---|---|
| setup slack, slow corner | 74.82 ns | at least 0 |
| hold slack, slow corner | 0.682 ns | at least 0 |
| setup slack, fast corner | 78.38 ns | at least 0 |
| hold slack, fast corner | 0.097 ns | at least 0 |
| route violations (DRC and antenna) | 0 | at most 0 |

The worst hold path at the fast corner runs from the code_ps[0] register through one gate of its own next-state logic back to its D input, where the clock uncertainty of 0.25 ns takes most of the margin. The worst setup paths are the inputs, which arrive 20 ns late by constraint. No slack was negative, so nothing was changed to mend one.

The routed block has 97 flops (sky130_fd_sc_hd__dfrtp), 97 delay cells inserted for hold (dlygate4sd3 and clkdlybuf4s15), 12 clock-tree buffers and inverters and 389 other logic cells (counted in 6_final.v) on a 132 um square die. One flow run took 99 s of wall time and 190 s of CPU with 8 threads on an otherwise idle machine (131 s of wall time with 2 threads), and the bench adds about 5 s. Before the register port the block had 47 flops and the flow took 111 s.

## Logic supply current

In operation the logic core runs as d_cosim, so its supply current is not part of the circuit benches. benches/logic_current.py takes it from the routed netlist instead. It writes 6_final_physical.v as an ngspice subcircuit of the kit's sky130_fd_sc_hd cells, with each cell's pin order read from its .subckt line and VPWR and VPB tied to vdd, VGND and VNB to vss. Each net gets its routed wire capacitance from the flow's SPEF, lumped to ground. An unknown cell, an unparsed netlist or a missing file stops the bench.

The testbench feeds every input through a kit clkbuf_2 on a separate supply, so that only the core's own current is measured. The clock is a 10 MHz pulse with 1 ns edges into its buffer. rst_n is released after 300 ns, bias_ok is held high, cmp is held low, and the register port carries one frame: a write of 0x02 to the control register (override), starting five cycles after the release. From the edge after the frame, cal_done is high, the codes are held and the SAR idles. That is the clocked state that follows a calibration, because the step counter stops once the logic is done and no flop toggles in either state. The frame takes 20 cycles where a calibration takes 98, and each cycle at transistor level costs about 13 s of CPU. Every output drives a kit buf_2, as on the analog side. After cal_done rises and two more cycles pass, the current from vdd is averaged over 4 whole clock cycles. The bench fails if cal_done is low or cal_err high at any point of that window.

The main bench adds this current to iq_total_ma in its nominal run at tt (benches/main_post.py), where the row on total quiescent current is judged. It prints it as logic_current_ma. Mismatch samples and the other corners print iq_analog_ma, the analog supplies alone, and skip the logic run to save its CPU.

Results on the routed netlist of the current RTL, with the kit's transistor netlists and the flow's extraction of the routed wiring:

| run | logic current, done state | CPU |
|---|---|---|
| `python3 benches/logic_current.py --corner tt` (8 measured cycles) | 0.0254 mA | 458 s |
| post of `signoff sim signoff/spurcal.toml main --corner tt --samples 0` (4 measured cycles) | 0.0253 mA | 736 s for the whole run, deck and post |

That main run gave iq_analog_ma = 15.963 and iq_total_ma = 15.989. As a rough check, 1.4 pF of clock tree and flop clock pins switched at 1.8 V and 10 MHz would draw 25 uA, so the figure is of the expected size.

An earlier version of this bench ran a whole calibration, with a buffer from code_ps[5] standing in for the comparator, on the netlist of the logic before the register port (47 flops). It gave 14.5 uA at tt in 1163 s of CPU, 12.3 uA at ss_cold and 15.7 uA at ff_cold. The register port and the hold counter brought the block to 97 flops, which is why the current has grown.

The ngspice settings are those of sign-off (HSPICE-compatible mode). Without that mode ngspice spent 230 s expanding the kit's binned FET subcircuits, and with it 8 s. KLU is set as the solver.
