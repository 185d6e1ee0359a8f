"""Gain bench: the trim search at 27 C and 1.8 V by measured gain, then the gain at the run's own supply and temperature.

The search measures the gain at the default code and four codes up, and takes the code that the geometric table,
with the step that it measured, gives for 16.

Run by sign-off as a command bench: it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP,
and prints gain, gain_untrimmed and trim_code.
"""

import io
import os
import pathlib
import re
import subprocess
import sys

from . import code, measure, stimulus

ROOT = pathlib.Path(__file__).resolve().parent.parent
AMPLITUDE = 10e-3
TARGET = 16.0
PROBE = 4
DEFAULT_CODE = 7
CLOCK0 = 50.0
SKEW = 0.25

TESTBENCH = """
.param vdd={vdd}
.param ramp=0
.param bias_delay=0
.include "{root}/benches/common.spice"
xanalog vdda 0 vccd 0 inp inn vcm ibias trim0 trim1 trim2 trim3 code_in blank_in reset_in strobe_in clear_in decision correlator_analog
.option klu
.tran 0.5n {stop}n
.save v(xanalog.xa) v(xanalog.ya) v(xanalog.xb) v(xanalog.yb)
{measures}
.end
"""


def held_times(count):
    """Just before each period's strobe, when the integration has stopped."""
    return [CLOCK0 + (index + 1) * stimulus.PERIOD_NS - stimulus.CLOCK_NS / 2 - 0.1 for index in range(count)]


def trim_points(trims, bit):
    """0/1 points of one trim pin; a new code is applied in the middle of the reset that starts its period."""
    points = [(0.0, (trims[0] >> bit) & 1)]
    for index, trim in enumerate(trims[1:], start=1):
        level = (trim >> bit) & 1
        if level != points[-1][1]:
            time = CLOCK0 + index * stimulus.PERIOD_NS + 1.0
            points += [(time, points[-1][1]), (time + stimulus.LOGIC_EDGE_NS, level)]
    return points


def deck(header, netlist, data, trims, vdd, temp):
    """One run of len(data) periods, the wanted channel's data and the trim code given for each."""
    header = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", header)
    periods = [[bit if channel == 0 else 0 for channel in range(code.CHANNELS)] for bit in data]
    lines = [f"* gain at trims {trims}, {vdd} V, {temp} C", header, f'.include "{netlist}"', f'.include "{ROOT}/spice/correlator.spice"', f'.include "{ROOT}/spice/core.spice"']
    out = io.StringIO()
    stimulus.write_differential(out, stimulus.line_points(periods, AMPLITUDE, CLOCK0))
    stimulus.write_controls(out, [stimulus.channel_code(0)] * len(data), CLOCK0, SKEW)
    for bit in range(4):
        out.write(stimulus.pwl(f"vtrim{bit}", f"trim{bit}", "0", trim_points(trims, bit), "vdd") + "\n")
    measures = "\n".join(f".meas tran held{index} find par('v(xanalog.yb)-v(xanalog.xb)-v(xanalog.ya)+v(xanalog.xa)') at={time:.2f}n"
                         for index, time in enumerate(held_times(len(data))))
    stop = held_times(len(data))[-1] + 1
    return "\n".join(lines + [out.getvalue()]) + TESTBENCH.format(vdd=vdd, root=ROOT, stop=stop, measures=measures)


def simulate(folder, name, text, data):
    """Run one deck; returns the gain of every period."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise measure.MeasureError(f"ngspice failed on {name}, exit {done.returncode}")
    values = measure.read_values(done.stdout)
    held = measure.require(values, *(f"held{index}" for index in range(len(data))))
    return [measure.gain(value, AMPLITUDE, bit) for value, bit in zip(held, data)]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

    # trim search at 27 C and 1.8 V: the gain at the default code and four codes up gives the step of the table
    # as built, and from it the code for 16
    trims = [DEFAULT_CODE, DEFAULT_CODE, DEFAULT_CODE + PROBE]
    gains = simulate(folder, "search", deck(header, netlist, [1, 1, 1], trims, 1.8, 27), [1, 1, 1])
    step = measure.step_ratio(gains[1], gains[2], PROBE)
    trim = min(15, max(0, round(measure.trim_estimate(DEFAULT_CODE, gains[1], TARGET, step))))
    print(f"gain_search = {gains[1]:.5g}")
    print(f"trim_step = {step:.5g}")
    print(f"trim_code = {trim}")

    # the run's own supply and temperature: repeated, alternating, then untrimmed data
    data, trims = [1, 1, -1, -1], [trim, trim, trim, DEFAULT_CODE]
    gains = simulate(folder, "own", deck(header, netlist, data, trims, vdd, temp), data)
    print(f"gain_repeated = {gains[1]:.5g}")
    print(f"gain_alternating = {gains[2]:.5g}")
    print(f"gain = {measure.farther(gains[1:3], TARGET):.5g}")
    print(f"gain_untrimmed = {gains[3]:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, KeyError, OSError) as error:
        print(f"gain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
