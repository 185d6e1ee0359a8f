import dataclasses
import json
import statistics

import pytest

from tiscode import code, measure, model, record_page, records, records_bench, trim

TYPICAL = model.Parameters(72e3, 0.95e-12, window=0.97, alpha=0.997)


def flat_curves(parameters):
    return {"rate": records.Curve((0.0,), (parameters.rate,)), "alpha": records.Curve((0.0,), (parameters.alpha,))}


def test_curve_interpolates_and_holds_its_ends():
    curve = records.Curve((0.01, 0.03), (2.0, 4.0))
    assert curve(0.02) == pytest.approx(3.0)
    assert curve(0.025) == pytest.approx(3.5)
    assert curve(0.0) == 2.0 and curve(1.0) == 4.0
    assert records.sorted_curve([(0.03, 4.0), (0.01, 2.0)])(0.02) == pytest.approx(3.0)
    with pytest.raises(measure.MeasureError):
        records.Curve((0.01, 0.03), (2.0,))
    with pytest.raises(measure.MeasureError):
        records.Curve((0.03, 0.01), (2.0, 4.0))
    with pytest.raises(measure.MeasureError):
        records.Curve((), ())


def test_held_output_matches_the_model_with_flat_curves():
    line = model.line_chips(code.worst_pattern(3, 1), 5e-3)
    assert records.held_output(flat_curves(TYPICAL), line, 3) == pytest.approx(model.period_output(TYPICAL, line, 3), rel=1e-12)
    doubled = flat_curves(dataclasses.replace(TYPICAL, capacitance=TYPICAL.capacitance / 2))
    assert records.held_output(doubled, line, 3) == pytest.approx(2 * model.period_output(TYPICAL, line, 3), rel=1e-12)
    negative = [-value for value in line]
    assert records.held_output(flat_curves(TYPICAL), negative, 3) == pytest.approx(-model.period_output(TYPICAL, line, 3), rel=1e-12)
    with pytest.raises(ValueError):
        records.held_output(flat_curves(TYPICAL), line[:63], 3)


def test_held_curves_take_the_rate_whole():
    low = model.Parameters(50e3, 1.1e-12, window=1.1, alpha=0.998)
    high = model.Parameters(50e3, 0.9e-12, window=0.9, alpha=0.996)
    curves = records.held_curves([(high, {"rate": 0.1, "alpha": 0.2}), (low, {"rate": 0.02, "alpha": 0.04})])
    assert curves["rate"](0.06) == pytest.approx(1 / 50e-9)
    assert curves["alpha"](0.12) == pytest.approx(0.997)
    with pytest.raises(measure.MeasureError):
        records.held_curves([])


def test_held_output_follows_the_level():
    # alpha falls from 1 to 0.99 as the held output passes 0.1 V, so a large period keeps less than a linear one
    curves = flat_curves(dataclasses.replace(TYPICAL, alpha=1.0))
    curves["alpha"] = records.Curve((0.0, 0.1), (1.0, 0.99))
    small, large = ([amplitude * sign for sign in code.signs(0)] for amplitude in (1e-3, 10e-3))
    ratio = records.held_output(curves, large, 0) / records.held_output(curves, small, 0)
    assert 9.0 < ratio < 9.99


def test_characterized_levels():
    found = model.Parameters(50e3, 1e-12, window=0.9, alpha=0.99)
    levels = records.characterized_levels(found, 20e-3, 100e-9, 120e-9, 16)
    assert levels["rate"] == pytest.approx((0.04 + 0.04 + 20e-3 * 120e-9 * 0.9 / 50e-9) / 2)
    assert levels["alpha"] == pytest.approx((0.04 + 0.0432) * (1 + 0.99 ** 16) / 2)


def test_straight_line_and_nonlinearity():
    xs = [0.0, 1.0, 2.0, 3.0]
    assert records.straight_line(xs, [1.0, 3.0, 5.0, 7.0]) == (pytest.approx(2.0), pytest.approx(1.0))
    assert records.nonlinearity_pct(xs, [1.0, 3.0, 5.0, 7.0]) == [pytest.approx(0.0, abs=1e-12)] * 4
    # y = x^2 on 0..2 gives the line 2x - 1/3; the middle sits 2/3 below it, in 4 of full scale
    deviations = records.nonlinearity_pct([0.0, 1.0, 2.0], [0.0, 1.0, 4.0])
    assert deviations[1] == pytest.approx(-100 * (2 / 3) / 4)
    assert deviations[0] == pytest.approx(100 * (1 / 3) / 4)
    with pytest.raises(measure.MeasureError):
        records.straight_line([1.0], [1.0])
    with pytest.raises(measure.MeasureError):
        records.nonlinearity_pct(xs, [2.0] * 4)


