"""Reset test: every sequencer output free of X and Z at every clock edge after reset, in Icarus.

tests/logic/reset_tb.sv runs on the RTL and on the routed kit-cell netlist build/sequencer_final.v, each with rst_n low from
power-up and with rst_n unknown and then low. The kit's flops start unknown. Run by sign-off as a command bench from
the project's root, it works in SIGNOFF_DIR (or --out) and ends with unknowns = N, the sum over the four runs. It exits
non-zero when a run cannot compile, crashes or stops short.
"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

TESTBENCH = "tests/logic/reset_tb.sv"
TOP = "sequencer_reset_tb"
RTL = "rtl/sequencer.sv"
GATES = "build/sequencer_final.v"
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
OUTPUTS = 7
TIMEOUT_S = 300

NETLISTS = ["rtl", "gates"]

START = re.compile(r"^outputs at start: ([01xz]{7})$")
CHECKED = re.compile(r"^checked (\d+) of (\d+) clock edges, (\d+) output samples$")
UNKNOWNS = re.compile(r"^unknowns = (\d+)$")


class BenchError(Exception):
    pass


def parse_log(text, start_x):
    """Unknown output samples and samples taken, from one run's log."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError("empty log")
    last = UNKNOWNS.match(lines[-1])
    if not last:
        raise BenchError(f"the log does not end with unknowns = N: {lines[-1]!r}")
    starts = [START.match(line) for line in lines if line.startswith("outputs at start")]
    if len(starts) != 1 or not starts[0]:
        raise BenchError("no outputs at start in the log")
    if start_x and starts[0].group(1) != "x" * OUTPUTS:
        raise BenchError(f"outputs at start are {starts[0].group(1)} with rst_n unknown: the flops did not start "
                         "unknown")
    counts = [CHECKED.match(line) for line in lines if line.startswith("checked")]
    if len(counts) != 1 or not counts[0]:
        raise BenchError("no count of checked edges in the log")
    edges, planned, samples = (int(value) for value in counts[0].groups())
    if planned == 0 or edges != planned or samples != edges * OUTPUTS:
        raise BenchError(f"{edges} of {planned} planned clock edges and {samples} samples were checked")
    unknowns = int(last.group(1))
    shown = sum(1 for line in lines if line.startswith("unknown "))
    if unknowns > samples or (unknowns > 0) != (shown > 0):
        raise BenchError(f"unknowns = {unknowns} does not match the samples listed")
    return unknowns, samples


def sources(root, netlist):
    if netlist == "rtl":
        return [], [str(root / RTL)]
    gates = root / GATES
    if not gates.exists():
        raise BenchError(f"no gate netlist {gates}: make {GATES} writes it")
    if gates.stat().st_mtime < (root / RTL).stat().st_mtime:
        raise BenchError(f"{gates} is older than {RTL}: make {GATES} rewrites it")
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELL_MODELS
    cells = [models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    for path in cells:
        if not path.exists():
            raise BenchError(f"no kit cell model {path}")
    # functional models without unit delays, so that every output settles in the edge's own time step
    return ["-DFUNCTIONAL", "-DUNIT_DELAY="], [str(gates)] + [str(path) for path in cells]


def compile_netlist(root, out, netlist):
    defines, files = sources(root, netlist)
    program = out / f"reset_{netlist}.vvp"
    program.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", *defines, "-s", TOP, "-o", str(program), str(root / TESTBENCH),
                               *files], capture_output=True, text=True, timeout=TIMEOUT_S)
    (out / f"reset_{netlist}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{netlist} does not compile: {compiled.stderr.strip()[-2000:]}")
    return program


def run(out, program, name, start_x):
    command = ["vvp", "-n", str(program)] + (["+start_x"] if start_x else [])
    try:
        simulated = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S, cwd=out)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} ran past {TIMEOUT_S} s") from None
    (out / f"{name}.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"{name} exited with {simulated.returncode}")
    unknowns, samples = parse_log(simulated.stdout, start_x)
    shown = [line for line in simulated.stdout.splitlines() if line.startswith("unknown ")]
    return unknowns, samples, shown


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
    total = 0
    try:
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            raise BenchError("iverilog or vvp is not on the PATH")
        for netlist in NETLISTS:
            program = compile_netlist(root, out, netlist)
            for start_x in (False, True):
                name = f"reset_{netlist}_{'x' if start_x else 'low'}"
                unknowns, samples, shown = run(out, program, name, start_x)
                start = "rst_n unknown, then low" if start_x else "rst_n low from power-up"
                print(f"{netlist}, {start}: {unknowns} unknown of {samples} output samples")
                for line in shown:
                    print(f"  {line}")
                total += unknowns
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"unknowns = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
