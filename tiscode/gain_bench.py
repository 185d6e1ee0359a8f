"""Gain bench: the trim search at 27 C and 1.8 V, then gain, held offset and period memory at the run's own supply and
temperature.

The search estimates the code from the string's resistance and the integrating capacitance at every code, then measures
the estimate and both neighbours in one run and keeps the gain nearest to 16. Every gain is (H+ - H-) / (2 A) from two
adjacent periods of opposite data whose previous periods carried the same data, so that a held offset and the memory
of the period before both cancel. At 27 C and 1.8 V the search run gives every figure, with the untrimmed code's
pair after the window's; elsewhere a second run of four periods at the trimmed code does.

Run by sign-off as a command bench: it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP,
and prints gain, held_offset_mv, period_memory_pct and trim_code, and gain_untrimmed at 27 C and 1.8 V.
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
DEFAULT_CODE = 7
CODES = 16
CLOCK0 = 50.0
SKEW = 0.25
SEARCH_VDD, SEARCH_TEMP = 1.8, 27.0
INTEGRATION_S = 957.5e-9

# measured gain over 957.5 ns / (R Cf) at 27 C and 1.8 V on the extracted core: 0.848 to 0.877 over the codes of tt,
# ss_cold and ff_hot (doc/gain_codes.md); Cf here is the schematic's, without the array's 44 fF of fringe
ESTIMATE_FACTOR = 0.86

TESTBENCH = """
.param vdd={vdd}
.param ramp=0
.param bias_delay=0
.include "{root}/benches/common.spice"
xanalog vdda 0 vccd 0 inp inn vcm ibias trim0 trim1 trim2 trim3 code_in blank_in reset_in strobe_in clear_in decision correlator_analog
.option klu
.tran 0.5n {stop}n 0 2n
.save v(xanalog.xa) v(xanalog.ya) v(xanalog.xb) v(xanalog.yb)
{measures}
.end
"""

# every code's string from a 1 kOhm source into a held vcm, and one integrating capacitor charged by 1 uA
ESTIMATE = """
.param vdd={vdd}
vdda vdda 0 {{vdd}}
vcm vcm 0 0.6
vline line 0 0.605
vconn conn 0 {{vdd}}
vtovcm tovcm 0 0
{strings}
icf 0 cf pwl(0 0 0.1n 1u)
xcf cf 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4
rcf cf 0 1g
.tran 0.1n 2.1n
{measures}
.meas tran cf_first find v(cf) at=1.1n
.meas tran cf_second find v(cf) at=2.1n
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


def with_temperature(header, temp):
    return re.sub(r"(?m)^\.temp .*$", f".temp {temp:g}", header)


def deck(header, netlist, data, trims, vdd, temp):
    """One run of len(data) periods, the wanted channel's data (+1, -1 or 0) and the trim code given for each."""
    periods = [[bit if channel == 0 else 0 for channel in range(code.CHANNELS)] for bit in data]
    lines = [f"* gain at trims {trims}, {vdd:g} V, {temp:g} C", with_temperature(header, temp), f'.include "{netlist}"',
             f'.include "{ROOT}/spice/correlator.spice"']
    out = io.StringIO()
    stimulus.write_differential(out, stimulus.line_points(periods, AMPLITUDE, CLOCK0))
    stimulus.write_controls(out, [stimulus.channel_code(0)] * len(data), CLOCK0, SKEW)
    for bit in range(4):
        out.write(stimulus.pwl(f"vtrim{bit}", f"trim{bit}", "0", trim_points(trims, bit), "vdd") + "\n")
    measures = "\n".join(f".meas tran held{index} find par('v(xanalog.yb)-v(xanalog.xb)-v(xanalog.ya)+v(xanalog.xa)') at={time:.2f}n"
                         for index, time in enumerate(held_times(len(data))))
    stop = held_times(len(data))[-1] + 1
    return "\n".join(lines + [out.getvalue()]) + TESTBENCH.format(vdd=vdd, root=ROOT, stop=stop, measures=measures)


