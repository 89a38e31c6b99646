# =============================================================================
# test_parallel.py : merging of parallel devices in extracted netlists
# =============================================================================

import pytest

from hued.parallel import NetlistError, merge

NETLIST = """* amp, extracted by Magic
.subckt amp vdd vss a b
X0 a g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=10 l=2
X1 vdd g a vdd sky130_fd_pr__pfet_01v8_lvt ad=3 pd=8 as=1 ps=4 w=10 l=2
X2 a g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1.5k ps=1.00842k w=10 l=1
X3 a b sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76
X4 a vss vss sky130_fd_pr__res_high_po_2p85 l=7.5
X5 a b sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76
Cw0 a b 2.1e-15
.ends amp
"""


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def test_fingers_merge_either_way_round():
    lines = merge(NETLIST.splitlines())
    first = devices(lines)[0].split()
    assert first[:6] == ["X0", "a", "g", "vdd", "vdd", "sky130_fd_pr__pfet_01v8_lvt"]
    assert "mult=2" in first and "m=2" in first
    # drain side of X1 is its source: (1 + 1) / 2 and (2 + 3) / 2
    assert "ad=1" in first and "as=2.5" in first and "pd=4" in first and "ps=7" in first


def test_other_length_stays_apart():
    lines = devices(merge(NETLIST.splitlines()))
    assert len(lines) == 4
    assert any(line.startswith("X2 ") and "as=1500" in line and "mult=1 m=1" in line for line in lines)


def test_capacitors_merge_and_resistors_stay():
    lines = merge(NETLIST.splitlines())
    assert "X3 a b sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 mult=2 m=2" in lines
    assert "X4 a vss vss sky130_fd_pr__res_high_po_2p85 l=7.5" in lines
    assert "Cw0 a b 2.1e-15" in lines
    assert lines.index("Cw0 a b 2.1e-15") > lines.index("X4 a vss vss sky130_fd_pr__res_high_po_2p85 l=7.5")
    assert lines[-1] == ".ends amp"


def test_unreadable_size_fails():
    with pytest.raises(NetlistError, match="no numeric w"):
        merge(["X0 a g s b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=wide l=1"])


def test_existing_multiplier_fails():
    with pytest.raises(NetlistError, match="multiplier"):
        merge(["X0 a g s b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1 m=2"])
