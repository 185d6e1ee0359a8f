import pytest

from tiscode import crossings

LOG = """alpha ff_hot_low: positive_before=0.15, alpha=0.9991
row alpha, met on the schematic: 0.9991 (at least 0.995) at ff_hot_low
Not a sign-off.
exit 0 commit abc1234
"""


def write(folder, name, text):
    (folder / name).write_text(text)


def test_figures_and_rows_of_the_named_corner(tmp_path):
    write(tmp_path, "ff_hot_low.alpha.log", LOG + "alpha tt: alpha=2\n")
    figures, rows, status, commit = crossings.read_log(tmp_path / "ff_hot_low.alpha.log", "alpha", "ff_hot_low")
    assert figures == ["positive_before=0.15, alpha=0.9991"]
    assert rows == ["alpha, met on the schematic: 0.9991 (at least 0.995) at ff_hot_low"]
    assert status == 0 and commit == "abc1234"


def test_failed_run_and_missing_log_are_written_as_failures(tmp_path):
    write(tmp_path, "ss_hot_high.alpha.log", "ngspice error\nexit 1\n")
    lines = crossings.table(tmp_path, ["ss_hot_high", "ff_hot_low"], ["alpha"])
    assert "run failed, exit 1" in lines[2]
    assert "missing log" in lines[3]


def test_log_without_exit_line_fails(tmp_path):
    write(tmp_path, "ff_hot_low.alpha.log", LOG.replace("exit 0 commit abc1234\n", ""))
    with pytest.raises(crossings.RecordError):
        crossings.read_log(tmp_path / "ff_hot_low.alpha.log", "alpha", "ff_hot_low")


def test_run_with_exit_zero_but_no_row_is_not_a_pass(tmp_path):
    write(tmp_path, "ff_hot_low.loop.log", "loop ff_hot_low: pm_dm_deg=60\nexit 0\n")
    lines = crossings.table(tmp_path, ["ff_hot_low"], ["loop"])
    assert lines[2].endswith("| no row printed | unknown |")
