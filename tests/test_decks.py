import re

import pytest

from tiscode import decks, measure, stimulus


def test_trim_changes_inside_the_reset_of_its_period():
    points = decks.trim_points([8, 8, 9, 7], 0)
    start = decks.CLOCK0 + 2 * stimulus.PERIOD_NS
    assert points[0] == (0.0, 0)
    assert points[1:3] == [(start + 6.0, 0), (start + 6.0 + stimulus.LOGIC_EDGE_NS, 1)]
    assert points[-1][1] == 1
    later = start + stimulus.PERIOD_NS
    assert decks.trim_points([8, 8, 9, 7], 3) == [(0.0, 1), (later + 6.0, 1), (pytest.approx(later + 6.1), 0)]


def test_held_times_fall_just_before_each_strobe():
    times = decks.held_times(2)
    assert times == [pytest.approx(decks.CLOCK0 + 1280 + 2.4), pytest.approx(decks.CLOCK0 + 2560 + 2.4)]


def test_gain_deck_sets_its_temperature_and_supply():
    text = decks.gain_deck(".temp -40\n.param vdd=1.62\n", "cells.spice", [1, 1], [7, 7], 1.8, 27)
    assert ".temp 27" in text and ".temp -40" not in text
    assert ".param vdd=1.8" in text
    assert text.count(".meas tran held") == 2


def test_a_missing_period_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(decks, "run", lambda folder, name, text: {"held0": 0.16, "held1": -0.16})
    with pytest.raises(measure.MeasureError):
        decks.held(tmp_path, "own", "", 4)


def max_step_ns(text):
    """The maximum step of the deck's one transient line, which must give all four values."""
    tran = [line.split() for line in text.splitlines() if line.lstrip(".").startswith("tran ")]
    assert len(tran) == 1 and len(tran[0]) == 5
    return float(tran[0][4].rstrip("n"))


def test_gain_deck_holds_the_step_through_the_reset():
    text = decks.gain_deck(".temp 27\n", "cells.spice", [1, -1], [7, 7], 1.8, 27)
    assert max_step_ns(text) <= 0.1


@pytest.mark.parametrize("bench", ["alpha", "alpha_blanked", "decode", "offset", "startup"])
def test_integrating_benches_hold_the_step(bench):
    assert max_step_ns((decks.ROOT / "benches" / f"{bench}.sp").read_text()) <= 0.1


def edge_starts(text, name):
    """Start times of a control source's edges, both ways, and of its rising edges, from a deck's text."""
    line = next(line for line in text.splitlines() if line.startswith(f"v{name} "))
    points = [(float(time), float(level)) for time, level in re.findall(r"([0-9.]+)n \{0\+\(([-0-9.]+)\)\*vdd\}", line)]
    starts = [(points[index - 1][0], points[index][1] > points[index - 1][1]) for index in range(1, len(points))
              if points[index][1] != points[index - 1][1]]
    return [time for time, _ in starts], [time for time, rising in starts if rising]


@pytest.mark.parametrize("skew", [0.0, 0.25])
def test_gain_deck_moves_the_code_the_skew_ahead_of_the_blank(skew):
    text = decks.gain_deck(".temp 27\n", "cells.spice", [1, -1], [7, 7], 1.8, 27, wanted=4, skew=skew)
    codes, _ = edge_starts(text, "code")
    _, blanks = edge_starts(text, "blank")
    # each code edge of chips 1 to 63 leads the rise of its chip's blank by skew ns; the edge inside the reset has no
    # blank rise within a nanosecond
    leads = [min(blank - time for blank in blanks if blank >= time) for time in codes if any(blank >= time for blank in blanks)]
    inside = [lead for lead in leads if lead < 1.0]
    assert len(inside) > 20 and all(lead == pytest.approx(skew, abs=1e-6) for lead in inside)
