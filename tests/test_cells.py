import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parents[1] / "cells"


def device_lines(text):
    """Device lines with their continuation lines joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [line for line in lines if line[0].lower() == "x" or line[0].lower() == "m"]


def multiplier_mismatches(text):
    """Devices whose m has no equal mult, so that a mismatch run would give the array one draw."""
    wrong = []
    for line in device_lines(text):
        fields = dict(re.findall(r"\b(m|mult)=(\S+)", line))
        if "m" in fields and fields.get("mult") != fields["m"]:
            wrong.append(line.split()[0])
    return wrong


def test_mismatch_of_a_device_array_needs_mult():
    assert multiplier_mismatches("xa d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 mult=8\n") == []
    assert multiplier_mismatches("xb d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 m=8\n") == ["xb"]
    assert multiplier_mismatches("xc d g s b sky130_fd_pr__nfet_01v8 w=1 l=1\n+ m=4 mult=2\n") == ["xc"]
    assert multiplier_mismatches("* xd d g s b sky130_fd_pr__nfet_01v8 m=4\n") == []


@pytest.mark.parametrize("cell", sorted(CELLS.glob("*.sp")), ids=lambda path: path.stem)
def test_every_array_of_a_cell_carries_mult(cell):
    assert multiplier_mismatches(cell.read_text()) == []


# STARVE BIAS STAND-INS
# The TDC benches copy the ring's starve diode, vbn branch and decaps into their own decks.

STARVE_DEVICES = ("xdiode", "xdecapp", "xmirror", "xdioden", "xdecapn")


def device_sizes(lines):
    """Model and size fields of each named device line, keyed by instance name."""
    sizes = {}
    for line in lines:
        tokens = line.split()
        if tokens[0].lower() in STARVE_DEVICES:
            model = next(token for token in tokens[1:] if token.startswith("sky130_fd_pr__"))
            sizes[tokens[0].lower()] = (model, sorted(token for token in tokens if "=" in token))
    return sizes


def test_device_sizes_compare_by_model_and_size():
    ring = device_sizes(["xmirror vbn istarve VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.7"])
    assert device_sizes(["xmirror vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.7 w=200"]) == ring
    assert device_sizes(["xmirror vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.7"]) != ring
    assert device_sizes(["xother a b c d sky130_fd_pr__pfet_01v8_lvt w=50 l=0.7"]) == {}


@pytest.mark.parametrize("bench", ["benches/tdc.sp", "benches/tdc_sweep.py"])
def test_starve_stand_in_matches_the_ring(bench):
    root = CELLS.parent
    ring = device_sizes(device_lines((CELLS / "dco_ring.sp").read_text()))
    text = (root / bench).read_text()
    quoted = re.findall(r'"(x\w+ [^"]*)"', text) if bench.endswith(".py") else device_lines(text)
    stand_in = device_sizes(quoted)
    assert set(stand_in) == set(STARVE_DEVICES)
    assert stand_in == {name: ring[name] for name in STARVE_DEVICES}
