"""Logic bench: the sequencer's RTL in Icarus driving the behavioural model of the correlator through cocotb.

Run by sign-off as a command bench from the project's root. It works in SIGNOFF_DIR (or --out), prints every failure
of tests/logic/sequencer_model_tb.py and ends with failures = N. It exits non-zero when the simulation cannot run,
crashes or stops short.
"""

import argparse
import json
import os
import pathlib
import shutil
import sys

TOPLEVEL = "sequencer"
TEST_MODULE = "sequencer_model_tb"
TEST_NAME = "sequencer_drives_the_model"
CHANNELS = 8
SHOWN = 100


class BenchError(Exception):
    pass


def read_results(text):
    """Failure messages from the testbench's JSON results, after checking that every planned period was checked."""
    try:
        results = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"results are not JSON: {error}") from None
    if not isinstance(results, dict) or results.get("complete") is not True:
        raise BenchError("results are incomplete")
    failures = results.get("failures")
    if not isinstance(failures, list) or not all(isinstance(item, str) for item in failures):
        raise BenchError("results hold no list of failures")
    planned, checked = results.get("planned"), results.get("checked")
    for name, value in (("planned", planned), ("checked", checked)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise BenchError(f"results hold no count of {name} periods")
    if planned == 0 or checked != planned:
        raise BenchError(f"{checked} of {planned} planned periods were checked")
    if sorted(results.get("channels", [])) != list(range(CHANNELS)):
        raise BenchError(f"the plan decodes channels {results.get('channels')}, not all {CHANNELS}")
    return failures, checked


def read_outcome(path):
    """Number of cocotb tests run and failed, from its xUnit results."""
    from cocotb_tools.runner import get_results

    try:
        tests, failed = get_results(pathlib.Path(path))
    except Exception as error:
        raise BenchError(f"no cocotb results: {error}") from None
    if tests != 1:
        raise BenchError(f"cocotb ran {tests} tests, not 1")
    if failed:
        raise BenchError("the cocotb test failed or crashed")


def simulate(root, out):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog or vvp is not on the PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from None

    results = out / "logic_results.json"
    xml = out / "logic_results.xml"
    for stale in (results, xml):
        stale.unlink(missing_ok=True)

    # the simulator's Python imports tiscode from the root and the testbench from tests/logic
    for folder in (root / "tests" / "logic", root):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    runner = get_runner("icarus")
    try:
        runner.build(sources=[root / "rtl" / "sequencer.sv"], hdl_toplevel=TOPLEVEL, build_dir=out / "logic_build",
                     always=True, timescale=("1ns", "1ps"), log_file=out / "logic_build.log")
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL, testcase=TEST_NAME, build_dir=out / "logic_build",
                    test_dir=out, results_xml=str(xml), seed=1, extra_env={"LOGIC_RESULTS": str(results)},
                    log_file=out / "logic_sim.log")
    except Exception as error:
        raise BenchError(f"simulation failed: {error}") from None

    read_outcome(xml)
    if not results.exists():
        raise BenchError(f"no results in {results}")
    return read_results(results.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="work folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.out:
        print("error: no work folder, set SIGNOFF_DIR or give --out", file=sys.stderr)
        return 2

    root = pathlib.Path.cwd().resolve()
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        failures, checked = simulate(root, out)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        for log in ("logic_build.log", "logic_sim.log"):
            if (out / log).exists():
                print(f"see {out / log}", file=sys.stderr)
        return 1

    for message in failures[:SHOWN]:
        print(f"FAIL {message}")
    if len(failures) > SHOWN:
        print(f"and {len(failures) - SHOWN} more failures")
    print(f"{checked} periods decided and checked on all {CHANNELS} channels")
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
