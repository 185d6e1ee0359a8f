import json

import pytest

from tiscode import flow_bench
from tiscode.flow_bench import ReportError


def path_report(port, arrival_ns, edge="fall", kind="output_delay"):
    check = {
        "type": kind,
        "endpoint": port,
        "source_clock_edge": edge,
        "source_path": [{"pin": "code_flop/Q", "arrival": 1e-9}, {"pin": port, "arrival": arrival_ns * 1e-9}],
        "data_arrival_time": arrival_ns * 1e-9,
    }
    return json.dumps({"checks": [check]})


def corner(setup, hold, skew, antenna=0, slew=0):
    return {"setup": setup, "hold": hold, "skew": skew, "antenna": antenna,
            "electrical": {"max_slew": slew, "max_capacitance": 0, "max_fanout": 0}}


# worst slack

def test_worst_slack_reads_its_side():
    assert flow_bench.worst_slack("worst slack max -1.0390\n", "max") == pytest.approx(-1.039)
    assert flow_bench.worst_slack("worst slack min 0.5062\n", "min") == pytest.approx(0.5062)


@pytest.mark.parametrize("text", ["", "worst slack min 0.5\n", "worst slack max INF?\n",
                                  "worst slack max 0.1\nworst slack max 0.2\n"])
def test_worst_slack_refuses_missing_or_garbled(text):
    with pytest.raises(ReportError):
        flow_bench.worst_slack(text, "max")


# counts

def test_named_counts():
    text = "max_slew 2\nmax_capacitance 0\nmax_fanout 1\n"
    assert flow_bench.named_counts(text, ["max_slew", "max_capacitance", "max_fanout"]) == {
        "max_slew": 2, "max_capacitance": 0, "max_fanout": 1}


@pytest.mark.parametrize("text", ["max_slew 2\nmax_capacitance 0\n", "max_slew two\nmax_capacitance 0\nmax_fanout 1\n",
                                  "max_slew 2\nmax_capacitance 0\nmax_fanout 1\nsegfault\n"])
def test_named_counts_refuse_missing_or_garbled(text):
    with pytest.raises(ReportError):
        flow_bench.named_counts(text, ["max_slew", "max_capacitance", "max_fanout"])


def test_drc_count_matches_router():
    report = "violation type: Short\n\tsrcs: a b\nviolation type: Metal Spacing\n\tsrcs: c\n"
    log = "Number of violations = 7.\n[INFO DRT-0199]   Number of violations = 2.\n"
    assert flow_bench.drc_count(report, log) == 2
    assert flow_bench.drc_count("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


@pytest.mark.parametrize("report, log", [
    ("violation type: Short\n", "Number of violations = 0.\n"),
    ("", "routing stopped\n"),
    ("garbage\n", "Number of violations = 0.\n"),
])
def test_drc_count_refuses_disagreement_or_garbage(report, log):
    with pytest.raises(ReportError):
        flow_bench.drc_count(report, log)


# arrivals and skew

def test_arrival_in_ns():
    assert flow_bench.arrival_ns(path_report("code", 4.258), "code", "rise") == pytest.approx(4.258)


@pytest.mark.parametrize("text", [
    path_report("code", 4.2, edge="rise"),
    path_report("code", 4.2, kind="data_check"),
    path_report("blank", 4.2),
    json.dumps({"checks": []}),
    "{\"checks\": [",
])
def test_arrival_refuses_wrong_or_garbled_path(text):
    with pytest.raises(ReportError):
        flow_bench.arrival_ns(text, "code", "rise")


def arrivals(code_rise, code_fall, blank_rise):
    values = {}
    for side, shift in (("min", -0.1), ("max", 0.0)):
        values[("code", "rise", side)] = code_rise + shift
        values[("code", "fall", side)] = code_fall + shift
        values[("blank", "rise", side)] = blank_rise + shift
    return values


def test_skew_known_answer():
    assert flow_bench.code_blank_skew(arrivals(4.258, 4.204, 4.939)) == pytest.approx(0.735)


def test_skew_either_order():
    assert flow_bench.code_blank_skew(arrivals(4.0, 4.1, 4.3)) == pytest.approx(0.3)
    assert flow_bench.code_blank_skew(arrivals(4.6, 4.5, 4.3)) == pytest.approx(0.3)


# figures over corners

def test_summary_picks_worst_in_both_orders():
    for slow, fast in ((corner(-0.2, 0.3, 0.1), corner(0.8, 0.05, 0.26)),
                       (corner(0.8, 0.05, 0.26), corner(-0.2, 0.3, 0.1))):
        figures = flow_bench.summarise({"slow": slow, "fast": fast}, drc=0)
        assert figures["setup_slack_ns"] == pytest.approx(-0.2)
        assert figures["hold_slack_ns"] == pytest.approx(0.05)
        assert figures["code_blank_skew_ns"] == pytest.approx(0.26)
        assert figures["skew_violations"] == 1


def test_summary_counts_every_violation():
    figures = flow_bench.summarise({"slow": corner(0.1, 0.1, 0.25, antenna=1, slew=2),
                                    "fast": corner(0.1, 0.1, 0.1, antenna=1)}, drc=3)
    assert figures["violations"] == 3 + 1 + 2 + 1
    clean = flow_bench.summarise({"slow": corner(0.1, 0.1, 0.2), "fast": corner(0.1, 0.1, 0.1)}, drc=0)
    assert clean["violations"] == 0


def test_missing_results_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ReportError):
        flow_bench.check_results()