def test_worst_magnitude_in_both_orders():
    assert records.worst_magnitude([0.1, -0.3, 0.2]) == -0.3
    assert records.worst_magnitude([0.2, -0.3, 0.1][::-1]) == -0.3
    assert records.worst_magnitude([0.4, -0.3]) == 0.4
    assert records.worst_magnitude([-0.3, 0.4]) == 0.4
    with pytest.raises(measure.MeasureError):
        records.worst_magnitude([])


def test_interferer_patterns():
    patterns = list(records.interferer_patterns(2))
    assert len(patterns) == 128 and len({tuple(pattern) for pattern in patterns}) == 128
    assert all(pattern[2] == 0 and all(abs(bit) == 1 for channel, bit in enumerate(pattern) if channel != 2) for pattern in patterns)


def test_worst_margin_without_losses_is_near_full_chips():
    ideal = model.Parameters(72e3, 0.95e-12)
    found = records.worst_margin(ideal, 0)
    assert found["chips"] == pytest.approx(48 / 64)
    # 44 of the 63 integrated chips once chip 0 is blanked
    assert found["margin"] == pytest.approx(44 / 63, rel=1e-9)
    assert found["alone"] == pytest.approx(model.gain(ideal) * 5e-3)
    # brute force over both data, the pattern returned is the smallest
    for pattern in records.interferer_patterns(0):
        for bit in (1, -1):
            data = list(pattern)
            data[0] = bit
            share = model.period_output(ideal, model.line_chips(data, 5e-3), 0) * bit / found["alone"]
            assert share >= found["margin"] - 1e-12


def test_worst_margin_falls_with_alpha():
    assert records.worst_margin(TYPICAL, 5)["margin"] < records.worst_margin(dataclasses.replace(TYPICAL, alpha=1.0), 5)["margin"]


def test_draw_parts_spreads():
    parts = records.draw_parts(20000, 3, 0.8e-12, 1e-3, 6e-3)
    assert parts[:3] == records.draw_parts(3, 3, 0.8e-12, 1e-3, 6e-3)
    above = [part.sheet - records.SHEET_OHMS for part in parts if part.sheet > records.SHEET_OHMS]
    below = [records.SHEET_OHMS - part.sheet for part in parts if part.sheet < records.SHEET_OHMS]
    # the mean of a half-normal is sigma sqrt(2 / pi)
    assert statistics.mean(above) == pytest.approx(15.0 * 0.7979, rel=0.03)
    assert statistics.mean(below) == pytest.approx(16.0 * 0.7979, rel=0.03)
    assert statistics.stdev(part.mim for part in parts) / 0.8e-12 == pytest.approx(0.115 / 3, rel=0.03)
    assert statistics.mean(part.offset for part in parts) == pytest.approx(1e-3, abs=2e-4)
    assert statistics.stdev(part.offset for part in parts) == pytest.approx(6e-3, rel=0.03)


def test_temperature_coefficients():
    temperatures = [-40.0, 27.0, 85.0]
    resistances = [[r * (1 + 1e-3 * (t - 27)) for r in (90e3, 60e3)] for t in temperatures]
    assert records.temperature_coefficients(temperatures, resistances) == [pytest.approx(1e-3), pytest.approx(1e-3)]
    falling = [[r * (1 - 2e-4 * (t - 27)) for r in (90e3,)] for t in temperatures]
    assert records.temperature_coefficients(temperatures, falling) == [pytest.approx(-2e-4)]
    with pytest.raises(measure.MeasureError):
        records.temperature_coefficients([-40.0, 85.0], resistances[::2])


def trim_setup():
    resistances = [83.7e3 / 1.038 ** index for index in range(16)]
    nominal = records.Point(1.8, 27.0, 1.2, 0.97, 0.997)
    points = [records.Point(1.62, -40.0, 1.2, 0.96, 0.996), records.Point(1.98, 85.0, 1.2, 0.98, 0.997)]
    return resistances, nominal, points


def test_trim_part_picks_the_nearest_code_and_moves_with_temperature():
    resistances, nominal, points = trim_setup()
    part = records.Part(records.SHEET_OHMS, 0.8e-12, 2e-3)
    result = records.trim_part(part, resistances, [1e-3] * 16, nominal, points, fixed=1e3)
    gains = [model.gain(model.Parameters(resistance, 0.8e-12 * 1.2, window=0.97, alpha=0.997)) for resistance in resistances]
    assert result["trim"] == min(range(16), key=lambda index: abs(gains[index] - 16))
    assert result["gain"] == pytest.approx(gains[result["trim"]])
    # hot raises R by 5.8%, so the gain falls by about that much with the window's 1% rise
    hot = result["gains"][(1.98, 85.0)]
    assert hot / result["gain"] == pytest.approx(1 / 1.058 * 0.98 / 0.97, rel=1e-3)
    high = records.trim_part(records.Part(records.SHEET_OHMS * 1.1, 0.8e-12, 2e-3), resistances, [1e-3] * 16, nominal, points, fixed=1e3)
    assert high["trim"] > result["trim"]
    assert result["residual_offset"] != 0


