# Logic current run past the main bench's time limit

The first way to the logic core's supply current ran a whole calibration of the routed netlist in kit cells, about 110 cycles at about 10 s of CPU a cycle. Called from main's post script, it did not finish within the bench's 20 minutes (`signoff sim signoff/spurcal.toml main --corner tt --samples 0` stopped with "the post of bench main had not finished"), and KLU as the solver cut only 40 %.

The bench now brings the logic to its done state through the register port's override, one 12-bit frame, so the run is 30 cycles long (458 s of CPU for `python3 benches/logic_current.py --corner tt`, then with 8 measured cycles in place of the 4 it now takes). The step counter of cal_ctrl was made to stop once the logic is done, so that the overridden state and the state after a calibration have the same clocked activity: no flop toggles in either. Only main's nominal run at tt runs it, because that is where the row on total quiescent current is judged.
