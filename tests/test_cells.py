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