def estimate_deck(header, netlist, vdd=SEARCH_VDD, temp=SEARCH_TEMP):
    """The resistance of every code and the capacitance of Cf, by default at the search's supply and temperature."""
    strings, measures = [], []
    for trim in range(CODES):
        # the decode's static output, without its 104 devices
        sels = " ".join("vdda" if tap == trim else "0" for tap in range(CODES))
        strings += [f"rline{trim} line in{trim} 1k",
                    f"xstring{trim} in{trim} out{trim} vcm conn 0 tovcm vdda {sels} vdda 0 rtrim",
                    f"vheld{trim} out{trim} vcm 0"]
        measures.append(f".meas tran current{trim} find i(vheld{trim}) at=0.05n")
    return "\n".join([f"* string resistance and Cf, {vdd:g} V, {temp:g} C", with_temperature(header, temp),
                      f'.include "{netlist}"']) + ESTIMATE.format(vdd=vdd, strings="\n".join(strings), measures="\n".join(measures))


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


def estimate(folder, header, netlist):
    """Estimated gain at every code, from R and Cf."""
    values = run(folder, "estimate", estimate_deck(header, netlist))
    currents = measure.require(values, *(f"current{trim}" for trim in range(CODES)))
    first, second = measure.require(values, "cf_first", "cf_second")
    capacitance = measure.capacitance(1e-6, 1e-9, first, second)
    return [measure.rc_gain(5e-3 / current, capacitance, INTEGRATION_S, ESTIMATE_FACTOR) for current in currents]


def search_sequence(window, untrimmed=False):
    """Data and trims of the search run: an opening period, then a pair for each code of the window, each pair after a
    like-sign period, and with untrimmed a last pair at the default code.

    The opening period carries the first pair's first data at its code, so that the first pair also follows a
    like-sign period and not the clear, which would read it low by half the period memory.
    """
    codes = window + ([DEFAULT_CODE] if untrimmed else [])
    data = [1]
    for index in range(len(codes)):
        data += [1, -1] if index % 2 == 0 else [-1, 1]
    return data, [codes[0]] + [trim for trim in codes for _ in range(2)]


def pair_gains(values, data):
    """Gain of each pair of periods of a search run, after its opening period."""
    return [measure.pair_gain(values[index] * data[index], values[index + 1] * data[index], AMPLITUDE)
            for index in range(1, len(data), 2)]


def search(folder, header, netlist, untrimmed=False):
    """The trim code at 27 C and 1.8 V, the gain of every pair, the estimates and the held outputs of the run."""
    estimates = estimate(folder, header, netlist)
    centre = measure.nearest(estimates, TARGET)
    window = measure.window(centre, CODES)
    if window[0] == centre:
        # at the bottom of the table the estimate goes last, after two pairs have run
        window.reverse()
    data, trims = search_sequence(window, untrimmed)
    values = held(folder, "search", deck(header, netlist, data, trims, SEARCH_VDD, SEARCH_TEMP), len(data))
    gains = pair_gains(values, data)
    trim = window[measure.nearest(gains[:len(window)], TARGET)]
    return trim, gains, window, estimates, values


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    at_search = vdd == SEARCH_VDD and temp == SEARCH_TEMP

    trim, gains, window, estimates, values = search(folder, header, netlist, untrimmed=at_search)
    for window_code, value in zip(window, gains):
        print(f"gain_code{window_code} = {value:.5g}")
    print(f"gain_estimate = {estimates[trim]:.5g}")
    print(f"trim_code = {trim}")

    if at_search:
        # the search run is at the run's own supply and temperature: the second pair follows -1 and the third +1, so
        # their mean is the held offset and their difference the memory (the two pairs are a code apart)
        gain = gains[window.index(trim)]
        after_negative, after_positive = values[3] + values[4], values[5] + values[6]
        offset = (after_negative + after_positive) / 4
        memory = measure.pair_memory(after_negative, after_positive, AMPLITUDE, gains[1])
    else:
        # +1 twice, then -1 twice: the gain from the middle two (both after +1), the offset from the like-sign ones,
        # the memory from the two -1 periods
        values = held(folder, "own", deck(header, netlist, [1, 1, -1, -1], [trim] * 4, vdd, temp), 4)
        gain = measure.pair_gain(values[1], values[2], AMPLITUDE)
        offset = (values[1] + values[3]) / 2
        memory = measure.memory(values[2], values[3], -1, AMPLITUDE, gain)
    print(f"gain = {gain:.5g}")
    print(f"held_offset_mv = {1000 * offset:.4g}")
    print(f"period_memory_pct = {100 * memory:.4g}")
    if at_search:
        print(f"gain_untrimmed = {gains[-1]:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, KeyError, OSError) as error:
        print(f"gain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
