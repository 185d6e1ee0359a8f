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


def test_keep_takes_a_missing_logs_row_from_the_old_record_and_a_new_log_over_it(tmp_path):
    old = ("| Corner | Bench | Figures | Rows | Commit |\n|---|---|---|---|---|\n"
           "| ff_hot_low | alpha | alpha=0.99 | alpha, met | 1111111 |\n"
           "| ff_hot_low | loop | pm_dm_deg=56 | pm_dm, met | 1111111 |\n")
    write(tmp_path, "ff_hot_low.loop.log", "loop ff_hot_low: pm_dm_deg=52\nrow pm_dm, missed\nexit 1 commit 2222222\n")
    kept = crossings.kept_rows(old)
    lines = crossings.table(tmp_path, ["ff_hot_low", "ss_cold_low"], ["alpha", "loop"], kept)
    assert lines[2] == "| ff_hot_low | alpha | alpha=0.99 | alpha, met | 1111111 |"
    assert lines[3] == "| ff_hot_low | loop | pm_dm_deg=52 | pm_dm, missed<br>run failed, exit 1 | 2222222 |"
    # a corner that the old record lacks and that has no log is still a failure
    assert "missing log" in lines[4] and "missing log" in lines[5]


def test_keep_refuses_a_record_with_a_row_twice():
    old = "| ff_hot_low | loop | a | b | 1 |\n| ff_hot_low | loop | c | d | 2 |\n"
    with pytest.raises(crossings.RecordError):
        crossings.kept_rows(old)


def test_main_with_keep_reads_the_old_record(tmp_path, capsys):
    record = tmp_path / "old.md"
    record.write_text("| ss_cold_low | loop | pm_dm_deg=49 | pm_dm, missed | 3333333 |\n")
    folder = tmp_path / "logs"
    folder.mkdir()
    assert crossings.main([str(folder), "--corners", "ss_cold_low", "--benches", "loop", "--keep", str(record)]) == 0
    assert "| ss_cold_low | loop | pm_dm_deg=49 | pm_dm, missed | 3333333 |" in capsys.readouterr().out
