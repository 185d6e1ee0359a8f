import dataclasses

import pytest

from tiscode import decks, measure, model, offset_leak, stimulus

SCHEMATIC = """* cells
.subckt ota inp inn outp outn cmc ibp vdda vssa
xinp foldp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5
.ends ota
.subckt core inp inn vcm xa ya xb yb vdda vssa
xswap xa xb suma sumb straight straight_b cross cross_b vdda vssa swap
xota sumb suma outp outn cmc ib_ota vdda vssa ota
.ends core
"""

EXTRACTED = """* core, extracted
.subckt core inp inn vcm xa ya xb yb vdda vssa
X17 xota_foldp sumb xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=6 mult=6
X32 xota_foldn suma xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=6 mult=6
X21 sumb straight_b xb vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X40 xrtrimb_r sumb xrtrimb_t0 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
C1 sumb xa 4.7e-15
.ends
"""


def test_forced_steps_fall_inside_each_periods_reset():
    points = offset_leak.forced_points()
    assert points[0] == (0.0, 0.0)
    levels = [value for _, value in points]
    assert levels == [0.0, 0.0, offset_leak.FORCED, offset_leak.FORCED, -offset_leak.FORCED]
    for index, time in ((1, points[1][0]), (2, points[3][0])):
        start = decks.CLOCK0 + index * stimulus.PERIOD_NS
        assert start + stimulus.RESET_RISE_NS < time < start + stimulus.RESET_FALL_NS - stimulus.EDGE_NS


def test_schematic_core_moves_the_op_amps_first_input():
    text = offset_leak.forced_netlist(SCHEMATIC, [(0.0, 0.0)])
    assert "xota sumb_forced suma outp outn cmc ib_ota vdda vssa ota" in text
    assert "vforced_offset sumb_forced sumb pwl(" in text
    assert "xswap xa xb suma sumb" in text
    assert "xinp foldp inp tail tail" in text


def test_extracted_core_moves_only_the_op_amps_gate_on_sumb():
    text = offset_leak.forced_netlist(EXTRACTED, [(0.0, 0.0)])
    assert "X17 xota_foldp sumb_forced xota_tail" in text
    assert "X32 xota_foldn suma xota_tail" in text
    assert "X21 sumb straight_b xb" in text
    assert "X40 xrtrimb_r sumb xrtrimb_t0" in text
    assert "C1 sumb xa" in text
    assert text.index("vforced_offset") == text.index(".subckt core") + text[text.index(".subckt core"):].index("\n") + 1


def test_a_netlist_without_the_op_amp_input_fails():
    with pytest.raises(measure.MeasureError):
        offset_leak.forced_netlist(EXTRACTED.replace("X17 xota_foldp sumb", "X17 xota_foldp suma"), [(0.0, 0.0)])
    with pytest.raises(measure.MeasureError):
        offset_leak.forced_netlist("* no core\n.subckt ota inp inn\n.ends\n", [(0.0, 0.0)])
    with pytest.raises(measure.MeasureError):
        offset_leak.forced_netlist(EXTRACTED.replace(".ends", ""), [(0.0, 0.0)])


def test_slope_is_half_the_gap_of_the_forced_periods_over_the_gain():
    # +10 mV leaves +8 mV of held output at a gain of 16, -10 mV leaves -8 mV, and the first period is ignored
    assert offset_leak.slope([0.5, 0.008, -0.008], 16.0) == pytest.approx(0.05)
    assert offset_leak.slope([0.5, -0.008, 0.008], 16.0) == pytest.approx(-0.05)
    # a held offset common to both periods drops out
    assert offset_leak.slope([0.0, 0.011, -0.005], 16.0) == pytest.approx(0.05)
    with pytest.raises(measure.MeasureError):
        offset_leak.slope([0.008, -0.008], 16.0)
    with pytest.raises(measure.MeasureError):
        offset_leak.slope([0.0, 0.008, -0.008], 0.0)


def test_window_slope_is_the_models_offset_without_its_leak():
    parameters = model.Parameters(72e3, 0.812e-12, offset=3e-3, leak=0.2)
    expected = model.residual_offset(dataclasses.replace(parameters, offset=1.0, leak=0.0), 5)
    assert offset_leak.window_slope(parameters, 5) == pytest.approx(expected)
    assert abs(expected) < 0.02
