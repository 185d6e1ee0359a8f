import pathlib

import pytest

from tiscode import code, measure, offset_record, offset_table

DECK = pathlib.Path(__file__).resolve().parent.parent / "benches" / "offset.sp"


def test_record_deck_is_the_offset_deck_with_the_channel_stimulus():
    text = offset_record.record_deck(DECK.read_text(), "* header", "/cells.spice", 3, 0)
    assert text.splitlines()[0] == DECK.read_text().splitlines()[0]
    assert "offset_stimulus.spice" not in text and "../spice/core.spice" not in text
    assert "alterparam sign=-1" in text and text.count("vlinep ") == 1
    assert "*0.5*sign}" in text
    # channel 3 starts with a low chip: the code rises first at chip 1's blank, in neither stimulus before
    assert offset_record.stimulus_text(3, 0) != offset_record.stimulus_text(2, 0)
    assert offset_record.stimulus_text(3, 1) != offset_record.stimulus_text(3, 0)


def test_zero_case_has_no_line():
    line = offset_record.stimulus_text(5, 1).splitlines()[0]
    assert "(0.01)" not in line and "(-0.01)" not in line
    assert "(0.01)" in offset_record.stimulus_text(5, 0).splitlines()[0]


def test_a_deck_without_the_stimulus_line_fails():
    with pytest.raises(measure.MeasureError):
        offset_record.record_deck("title\n.end\n", "", "", 0, 0)


def test_case_comes_from_the_corner():
    assert offset_record.case({"SIGNOFF_CHANNEL": "6", "SIGNOFF_ZERO": "1"}) == (6, 1)
    for broken in ({}, {"SIGNOFF_CHANNEL": "8", "SIGNOFF_ZERO": "0"}, {"SIGNOFF_CHANNEL": "x", "SIGNOFF_ZERO": "0"},
                   {"SIGNOFF_CHANNEL": "1", "SIGNOFF_ZERO": "2"}):
        with pytest.raises(measure.MeasureError):
            offset_record.case(broken)


def run(channel, zero, seed, offset, gain=16.0, held=(1.0, 1.0)):
    return {"channel": channel, "zero": zero, "seed": seed, "data": 1 if seed % 2 else -1, "gain": gain,
            "offset_mv": offset, "held_first_mv": held[0], "held_second_mv": held[1]}


def test_table_spread_zero_case_and_worst_in_either_order():
    seeds = [1, 2, 3, 4]
    runs = [run(0, 0, seed, value) for seed, value in zip(seeds, (0.1, 0.3, 0.1, 0.3))]
    runs += [run(3, 0, seed, value) for seed, value in zip(seeds, (1.0, -1.0, 1.0, -1.0))]
    runs += [run(3, 1, seed, 0.0, gain=0.0, held=(8.0, 16.0)) for seed in seeds]
    rows = offset_table.summarize(runs, seeds)
    total, mean, sigma = rows[0]["full"]
    assert mean == pytest.approx(0.2) and sigma == pytest.approx(0.11547, rel=1e-4)
    assert total == pytest.approx(0.2 + 3 * 0.11547, rel=1e-4)
    assert rows[3]["zero1"][1] == pytest.approx(0.5) and rows[3]["zero2"][1] == pytest.approx(1.0)
    assert rows[3]["positive"] == [1.0, 1.0] and rows[3]["negative"] == [-1.0, -1.0]
    assert offset_table.worst(rows) == 3
    swapped = [dict(item, channel=3 - item["channel"]) for item in runs]
    assert offset_table.worst(offset_table.summarize(swapped, seeds)) == 0
    page = offset_table.page(rows, seeds, "abc1234")
    assert "abc1234" in page and "Channel 3 reads worst" in page


def test_groups_follow_chips_63_and_0():
    assert offset_table.group(3) == ("high", "low")
    assert offset_table.group(7) == ("low", "low")
    assert [offset_table.group(channel)[1] == "high" for channel in range(code.CHANNELS)] == \
        [bool(code.channel_chip(channel, 0)) for channel in range(code.CHANNELS)]


def test_missing_seeds_or_garbled_runs_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        offset_table.summarize([run(0, 0, 1, 0.1)], [1, 2])
    with pytest.raises(measure.MeasureError):
        offset_table.summarize([run(0, 0, 1, 0.1), run(0, 0, 2, 0.1), run(1, 1, 1, 0.0)], [1, 2])
    with pytest.raises(measure.MeasureError):
        offset_table.read_runs(tmp_path)
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "command.log").write_text("channel = 1\nzero = 0\nseed = 1\ngain = 16\n")
    with pytest.raises(measure.MeasureError):
        offset_table.read_runs(tmp_path)
