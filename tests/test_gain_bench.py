import re

import pytest

from tiscode import decks, gain_bench, measure


def held_outputs(data, trims, gain_of_code, offset, memory, opening=0.0):
    """Held outputs of a run: signal, held offset and the memory of the period before; the opening period after the
    clear reads low by its own share."""
    values, previous = [], 0.0
    for index, (bit, code) in enumerate(zip(data, trims)):
        signal = bit * decks.AMPLITUDE * gain_of_code[code]
        values.append(signal * (1 - opening if index == 0 else 1) + offset + memory * previous)
        previous = values[-1]
    return values


def fake_runs(monkeypatch, modelled, gain_of_code, offset, memory, with_blank=1.0, channel_scale=None, channel_offset=None):
    """Runs whose gains follow gain_of_code with the code ahead of the blank, and read with_blank times that with the
    code moving with the blank; channel_scale and channel_offset give a channel's own gain factor and held offset."""
    def procedure(folder, header, netlist):
        return measure.nearest(modelled, gain_bench.TARGET), modelled

    def held(folder, name, text, count):
        trims = [int(value) for value in re.search(r"trims \[([0-9, ]+)\]", text)[1].split(",")]
        skew = float(re.search(r"code ([0-9.]+) ns ahead of the blank", text)[1])
        channel = int(re.search(r"^\* channel (\d+) ", text)[1])
        scale = (with_blank if skew == 0 else 1.0) * (channel_scale or {}).get(channel, 1.0)
        own_offset = (channel_offset or {}).get(channel, offset)
        data = [1] + [1 if index % 4 in (0, 3) else -1 for index in range(count - 1)] if name == "search" \
            else [1, 1, -1, -1, -1, 1][:count]
        return held_outputs(data, trims, {code: scale * gain for code, gain in gain_of_code.items()}, own_offset, memory)

    monkeypatch.setattr(gain_bench, "procedure", procedure)
    monkeypatch.setattr(decks, "held", held)


def environment(monkeypatch, tmp_path, temp):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "header.spice").write_text(".temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", str(temp))


def test_the_untrimmed_pair_runs_at_27c_only_when_the_trim_moved():
    assert gain_bench.trimmed_sequence(10, untrimmed=True) == ([1, 1, -1, -1, -1, 1], [10, 10, 10, 10, 7, 7])
    assert gain_bench.trimmed_sequence(7, untrimmed=True) == ([1, 1, -1, -1], [7, 7, 7, 7])
    assert gain_bench.trimmed_sequence(10, untrimmed=False) == ([1, 1, -1, -1], [10, 10, 10, 10])


@pytest.mark.parametrize("offset", [2.8e-3, -2.8e-3])
@pytest.mark.parametrize("memory", [0.003, -0.003])
def test_figures_give_gain_offset_and_memory_apart(offset, memory):
    gains = {10: 16.0, 7: 13.2}
    data, trims = [1, 1, -1, -1, -1, 1], [10, 10, 10, 10, 7, 7]
    values = held_outputs(data, trims, gains, offset, memory, opening=0.005)
    gain, held_offset, found, untrimmed = gain_bench.figures(values, data, trims)
    assert gain == pytest.approx(16.0, rel=1e-4)
    assert held_offset == pytest.approx(offset, rel=1e-3)
    assert found == pytest.approx(memory, rel=1e-9)
    # the untrimmed pair follows periods at the trimmed code, so the memory leaves half its share of the gain change
    assert untrimmed == pytest.approx(13.2 + memory * (16.0 - 13.2) / 2, rel=1e-4)


def test_memory_does_not_read_the_opening_period():
    data, trims = [1, 1, -1, -1], [7] * 4
    low = gain_bench.figures(held_outputs(data, trims, {7: 16.0}, 1e-3, 0.003, opening=0.01), data, trims)
    full = gain_bench.figures(held_outputs(data, trims, {7: 16.0}, 1e-3, 0.003), data, trims)
    assert low[2] == pytest.approx(full[2], rel=1e-3) == pytest.approx(0.003, rel=1e-3)


