import pytest

from tiscode import measure, model, trim


def probes(resistance, capacitance, window, alpha, offset, reset=0.4e-3):
    """Held outputs at the characterization's probes, from the model's equations for both frames."""
    rate = 1 / (resistance * capacitance)
    codes = trim.characterize_codes()
    values = {}
    for frame, sign in enumerate((1, -1)):
        line = trim.characterize_line(sign)
        held = reset
        values[f"reset{frame}"] = held
        held += (line[0] - offset) * trim.steady_seconds() * rate
        values[f"steady{frame}"] = held
        for n in range(trim.STEADY_CHIPS, trim.FRAME_CHIPS):
            if codes[n] != codes[n - 1]:
                held *= alpha
            level = 2 * codes[n] - 1
            held += level * (line[n] - offset) * model.WINDOWS_S[1] * rate * window
            if n == trim.STEADY_CHIPS + trim.CORRELATED_CHIPS - 1:
                values[f"correlated{frame}"] = held
        values[f"swapped{frame}"] = held
    return values


@pytest.mark.parametrize("offset", [0.0, 15e-3, -15e-3])
def test_characterization_recovers_capacitance_window_and_alpha(offset):
    found = trim.characterization(probes(65e3, 0.9e-12, 0.97, 0.9975, offset), 65e3)
    assert found["capacitance"] == pytest.approx(0.9e-12, rel=1e-9)
    assert found["window"] == pytest.approx(0.97, rel=1e-9)
    assert found["alpha"] == pytest.approx(0.9975, rel=1e-12)


def test_characterization_refuses_a_frame_that_did_not_integrate():
    values = probes(65e3, 0.9e-12, 0.97, 0.9975, 0.0)
    values["steady0"], values["steady1"] = values["steady1"], values["steady0"]
    with pytest.raises(measure.MeasureError):
        trim.characterization(values, 65e3)
    del values["swapped1"]
    with pytest.raises(measure.MeasureError):
        trim.characterization(values, 65e3)


def test_the_code_follows_the_chips_from_the_first_correlated_one():
    codes = trim.characterize_codes()
    assert codes[:trim.STEADY_CHIPS] == [1] * trim.STEADY_CHIPS
    changes = sum(first != second for first, second in zip(codes, codes[1:]))
    assert changes == trim.CORRELATED_CHIPS + trim.SWAPS
    line = trim.characterize_line(-1)
    assert all(value * (2 * bit - 1) < 0 for value, bit in zip(line[trim.STEADY_CHIPS:trim.STEADY_CHIPS + trim.CORRELATED_CHIPS],
                                                            codes[trim.STEADY_CHIPS:]))
    assert line[-trim.SWAPS:] == [0.0] * trim.SWAPS


def test_measurement_reads_every_code_with_the_line_source():
    values = {f"current{code}": trim.FORCED / (90e3 / 1.037 ** code) for code in range(16)}
    values.update(cf_first=1.0e-3, cf_second=2.25e-3)
    resistances, mim = trim.measured(values)
    assert resistances[0] == pytest.approx(91e3) and resistances[15] == pytest.approx(90e3 / 1.037 ** 15 + 1e3)
    assert mim == pytest.approx(0.8e-12)
    values["current3"] = -values["current3"]
    with pytest.raises(measure.MeasureError):
        trim.measured(values)
    del values["cf_second"]
    with pytest.raises(measure.MeasureError):
        trim.measured(values)


def test_measurement_deck_holds_the_strings_at_vcm_through_the_blank_pair():
    text = trim.measurement_deck(".temp 85\n", "cells.spice", 1.62, 27)
    assert ".temp 27" in text and ".temp 85" not in text
    assert text.count(" rtrim\n") == 16
    # connect switch off, vcm switch on, exactly as while rst_n is low
    assert "xstring0 inp0 sum0 vcm 0 vdda tovcm 0 sel0_0 sel0_1" in text
    assert "xdecode5 vdda 0 vdda 0 sel5_0" in text and text.count(" trimdec\n") == 16
    assert "vforced forced 0 0.65" in text


def reference(alpha=0.9975):
    parameters = model.Parameters(65e3, 0.9e-12, window=0.98, alpha=alpha)
    return trim.Characterization(tuple(90e3 / 1.037 ** code for code in range(16)), 0.85e-12, parameters)


def test_choose_takes_the_code_nearest_16_in_either_order():
    characterized = reference()
    code, gains = trim.choose(characterized.resistances, characterized.mim, characterized)
    assert all(second > first for first, second in zip(gains, gains[1:]))
    assert abs(gains[code] - 16) == min(abs(value - 16) for value in gains)
    reverse, reversed_gains = trim.choose(characterized.resistances[::-1], characterized.mim, characterized)
    assert reverse == 15 - code and reversed_gains == pytest.approx(gains[::-1])


def test_choose_follows_the_part_mim_and_alpha():
    characterized = reference()
    code, gains = trim.choose(characterized.resistances, characterized.mim, characterized)
    larger, larger_gains = trim.choose(characterized.resistances, 1.1 * characterized.mim, characterized)
    assert larger_gains[5] == pytest.approx(gains[5] / 1.1, rel=1e-3)
    assert larger > code
    lossless = reference(alpha=1.0)
    _, ideal = trim.choose(lossless.resistances, lossless.mim, lossless)
    assert all(value < perfect for value, perfect in zip(gains, ideal))
