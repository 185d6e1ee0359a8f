"""Gain bench: the trim search at 27 C and 1.8 V by measured gain, then the gain at the run's own supply and temperature.

Run by sign-off as a command bench: it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP,
and prints gain, gain_untrimmed and trim_code.
"""

import os
import pathlib
import re
import subprocess
import sys

from . import code, measure, stimulus

ROOT = pathlib.Path(__file__).resolve().parent.parent
AMPLITUDE = 10e-3
TARGET = 16.0
STEP = 1.038
DEFAULT_CODE = 7
CLOCK0 = 50.0
SKEW = 0.25
# data of the wanted channel in each period: the second repeats the first, the third alternates
DATA = [1, 1, -1]

TESTBENCH = """
.param vdd={vdd}
vdda vdda 0 {{vdd}}
vccd vccd 0 {{vdd}}
vcmsource vcm_source 0 0.6
rvcm vcm_source vcm 100
cvcm vcm 0 10p
iibias vdda ibias 10u
ribias vdda ibias 10meg
rlinep linep inp 1k
rlinen linen inn 1k
{trims}
xbufcode code_in 0 0 vccd vccd code sky130_fd_sc_hd__buf_4
xbufblank blank_in 0 0 vccd vccd blank sky130_fd_sc_hd__buf_4
xbufreset reset_in 0 0 vccd vccd reset sky130_fd_sc_hd__buf_4
xbufstrobe strobe_in 0 0 vccd vccd strobe sky130_fd_sc_hd__buf_4
xbufclear clear_in 0 0 vccd vccd clear sky130_fd_sc_hd__buf_4
xbias ibias ib_ota ib_cmfb vdda 0 bias
xcore inp inn vcm trim0 trim1 trim2 trim3 code blank reset clear ib_ota ib_cmfb xa ya xb yb vdda 0 core
xlatch yb xb ya xa strobe clear decision decision_b vdda 0 latch
.tran 0.1n {stop}n
.save v(xa) v(ya) v(xb) v(yb)
{measures}
.end
"""


def held_times():
    """Just before each period's strobe, when the integration has stopped."""
    return [CLOCK0 + (index + 1) * stimulus.PERIOD_NS - stimulus.CLOCK_NS / 2 - 0.1 for index in range(len(DATA))]


def deck(header, netlist, trim, vdd, temp):
    """The text of one run: header with the given temperature, cells, core and testbench."""
    header = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", header)
    periods = [[bit if channel == 0 else 0 for channel in range(code.CHANNELS)] for bit in DATA]
    lines = [f"* gain at trim {trim}, {vdd} V, {temp} C", header, f'.include "{netlist}"', f'.include "{ROOT}/spice/core.spice"']
    with_sources = []
    out = _Collect()
    stimulus.write_differential(out, stimulus.line_points(periods, AMPLITUDE, CLOCK0))
    stimulus.write_controls(out, [stimulus.channel_code(0)] * len(DATA), CLOCK0, SKEW)
    with_sources.append(out.text)
    trims = "\n".join(f"vtrim{bit} trim{bit} 0 {{vdd*{(trim >> bit) & 1}}}" for bit in range(4))
    measures = "\n".join(f".meas tran held{index} find par('v(yb)-v(xb)-v(ya)+v(xa)') at={time:.2f}n"
                         for index, time in enumerate(held_times()))
    stop = held_times()[-1] + 1
    return "\n".join(lines + with_sources) + TESTBENCH.format(vdd=vdd, trims=trims, stop=stop, measures=measures)


class _Collect:
    def __init__(self):
        self.text = ""

    def write(self, part):
        self.text += part


def simulate(folder, name, text):
    """Run one deck; returns the gains of the repeated and the alternating period."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise measure.MeasureError(f"ngspice failed on {name}, exit {done.returncode}")
    values = measure.read_values(done.stdout)
    held = measure.require(values, *(f"held{index}" for index in range(len(DATA))))
    repeated = measure.gain(held[1], AMPLITUDE, DATA[1])
    alternating = measure.gain(held[2], AMPLITUDE, DATA[2])
    return repeated, alternating


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

    # trim search at 27 C and 1.8 V
    searched = {}

    def at_trim_search(trim):
        if trim not in searched:
            searched[trim] = simulate(folder, f"search{trim}", deck(header, netlist, trim, 1.8, 27))[0]
        return searched[trim]

    estimate = measure.trim_estimate(DEFAULT_CODE, at_trim_search(DEFAULT_CODE), TARGET, STEP)
    trim = min(15, max(0, round(estimate)))
    at_trim_search(trim)
    neighbour = trim + (1 if searched[trim] < TARGET else -1)
    if 0 <= neighbour <= 15:
        at_trim_search(neighbour)
    trim = measure.nearest(searched, TARGET)
    print(f"trim_code = {trim}")

    # gain at the run's own supply and temperature
    own = abs(vdd - 1.8) < 1e-6 and abs(temp - 27) < 1e-6
    repeated, alternating = simulate(folder, "trimmed", deck(header, netlist, trim, vdd, temp))
    print(f"gain_repeated = {repeated:.5g}")
    print(f"gain_alternating = {alternating:.5g}")
    print(f"gain = {measure.farther([repeated, alternating], TARGET):.5g}")
    untrimmed = searched[DEFAULT_CODE] if own else simulate(folder, "untrimmed", deck(header, netlist, DEFAULT_CODE, vdd, temp))[0]
    print(f"gain_untrimmed = {untrimmed:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, KeyError, OSError) as error:
        print(f"gain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