def test_figures_at_code_7_take_the_gain_as_untrimmed():
    data, trims = [1, 1, -1, -1], [7] * 4
    _, _, _, untrimmed = gain_bench.figures(held_outputs(data, trims, {7: 15.8}, 1e-3, 0.005), data, trims)
    assert untrimmed == pytest.approx(15.8, rel=1e-4)


def test_figures_refuse_a_short_or_inverted_run():
    with pytest.raises(measure.MeasureError):
        gain_bench.figures([0.16, 0.16, -0.16], [1, 1, -1, -1], [7] * 4)
    with pytest.raises(measure.MeasureError):
        gain_bench.figures([-0.16, -0.16, 0.16, 0.16], [-1, -1, 1, 1], [7] * 4)
    with pytest.raises(measure.MeasureError):
        # a run whose second and third periods read the wrong way round has no positive gain
        gain_bench.figures([0.16, -0.16, 0.16, -0.16], [1, 1, -1, -1], [7] * 4)


def test_main_prints_the_procedure_code_and_its_gain(monkeypatch, capsys, tmp_path):
    gains = {code: 12 * 1.03 ** code for code in range(16)}
    fake_runs(monkeypatch, [gains[code] * 1.005 for code in range(16)], gains, 2.8e-3, 0.003)
    environment(monkeypatch, tmp_path, 27)
    assert gain_bench.main([]) == 0
    values = measure.read_values(capsys.readouterr().out)
    assert values["trim_code"] == 10
    assert values["gain_model"] == pytest.approx(gains[10] * 1.005, rel=1e-4)
    assert values["gain"] == pytest.approx(gains[10], rel=1e-4)
    assert values["held_offset_mv"] == pytest.approx(2.8, rel=1e-3)
    assert values["period_memory_pct"] == pytest.approx(0.3, rel=1e-3)
    assert values["gain_untrimmed"] == pytest.approx(gains[7], rel=5e-3)
    environment(monkeypatch, tmp_path, 85)
    assert gain_bench.main([]) == 0
    printed = capsys.readouterr().out
    assert "gain_untrimmed" not in printed
    assert measure.read_values(printed)["gain"] == pytest.approx(gains[10], rel=1e-4)


@pytest.mark.parametrize("with_blank", [0.98, 1.03])
def test_main_judges_the_gain_farther_from_16_of_the_two_code_timings(monkeypatch, capsys, tmp_path, with_blank):
    gains = {code: 12 * 1.03 ** code for code in range(16)}
    fake_runs(monkeypatch, [gains[code] for code in range(16)], gains, 1e-3, 0.002, with_blank)
    environment(monkeypatch, tmp_path, 85)
    assert gain_bench.main([]) == 0
    values = measure.read_values(capsys.readouterr().out)
    assert values["gain"] == pytest.approx(gains[10], rel=1e-4)
    assert values["gain_code_with_blank"] == pytest.approx(with_blank * gains[10], rel=1e-4)
    # code 10 reads 16.13, so the 2% low run lies 1.8% from 16 and the 3% high run 3.8% from it
    assert values["gain_skew_worst"] == pytest.approx(with_blank * gains[10], rel=1e-4)


def test_main_runs_the_second_deck_with_the_code_on_the_blank(monkeypatch, tmp_path):
    gains = {code: 12 * 1.03 ** code for code in range(16)}
    fake_runs(monkeypatch, [gains[code] for code in range(16)], gains, 0.0, 0.0)
    decks_run = []
    held = decks.held
    monkeypatch.setattr(decks, "held", lambda folder, name, text, count: decks_run.append((name, text)) or held(folder, name, text, count))
    environment(monkeypatch, tmp_path, 85)
    monkeypatch.delenv("SIGNOFF_CHANNEL", raising=False)
    assert gain_bench.main([]) == 0
    assert [name for name, _ in decks_run] == ["gain_channel4", "gain_with_blank_channel4", "gain_channel1",
                                               "gain_with_blank_channel1"]
    for index in (0, 2):
        assert f"code {decks.SKEW:g} ns ahead" in decks_run[index][1] and "code 0 ns ahead" in decks_run[index + 1][1]
        assert decks_run[index + 1][1].count(".meas tran held") == 4


