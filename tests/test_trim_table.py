import math

import pytest

from tiscode import measure, trim_table


def test_balance_moves_the_table_toward_the_tighter_end():
    slow = [12 / 1.28 * 1.037 ** code for code in range(16)]
    fast = [12 / 0.75 * 1.037 ** code for code in range(16)]
    high, low = trim_table.margins(slow, fast)
    assert high == pytest.approx(slow[-1] / 16) and low == pytest.approx(16 / fast[0])
    scale = trim_table.balance(slow, fast)
    assert slow[-1] / scale / 16 == pytest.approx(16 / (fast[0] / scale))
    # the fast end has no margin here, so the resistances must grow
    assert scale > 1


def test_balance_fails_when_the_span_is_too_short():
    slow = [14 * 1.01 ** code for code in range(16)]
    fast = [17 * 1.01 ** code for code in range(16)]
    with pytest.raises(measure.MeasureError):
        trim_table.balance(slow, fast)
    with pytest.raises(measure.MeasureError):
        trim_table.margins(slow[:15], fast)


def test_lengths_rebuild_the_present_string():
    base, steps = trim_table.lengths(95.5e3)
    assert base == pytest.approx(27.01, abs=0.01)
    assert steps[14] == pytest.approx(3.29, abs=0.01)
    assert steps[0] == pytest.approx(6.31, abs=0.01)
    with pytest.raises(measure.MeasureError):
        trim_table.lengths(3e3)


def test_read_gains_needs_every_code(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("".join(f"gain{code} = {12 * 1.037 ** code}\n" for code in range(16)))
    assert trim_table.read_gains(log)[15] == pytest.approx(12 * 1.037 ** 15)
    log.write_text("".join(f"gain{code} = 12\n" for code in range(15)))
    with pytest.raises(measure.MeasureError):
        trim_table.read_gains(log)


def test_fit_removes_an_alternating_error_and_keeps_level_and_step():
    exact = [12 * 1.037 ** code for code in range(16)]
    read = [gain * (1.0065 if code % 2 == 0 else 0.9935) for code, gain in enumerate(exact)]
    line = trim_table.fitted(read)
    # the alternation is nearly balanced over 16 codes, so the ends come back within 0.2%
    assert line[0] == pytest.approx(exact[0], rel=2e-3)
    assert line[15] == pytest.approx(exact[15], rel=2e-3)
    assert line[1] / line[0] == pytest.approx(1.037, rel=2e-4)
    # a table falling with the code is read as falling, not flipped
    falling = trim_table.fitted(exact[::-1])
    assert falling[0] == pytest.approx(exact[15], rel=1e-9) and falling[15] == pytest.approx(exact[0], rel=1e-9)
    with pytest.raises(measure.MeasureError):
        trim_table.fitted(exact[:15])
    with pytest.raises(measure.MeasureError):
        trim_table.fitted([0.0] + exact[1:])
