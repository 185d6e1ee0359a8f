import pytest

from tiscode import code, measure, model_bench


def test_periods_repeat_the_worst_pattern_then_invert_it():
    first, second, third = model_bench.periods()
    assert first == second == code.worst_pattern(model_bench.WANTED, 1)
    assert model_bench.periods(0)[0] == code.worst_pattern(0, 1) != first
    assert third == [-bit for bit in first]


def test_transistor_output_is_half_the_gap_of_the_last_two():
    # a held offset of 3 mV and a memory of 2 mV after the +1 period drop out
    assert model_bench.transistor_output([0.063, 0.065, -0.055]) == pytest.approx(0.060)
    with pytest.raises(measure.MeasureError):
        model_bench.transistor_output([0.065, -0.055])


def test_error_is_relative_to_the_transistors_in_either_direction():
    assert model_bench.error_pct(0.0606, 0.060) == pytest.approx(1.0)
    assert model_bench.error_pct(0.0594, 0.060) == pytest.approx(1.0)
    assert model_bench.error_pct(0.120, 0.060) == pytest.approx(100.0)
    assert model_bench.error_pct(-0.060, 0.060) == pytest.approx(200.0)
    with pytest.raises(measure.MeasureError):
        model_bench.error_pct(0.06, 0.0)


def test_rejection_is_the_inverse_slope_of_either_sign():
    assert model_bench.rejection(0.05) == pytest.approx(20.0)
    assert model_bench.rejection(-0.0077) == pytest.approx(129.87, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        model_bench.rejection(0.0)