@pytest.mark.parametrize("low, high", [(4, 1), (1, 4)])
def test_main_judges_the_channel_farther_from_16_in_either_order(monkeypatch, capsys, tmp_path, low, high):
    gains = {code: 12 * 1.03 ** code for code in range(16)}
    # code 10 reads 16.13: the low channel 1% under it reads 15.97 and the high one 1.5% over it 16.37
    fake_runs(monkeypatch, [gains[code] for code in range(16)], gains, 1e-3, 0.002, with_blank=0.995,
              channel_scale={low: 0.99, high: 1.015}, channel_offset={low: -2e-3, high: 1e-3})
    environment(monkeypatch, tmp_path, 85)
    monkeypatch.delenv("SIGNOFF_CHANNEL", raising=False)
    monkeypatch.setattr(gain_bench, "CHANNELS", (low, high))
    assert gain_bench.main([]) == 0
    values = measure.read_values(capsys.readouterr().out)
    assert values[f"gain_channel{low}"] == pytest.approx(0.99 * gains[10], rel=1e-4)
    assert values[f"gain_channel{high}"] == pytest.approx(1.015 * gains[10], rel=1e-4)
    assert values["channel"] == high
    assert values["gain"] == pytest.approx(1.015 * gains[10], rel=1e-4)
    assert values["gain_code_with_blank"] == pytest.approx(0.995 * 1.015 * gains[10], rel=1e-4)
    assert values["gain_skew_worst"] == pytest.approx(1.015 * gains[10], rel=1e-4)
    assert values["held_offset_mv"] == pytest.approx(-2.0, rel=1e-3)
    assert values[f"held_offset_mv_channel{high}"] == pytest.approx(1.0, rel=1e-3)


def test_main_judges_a_low_channel_under_a_high_one(monkeypatch, capsys, tmp_path):
    gains = {code: 12 * 1.03 ** code for code in range(16)}
    # 3.5% under code 10 reads 15.56, 1.5% over it 16.37: the low channel lies farther from 16
    fake_runs(monkeypatch, [gains[code] for code in range(16)], gains, 1e-3, 0.002, channel_scale={4: 0.965, 1: 1.015})
    environment(monkeypatch, tmp_path, 85)
    monkeypatch.delenv("SIGNOFF_CHANNEL", raising=False)
    assert gain_bench.main([]) == 0
    values = measure.read_values(capsys.readouterr().out)
    assert values["channel"] == 4 and values["gain"] == pytest.approx(0.965 * gains[10], rel=1e-4)
    assert values["gain_skew_worst"] == pytest.approx(0.965 * gains[10], rel=1e-4)


@pytest.mark.parametrize("gains, worst", [([15.9, 14.6], 14.6), ([14.6, 15.9], 14.6), ([16.4, 15.7], 16.4),
                                          ([15.7, 16.4], 16.4), ([16.2, 15.7], 15.7), ([15.7, 16.2], 15.7)])
def test_farther_takes_the_gain_farther_from_16_in_either_order(gains, worst):
    assert gain_bench.farther(gains) == worst


def test_farther_refuses_no_gain():
    with pytest.raises(measure.MeasureError):
        gain_bench.farther([])


def test_search_keeps_the_gain_nearest_16_in_either_order(monkeypatch):
    rising = {code: 12 * 1.03 ** code for code in range(16)}
    fake_runs(monkeypatch, list(rising.values()), rising, 2.8e-3, 0.004)
    trim, gains, window = gain_bench.search(None, "", "", 9)
    assert trim == 10 and window == [8, 9, 10]
    assert gains[2] == pytest.approx(rising[10], rel=1e-3)
    falling = {code: 20 / 1.03 ** code for code in range(16)}
    fake_runs(monkeypatch, list(falling.values()), falling, -2.8e-3, 0.004)
    trim, gains, window = gain_bench.search(None, "", "", 9)
    assert trim == 8


