import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "reduce_extracted", Path(__file__).resolve().parents[1] / "layout" / "reduce_extracted.py")
reduce_extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce_extracted)

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.1 ps=1 w=1 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.7 ps=4 w=1 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.1 ps=1 w=2 l=0.15
X3 a b sky130_fd_pr__cap_mim_m3_1 l=2.19 w=2.19
X4 a b sky130_fd_pr__cap_mim_m3_1 l=2.19 w=2.19
X5 b a sky130_fd_pr__cap_mim_m3_1 l=2.19 w=2.19
C0 a vss 1.5f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("Xmerged")]


def test_parallel_fingers_merge_with_their_areas_averaged():
    merged = devices(reduce_extracted.reduce(NETLIST))
    fingers = [fields for fields in merged if "w=1" in fields]
    assert len(fingers) == 1
    fields = fingers[0]
    assert fields[1:5] == ["a", "g", "b", "vss"]
    assert "mult=2" in fields and "m=2" in fields

    # X1 is X0 with drain and source swapped, so its ad joins X0's as and the other way round.
    assert "ad=0.5" in fields and "as=0.3" in fields
    assert "pd=3" in fields and "ps=2" in fields


def test_other_sizes_and_terminal_orders_stay_apart():
    merged = devices(reduce_extracted.reduce(NETLIST))
    assert len(merged) == 4
    wide = [fields for fields in merged if "w=2" in fields]
    assert len(wide) == 1 and "mult=1" in wide[0]

    # A MIM's plates are not interchangeable.
    mims = sorted((fields[1], fields[2], fields[-1]) for fields in merged if "cap_mim" in fields[3])
    assert mims == [("a", "b", "m=2"), ("b", "a", "m=1")]


def test_capacitors_and_other_lines_pass_unchanged():
    reduced = reduce_extracted.reduce(NETLIST)
    assert "C0 a vss 1.5f" in reduced
    assert reduced.splitlines()[1] == ".subckt cell a b g vss"
    assert reduced.rstrip().endswith(".ends")


@pytest.mark.parametrize("line, message", [
    ("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd w=1 l=0.15", "unreadable"),
    ("X0 a g vss sky130_fd_pr__nfet_01v8 w=1 l=0.15", "terminals"),
    ("X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2", "multiplied"),
    ("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=x w=1 l=0.15", "not a number"),
])
def test_garbled_device_lines_fail(line, message):
    with pytest.raises(reduce_extracted.NetlistError, match=message):
        reduce_extracted.reduce(line + "\n")


def test_continuation_lines_fail():
    with pytest.raises(reduce_extracted.NetlistError, match="continuation"):
        reduce_extracted.reduce("X0 a g b vss sky130_fd_pr__nfet_01v8 w=1\n+ l=0.15\n")


def test_missing_file_fails(tmp_path):
    assert reduce_extracted.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
