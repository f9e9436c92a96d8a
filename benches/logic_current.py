"""Supply current of the routed cal_ctrl in kit cells, clocked at 10 MHz in its done state.

Usage: python3 benches/logic_current.py --corner tt [--netlist FILE] [--spef FILE] [--build DIR]
"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
import meas  # noqa: E402
from meas.ngspice import read_wrdata  # noqa: E402
from meas.waveform import crossing, window_mean  # noqa: E402

RESULTS = ROOT / "build" / "flow" / "results" / "sky130hd" / "cal_ctrl" / "base"
CELLS = Path("libs.ref") / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

PERIOD = 100e-9
EDGE = 1e-9
RESET_RELEASE = 3 * PERIOD
# The done state is reached through the register port's override, a write of
# 0x02 to the control register. It leaves the same clocked state as the end
# of a calibration (codes held, the SAR idle, no counter running), in 20
# cycles where the calibration takes 98, each costing about 10 s of CPU.
FRAME = "1" + "000" + "00000010"
# The port leaves reset two edges after rst_n; the frame starts well after.
FRAME_START = RESET_RELEASE + 5 * PERIOD
FRAME_CYCLES = len(FRAME) + 3
SETTLE_CYCLES = 2
MEASURE_CYCLES = 4

# Sign-off's ngspice settings; the HSPICE-compatible mode also expands the
# kit's binned FET subcircuits in seconds where the default mode takes minutes
# for a few thousand devices.
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

DRIVER = "sky130_fd_sc_hd__clkbuf_2"
LOAD = "sky130_fd_sc_hd__buf_2"


class NetlistError(Exception):
    pass


# Kit cells

def read_subckt_pins(text):
    """Pin order of every .subckt in a SPICE library, by cell name."""
    cells = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            tokens = line.split()
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                tokens += lines[index][1:].split()
            pins = [token for token in tokens[2:] if "=" not in token]
            cells[tokens[1]] = pins
        index += 1
    return cells


def kit_cells():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set")
    path = Path(pdk_root) / os.environ.get("PDK", "sky130A") / CELLS
    if not path.is_file():
        raise NetlistError(f"no kit cell library at {path}")
    return path, read_subckt_pins(path.read_text())


# Gate-level Verilog

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBhHdD][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]:;,.={}])
""", re.VERBOSE)


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    position = 0
    result = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"unexpected text in the netlist: {text[position:position + 30]!r}")
        position = match.end()
        if match.lastgroup != "space":
            result.append((match.lastgroup, match.group()))
    return result


def statements(text):
    statement = []
    for kind, value in tokens(text):
        if value == ";" and kind == "symbol":
            yield statement
            statement = []
        elif kind == "name" and value in ("endmodule",):
            if statement:
                raise NetlistError("statement cut short before endmodule")
            yield [(kind, value)]
        else:
            statement.append((kind, value))
    if statement:
        raise NetlistError("netlist ends inside a statement")


def net_key(items, position):
    """One bit of a net at position: (key, next position)."""
    kind, value = items[position]
    if kind == "escaped":
        return ("escaped", value[1:]), position + 1
    if kind == "constant":
        raise NetlistError(f"constant {value} on a cell pin; the flow should have placed a tie cell")
    if kind != "name":
        raise NetlistError(f"expected a net, found {value!r}")
    if position + 1 < len(items) and items[position + 1][1] == "[":
        if items[position + 2][0] != "number" or items[position + 3][1] != "]":
            raise NetlistError(f"unparsed bit select on {value}")
        return (value, int(items[position + 2][1])), position + 4
    return (value, None), position + 1


