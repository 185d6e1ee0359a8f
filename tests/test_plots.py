import json

import pytest

from tiscode import code, decks, model, model_bench, plots, stimulus

PARAMETERS = model.Parameters(64.83e3, 0.9219e-12, window=1.0154, alpha=0.99768)


def sixteen():
    capacitance = 0.8e-12
    return model.Parameters(model.INTEGRATION_S / (16 * capacitance), capacitance)


def worst_line():
    return model.line_chips(model_bench.periods(0)[0], model_bench.CHANNEL_AMPLITUDE)


def test_running_held_climbs_by_each_window_on_a_lone_channel():
    line = model.line_chips([1] + [0] * (code.CHANNELS - 1), 10e-3)
    held = plots.running_held(sixteen(), line, 0)
    assert len(held) == code.CHIPS
    for n, value in enumerate(held):
        assert value == pytest.approx(0.16 * 15 * n / 945)
    assert held[-1] == pytest.approx(0.16)


def test_running_held_ends_on_the_period_output():
    held = plots.running_held(PARAMETERS, worst_line(), 0)
    assert held[-1] == model.period_output(PARAMETERS, worst_line(), 0)
    with_memory = model.Parameters(64.83e3, 0.9219e-12, alpha=0.99, offset=1e-3, memory=0.05)
    # channel 3's chip 63 is high, and the code holds it to the strobe, so nothing is lost after its window
    assert plots.running_held(with_memory, worst_line(), 3, previous=0.2)[-1] == \
        pytest.approx(model.period_output(with_memory, worst_line(), 3, previous=0.2), rel=1e-12)


def test_running_held_halves_with_twice_the_resistance():
    doubled = model.Parameters(2 * PARAMETERS.resistance, PARAMETERS.capacitance, window=PARAMETERS.window, alpha=PARAMETERS.alpha)
    for once, twice in zip(plots.running_held(PARAMETERS, worst_line(), 0), plots.running_held(doubled, worst_line(), 0)):
        assert twice == pytest.approx(once / 2)
    assert plots.running_held(doubled, worst_line(), 0)[-1] != pytest.approx(model.period_output(PARAMETERS, worst_line(), 0))


def test_chip_ends_from_the_period_start():
    ends = plots.chip_ends_ns()
    assert ends[0] == 17.5 and ends[-1] == 20 * 63 + 17.5
    assert plots.PERIOD_START_NS == 1330.0


# record folders

def period_folder(root, wave=True, log=None):
    run = root / "period" / "spec" / "period_wave" / "tt"
    run.mkdir(parents=True)
    held = plots.running_held(PARAMETERS, worst_line(), 0)
    if log is None:
        log = (f"resistance_kohm = {PARAMETERS.resistance / 1e3:.6g}\ncapacitance_pf = {PARAMETERS.capacitance * 1e12:.6g}\n"
               f"window = {PARAMETERS.window:.6g}\nalpha_model = {PARAMETERS.alpha:.6g}\n"
               f"output_model_mv = {1000 * held[-1]:.5g}\nheld_second_mv = {1000 * held[-1]:.5g}\n")
    (run / "command.log").write_text(log)
    if wave:
        stop = decks.held_times(2)[-1] + 1
        lines = [f"{time * 1e-9:.6e} {held[-1] * time / stop:.6e}" for time in range(0, int(stop) + 1)]
        (run / "wave.txt").write_text("\n".join(lines) + "\n")
    (root / "period" / "commit").write_text("abc1234\n")
    return root / "period"


def gain_folder(root):
    for corner in plots.CORNERS:
        run = root / "gain" / "spec" / "gain_search" / f"{corner}_{plots.SEARCH_POINT}"
        run.mkdir(parents=True)
        lines = ["trim_code = 7"] + [f"gain_model_code{index} = {12 + 0.5 * index}" for index in range(16)]
        lines += ["gain_code6 = 15.2", "gain_code7 = 15.8", "gain_code8 = 16.3", "search_code = 7"]
        (run / "command.log").write_text("\n".join(lines) + "\n")
    return root / "gain"


def model_folder(root):
    for corner in plots.CORNERS:
        run = root / "model" / "corners" / "spec" / "model_records" / corner
        run.mkdir(parents=True)
        sweep = [index / 1000 for index in range(41)]
        margins = [{"margin": 0.73, "data": [1] * 8, "chips": 0.75, "alone": 0.08} for _ in range(code.CHANNELS)]
        record = {"record": "corner", "corner": corner, "sweep": sweep, "outputs": [16 * value for value in sweep],
                  "linear": [16 * value for value in sweep], "deviations_pct": [0.0] * 41, "margins": margins}
        (run / "records.json").write_text(json.dumps(record))
    (root / "model" / "commit").write_text("abc1234\n")
    return root / "model"


