"""The bias-device decks instance the copies at the sizes of the top netlist."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = ["benches/bias_dev_loop.sp", "benches/bias_dev_startup.sp"]


def bias_dev_sizes(text):
    """Parameters of xbdp and xbdd, as {instance: {name: value}}."""
    sizes = {}
    for line in text.splitlines():
        match = re.match(r"(xbd[pd])\s.*\sbias_dev\s+(.*)$", line)
        if match:
            sizes[match.group(1)] = dict(pair.split("=") for pair in match.group(2).split())
    if set(sizes) != {"xbdp", "xbdd"}:
        raise ValueError(f"bias_dev instances found: {sorted(sizes)}")
    return sizes


def test_parser_reads_both_instances():
    text = ("xbdp a a g v vdd vss bias_dev w=35 nf=7 shift=3.5 load=10\n"
            "xbdd b b h v vdd vss bias_dev w=5 nf=1 shift=34 load=80\n")
    assert bias_dev_sizes(text) == {"xbdp": {"w": "35", "nf": "7", "shift": "3.5", "load": "10"},
                                    "xbdd": {"w": "5", "nf": "1", "shift": "34", "load": "80"}}


def test_parser_fails_on_a_missing_instance():
    with pytest.raises(ValueError):
        bias_dev_sizes("xbdp a a g v vdd vss bias_dev w=35 nf=7 shift=3.5 load=10\n")


@pytest.mark.parametrize("deck", DECKS)
def test_deck_matches_top_netlist(deck):
    top = bias_dev_sizes((ROOT / "circuits/spurcal.spice").read_text())
    assert bias_dev_sizes((ROOT / deck).read_text()) == top
