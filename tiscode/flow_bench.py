"""Sign-off figures of the sequencer's routed design from the stock OpenROAD flow (make flow)."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": KIT_LIB / "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": KIT_LIB / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
RESULTS = Path("build/flow/results/sky130hd/sequencer/base")
REPORTS = Path("build/flow/reports/sky130hd/sequencer/base")
SDC = Path("flow/constraint.sdc")
TIMING_SCRIPT = Path("flow/final_timing.tcl")
SOURCES = [Path("rtl/sequencer.sv"), Path("flow/config.mk"), SDC, Path("flow/post_cts.tcl"), Path("flow/match_code.tcl")]
SKEW_LIMIT_NS = 0.25


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error


# report readers

def worst_slack(text, side):
    found = re.findall(rf"^worst slack {side} (\S+)$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"no single 'worst slack {side}' line")
    try:
        return float(found[0])
    except ValueError as error:
        raise ReportError(f"worst slack {side} reads {found[0]!r}") from error


def named_counts(text, names):
    counts = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in names or not words[1].isdigit():
            raise ReportError(f"unexpected line {line!r}")
        counts[words[0]] = int(words[1])
    missing = set(names) - set(counts)
    if missing:
        raise ReportError(f"no count of {', '.join(sorted(missing))}")
    return counts


def drc_count(text, route_log):
    """Violations listed by detailed routing, checked against the router's own last total."""
    listed = len(re.findall(r"^\s*violation type:", text, re.M))
    totals = re.findall(r"Number of violations = (\d+)", route_log)
    if not totals:
        raise ReportError("the routing log gives no violation total")
    if int(totals[-1]) != listed:
        raise ReportError(f"the DRC report lists {listed} violations, the router counted {totals[-1]}")
    if text.strip() and not listed:
        raise ReportError("the DRC report is not empty but lists no violation")
    return listed


def arrival_ns(text, port, edge):
    """Arrival at an output port of a path launched by the falling clock edge."""
    try:
        checks = json.loads(text)["checks"]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"unreadable path report for {port}") from error
    if len(checks) != 1:
        raise ReportError(f"{len(checks)} paths to {port} instead of one")
    check = checks[0]
    try:
        points = check["source_path"]
        if check["endpoint"] != port or check["source_clock_edge"] != "fall" or check["type"] != "output_delay":
            raise ReportError(f"the path to {port} is not an output path from the falling edge")
        if points[-1]["pin"] != port:
            raise ReportError(f"the path to {port} ends at {points[-1]['pin']}")
        return float(check["data_arrival_time"]) * 1e9
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise ReportError(f"incomplete path report for {port} ({edge})") from error


def code_blank_skew(arrivals):
    """Worst separation between a code edge and the blank's rise, both late or both early.

    arrivals maps (port, edge, side) to ns. The code moves at the blank's rise, and the two paths share their
    clock tree and derate, so a late code is compared with a late blank and an early one with an early blank.
    """
    worst = None
    for edge in ("rise", "fall"):
        for side in ("min", "max"):
            separation = abs(arrivals[("code", edge, side)] - arrivals[("blank", "rise", side)])
            worst = separation if worst is None else max(worst, separation)
    return worst


# one corner in openroad

def time_corner(corner, liberty, work):
    out = work / corner
    out.mkdir(parents=True, exist_ok=True)
    for stale in out.iterdir():
        stale.unlink()
    environment = dict(os.environ, FLOW_OUT=str(out), FLOW_LIBERTY=str(liberty), FLOW_ODB=str(RESULTS / "6_final.odb"),
                       FLOW_SPEF=str(RESULTS / "6_final.spef"), FLOW_SDC=str(SDC))
    with open(out.parent / f"{corner}.log", "w") as log:
        run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING_SCRIPT)],
                             stdout=log, stderr=subprocess.STDOUT, env=environment, timeout=600)
    if run.returncode:
        raise ReportError(f"openroad failed at the {corner} corner, see {out.parent / corner}.log")
    return out


def read_corner(out):
    figures = {
        "setup": worst_slack(read(out / "setup.rpt"), "max"),
        "hold": worst_slack(read(out / "hold.rpt"), "min"),
        "electrical": named_counts(read(out / "electrical.rpt"), ["max_slew", "max_capacitance", "max_fanout"]),
        "antenna": named_counts(read(out / "antenna.rpt"), ["nets"])["nets"],
    }
    arrivals = {}
    for port, edges in (("code", ("rise", "fall")), ("blank", ("rise",))):
        for edge in edges:
            for side in ("min", "max"):
                arrivals[(port, edge, side)] = arrival_ns(read(out / f"arrival_{port}_{edge}_{side}.json"), port, edge)
    figures["skew"] = code_blank_skew(arrivals)
    return figures


def summarise(corners, drc):
    """Figures over every corner: least slack, most skew, and one count of violations."""
    figures = {}
    for name, corner in corners.items():
        figures[f"setup_slack_{name}_ns"] = corner["setup"]
        figures[f"hold_slack_{name}_ns"] = corner["hold"]
        figures[f"code_blank_skew_{name}_ns"] = corner["skew"]
    figures["setup_slack_ns"] = min(corner["setup"] for corner in corners.values())
    figures["hold_slack_ns"] = min(corner["hold"] for corner in corners.values())
    figures["code_blank_skew_ns"] = max(corner["skew"] for corner in corners.values())

    # violations: routing DRC, antenna nets (worst corner, the layout is one), slew, capacitance and fanout
    # at each corner, and each corner whose code-blank skew reaches the limit
    antenna = max(corner["antenna"] for corner in corners.values())
    electrical = sum(sum(corner["electrical"].values()) for corner in corners.values())
    skew = sum(corner["skew"] >= SKEW_LIMIT_NS for corner in corners.values())
    figures["drc_violations"] = drc
    figures["antenna_violations"] = antenna
    figures["electrical_violations"] = electrical
    figures["skew_violations"] = skew
    figures["violations"] = drc + antenna + electrical + skew
    return figures


def check_results():
    final = RESULTS / "6_final.odb"
    needed = [final, RESULTS / "6_final.spef", REPORTS / "5_route_drc.rpt"]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise ReportError(f"no flow results ({', '.join(missing)}); run make flow")
    newer = [str(path) for path in SOURCES if path.stat().st_mtime > final.stat().st_mtime]
    if newer:
        raise ReportError(f"{', '.join(newer)} changed after the flow ran; run make flow")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/flow/bench"))
    args = parser.parse_args()
    work = Path(args.work)

    try:
        check_results()
        drc = drc_count(read(REPORTS / "5_route_drc.rpt"), read(Path("build/flow/logs/sky130hd/sequencer/base/5_2_route.log")))
        corners = {name: read_corner(time_corner(name, liberty, work)) for name, liberty in CORNERS.items()}
    except (ReportError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"flow bench: {error}")

    for name, value in summarise(corners, drc).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