def test_part_resistances_keep_the_fixed_part():
    part = records.Part(2 * records.SHEET_OHMS, 0.8e-12, 0.0)
    assert records.part_resistances(part, [11e3], fixed=1e3) == [pytest.approx(21e3)]


def test_yield_summary_ranks_in_both_orders():
    def result(gain, far):
        return {"gain": gain, "gains": {(1.62, -40.0): gain, (1.98, 85.0): far}}

    results = [result(16.1, 16.5), result(15.5, 17.9), result(16.4, 14.0)]
    summary = records.yield_summary(results)
    assert summary["nominal_pass"] == 1 and summary["pvt_pass"] == 1
    assert summary["nominal_ranked"][0] == 1 and summary["pvt_ranked"][0] == 2
    summary = records.yield_summary(results[::-1])
    assert summary["nominal_ranked"][0] == 1 and summary["pvt_ranked"][0] == 0
    with pytest.raises(measure.MeasureError):
        records.yield_summary([])


def test_offset_per_volt_without_losses():
    ideal = model.Parameters(72e3, 0.95e-12)
    _, per_offset = records.pattern_outputs(ideal, 0, 5e-3)
    # chip 0 of channel 0 is high and blanked, so a positive offset leaves +15 ns of integration
    assert per_offset == pytest.approx(ideal.rate * 15e-9)


def test_offset_trials():
    without, with_offset, bits = records.offset_trials(TYPICAL, 2000, 5, 0.0)
    assert without == with_offset
    assert records.overlap(without, with_offset, -1.6, 1.6, 160) == pytest.approx(1.0)
    assert records.largest_quantile_shift(without, with_offset) == 0
    assert records.smallest_margin(without, bits) > 0.69
    assert records.offset_trials(TYPICAL, 50, 5, 10e-3)[1] == records.offset_trials(TYPICAL, 50, 5, 10e-3)[1]
    alone = [1.0 if bit == 1 else -1.0 for bit in bits]
    # the worst interferers take 19 of the 63 integrated chips
    assert all(abs(value - ideal) <= 19 / 63 + 1e-9 for value, ideal in zip(without, alone))


def test_histogram_overlap_and_quantiles():
    assert records.histogram([0.05, 0.15, 0.15, 1.0, 2.0], 0.0, 1.0, 10) == [1, 2, 0, 0, 0, 0, 0, 0, 0, 1]
    first = [0.05] * 10
    assert records.overlap(first, [0.05] * 5 + [0.55] * 5, 0.0, 1.0, 10) == pytest.approx(0.5)
    values = [index / 100 for index in range(101)]
    shifted = [value + 0.02 for value in values]
    assert records.largest_quantile_shift(values, shifted) == pytest.approx(0.02)
    assert records.largest_quantile_shift(shifted, values) == pytest.approx(-0.02)
    with pytest.raises(measure.MeasureError):
        records.overlap([], first, 0.0, 1.0, 10)
    with pytest.raises(measure.MeasureError):
        records.largest_quantile_shift(values, [])


def test_smallest_margin_in_both_orders():
    assert records.smallest_margin([0.9, -0.8, 0.7], [1, -1, 1]) == pytest.approx(0.7)
    assert records.smallest_margin([0.7, -0.8, 0.9], [1, -1, 1]) == pytest.approx(0.7)
    assert records.smallest_margin([0.9, 0.1], [1, -1]) == pytest.approx(-0.1)
    with pytest.raises(measure.MeasureError):
        records.smallest_margin([0.9], [1, -1])


def test_at_point():
    header = ".include x\n.temp 27\n.param vdd=1.8\n"
    moved = records_bench.at_point(header, 1.62, -40)
    assert ".param vdd=1.62" in moved and ".temp -40" in moved and "1.8" not in moved
    with pytest.raises(measure.MeasureError):
        records_bench.at_point(".temp 27\n", 1.62, -40)


def test_characterize_amplitude_is_put_back():
    with records_bench.characterize_amplitude(5e-3):
        assert trim.CHARACTERIZE_AMPLITUDE == 5e-3
    assert trim.CHARACTERIZE_AMPLITUDE == 20e-3


