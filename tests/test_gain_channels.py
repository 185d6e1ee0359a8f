import pytest

from tiscode import gain_channels, measure


def write_run(root, channel, seed, gain, trim_code=8, text=None):
    run = root / "gain_channel" / f"tt_channel{channel}_sample_{seed}"
    run.mkdir(parents=True)
    if text is None:
        text = f"trim_code = {trim_code}\ngain_model = 15.8\nchannel = {channel}\ngain = {gain}\nheld_offset_mv = 0.1\n"
    (run / "command.log").write_text(text)


def test_the_lowest_and_highest_channels_are_chosen_in_either_order(tmp_path):
    for channel, gains in ((0, (16.0, 16.1)), (1, (15.2, 15.4)), (2, (16.5, 16.5))):
        for seed, gain in enumerate(gains, start=1):
            write_run(tmp_path, channel, seed, gain)
    text, chosen = gain_channels.table(gain_channels.read_runs(tmp_path), "abc1234")
    assert chosen == (1, 2)
    assert "| 1 | high | 15.200 | 15.400 | 15.300 | 8, 8 |" in text
    assert "Channel 1 reads lowest and channel 2 highest" in text
    assert "abc1234" in text
    assert gain_channels.extremes({0: 16.9, 1: 15.2}) == (1, 0)
    assert gain_channels.extremes({0: 15.2, 1: 16.9}) == (0, 1)
    assert gain_channels.extremes({3: 16.5, 5: 15.5, 4: 16.0}) == (5, 3)
    assert gain_channels.extremes({3: 16.0, 5: 16.0}) == (3, 3)


def test_a_missing_seed_or_figure_fails(tmp_path):
    write_run(tmp_path, 0, 1, 16.0)
    write_run(tmp_path, 0, 2, 16.0)
    write_run(tmp_path, 1, 1, 15.0)
    with pytest.raises(measure.MeasureError, match="seeds"):
        gain_channels.summarize(gain_channels.read_runs(tmp_path))
    write_run(tmp_path, 1, 2, None, text="channel = 1\ngain = fast\n")
    with pytest.raises(measure.MeasureError, match="not measured"):
        gain_channels.read_runs(tmp_path)


def test_an_empty_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        gain_channels.read_runs(tmp_path)
    with pytest.raises(measure.MeasureError):
        gain_channels.extremes({})
    with pytest.raises(measure.MeasureError):
        gain_channels.extremes({4: 16.0})
