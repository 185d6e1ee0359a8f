import pytest

from tiscode import datasheet_rows

OFFSET = {"name": "offset", "min": -1.0, "max": 1.0, "unit": "mV"}
ALPHA = {"name": "alpha", "min": 0.995}
POWER = {"name": "power", "max": 4.0, "unit": "mW"}


def test_worst_takes_the_smallest_margin_in_either_order():
    assert datasheet_rows.worst([-0.4, 0.9], OFFSET) == 0.9
    assert datasheet_rows.worst([0.9, -0.4], OFFSET) == 0.9
    assert datasheet_rows.worst([-0.95, 0.9], OFFSET) == -0.95
    assert datasheet_rows.worst([0.9972, 0.9980], ALPHA) == 0.9972
    assert datasheet_rows.worst([0.9980, 0.9972], ALPHA) == 0.9972
    assert datasheet_rows.worst([3.3, 1.0], POWER) == 3.3


def test_margin_is_negative_when_missed():
    assert datasheet_rows.margin(1.025, OFFSET) == pytest.approx(-0.025)
    assert datasheet_rows.margin(0.99, ALPHA) == pytest.approx(-0.005)
    assert datasheet_rows.margin(2.0, POWER) == pytest.approx(2.0)


def test_table_marks_misses_and_rows_not_run(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\n'
                    'offset,"ss_cold, 3sigma of 20 samples",-0.5,mV,extracted\n'
                    'offset,"ss_cold, 3sigma of 20 samples",1.025,mV,extracted\n'
                    'alpha,tt,0.9973,,extracted\nalpha,ff_hot,0.9971,,extracted\n')
    text = datasheet_rows.table(datasheet_rows.read_values(path), [OFFSET, ALPHA, POWER], ["tt", "ss_cold", "ff_hot"], "R10")
    assert "| offset | -1 to 1 mV |  | 1.025 (missed) |  |" in text and text.count("| missed |") == 1
    assert "| alpha | at least 0.995 | 0.9973 |  | 0.9971 |" in text and "| R10 | met |" in text
    assert "| power | at most 4 mW |  |  |  |" in text and "| not run |" in text


def test_status_of_stretch_and_reported_rows():
    found = {"tt": [81.8], "ff_hot": [120.0]}
    assert datasheet_rows.status(found, {"name": "noise", "max": 100, "stretch": True}) == "missed (stretch)"
    assert datasheet_rows.status({"tt": [81.8]}, {"name": "noise", "max": 100, "stretch": True}) == "met (stretch)"
    assert datasheet_rows.status({"tt": [15.8]}, {"name": "gain_untrimmed", "stretch": True}) == "reported"
    assert datasheet_rows.status({}, ALPHA) == "not run"


def test_a_garbled_or_empty_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nalpha,tt,abc\n")
    with pytest.raises(datasheet_rows.TableError):
        datasheet_rows.read_values(path)
    path.write_text("row,where,value\n")
    with pytest.raises(datasheet_rows.TableError):
        datasheet_rows.read_values(path)
    path.write_text("name,value\nalpha,1\n")
    with pytest.raises(datasheet_rows.TableError):
        datasheet_rows.read_values(path)
    assert datasheet_rows.main(["--values", str(tmp_path / "missing.csv"), "--limits", "signoff/correlator.limits.toml",
                                "--run", "R0"]) == 1
