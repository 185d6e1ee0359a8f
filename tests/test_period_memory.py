import pytest

from tiscode import measure, period_memory


def periods(memory, offset=3e-3, full=0.16, opening=0.0):
    held, previous = [], 0.0
    for index, bit in enumerate(period_memory.DATA):
        value = bit * full * (1 - opening if index == 0 else 1) + offset + memory * previous
        held.append(value)
        previous = value
    return held


@pytest.mark.parametrize("memory", [0.0056, -0.002])
def test_memory_from_the_pairs_after_the_opening_period(memory):
    found, positive, negative, deficit = period_memory.figures(periods(memory, opening=0.005))
    assert found == pytest.approx(memory, rel=1e-3)
    assert positive == pytest.approx(memory, rel=1e-2) and negative == pytest.approx(memory, rel=1e-9)
    assert deficit == pytest.approx(0.005, rel=1e-2)


def test_the_opening_period_does_not_move_the_memory():
    low = period_memory.figures(periods(0.001, opening=0.01))[0]
    assert low == pytest.approx(period_memory.figures(periods(0.001))[0], rel=1e-3)
    assert period_memory.figures(periods(0.001, opening=-0.01))[3] == pytest.approx(-0.01, rel=1e-2)


def test_a_short_or_inverted_record_fails():
    with pytest.raises(measure.MeasureError):
        period_memory.figures(periods(0.001)[:4])
    with pytest.raises(measure.MeasureError):
        period_memory.figures([-value for value in periods(0.001)])


def test_page_names_the_largest_memory_in_either_order(tmp_path):
    for corner, memory in (("ss_cold", 0.097), ("tt", 0.02)):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "command.log").write_text(
            f"memory_pct = {memory}\nmemory_positive_pct = {memory}\nmemory_negative_pct = {memory}\nfirst_deficit_pct = -0.1\n")
    text = period_memory.page(period_memory.read_corners(tmp_path), "abc1234")
    assert "0.097% at ss_cold" in text and "abc1234" in text
    (tmp_path / "tt" / "command.log").write_text("memory_pct = 0.2\nmemory_positive_pct = 0.2\nmemory_negative_pct = 0.2\n"
                                                 "first_deficit_pct = 0\n")
    assert "0.200% at tt" in period_memory.page(period_memory.read_corners(tmp_path), "abc1234")


def test_a_garbled_run_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("memory_pct = 0.1\n")
    with pytest.raises(measure.MeasureError):
        period_memory.read_corners(tmp_path)
    with pytest.raises(measure.MeasureError):
        period_memory.read_corners(tmp_path / "none")
