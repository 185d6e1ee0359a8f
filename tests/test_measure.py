import math

import pytest

from tiscode import measure


def test_read_values_takes_the_last_and_skips_text():
    text = "held0 = 1.5e-01\nnot a value\nheld0 = 2.0e-01 at= 1e-9\nalpha = 9.98e-01\nsize = 12 bytes.\n"
    values = measure.read_values(text)
    assert values["held0"] == pytest.approx(0.2)
    assert values["alpha"] == pytest.approx(0.998)


def test_require_fails_on_a_missing_or_garbled_value():
    with pytest.raises(measure.MeasureError):
        measure.require({"held0": 0.1}, "held0", "held1")
    with pytest.raises(measure.MeasureError):
        measure.require({"held0": math.nan}, "held0")


def test_gain_sign_follows_the_data_bit():
    assert measure.gain(0.16, 0.01, 1) == pytest.approx(16)
    assert measure.gain(-0.16, 0.01, -1) == pytest.approx(16)
    assert measure.gain(0.16, 0.01, -1) == pytest.approx(-16)
    with pytest.raises(measure.MeasureError):
        measure.gain(0.16, 0, 1)


def test_pair_gain_cancels_a_held_offset():
    # 16 with 10 mV chips and 2.8 mV held offset: 0.1628 and -0.1572
    assert measure.pair_gain(0.1628, -0.1572, 0.01) == pytest.approx(16)
    assert measure.pair_gain(-0.1572, 0.1628, 0.01) == pytest.approx(-16)
    assert measure.pair_gain(0.32, 0, 0.01) == pytest.approx(16)
    with pytest.raises(measure.MeasureError):
        measure.pair_gain(0.16, -0.16, 0)


def test_nearest_in_either_order():
    assert measure.nearest([15.5, 16.1, 16.8], 16) == 1
    assert measure.nearest([16.8, 16.1, 15.5], 16) == 1
    assert measure.nearest([15.9, 16.3], 16) == 0
    assert measure.nearest([16.3, 15.9], 16) == 1
    assert measure.nearest([15.9, 16.1], 16) == 0
    with pytest.raises(measure.MeasureError):
        measure.nearest([], 16)


def test_window_stays_inside_the_codes():
    assert measure.window(7, 16) == [6, 7, 8]
    assert measure.window(0, 16) == [0, 1, 2]
    assert measure.window(15, 16) == [13, 14, 15]
    with pytest.raises(measure.MeasureError):
        measure.window(16, 16)


def test_capacitance_from_its_charge():
    capacitance = measure.capacitance(1e-6, 1e-9, 0.2e-3, 0.2e-3 + 1e-15 / 0.824e-12)
    assert capacitance == pytest.approx(0.824e-12)
    with pytest.raises(measure.MeasureError):
        measure.capacitance(1e-6, 1e-9, 0.1, 0.1)


def test_retention_known_answer():
    assert measure.retention(0.16, 0.16 * 0.995 ** 32, 32) == pytest.approx(0.995)
    assert measure.retention(-0.16, -0.16 * 0.99 ** 32, 32) == pytest.approx(0.99)
    with pytest.raises(measure.MeasureError):
        measure.retention(0.16, -0.1, 32)
    with pytest.raises(measure.MeasureError):
        measure.retention(0.16, 0.1, 31)


def test_crossings_tell_rising_from_falling():
    times = [0, 1, 2, 3, 4]
    values = [0, 2, 2, 0, 0]
    rising, falling = measure.crossings(times, values, 1)
    assert rising == [pytest.approx(0.5)]
    assert falling == [pytest.approx(2.5)]
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0], 1)


def pulses(bits):
    """valid pulses of 5 ns every 20 ns, data changing at the pulse's start."""
    times, valid, data = [], [], []
    for index, bit in enumerate(bits):
        for step in range(20):
            time = index * 20 + step
            times.append(time)
            valid.append(1.8 if 5 <= step < 10 else 0)
            data.append(1.8 * bit if step >= 5 else (1.8 * bits[index - 1] if index else 0))
    return times, valid, data


def test_decisions_sample_data_inside_each_valid_pulse():
    times, valid, data = pulses([1, 0, 1, 1])
    assert measure.decisions(times, valid, data, 0.9) == [1, 0, 1, 1]


def test_errors_count_wrong_and_missing():
    assert measure.errors([1, 0, 1, 1], [1, 0, 1, 1]) == 0
    assert measure.errors([1, 0, 1, 1], [0, 0, 1, 1]) == 1
    assert measure.errors([1, 0, 1, 1], [1, 0, 1]) == 1
    assert measure.errors([1, 0], [1, 0, 1]) == 1


def test_settle_time_is_the_last_exit_from_the_band():
    times = [0, 1, 2, 3, 4, 5]
    values = [1.8, 0.7, 0.61, 0.65, 0.605, 0.6]
    assert measure.settle_time(times, values, 0.6, 0.02) == 4
    assert measure.settle_time(times, [0.6] * 6, 0.6, 0.02) == 0
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, [0.6, 0.6, 0.6, 0.6, 0.6, 0.7], 0.6, 0.02)


def test_window_noise_of_white_resistor_noise():
    # two 72 kOhm resistors at 300 K over 957.5 ns: sqrt(4kT 144k / (2 T)) = 35.3 uV
    density = math.sqrt(4 * 1.380649e-23 * 300 * 144e3)
    frequencies = [10 ** (k / 200) for k in range(0, 2201)]
    noise = measure.window_noise(frequencies, [density] * len(frequencies), 957.5e-9)
    assert noise == pytest.approx(35.3e-6, rel=0.02)
    with pytest.raises(measure.MeasureError):
        measure.window_noise([1], [density], 957.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_noise([2, 1], [density, density], 957.5e-9)


def test_window_noise_stops_at_its_upper_frequency():
    density = 1e-7
    frequencies = [10 ** (k / 200) for k in range(0, 2201)]
    whole = measure.window_noise(frequencies, [density] * len(frequencies), 1e-6)
    assert whole == pytest.approx(density / math.sqrt(2e-6), rel=0.02)
    low = measure.window_noise(frequencies, [density] * len(frequencies), 1e-6, upto=1e5)
    assert low < 0.5 * whole


def test_band_noise_of_a_flat_density():
    frequencies = [0, 1e6, 2e6, 3e6]
    assert measure.band_noise(frequencies, [1e-8] * 4, 1e6) == pytest.approx(1e-8 * math.sqrt(2e6))