def parse_verilog(text):
    """Top module of a flat gate-level netlist: name, port bits, directions, instances, assigns."""
    modules = []
    module = None
    for statement in statements(text):
        head = statement[0][1] if statement else None
        if head == "module":
            if module is not None:
                raise NetlistError("module inside a module")
            module = {"name": statement[1][1], "order": [], "widths": {}, "directions": {},
                      "instances": [], "assigns": []}
            module["order"] = [value for kind, value in statement[2:] if kind in ("name", "escaped")]
        elif head == "endmodule":
            if module is None:
                raise NetlistError("endmodule without a module")
            modules.append(module)
            module = None
        elif module is None:
            if statement:
                raise NetlistError("statement outside a module")
        elif head in ("input", "output", "inout"):
            width = (None, None)
            names = statement[1:]
            if names and names[0][1] == "[":
                width = (int(names[1][1]), int(names[3][1]))
                names = names[5:]
            for kind, value in names:
                if value != ",":
                    module["directions"][value] = head
                    module["widths"][value] = width
        elif head == "wire":
            continue
        elif head == "assign":
            left, position = net_key(statement, 1)
            if statement[position][1] != "=":
                raise NetlistError("unparsed assign")
            right, position = net_key(statement, position + 1)
            if position != len(statement):
                raise NetlistError("only single-bit assigns are read")
            module["assigns"].append((left, right))
        else:
            module["instances"].append(parse_instance(statement))
    if module is not None:
        raise NetlistError("netlist ends inside a module")
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    return modules[0]


def parse_instance(statement):
    if len(statement) < 4 or statement[0][0] != "name":
        raise NetlistError(f"unparsed statement starting {' '.join(v for _, v in statement[:4])}")
    cell = statement[0][1]
    name = statement[1][1].lstrip("\\")
    if statement[2][1] != "(" or statement[-1][1] != ")":
        raise NetlistError(f"unparsed instance {name}")
    body = statement[3:-1]
    connections = {}
    position = 0
    while position < len(body):
        if body[position][1] == ",":
            position += 1
            continue
        if body[position][1] != "." or body[position + 2][1] != "(":
            raise NetlistError(f"instance {name}: connections must be by name")
        pin = body[position + 1][1]
        position += 3
        if body[position][1] == ")":
            connections[pin] = None
        else:
            connections[pin], position = net_key(body, position)
            if body[position][1] != ")":
                raise NetlistError(f"instance {name}: one net per pin")
        position += 1
    return {"cell": cell, "name": name, "connections": connections}


def port_bits(module):
    """Port bits in header order, each as (key, direction), buses from the left index."""
    bits = []
    for port in module["order"]:
        if port not in module["directions"]:
            raise NetlistError(f"port {port} has no direction")
        high, low = module["widths"][port]
        if high is None:
            bits.append(((port, None), module["directions"][port]))
        else:
            step = -1 if high >= low else 1
            bits += [((port, index), module["directions"][port]) for index in range(high, low + step, step)]
    return bits


def node_name(key):
    name, index = key
    if name == "escaped":
        return None
    return name if index is None else f"{name}_{index}"


