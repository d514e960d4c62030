import pytest

from cessa import oxide
from cessa.waves import WaveError

NETLIST = """
.subckt leaf a b g vss
xm1 a g b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 $ switch
xm2 a g a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends leaf
.subckt top p q en vss
xl p inner en vss leaf
xr inner q en vss leaf
xp p en q q sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.ends top
"""


def test_flattens_to_ngspice_node_names():
    found = oxide.devices(NETLIST, "xdut", "top", ["vp", "vn", "gate", "0"])
    paths = {path: nets for path, _, nets in found}
    assert set(paths) == {"xdut.xl.xm1", "xdut.xr.xm1", "xdut.xp"}
    assert paths["xdut.xl.xm1"] == {"d": "vp", "g": "gate", "s": "xdut.inner", "b": "0"}
    assert paths["xdut.xr.xm1"]["d"] == "xdut.inner"
    assert paths["xdut.xp"]["s"] == "vn"


def test_measures_cover_source_and_drain_with_ground():
    found = oxide.devices(NETLIST, "xdut", "top", ["vp", "vn", "gate", "0"])
    lines, names, nodes = oxide.measures(found)
    assert "let ox0s = v(gate) - v(xdut.inner)" in lines
    assert "meas tran ox0smax max ox0s" in lines
    assert len(names) == 12 and len(lines) == 18
    assert "0" not in nodes and "xdut.inner" in nodes


def test_worst_picks_the_largest_magnitude_in_either_order():
    names = [("a", "x1"), ("b", "x2")]
    assert oxide.worst({"a": 5.2, "b": -5.6}, names) == (5.6, "x2")
    assert oxide.worst({"a": -5.6, "b": 5.2}, names) == (5.6, "x1")


def test_a_missing_measure_or_cell_fails():
    with pytest.raises(WaveError):
        oxide.worst({"a": 1.0}, [("a", "x1"), ("b", "x2")])
    with pytest.raises(WaveError):
        oxide.devices(NETLIST, "xdut", "absent", [])
    with pytest.raises(WaveError):
        oxide.devices(NETLIST, "xdut", "top", ["vp", "vn"])
