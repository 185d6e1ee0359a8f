import pytest

from tiscode import gain_codes, measure


def test_sequence_starts_with_the_zero_period_and_alternates():
    data, trims = gain_codes.sequence()
    assert data[:5] == [0, -1, 1, -1, 1] and len(data) == 18
    assert trims[2:] == list(range(16)) and trims[1] == 0


def test_gains_take_off_the_zero_period_offset():
    data = [0, -1, 1, -1]
    values = [2e-3, -0.11 + 2e-3, 0.12 + 2e-3, -0.125 + 2e-3]
    assert gain_codes.gains(values, data) == [pytest.approx(12), pytest.approx(12.5)]
    with pytest.raises(measure.MeasureError):
        gain_codes.gains(values, [1, -1, 1, -1])
    with pytest.raises(measure.MeasureError):
        gain_codes.gains(values, [0, 1, 1, -1])


def test_steps_in_both_directions():
    assert gain_codes.steps([12, 12.48, 12.0]) == [pytest.approx(0.04), pytest.approx(-0.03846, rel=1e-3)]
