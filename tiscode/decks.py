"""Decks of the analog part of the correlator that the command benches build and run through sign-off's header."""

import io
import pathlib
import re
import subprocess

from . import code, measure, stimulus

ROOT = pathlib.Path(__file__).resolve().parent.parent
AMPLITUDE = 10e-3
CODES = 16
DEFAULT_CODE = 7
CLOCK0 = 50.0
# the code-to-blank skew that the flow row allows, the code ahead; design review row R1 takes it as alpha's worst
SKEW = 0.25
HELD = "par('v(xanalog.yb)-v(xanalog.xb)-v(xanalog.ya)+v(xanalog.xa)')"

# max step 0.1 ns: the reset switches and the plates have modes far faster than the 1 to 2 ns steps ngspice takes
# otherwise, the trapezoidal rule keeps them ringing undamped, and the reset's opening freezes that error into the
# capacitors as a false period memory (0.95% at ss_cold and 1.98 V, against 0.12% at 0.1 and 0.13% at 0.05 ns)
TESTBENCH = """
.param vdd={vdd}
.param ramp=0
.param bias_delay=0
.include "{root}/benches/common.spice"
xanalog vdda 0 vccd 0 inp inn vcm ibias trim0 trim1 trim2 trim3 code_in blank_in reset_in strobe_in clear_in decision correlator_analog
.option klu
.tran 0.5n {stop}n 0 0.1n
.save v(xanalog.xa) v(xanalog.ya) v(xanalog.xb) v(xanalog.yb)
{measures}
.end
"""


def held_times(count):
    """Just before each period's strobe."""
    return [CLOCK0 + (index + 1) * stimulus.PERIOD_NS + stimulus.STROBE_RISE_NS - 0.1 for index in range(count)]


def trim_points(trims, bit):
    """0/1 points of one trim pin; a new code is applied inside the reset that starts its period."""
    points = [(0.0, (trims[0] >> bit) & 1)]
    for index, trim in enumerate(trims[1:], start=1):
        level = (trim >> bit) & 1
        if level != points[-1][1]:
            time = CLOCK0 + index * stimulus.PERIOD_NS + stimulus.RESET_RISE_NS + 1.0
            points += [(time, points[-1][1]), (time + stimulus.LOGIC_EDGE_NS, level)]
    return points


def write_trims(out, trims):
    for bit in range(4):
        out.write(stimulus.pwl(f"vtrim{bit}", f"trim{bit}", "0", trim_points(trims, bit), "vdd") + "\n")


def with_temperature(header, temp):
    return re.sub(r"(?m)^\.temp .*$", f".temp {temp:g}", header)


def analog_deck(title, header, netlist, sources, vdd, temp, stop, measures):
    """The analog part with its sources and measures, at the given supply and temperature."""
    lines = [f"* {title}", with_temperature(header, temp), f'.include "{netlist}"', f'.include "{ROOT}/spice/correlator.spice"',
             sources]
    return "\n".join(lines) + TESTBENCH.format(vdd=vdd, root=ROOT, stop=stop, measures="\n".join(measures))


def held_measures(count):
    return [f".meas tran held{index} find {HELD} at={time:.2f}n" for index, time in enumerate(held_times(count))]


def periods_deck(header, netlist, periods, trims, vdd, temp, wanted=0, amplitude=AMPLITUDE, skew=SKEW):
    """One run of len(periods) periods, each a list of the eight channels' data, with the trim code given for each;
    the code leads the blank by skew ns."""
    out = io.StringIO()
    stimulus.write_differential(out, stimulus.line_points(periods, amplitude, CLOCK0))
    stimulus.write_controls(out, [stimulus.channel_code(wanted)] * len(periods), CLOCK0, skew)
    write_trims(out, trims)
    title = f"channel {wanted} at trims {trims}, {vdd:g} V, {temp:g} C, code {skew:g} ns ahead of the blank"
    return analog_deck(title, header, netlist, out.getvalue(), vdd, temp, held_times(len(periods))[-1] + 1, held_measures(len(periods)))


def gain_deck(header, netlist, data, trims, vdd, temp, wanted=0, skew=SKEW):
    """Periods with data (+1, -1 or 0) on the wanted channel alone."""
    periods = [[bit if channel == wanted else 0 for channel in range(code.CHANNELS)] for bit in data]
    return periods_deck(header, netlist, periods, trims, vdd, temp, wanted, skew=skew)


def run(folder, name, text):
    """Run one deck; returns its measured values."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise measure.MeasureError(f"ngspice failed on {name}, exit {done.returncode}")
    return measure.read_values(done.stdout)


def held(folder, name, text, count):
    """The held differential voltage of every period of a run."""
    return measure.require(run(folder, name, text), *(f"held{index}" for index in range(count)))