def arguments(root, gain, records, period):
    return ["--gain-search", str(gain), "--model-records", str(records), "--period-wave", str(period),
            "--gain-search-commit", "abc1234", "--out", str(root)]


def test_the_period_wave_reads_and_keeps_the_second_period(tmp_path):
    found = plots.read_period_wave(period_folder(tmp_path))
    assert found["time_ns"][0] == 0.0 and found["time_ns"][-1] <= stimulus.PERIOD_NS
    assert found["model"][-1] == pytest.approx(found["output_mv"] / 1000, rel=1e-4)


def test_a_garbled_wave_fails(tmp_path):
    folder = period_folder(tmp_path)
    wave = folder / "spec" / "period_wave" / "tt" / "wave.txt"
    lines = wave.read_text().splitlines()
    lines[1500] = "1.500000e-06 0.01x"
    wave.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_period_wave(folder)


def test_a_short_wave_fails(tmp_path):
    folder = period_folder(tmp_path)
    wave = folder / "spec" / "period_wave" / "tt" / "wave.txt"
    wave.write_text("\n".join(wave.read_text().splitlines()[:2000]) + "\n")
    with pytest.raises(plots.PlotError, match="does not cover"):
        plots.read_period_wave(folder)


def test_a_garbled_log_fails(tmp_path):
    folder = period_folder(tmp_path, log="resistance_kohm = 64.8.3\ncapacitance_pf = 0.92\nwindow = 1\nalpha_model = 0.99\n")
    with pytest.raises(plots.PlotError, match="resistance_kohm"):
        plots.read_period_wave(folder)


def test_a_log_that_disagrees_with_the_model_fails(tmp_path):
    folder = period_folder(tmp_path)
    log = folder / "spec" / "period_wave" / "tt" / "command.log"
    log.write_text(log.read_text().replace("resistance_kohm = 64.83", "resistance_kohm = 129.66"))
    with pytest.raises(plots.PlotError, match="the model gives"):
        plots.read_period_wave(folder)


def test_a_garbled_gain_log_fails(tmp_path):
    folder = gain_folder(tmp_path)
    log = folder / "spec" / "gain_search" / f"ss_cold_{plots.SEARCH_POINT}" / "command.log"
    log.write_text(log.read_text().replace("gain_model_code9 = 16.5", "gain_model_code9 = nan"))
    with pytest.raises(plots.PlotError, match="gain_model_code9"):
        plots.read_gain_search(folder)


def test_the_gain_search_reads_every_corner(tmp_path):
    found = plots.read_gain_search(gain_folder(tmp_path))
    assert found["tt"]["measured"] == {6: 15.2, 7: 15.8, 8: 16.3}
    assert found["ff_hot"]["kept"] == 7 and len(found["ff_hot"]["model"]) == 16


def test_a_missing_input_fails_and_writes_no_plot(tmp_path, capsys):
    out = tmp_path / "doc"
    out.mkdir()
    gain, records = gain_folder(tmp_path), model_folder(tmp_path)
    period = period_folder(tmp_path, wave=False)
    assert plots.main(arguments(out, gain, records, period)) == 1
    assert "missing" in capsys.readouterr().err
    assert not list(out.iterdir())


def test_a_missing_corner_fails(tmp_path, capsys):
    out = tmp_path / "doc"
    out.mkdir()
    gain, records, period = gain_folder(tmp_path), model_folder(tmp_path), period_folder(tmp_path)
    (records / "corners" / "spec" / "model_records" / "ff_hot" / "records.json").unlink()
    assert plots.main(arguments(out, gain, records, period)) == 1
    assert "ff_hot" in capsys.readouterr().err


def test_a_record_without_a_commit_fails(tmp_path, capsys):
    out = tmp_path / "doc"
    out.mkdir()
    gain, records, period = gain_folder(tmp_path), model_folder(tmp_path), period_folder(tmp_path)
    given = arguments(out, gain, records, period)
    index = given.index("--gain-search-commit")
    assert plots.main(given[:index] + given[index + 2:]) == 1
    assert "--gain-search-commit" in capsys.readouterr().err


def test_every_plot_is_written_with_its_caption(tmp_path, capsys):
    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main(arguments(out, gain_folder(tmp_path), model_folder(tmp_path), period_folder(tmp_path))) == 0
    printed = capsys.readouterr().out
    for key, name in plots.IMAGES.items():
        assert (out / name).stat().st_size < 80_000
        assert plots.TARGETS[key] in printed
    assert printed.count("abc1234") == 4
