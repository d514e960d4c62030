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
    assert "let ox0 = v(gate) - v(xdut.inner)" in lines
    assert "meas tran ox0max max ox0" in lines
    assert "unlet ox0" in lines
    assert "0" not in nodes and "xdut.inner" in nodes
    grounded = oxide.devices(NETLIST, "xdut", "top", ["vp", "vn", "0", "0"])
    assert "let ox0 = 0 - v(xdut.inner)" in oxide.measures(grounded)[0]


def test_devices_sharing_a_gate_and_terminal_share_one_measure():
    found = oxide.devices(NETLIST, "xdut", "top", ["vp", "vn", "gate", "0"])
    lines, names, _ = oxide.measures(found)
    # xl.xm1 meets vp and inner, xr.xm1 inner and vn, xp vp and vn: three differences
    assert len(names) == 6 and len(lines) == 12
    assert [path for name, path in names if name.startswith("ox0")] == ["xdut.xl.xm1"] * 2


def test_the_thin_oxide_kind_finds_the_1v8_device():
    found = oxide.devices(NETLIST, "xdut", "top", ["vp", "vn", "gate", "0"], oxide.LOW_VOLTAGE)
    assert [path for path, _, _ in found] == ["xdut.xl.xm2", "xdut.xr.xm2"]
    lines, names, _ = oxide.measures(found, prefix="ot")
    # drain and source on one node: one difference a device
    assert lines[0] == "let ot0 = v(gate) - v(vp)" and "let ot1 = v(gate) - v(xdut.inner)" in lines
    assert len(names) == 4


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
