# Trim reset value 1: the routed logic's transistor run saw no cal_done

The whole-circuit gain row (main) runs with the tank trim at its reset value, 2, while the benches' most-gain pick is 1 at tt and 0 at the cap-high corners, so main keeps under 1 dB above its row at ss_hot. A copy of the work tree of 2026-12-23 with TRIM_RESET = 2'b01 in rtl/cal_ctrl.sv (and the logic bench, the cal_ctrl testbench and the smoke test's expected reset value moved with it) gave, in design runs of `signoff sim signoff/spurcal.toml main --corner C --samples 0`, 17.54 dB at ss_hot against 14.70 dB with code 2. The logic bench (`signoff sim signoff/spurcal.toml logic`), `make test-logic` and an Icarus run of the routed netlist (6_final.v with the kit's functional cell models, a scratch testbench that writes override and reads cal_done, not kept) all passed.

The main bench at tt then failed in its post: the transistor run of the routed cal_ctrl in kit cells, which main uses for the logic's supply current (benches/logic_current.py, `make logic-current`), never saw cal_done rise after the override frame. The same run on a flow of the unchanged RTL, made alongside, passed with 0.0253 mA. The cause was not found in the time taken: the netlist converter renames the internal nets, so the frame's path inside the core was not probed. The change was reverted, main runs at code 2 as before, and the whole-circuit gain at ss_hot keeps the margin that the README states.
