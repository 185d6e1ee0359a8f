import importlib.util
import json
import pathlib

import pytest

from tiscode import code, logic_bench, model

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_testbench():
    spec = importlib.util.spec_from_file_location("sequencer_model_tb", ROOT / "tests" / "logic" / "sequencer_model_tb.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def results(**changes):
    base = {"failures": ["wrong decision for period 3", "extra valid at period 4 clock 9 rising edge"],
            "planned": 49, "checked": 49, "channels": list(range(8)), "complete": True}
    base.update(changes)
    return json.dumps(base)


def test_results_give_each_failure_and_the_periods_checked():
    failures, checked = logic_bench.read_results(results())
    assert failures == ["wrong decision for period 3", "extra valid at period 4 clock 9 rising edge"]
    assert checked == 49
    assert logic_bench.read_results(results(failures=[])) == ([], 49)


@pytest.mark.parametrize("text", [
    "",
    '{"failures": [], "planned": 49',
    "[]",
    results(complete=False),
    results(checked=48),
    results(checked=50),
    results(planned=0, checked=0),
    results(planned="49"),
    results(checked=True),
    results(failures=3),
    results(failures=[1, 2]),
    results(channels=[0, 1, 2, 3, 4, 5, 6]),
])
def test_garbled_or_short_results_fail(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_results(text)


def test_missing_results_key_fails():
    data = json.loads(results())
    del data["failures"]
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_results(json.dumps(data))


XUNIT = """<testsuites><testsuite name="all" package="all" tests="{tests}" failures="{failures}" errors="0">
<testcase name="sequencer_drives_the_model" classname="sequencer_model_tb"/></testsuite></testsuites>"""


@pytest.mark.parametrize("tests, failures, passes", [(1, 0, True), (1, 1, False), (0, 0, False), (2, 0, False)])
def test_cocotb_outcome_needs_one_passing_test(tmp_path, tests, failures, passes):
    path = tmp_path / "results.xml"
    path.write_text(XUNIT.format(tests=tests, failures=failures))
    if passes:
        logic_bench.read_outcome(path)
    else:
        with pytest.raises(logic_bench.BenchError):
            logic_bench.read_outcome(path)


def test_missing_cocotb_outcome_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_outcome(tmp_path / "results.xml")


def test_bench_without_iverilog_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_bench.main(["--out", str(tmp_path / "out")]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_bench_without_a_work_folder_exits_non_zero(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_bench.main([]) == 2


def test_plan_decides_every_channel_over_many_periods():
    testbench = load_testbench()
    plan = testbench.make_plan()
    assert len(plan.channels) >= 40
    assert sorted(set(plan.channels.values())) == list(range(code.CHANNELS))
    # every release makes clock 0 of a line period the second rising edge after E1
    for first, channel in plan.releases:
        assert (first + 2 - testbench.LINE_START) % testbench.CLOCKS == 0
    for entries in plan.actions.values():
        assert all(0.05 < offset < testbench.HALF_NS - 0.05 for offset, _, _ in entries)


def test_plan_releases_with_exactly_the_setup_and_the_hold_time():
    testbench = load_testbench()
    plan = testbench.make_plan()
    rises = [(half, offset) for half, entries in plan.actions.items() for offset, name, value in entries
             if name == "rst_n" and value == 1]
    edges = sorted(first for first, _ in plan.releases)
    times = sorted(testbench.FIRST_RISE_NS + half * testbench.HALF_NS + offset for half, offset in rises)
    gaps = [testbench.FIRST_RISE_NS + edge * testbench.CLOCK_NS - time for edge, time in zip(edges, times)]
    assert sorted(gaps) == pytest.approx([1.0, 1.0, 4.0])


def test_line_chips_follow_each_channel_code_and_data():
    testbench = load_testbench()
    line = testbench.Line(4)
    bits = line.bits(2)
    start = testbench.LINE_START + 2 * testbench.CLOCKS
    for chip in (0, 1, 37, 63):
        expected = testbench.AMPLITUDE * sum(bit * code.signs(channel)[chip] for channel, bit in enumerate(bits))
        for clock in range(4):
            assert line.at_clock(start + 4 * chip + clock) == pytest.approx(expected)
    # clocks before the first line period belong to period -1
    assert line.at_clock(testbench.LINE_START - 1) == pytest.approx(line.period_chips(-1)[63])


def test_held_tolerance_catches_a_tenth_of_one_chip():
    testbench = load_testbench()
    chip = model.Parameters(72e3, 0.812e-12).rate * testbench.AMPLITUDE * 15e-9
    assert testbench.HELD_TOLERANCE < 0.1 * chip
