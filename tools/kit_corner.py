"""Kit model header for one corner of the locked limits, for design benches outside sign-off."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "spurcal.limits.toml"
CROSSINGS = Path(__file__).resolve().parent / "crossings.toml"

RESCAP_NAMES = {"nom": "typical", "high": "high", "low": "low"}

# sign-off's ngspice start-up: its HSPICE-compatible mode gives other device
# currents than ngspice's default one, so every design run takes it
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def corner_header(corner):
    pdk_root = os.environ.get("PDK_ROOT")
    pdk = os.environ.get("PDK", "sky130A")
    if not pdk_root:
        raise SystemExit("kit_corner: PDK_ROOT is not set")
    kit = Path(pdk_root) / pdk / "libs.tech" / "combined"
    if not (kit / "sky130.lib.spice").is_file():
        raise SystemExit(f"kit_corner: no sky130 model library under {kit}")
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    lines = [f"* {corner['name']}: {process}, {corner['vdd']} V, {corner['temp']} C, res {res}, cap {cap}"]
    lines += [f".param {name}={value}" for name, value in [
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
        ("process_mc_factor", 1), ("mismatch_factor", 1)]]
    includes = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{RESCAP_NAMES[res]}__cap_{RESCAP_NAMES[cap]}.spice",
        f"rescap/res_{RESCAP_NAMES[res]}__cap_{RESCAP_NAMES[cap]}__lin.spice",
    ]
    for name in includes:
        if not (kit / name).is_file():
            raise SystemExit(f"kit_corner: missing kit file {kit / name}")
        lines.append(f".include {kit / name}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def write_corner(corner, folder):
    """corner.spice and sign-off's .spiceinit in folder, where ngspice runs."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(corner_header(corner))
    (folder / ".spiceinit").write_text(SPICE_INIT)


def locked_corners():
    """The corners of the locked limits, by name."""
    return {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}


def crossing_corners():
    """The crossings of the specification's ranges, by name."""
    return {entry["name"]: entry for entry in tomllib.loads(CROSSINGS.read_text())["corner"]}


def chosen_corners(names, tool):
    """The locked or crossing corners of these names, in order; an unknown name stops the tool."""
    corners = {**crossing_corners(), **locked_corners()}
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise SystemExit(f"{tool}: unknown corner {', '.join(unknown)}")
    return [corners[name] for name in names]
