import pytest

from tiscode import decode_post, measure, noise_post


def test_expected_bits_come_from_the_stimulus(tmp_path):
    stimulus = tmp_path / "line.spice"
    stimulus.write_text("* generated\nvlinep linep 0 pwl(0 0)\n* expected 1 0 0 1\n")
    assert decode_post.expected_bits(stimulus) == [1, 0, 0, 1]
    stimulus.write_text("* generated\n")
    with pytest.raises(measure.MeasureError):
        decode_post.expected_bits(stimulus)


def test_waves_keep_data_and_valid_apart(tmp_path):
    waves = tmp_path / "waves.txt"
    waves.write_text(" 0.0 1.8 0.0 0.0\n 1e-9 0.0 1e-9 1.8\n")
    times, data, valid = decode_post.read_waves(waves)
    assert data == [1.8, 0.0] and valid == [0.0, 1.8]
    waves.write_text(" 0.0 1.8 0.0\n")
    with pytest.raises(measure.MeasureError):
        decode_post.read_waves(waves)


def test_density_columns_and_garbled_input(tmp_path):
    density = tmp_path / "noise.txt"
    density.write_text(" 1e5 2e-8 1e5 3e-7\n 2e5 1e-8 2e5 1e-7\n")
    frequencies, inputs, outputs = noise_post.read_density(density)
    assert inputs == [2e-8, 1e-8] and outputs == [3e-7, 1e-7]
    density.write_text(" 1e5 2e-8\n")
    with pytest.raises(measure.MeasureError):
        noise_post.read_density(density)
