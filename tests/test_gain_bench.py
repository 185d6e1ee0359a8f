import pytest

from tiscode import gain_bench, stimulus


def test_trim_changes_inside_the_reset_of_its_period():
    points = gain_bench.trim_points([8, 8, 9, 7], 0)
    start = gain_bench.CLOCK0 + 2 * stimulus.PERIOD_NS
    assert points[0] == (0.0, 0)
    assert points[1:3] == [(start + 1.0, 0), (start + 1.0 + stimulus.LOGIC_EDGE_NS, 1)]
    assert points[-1][1] == 1
    later = start + stimulus.PERIOD_NS
    assert gain_bench.trim_points([8, 8, 9, 7], 3) == [(0.0, 1), (later + 1.0, 1), (pytest.approx(later + 1.1), 0)]


def test_held_times_fall_just_before_each_strobe():
    times = gain_bench.held_times(2)
    assert times == [pytest.approx(gain_bench.CLOCK0 + 1280 - 2.6), pytest.approx(gain_bench.CLOCK0 + 2560 - 2.6)]


def test_deck_sets_the_search_temperature_and_supply():
    text = gain_bench.deck(".temp -40\n.param vdd=1.62\n", "cells.spice", [1, 1], [7, 7], 1.8, 27)
    assert ".temp 27" in text and ".temp -40" not in text
    assert ".param vdd=1.8" in text
    assert text.count(".meas tran held") == 2