def test_search_at_the_bottom_runs_the_centre_last(monkeypatch):
    falling = {code: 15.9 * 1.037 ** code for code in range(16)}
    fake_runs(monkeypatch, list(falling.values()), falling, 1e-3, 0.004)
    trim, gains, window = gain_bench.search(None, "", "", 0)
    assert window == [2, 1, 0] and trim == 0
    assert gains[2] == pytest.approx(15.9, rel=1e-3)


def test_search_main_prints_both_codes(monkeypatch, capsys, tmp_path):
    gains = {code: 12 * 1.03 ** code for code in range(16)}
    # the model reads 2% high, so the procedure takes a code under the search's
    fake_runs(monkeypatch, [gains[code] * 1.02 for code in range(16)], gains, 0.0, 0.0)
    environment(monkeypatch, tmp_path, 27)
    assert gain_bench.main(["--search"]) == 0
    values = measure.read_values(capsys.readouterr().out)
    assert values["trim_code"] == 9 and values["search_code"] == 10
    assert values["gain_procedure"] == pytest.approx(gains[9], rel=1e-3)
    assert values["gain_search"] == pytest.approx(gains[10], rel=1e-3)


def test_search_pairs_follow_a_like_sign_period():
    data, trims = gain_bench.search_sequence([6, 7, 8])
    assert data == [1, 1, -1, -1, 1, 1, -1]
    assert trims == [6, 6, 6, 7, 7, 8, 8]
    for pair in (0, 1, 2):
        assert data[2 * pair] == data[2 * pair + 1]


def test_main_runs_the_lowest_and_highest_channels_unless_the_corner_names_one(monkeypatch, capsys, tmp_path):
    gains = {code: 12 * 1.03 ** code for code in range(16)}
    fake_runs(monkeypatch, [gains[code] for code in range(16)], gains, 0.0, 0.0)
    titles = []
    held = decks.held
    monkeypatch.setattr(decks, "held", lambda folder, name, text, count: titles.append(text.splitlines()[0]) or held(folder, name, text, count))
    environment(monkeypatch, tmp_path, 27)
    monkeypatch.delenv("SIGNOFF_CHANNEL", raising=False)
    assert gain_bench.main([]) == 0
    assert gain_bench.CHANNELS == (4, 1)
    assert [title.split()[2] for title in titles] == ["4", "4", "1", "1"]
    values = measure.read_values(capsys.readouterr().out)
    assert "gain_channel4" in values and "gain_channel1" in values
    titles.clear()
    monkeypatch.setenv("SIGNOFF_CHANNEL", "5")
    assert gain_bench.main([]) == 0
    values = measure.read_values(capsys.readouterr().out)
    assert values["channel"] == 5 and "gain_channel4" not in values
    assert [title.split()[2] for title in titles] == ["5", "5"]


@pytest.mark.parametrize("channel", ["8", "-1", "one"])
def test_main_refuses_a_channel_outside_the_set(monkeypatch, tmp_path, channel):
    environment(monkeypatch, tmp_path, 27)
    monkeypatch.setenv("SIGNOFF_CHANNEL", channel)
    with pytest.raises((measure.MeasureError, ValueError)):
        gain_bench.main([])


def test_gain_deck_puts_the_data_on_the_wanted_channel_alone():
    text = decks.gain_deck(".temp 27\n", "cells.spice", [1, -1], [7, 7], 1.8, 27, wanted=3)
    periods = [[bit if channel == 3 else 0 for channel in range(8)] for bit in (1, -1)]
    assert text == decks.periods_deck(".temp 27\n", "cells.spice", periods, [7, 7], 1.8, 27, 3)
    assert text != decks.gain_deck(".temp 27\n", "cells.spice", [1, -1], [7, 7], 1.8, 27, wanted=0)
