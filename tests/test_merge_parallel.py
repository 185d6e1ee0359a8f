import pytest

from tiscode import merge_parallel

NETLIST = """* test
.subckt pair a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=2 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=5 pd=12
+ as=1 ps=4 w=2 l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=4 l=0.5
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X4 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 a vss 1.5f
.ends pair
"""


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_in_both_orientations_merge_with_their_areas_per_node():
    text, (before, after) = merge_parallel.merge(NETLIST)
    assert (before, after) == (6, 3)
    first = instances(text)[0]
    params = dict(word.split("=") for word in first[6:])
    # node a carries ad=1 of X0 and as=1 of X1, node b as=3 of X0 and ad=5 of X1: two fingers, so halves
    assert first[1:5] == ["a", "g", "b", "vss"]
    assert float(params["ad"]) == pytest.approx(1.0)
    assert float(params["as"]) == pytest.approx(4.0)
    assert float(params["pd"]) == pytest.approx(4.0)
    assert float(params["ps"]) == pytest.approx(10.0)
    assert params["m"] == "2"
    # the kit scales mismatch by 1 / sqrt(mult), which m does not set
    assert params["mult"] == "2"


def test_other_width_stays_apart_and_the_shorted_dummy_goes():
    text, _ = merge_parallel.merge(NETLIST)
    rows = instances(text)
    assert rows[1][0] == "X2" and "w=4" in rows[1] and not any(word.startswith(("m=", "mult=")) for word in rows[1])
    assert not any(row[0] == "X3" for row in rows)


def test_capacitor_units_merge_and_parasitics_stay():
    text, _ = merge_parallel.merge(NETLIST)
    assert instances(text)[2] == ["X4", "a", "b", "sky130_fd_pr__cap_mim_m3_1", "l=10", "w=10", "m=2", "mult=2"]
    assert "C0 a vss 1.5f" in text


def test_garbled_input_fails():
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(NETLIST.replace("sky130_fd_pr__nfet_01v8 ad=5", "nfet ad=5"))
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(NETLIST.replace(".ends pair", ""))
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(NETLIST.replace("X0 a g b vss", "X0 a g b"))
