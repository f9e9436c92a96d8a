#!/bin/sh
# cal_ctrl through the stock ORFS flow into build/flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
work=$root/build/flow

# Start clean, so a change to the settings always reaches every step.
rm -rf "$work"
mkdir -p "$work"

# Yosys's abc hangs with a long TMPDIR or a dumb terminal.
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
[ "$TERM" = dumb ] && export TERM=xterm

/usr/bin/time -f "%e %U %S" -o "$work/time.txt" \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" finish > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    echo "flow: ORFS failed, log in $work/flow.log" >&2
    exit 1
}

# The flow's 6_final.v drops the physical-only cells, and the supply-current
# bench wants the taps, decaps and fill as placed, so write our own netlist.
results=$work/results/sky130hd/cal_ctrl/base
cat > "$work/write_netlist.tcl" <<TCL
read_db $results/6_final.odb
write_verilog $results/6_final_physical.v
exit
TCL
openroad -no_init -exit "$work/write_netlist.tcl" > "$work/write_netlist.log" 2>&1 || {
    cat "$work/write_netlist.log" >&2
    exit 1
}

read wall user system < "$work/time.txt"
echo "flow: wall $wall s, cpu $(echo "$user + $system" | bc) s" | tee "$work/runtime.txt"
