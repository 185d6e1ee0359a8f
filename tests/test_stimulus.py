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
    wave = stimulus.control_points([stimulus.channel_code(0)] * 2, 100.0)
    blank = edges(wave["blank"])
    # chip 5's line edge is at 100 + 5 * 20 = 200 ns
    assert (197.5, 1) in blank and (202.5, -1) in blank
    # chip 0 of the next period is blanked from 2.5 ns before its edge to the end of chip 1's blank
    assert (1377.5, 1) in blank and (1402.5, -1) in blank
    assert all(level_at(wave["blank"], time) == 1 for time in (1378.0, 1390.0, 1399.0, 1402.0))


def test_code_holds_chip_63_from_the_blank_start_to_chip_one():
    chips = stimulus.channel_code(3)
    assert chips[63] == 1 and chips[1] == 1
    wave = stimulus.control_points([chips] * 2, 100.0)
    assert level_at(wave["code"], 205.0) == chips[5]
    assert level_at(wave["code"], 196.0) == chips[4]
    # chip 63 is held through the boundary blank, the strobe and the reset
    assert all(level_at(wave["code"], time) == 1 for time in (1377.0, 1378.0, 1383.0, 1390.0, 1397.0))
    assert not [time for time, _ in edges(wave["code"]) if 1358.0 < time < 1417.0]
    # a channel whose chip 1 differs from chip 63 takes it at its own blank, after the reset has opened
    other = stimulus.channel_code(6)
    assert other[63] == 1 and other[1] == 0
    wave = stimulus.control_points([other] * 2, 100.0)
    assert (1397.5, -1) in edges(wave["code"])
    assert level_at(wave["reset"], 1396.0) == 0
    # the code starts low, as after the release, and takes the first period's chip 63 inside its reset
    assert wave["code"][0] == (0.0, 0)
    assert edges(wave["code"])[0] == (107.5, 1)
    assert level_at(wave["reset"], 107.5) == 1


def test_skew_moves_the_code_ahead_of_the_blank():
    wave = stimulus.control_points([[n % 2 for n in range(64)]], 100.0, skew=0.25)
    code_edges = [time for time, _ in edges(wave["code"])]
    assert 137.25 in code_edges and 137.5 not in code_edges


def test_strobe_and_reset_at_the_period_boundary():
    wave = stimulus.control_points([stimulus.channel_code(0)] * 2, 100.0)
    assert edges(wave["strobe"])[:2] == [(1382.5, 1), (1385.0, -1)]
    assert (1385.0, 1) in edges(wave["reset"]) and (1395.0, -1) in edges(wave["reset"])
    assert level_at(wave["strobe"], 1390.0) == 0
    # the first period opens from the clear with the reset already high
    assert edges(wave["reset"])[0] == (115.0, -1)


def test_every_period_integrates_an_even_count_of_swaps_between_reset_and_strobe():
    # every channel after itself, after the release, and after every other channel
    for channel in range(code.CHANNELS):
        for before in range(code.CHANNELS):
            wave = stimulus.control_points([stimulus.channel_code(before), stimulus.channel_code(channel)], 100.0)
            opens = [time for time, direction in edges(wave["reset"]) if direction < 0]
            strobes = [time for time, direction in edges(wave["strobe"]) if direction > 0]
            for index, wanted in ((0, before), (1, channel)):
                opened, strobe = opens[index], strobes[index]
                swaps = [time for time, _ in edges(wave["code"]) if opened < time < strobe]
                assert len(swaps) % 2 == 0, (before, channel, index)
                chip63 = stimulus.channel_code(wanted)[63]
                assert level_at(wave["code"], opened) == level_at(wave["code"], strobe) == chip63


