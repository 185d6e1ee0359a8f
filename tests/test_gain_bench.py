import re

import pytest

from tiscode import gain_bench, measure, stimulus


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


def test_search_pairs_follow_a_like_sign_period():
    data, trims = gain_bench.search_sequence([6, 7, 8])
    # an opening period at the first code, then the pairs; every pair's first period repeats the data before it
    assert data == [1, 1, -1, -1, 1, 1, -1]
    assert trims == [6, 6, 6, 7, 7, 8, 8]
    for pair in (0, 1, 2):
        assert data[2 * pair] == data[2 * pair + 1]
    data, trims = gain_bench.search_sequence([12, 13, 14], untrimmed=True)
    assert data[7:] == [-1, 1] and trims[7:] == [7, 7] and data[6] == data[7]


def test_estimate_deck_measures_every_code_at_27c():
    text = gain_bench.estimate_deck(".temp 85\n", "cells.spice")
    assert ".temp 27" in text and ".temp 85" not in text
    assert text.count(" rtrim\n") == 16
    assert "vdda 0 0 0 0 0 0 0 0 0 0 vdda 0 rtrim" in text
    assert text.count(".meas tran current") == 16


def fake_runs(monkeypatch, estimates, gain_of_code, offset, memory):
    def estimate(folder, header, netlist):
        return estimates

    def held(folder, name, text, count):
        trims = [int(value) for value in re.search(r"trims \[([0-9, ]+)\]", text)[1].split(",")]
        data = [1] + [1 if index % 4 in (0, 3) else -1 for index in range(count - 1)] if name == "search" \
            else [1, 1, -1, -1, -1, 1][:count]
        values, previous = [], 0.0
        for bit, trim in zip(data, trims):
            signal = bit * gain_bench.AMPLITUDE * gain_of_code[trim]
            values.append(signal + offset + memory / 2 * previous)
            previous = signal
        return values

    monkeypatch.setattr(gain_bench, "estimate", estimate)
    monkeypatch.setattr(gain_bench, "held", held)


def test_search_keeps_the_gain_nearest_16_in_either_order(monkeypatch):
    rising = {code: 12 * 1.03 ** code for code in range(16)}
    estimates = [rising[code] * 1.01 for code in range(16)]
    fake_runs(monkeypatch, estimates, rising, 2.8e-3, 0.004)
    trim, gains, window, _, _ = gain_bench.search(None, "", "")
    assert trim == 10 and window == [8, 9, 10]
    assert gains[2] == pytest.approx(rising[10], rel=1e-3)
    falling = {code: 20 / 1.03 ** code for code in range(16)}
    fake_runs(monkeypatch, [falling[code] for code in range(16)], falling, -2.8e-3, 0.004)
    trim, gains, window, _, _ = gain_bench.search(None, "", "")
    assert trim == 8


def test_main_prints_gain_offset_and_memory_apart(monkeypatch, capsys, tmp_path):
    gains = {code: 12 * 1.03 ** code for code in range(16)}
    fake_runs(monkeypatch, list(gains.values()), gains, 2.8e-3, 0.02)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "header.spice").write_text(".temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert gain_bench.main() == 0
    values = measure.read_values(capsys.readouterr().out)
    # at 27 C and 1.8 V the search run gives every figure; the neighbours' memory moves them a little
    assert values["trim_code"] == 10
    assert values["gain"] == pytest.approx(gains[10], rel=5e-4)
    assert values["held_offset_mv"] == pytest.approx(2.8, rel=2e-2)
    assert values["period_memory_pct"] == pytest.approx(2.0, rel=2e-2)
    assert values["gain_untrimmed"] == pytest.approx(gains[7], rel=2e-3)
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert gain_bench.main() == 0
    printed = capsys.readouterr().out
    assert "gain_untrimmed" not in printed
    values = measure.read_values(printed)
    assert values["gain"] == pytest.approx(gains[10], rel=1e-4)
    assert values["held_offset_mv"] == pytest.approx(2.8, rel=1e-3)
    assert values["period_memory_pct"] == pytest.approx(2.0, rel=1e-3)


def test_a_missing_period_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(gain_bench, "run", lambda folder, name, text: {"held0": 0.16, "held1": -0.16})
    with pytest.raises(measure.MeasureError):
        gain_bench.held(tmp_path, "own", "", 4)


def test_the_estimate_never_takes_the_first_pair(monkeypatch):
    falling = {code: 15.9 * 1.037 ** code for code in range(16)}
    fake_runs(monkeypatch, [falling[code] for code in range(16)], falling, 1e-3, 0.004)
    trim, gains, window, _, _ = gain_bench.search(None, "", "")
    assert window == [2, 1, 0] and trim == 0
    assert gains[2] == pytest.approx(15.9, rel=1e-3)


def test_the_first_pair_reads_as_exactly_as_the_others(monkeypatch):
    # with a memory of 2%, a first pair after the clear would read 0.5% low; the opening period removes that
    rising = {code: 12 * 1.03 ** code for code in range(16)}
    fake_runs(monkeypatch, [rising[code] * 1.01 for code in range(16)], rising, 0.0, 0.02)
    trim, gains, window, _, _ = gain_bench.search(None, "", "")
    assert window == [8, 9, 10]
    assert gains[0] == pytest.approx(rising[8], rel=1e-3)
