import math

import pytest

from tiscode import measure, model_noise


def test_a_flat_density_reads_itself():
    frequencies = [10 ** (5 + index / 10) for index in range(41)]
    assert model_noise.band_density(frequencies, [12e-9] * 41) == pytest.approx(12e-9)
    assert model_noise.band_density(frequencies, [24e-9] * 41) == pytest.approx(24e-9)


def test_only_the_band_counts():
    frequencies = [1e5, 5e5, 1e6, 1e7, 1e8, 1e9]
    density = [1e-6, 1e-6, 10e-9, 10e-9, 10e-9, 1e-6]
    assert model_noise.band_density(frequencies, density) == pytest.approx(10e-9)


def test_a_step_is_weighted_by_bandwidth():
    frequencies = [1e6, 50e6, 50.000001e6, 100e6]
    density = [10e-9, 10e-9, 20e-9, 20e-9]
    expected = math.sqrt((49 * 100 + 50 * 400) / 99) * 1e-9
    assert model_noise.band_density(frequencies, density) == pytest.approx(expected, rel=1e-6)


def test_too_few_points_or_a_falling_band_fail():
    with pytest.raises(measure.MeasureError):
        model_noise.band_density([1e5, 2e5, 1e9], [1e-9] * 3)
    with pytest.raises(measure.MeasureError):
        model_noise.band_density([1e6, 1e7], [1e-9] * 2, band=(1e8, 1e6))