def test_code_moves_to_the_coming_channel_inside_the_reset_and_not_before_the_strobe():
    before, after = stimulus.channel_code(0), stimulus.channel_code(6)
    assert before[63] == 0 and after[63] == 1
    wave = stimulus.control_points([before, after], 100.0)
    # the boundary blank starts at 1377.5 ns, the strobe rises at 1382.5 ns and the reset runs from 1385 to 1395 ns
    assert not [time for time, _ in edges(wave["code"]) if 1377.0 < time < 1387.0]
    assert (1387.5, 1) in edges(wave["code"])
    assert level_at(wave["reset"], 1387.5) == level_at(wave["reset"], 1394.0) == 1
    assert level_at(wave["code"], 1382.6) == 0 and level_at(wave["code"], 1395.0) == 1
    # and back: a channel 6 period before a channel 0 one
    wave = stimulus.control_points([after, before], 100.0)
    assert (1387.5, -1) in edges(wave["code"])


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


def test_committed_stimuli_are_what_their_generator_writes(tmp_path):
    import pathlib
    import shlex

    cases = sorted(pathlib.Path(__file__).parent.joinpath("cases").glob("*_stimulus.spice")) + \
        sorted(pathlib.Path(__file__).parent.joinpath("cases").glob("*_controls.spice"))
    assert cases
    for case in cases:
        first = case.read_text().splitlines()[0]
        assert first.startswith("* generated by python3 -m tiscode.stimulus ")
        argv = shlex.split(first.removeprefix("* generated by python3 -m tiscode.stimulus "))
        out = argv.index("--out")
        written = tmp_path / case.name
        argv[out + 1] = str(written)
        stimulus.main(argv)
        body = written.read_text().splitlines()[1:]
        assert body == case.read_text().splitlines()[1:], case.name


def alpha_wave(blank_held):
    codes, _ = stimulus.alpha_case(0.04)
    wave = stimulus.control_points(codes, 50.0, skew=0.25)
    return stimulus.alpha_blank_held(wave, 50.0) if blank_held else wave


def test_alpha_blank_is_held_through_every_swap_of_both_periods():
    held = alpha_wave(True)
    normal = alpha_wave(False)
    for period in range(2):
        start = 50.0 + period * stimulus.PERIOD_NS
        # chip 16 starts at 370 ns in the first period, chip 48 at 1010 ns
        for time in (367.6, 380.0, 700.0, 1000.0, 1012.5):
            assert level_at(held["blank"], start - 50.0 + time) == 1
        assert level_at(normal["blank"], start - 50.0 + 380.0) == 0
        assert level_at(held["blank"], start - 50.0 + 360.0) == 0
        assert level_at(held["blank"], start - 50.0 + 1020.0) == 0
    assert held["code"] == normal["code"]


def test_hold_blank_refuses_a_span_that_does_not_join_two_pulses():
    blank = alpha_wave(False)["blank"]
    with pytest.raises(ValueError):
        stimulus.hold_blank(blank, 1012.5, 367.6)
    with pytest.raises(ValueError):
        stimulus.hold_blank(blank, 368.0, 1012.5)
    with pytest.raises(ValueError):
        stimulus.hold_blank(blank, 367.6, 1012.6)
    with pytest.raises(ValueError):
        stimulus.hold_blank([(0.0, 1), (10.0, 1)], 2.0, 8.0)


def test_offset_periods_put_a_zero_period_after_full_scale():
    channels, periods = stimulus.offset_periods(7)
    # channel 7's chip 63 is low, so the period before the change of channel is on channel 1, whose chip 63 is high
    assert channels == [7, 1, 7, 7, 7]
    assert [bits[7] for bits in periods] == [0, 0, 0, 1, 0]
    assert all(bits[channel] == 0 for bits in periods for channel in range(7))
    values = stimulus.line_chips(periods, 0.01)
    chips = code.CHIPS
    assert values[:3 * chips] == [0] * (3 * chips)
    assert values[3 * chips:4 * chips] == [pytest.approx(0.01 * s) for s in code.signs(7)]
    assert values[4 * chips:] == [0] * chips
    _, zero = stimulus.offset_periods(7, zero=True)
    assert all(bit == 0 for bits in zero for bit in bits)


def test_other_channel_differs_in_chip_63():
    assert stimulus.other_channel(6) == 0 and stimulus.other_channel(0) == 1
    for channel in range(code.CHANNELS):
        assert code.channel_chip(stimulus.other_channel(channel), 63) != code.channel_chip(channel, 63)