def to_spice(module, cells, capacitance=None):
    """The module as a .subckt of kit cells; returns (text, port bits)."""
    parent = {}

    def find(key):
        while parent.get(key, key) != key:
            key = parent[key]
        return key

    ports = port_bits(module)
    port_keys = {key for key, _ in ports}
    for left, right in module["assigns"]:
        a, b = find(left), find(right)
        if a != b:
            # a port keeps its own name
            if b in port_keys and a not in port_keys:
                a, b = b, a
            parent[b] = a

    nodes = {}
    for key, _ in ports:
        nodes[find(key)] = node_name(key)

    def node(key):
        root = find(key)
        if root not in nodes:
            nodes[root] = f"n{len(nodes)}"
        return nodes[root]

    lines = [f".subckt {module['name']} " + " ".join(node_name(key) for key, _ in ports) + " vdd vss"]
    unconnected = 0
    for instance in module["instances"]:
        cell = instance["cell"]
        if cell not in cells:
            raise NetlistError(f"cell {cell} of {instance['name']} is not in the kit library")
        pins = cells[cell]
        extra = set(instance["connections"]) - set(pins)
        if extra:
            raise NetlistError(f"{instance['name']}: pins {sorted(extra)} are not on {cell}")
        terminals = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                terminals.append(SUPPLY_PINS[pin])
            elif instance["connections"].get(pin) is None:
                unconnected += 1
                terminals.append(f"nc{unconnected}")
            else:
                terminals.append(node(instance["connections"][pin]))
        lines.append(f"x{len(lines)} " + " ".join(terminals) + f" {cell}")
    for key, farads in (capacitance or {}).items():
        root = find(key)
        if root in nodes and farads > 0:
            lines.append(f"cw{len(lines)} {nodes[root]} vss {farads:.4g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n", ports


# Routed wire capacitance

def spef_capacitance(text):
    """Total capacitance (F) of every net in a SPEF file, keyed as the Verilog nets are."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(PF|FF)\s*$", text, re.MULTILINE)
    if not unit:
        raise NetlistError("SPEF has no capacitance unit")
    scale = float(unit.group(1)) * (1e-12 if unit.group(2) == "PF" else 1e-15)
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text.split("*PORTS")[0], re.MULTILINE))
    result = {}
    for net, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.MULTILINE):
        name = names.get(net, net)
        if "\\" in name:
            key = ("escaped", name.replace("\\", ""))
        else:
            match = re.fullmatch(r"(.+)\[(\d+)\]", name)
            key = (match.group(1), int(match.group(2))) if match else (name, None)
        result[key] = float(total) * scale
    if not result:
        raise NetlistError("SPEF has no nets")
    return result


# Testbench

def instance(cells, name, cell, connections):
    if cell not in cells:
        raise NetlistError(f"kit library has no {cell}")
    terminals = [connections.get(pin) or {"VPWR": "vdrv", "VPB": "vdrv", "VGND": "0", "VNB": "0"}[pin]
                 for pin in cells[cell]]
    return f"x{name} " + " ".join(terminals) + f" {cell}"


def frame_select():
    """PWL of reg_sel: high from half a period before the frame's first rising edge to after its last."""
    rise = FRAME_START - PERIOD / 2
    fall = rise + len(FRAME) * PERIOD
    return f"0 0 {rise:g} 0 {rise + EDGE:g} {{vdd}} {fall:g} {{vdd}} {fall + EDGE:g} 0"


def frame_data():
    """PWL of reg_din: each frame bit set at the falling edge before the rising edge that takes it."""
    points = ["0 0"]
    level = "0"
    for index, bit in enumerate(FRAME):
        change = FRAME_START - PERIOD / 2 + index * PERIOD
        points.append(f"{change:g} {{vdd*{level}}} {change + EDGE:g} {{vdd*{bit}}}")
        level = bit
    end = FRAME_START - PERIOD / 2 + len(FRAME) * PERIOD
    points.append(f"{end:g} {{vdd*{level}}} {end + EDGE:g} 0")
    return " ".join(points)


def testbench(header, cells_path, core, ports, cells, stop):
    """Deck of the core on its own supply, with its inputs and loads on another."""
    names = [node_name(key) for key, _ in ports]
    inputs = {node_name(key) for key, direction in ports if direction == "input"}
    for required in ("clk", "rst_n", "bias_ok", "cmp", "reg_sel", "reg_din", "cal_done", "cal_err"):
        if required not in names:
            raise NetlistError(f"the netlist has no port {required}")
    lines = [
        "cal_ctrl supply current in its done state",
        f".include {header}",
        f".include {cells_path}",
        core,
        "vcore vdd 0 {vdd}",
        "vdrive vdrv 0 {vdd}",
        f"vclock clock_source 0 pulse(0 {{vdd}} 0 {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
        f"vreset reset_source 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + EDGE:g} {{vdd}})",
        f"vselect select_source 0 pwl({frame_select()})",
        f"vdata data_source 0 pwl({frame_data()})",
        "xcore " + " ".join(names) + " vdd 0 cal_ctrl",
    ]

    # Inputs through kit buffers
    sources = {"clk": "clock_source", "rst_n": "reset_source", "bias_ok": "vdrv",
               "reg_sel": "select_source", "reg_din": "data_source"}
    for name in names:
        if name in inputs:
            lines.append(instance(cells, f"in_{name}", DRIVER, {"A": sources.get(name, "0"), "X": name}))

    # Outputs into kit buffers, as on the analog side
    for name in names:
        if name not in inputs:
            lines.append(instance(cells, f"out_{name}", LOAD, {"A": name, "X": f"{name}_load"}))

    saved = " ".join(["i(vcore)", "v(clk)"] + [f"v({name})" for name in names if name not in inputs])
    lines += [
        # KLU solves this block's few thousand devices about 1.6 times faster.
        ".option klu",
        f".tran 1n {stop:g} 0 20n",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saved}",
        "run",
        f"wrdata core.dat {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cycle_average(t, current, start, cycles, period=PERIOD):
    """Mean of current over whole clock cycles from start."""
    if cycles < 1 or int(cycles) != cycles:
        raise meas.MeasError(f"cycles must be a whole number of at least 1, got {cycles}")
    return window_mean(t, current, start, start + cycles * period)


def done_window(t, done, error, vdd):
    """Start of the measured cycles: a quarter period into the clock's low phase after cal_done."""
    rise = crossing(t, done, vdd / 2, "rise")
    start = (int(rise // PERIOD) + 1 + SETTLE_CYCLES) * PERIOD + PERIOD * 3 / 4
    stop = start + MEASURE_CYCLES * PERIOD
    if stop > t[-1]:
        raise meas.MeasError(f"cal_done rose at {rise * 1e6:.3f} us, too late for the measured cycles")
    inside = (t >= start) & (t <= stop)
    if (done[inside] < 0.9 * vdd).any() or (error[inside] > 0.1 * vdd).any():
        raise meas.MeasError("cal_done high and cal_err low do not hold over the measured cycles")
    return start


def logic_current_ma(header, netlist, workdir, spef=None):
    """Average vdd current (mA) of the core over whole 10 MHz cycles in its done state."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if not Path(netlist).is_file():
        raise NetlistError(f"no netlist at {netlist}")
    cells_path, cells = kit_cells()
    module = parse_verilog(Path(netlist).read_text())
    capacitance = spef_capacitance(Path(spef).read_text()) if spef else None
    core, ports = to_spice(module, cells, capacitance)
    vdd = read_vdd(Path(header).read_text())

    stop = FRAME_START + (FRAME_CYCLES + SETTLE_CYCLES + MEASURE_CYCLES + 1) * PERIOD
    deck = workdir / "logic_current.cir"
    deck.write_text(testbench(Path(header).resolve(), cells_path, core, ports, cells, stop))
    (workdir / "core.dat").unlink(missing_ok=True)
    (workdir / ".spiceinit").write_text(SPICE_INIT)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True,
                            env=os.environ | {"SPICE_USERINIT_DIR": str(workdir)})
    (workdir / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        raise meas.MeasError(f"ngspice failed, see {workdir / 'run.log'}")

    data = read_wrdata(workdir / "core.dat", ["i(vcore)", "v(cal_done)", "v(cal_err)"])
    start = done_window(data["scale"], data["v(cal_done)"], data["v(cal_err)"], vdd)
    return -1e3 * cycle_average(data["scale"], data["i(vcore)"], start, MEASURE_CYCLES)


def read_vdd(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", header, re.MULTILINE)
    if not match:
        raise NetlistError("the corner header sets no vdd")
    return float(match.group(1))


def main():
    from kit_corner import chosen_corners, corner_header

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", type=Path, default=RESULTS / "6_final_physical.v")
    parser.add_argument("--spef", type=Path, default=RESULTS / "6_final.spef")
    parser.add_argument("--build", type=Path)
    args = parser.parse_args()

    workdir = args.build or ROOT / "build" / "logic_current" / args.corner
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "corner.spice"
    header.write_text(corner_header(chosen_corners([args.corner], "logic_current")[0]))
    if not args.spef.is_file():
        sys.exit(f"logic_current: no SPEF at {args.spef}")

    clock = time.process_time()
    try:
        current = logic_current_ma(header, args.netlist, workdir, args.spef)
    except (NetlistError, meas.MeasError) as error:
        sys.exit(f"logic_current: {error}")
    cpu = time.process_time() - clock + children_cpu()
    print(f"logic_current_ma = {current:.4f}")
    print(f"logic_current: {args.corner}, cpu {cpu:.1f} s", file=sys.stderr)
    return 0


def children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    sys.exit(main())
