"""Column order of the power-stage layout script."""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ratios  # noqa: E402


def column_kinds():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set; the layout script needs its klayout module"
    code = ("import json, sys; sys.path.insert(0, 'layout'); import power_stage; "
            "print(json.dumps(power_stage.column_kinds()))")
    result = subprocess.run([python, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True)
    return json.loads(result.stdout)


def centroid(kinds, kind):
    places = [i for i, name in enumerate(kinds) if name == kind]
    assert places, f"no {kind} column"
    return sum(places) / len(places)


def test_sides_and_replica_share_the_centre():
    kinds = column_kinds()
    middle = (len(kinds) - 1) / 2
    for kind in ("p", "n", "replica"):
        assert centroid(kinds, kind) == middle


def test_order_is_mirrored_with_dummies_outside():
    kinds = column_kinds()
    assert kinds == kinds[::-1]
    assert kinds[0] == kinds[-1] == "dummy"
    assert "dummy" not in kinds[1:-1]


def test_sides_interleave_in_pairs_and_replica_is_one_block():
    kinds = [kind for kind in column_kinds() if kind != "dummy"]
    replica = [i for i, kind in enumerate(kinds) if kind == "replica"]
    assert replica == list(range(replica[0], replica[-1] + 1))
    sides = kinds[:replica[0]]
    runs = [sides[i:i + 2] for i in range(0, len(sides), 2)]
    assert all(len(run) == 2 and run[0] == run[1] for run in runs)
    assert all(a[0] != b[0] for a, b in zip(runs, runs[1:]))


def test_array_to_replica_is_the_schematic_ratio():
    kinds = column_kinds()
    assert kinds.count("p") == kinds.count("n")
    assert 2 * kinds.count("p") / kinds.count("replica") == pytest.approx(ratios.n_ratio())


def test_centroid_sees_an_offset_side():
    kinds = ["p", "n", "replica", "p", "n"]
    assert centroid(kinds, "p") == 1.5 and centroid(kinds, "n") == 2.5