def write_offsets(folder, values):
    for index, value in enumerate(values, start=1):
        sample = folder / "spec" / "ota_offset" / f"tt_sample_{index}"
        sample.mkdir(parents=True)
        (sample / "command.log").write_text(value)


def test_offset_samples(tmp_path):
    write_offsets(tmp_path / "good", ["offset_mv = 3.2\n", "offset_mv = -5.1\n"])
    assert records_bench.offset_samples(tmp_path / "good") == [pytest.approx(3.2e-3), pytest.approx(-5.1e-3)]
    with pytest.raises(measure.MeasureError):
        records_bench.offset_samples(tmp_path / "none")
    write_offsets(tmp_path / "garbled", ["offset_mv = 3.2\n", "offset = nan\n"])
    with pytest.raises(measure.MeasureError):
        records_bench.offset_samples(tmp_path / "garbled")


def fake_characterize(folder, header, netlist, vdd, temp, amplitude=None):
    amplitude = trim.CHARACTERIZE_AMPLITUDE if amplitude is None else amplitude
    found = model.Parameters(72e3 * (1 + 1e-3 * (temp - 27)), 0.95e-12, window=0.97, alpha=0.998 - 0.05 * amplitude, temperature=temp)
    return trim.Characterization(tuple(83.7e3 / 1.038 ** index for index in range(16)), 0.8e-12, found)


def fake_run(folder, name, text):
    temp = float(text.splitlines()[0].split(", ")[-1].rstrip(" C"))
    currents = {f"current{index}": 50e-3 / (83.7e3 / 1.038 ** index * (1 + 1e-3 * (temp - 27)) - 1e3) for index in range(16)}
    return {**currents, "cf_first": 1.25, "cf_second": 2.5}


@pytest.fixture
def record_folders(tmp_path, monkeypatch):
    monkeypatch.setattr(records_bench, "characterize", fake_characterize)
    monkeypatch.setattr(records_bench.decks, "run", fake_run)
    monkeypatch.setattr(records_bench, "leak_at", lambda *args: (0.002, -0.001))
    monkeypatch.setattr(records_bench, "PAPER_TRIALS", 2000)
    monkeypatch.setattr(records_bench, "PARTS", 50)
    header = ".temp 27\n.param vdd=1.8\n"
    for corner in record_page.CORNERS:
        folder = tmp_path / "corners" / "spec" / "model_records" / corner
        folder.mkdir(parents=True)
        result = records_bench.corner(folder, header, "netlist", 1.8, 27.0)
        result.update({"record": "corner", "corner": corner})
        (folder / "records.json").write_text(json.dumps(result))
    write_offsets(tmp_path / "offsets", ["offset_mv = 3.2\n", "offset_mv = -5.1\n"])
    folder = tmp_path / "trim" / "spec" / "model_trim" / "tt"
    folder.mkdir(parents=True)
    result = records_bench.trimmed_parts(folder, header, "netlist", tmp_path / "offsets")
    result.update({"record": "trim", "corner": "tt"})
    (folder / "records.json").write_text(json.dumps(result))
    return tmp_path


def page_arguments(folder):
    return ["--corners", str(folder / "corners"), "--trim", str(folder / "trim"), "--offsets", str(folder / "offsets"),
            "--commit", "abc1234", "--image", str(folder / "offset.png")]


def test_page_from_the_records(record_folders, capsys):
    assert record_page.main(page_arguments(record_folders)) == 0
    text = capsys.readouterr().out
    assert text.startswith("# Model records")
    assert "abc1234" in text and "make model-records" in text
    assert "| 0 | 0.7500 |" in text
    assert "of 50 |" in text
    assert (record_folders / "offset.png").stat().st_size > 1000


def test_page_fails_on_a_missing_corner(record_folders, capsys):
    (record_folders / "corners" / "spec" / "model_records" / "ss_cold" / "records.json").unlink()
    assert record_page.main(page_arguments(record_folders)) == 1
    assert "ss_cold" in capsys.readouterr().err


def test_page_fails_on_a_garbled_record(record_folders, capsys):
    path = record_folders / "corners" / "spec" / "model_records" / "tt" / "records.json"
    found = json.loads(path.read_text())
    del found["margins"]
    path.write_text(json.dumps(found))
    assert record_page.main(page_arguments(record_folders)) == 1
    path.write_text("{not json")
    assert record_page.main(page_arguments(record_folders)) == 1
    assert "unreadable" in capsys.readouterr().err


def test_page_fails_on_another_offset_run(record_folders):
    write_offsets(record_folders / "other", ["offset_mv = 1\n", "offset_mv = 2\n", "offset_mv = 3\n"])
    arguments = page_arguments(record_folders)
    arguments[arguments.index("--offsets") + 1] = str(record_folders / "other")
    assert record_page.main(arguments) == 1
