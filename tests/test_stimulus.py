import pytest

from tiscode import code, stimulus


def level_at(points, time):
    """Value of a piecewise-linear waveform at time."""
    for (start, first), (end, second) in zip(points, points[1:]):
        if start <= time <= end:
            return first if end == start else first + (second - first) * (time - start) / (end - start)
    return points[-1][1]


def edges(points):
    """Times where the waveform starts to move, with the direction (+1 or -1)."""
    return [(start, 1 if second > first else -1) for (start, first), (_, second) in zip(points, points[1:]) if second != first]


def test_blank_is_centred_on_each_line_edge_but_chip_zero():
    wave = stimulus.control_points([stimulus.channel_code(0)], 100.0)
    blank = edges(wave["blank"])
    # chip 5's line edge is at 100 + 5 * 20 = 200 ns
    assert (197.5, 1) in blank and (202.5, -1) in blank
    # chip 0 of the next period: 2.5 ns before the edge to 5 ns after it
    assert (1377.5, 1) in blank and (1385.0, -1) in blank


def test_code_moves_at_the_blank_start_and_chip_zero_inside_the_reset():
    chips = stimulus.channel_code(3)
    wave = stimulus.control_points([chips], 100.0)
    assert level_at(wave["code"], 205.0) == chips[5]
    assert level_at(wave["code"], 196.0) == chips[4]
    # the code takes chip 0 at the falling edge in clock 0, with the reset high
    assert level_at(wave["code"], 103.0) == chips[0]
    assert level_at(wave["reset"], 103.0) == 1


def test_skew_moves_the_code_ahead_of_the_blank():
    wave = stimulus.control_points([[n % 2 for n in range(64)]], 100.0, skew=0.25)
    code_edges = [time for time, _ in edges(wave["code"])]
    assert 117.25 in code_edges and 117.5 not in code_edges


def test_strobe_and_reset_at_the_period_boundary():
    wave = stimulus.control_points([stimulus.channel_code(0)] * 2, 100.0)
    assert edges(wave["strobe"])[:2] == [(1377.5, 1), (1380.0, -1)]
    assert (1380.0, 1) in edges(wave["reset"]) and (1385.0, -1) in edges(wave["reset"])
    assert level_at(wave["strobe"], 1390.0) == 0


def test_line_chip_values_carry_data_and_code():
    periods = [[1] + [0] * 7]
    values = stimulus.line_chips(periods, 5e-3)
    assert values == [pytest.approx(5e-3 * s) for s in code.signs(0)]
    inverted = stimulus.line_chips([[-1] + [0] * 7], 5e-3)
    assert inverted[0] == pytest.approx(-values[0])


def test_line_edges_follow_rising_clock_edges():
    points = stimulus.line_points([[1] + [0] * 7], 5e-3, 100.0, delay=0.5)
    times = [time for time, _ in edges(points)]
    assert times[0] == pytest.approx(100.5)
    assert all((time - 100.5) % 20 == pytest.approx(0) for time in times)


def test_decode_periods_start_with_the_worst_patterns():
    periods = stimulus.decode_periods(2, 5, seed=7)
    assert periods[0] == code.worst_pattern(2, 1)
    assert periods[1] == code.worst_pattern(2, -1)
    assert periods == stimulus.decode_periods(2, 5, seed=7)
    assert len(periods) == 5
