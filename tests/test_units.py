import pytest

from navmdac import units

EXTRACTED = """* a block, extracted by Magic
.subckt block a b vdd vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.4 ps=2 w=0.5 l=1
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=3 as=0.2 ps=1 w=0.5 l=1
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.2 ps=1 w=0.5 l=0.5
X3 b g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=1
X4 a b vss sky130_fd_pr__res_high_po_0p35 l=10
C0 a vss 1.5f
.ends block
"""


def test_parallel_units_either_way_round_become_one_line():
    text = units.merge(EXTRACTED)
    devices = [line for line in text.splitlines() if line.startswith("Xunits")]
    assert len(devices) == 3
    first = devices[0].split()
    assert first[1:6] == ["a", "g", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    assert "m=2" in first
    # a carries 0.2 and 0.2, vss 0.4 and 0.6, so the means are 0.2 and 0.5
    assert "ad=0.2" in first and "as=0.5" in first and "pd=1" in first and "ps=2.5" in first
    assert "l=0.5" in devices[1] and "m=" not in devices[1]
    assert "X4 a b vss sky130_fd_pr__res_high_po_0p35 l=10" in text
    assert "C0 a vss 1.5f" in text
    assert text.rstrip().endswith(".ends block")


def test_units_keep_their_total_width():
    text = units.merge(EXTRACTED.replace("l=0.5", "l=1"))
    devices = [line for line in text.splitlines() if line.startswith("Xunits")]
    assert len(devices) == 2
    assert "m=3" in devices[0]


@pytest.mark.parametrize("text", [
    EXTRACTED.replace("w=0.5 l=0.5", "w=0.5"),
    EXTRACTED.replace(".ends block", ""),
    "* nothing\n.subckt block a\nC0 a 0 1f\n.ends block\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(units.UnitsError):
        units.merge(text)
