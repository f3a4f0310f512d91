# ============================================================================
#  test_merge_fingers.py  finger merging of the extracted core
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[2] / "layout" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """* extracted
.subckt cell A B VDD VSS
X0 s1 A VDD s1 sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.2
X1 VDD A s1 s1 sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=4.35 ps=30.87 w=10 l=0.2
X2 s1 A VDD s1 sky130_fd_pr__nfet_01v8 ad=1k pd=1 as=1 ps=1 w=5 l=0.2
X3 B VSS sky130_fd_pr__cap_mim_m3_1 l=4.9 w=4.9
C0 s1 B 1.5e-15
.ends cell
"""


def test_fingers_keep_their_totals_with_drain_and_source_swapped(tmp_path):
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(NETLIST)
    merge_fingers.main(source, target)
    lines = target.read_text().splitlines()
    pair = next(line for line in lines if line.startswith("X0 "))
    values = merge_fingers.parameters(pair.split(maxsplit=6)[6])
    # mult scales the kit's mismatch term to the width of both fingers
    assert (values["m"], values["mult"]) == (2, 2)
    # VDD sorts ahead of s1, so X0 turns round and its drain terms move to the source side
    assert pair.split()[1:5] == ["VDD", "A", "s1", "s1"]
    assert values["ad"] * 2 == pytest.approx(1.45 + 1.45)
    assert values["as"] * 2 == pytest.approx(2.9 + 4.35)
    assert values["ps"] * 2 == pytest.approx(20.58 + 30.87)
    # other width stays apart, with its suffix read
    single = merge_fingers.parameters(next(line for line in lines if "w=5" in line).split(maxsplit=6)[6])
    assert (single["m"], single["mult"], single["as"]) == (1, 1, 1000)
    assert sum(line.startswith("X") for line in lines) == 3
    assert "X3 B VSS sky130_fd_pr__cap_mim_m3_1 l=4.9 w=4.9" in lines
    assert "C0 s1 B 1.5e-15" in lines


def test_garbled_empty_or_multiple_netlists_fail(tmp_path):
    target = tmp_path / "out.spice"
    for text in (NETLIST.replace("w=10 l=0.2\nX1", "w=ten l=0.2\nX1"),
                 NETLIST.replace("ad=2.9", "ad"),
                 NETLIST.replace("w=5 l=0.2", "w=5 l=0.2 mult=4"),
                 NETLIST.replace("w=5 l=0.2", "w=5 l=0.2 m=2"),
                 "* no subcircuit\n",
                 NETLIST.replace("X1 VDD", "+ more\nX1 VDD")):
        source = tmp_path / "in.spice"
        source.write_text(text)
        with pytest.raises(SystemExit):
            merge_fingers.main(source, target)
