import shutil

import pytest

from tiscode import logic_reset

CLEAN = """outputs at start: 0110100
5 strobes
checked 2785 of 2785 clock edges, 19495 output samples
unknowns = 0
"""

UNKNOWN = """outputs at start: xxxxxxx
unknown data is x at 33.000 ns
unknown data is x at 35.500 ns
unknown valid is z at 35.500 ns
5 strobes
checked 2785 of 2785 clock edges, 19495 output samples
unknowns = 3
"""


def test_clean_log_counts_no_unknown():
    assert logic_reset.parse_log(CLEAN, start_x=False) == (0, 19495)


def test_unknown_samples_are_counted():
    assert logic_reset.parse_log(UNKNOWN, start_x=True) == (3, 19495)


@pytest.mark.parametrize("text", [
    "",
    CLEAN.replace("unknowns = 0\n", ""),
    CLEAN.replace("unknowns = 0", "unknowns = many"),
    CLEAN + "$finish called\n",
    CLEAN.replace("outputs at start: 0110100\n", ""),
    CLEAN.replace("checked 2785 of 2785", "checked 2000 of 2785"),
    CLEAN.replace("checked 2785 of 2785", "checked 0 of 0").replace("19495", "0"),
    CLEAN.replace("19495 output samples", "19488 output samples"),
    CLEAN.replace("checked", "looked at"),
    CLEAN.replace("unknowns = 0", "unknowns = 2"),
    UNKNOWN.replace("unknowns = 3", "unknowns = 0"),
])
def test_garbled_or_short_log_fails(text):
    with pytest.raises(logic_reset.BenchError):
        logic_reset.parse_log(text, start_x=False)


def test_flops_that_start_known_fail_the_unknown_start():
    with pytest.raises(logic_reset.BenchError):
        logic_reset.parse_log(CLEAN, start_x=True)
    with pytest.raises(logic_reset.BenchError):
        logic_reset.parse_log(CLEAN.replace("0110100", "xxx0xxx"), start_x=True)


def test_missing_gate_netlist_fails(tmp_path, monkeypatch, capsys):
    if shutil.which("iverilog") is None:
        pytest.skip("iverilog is not installed")
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "sequencer.sv").write_text("module sequencer; endmodule\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(logic_reset, "NETLISTS", ["gates"])
    assert logic_reset.main(["--out", str(tmp_path / "out")]) == 1
    assert "unknowns =" not in capsys.readouterr().out


def test_reset_test_without_iverilog_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_reset.main(["--out", str(tmp_path / "out")]) == 1
