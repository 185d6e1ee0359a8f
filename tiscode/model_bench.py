"""Model bench: the model's correlation output of one period against the extracted core's, at one corner.

The model's parameters come from two block runs at the bench's corner. The estimate deck of the gain bench gives the
resistance of every trim code. The characterization run drives the analog part through two frames of 32 chips, one
for each sign of a steady line: eight chips with the blank held low give R Cf, eight chips blanked as usual give the
window, and sixteen swaps at zero input give alpha. The signs are subtracted, so the op-amp offset and the charge of
the switches drop out.

The transistor run carries three periods of channel 0 among seven interferers, the worst pattern for +1, then the
same again and then all data inverted. The correlation output is half the difference of the last two, which both
follow a +1 period, so the held offset and the period memory drop out of it as they do from the model's.
"""

import io
import os
import pathlib
import sys

from . import code, gain_bench, measure, model, stimulus

TRIM = gain_bench.DEFAULT_CODE
CLOCK0 = gain_bench.CLOCK0
SKEW = gain_bench.SKEW
CHARACTERIZE_AMPLITUDE = 20e-3
CHANNEL_AMPLITUDE = 5e-3
WANTED = 0
FRAME_CHIPS = 32
STEADY_CHIPS = 8
WINDOWED_CHIPS = 8
SWAPS = 16
PROBE = "par('v(xanalog.yb)-v(xanalog.xb)-v(xanalog.ya)+v(xanalog.xa)')"


def frame_start(frame):
    return CLOCK0 + frame * FRAME_CHIPS * stimulus.CHIP_NS


def characterize_waves(frames):
    """Controls of the characterization run; the code list of each frame, and the blank held low over its first
    STEADY_CHIPS chips."""
    half = stimulus.CLOCK_NS / 2
    codes = [1] * (STEADY_CHIPS + WINDOWED_CHIPS) + [n % 2 for n in range(SWAPS)]
    wave = {name: [(0.0, 1 if name in ("blank", "reset", "clear") else 0)] for name in ("code", "blank", "reset", "strobe", "clear")}

    def set_level(name, time, level):
        last_time, last_level = wave[name][-1]
        if level != last_level:
            wave[name] += [(time, last_level), (time + stimulus.LOGIC_EDGE_NS, level)]

    set_level("clear", CLOCK0 - stimulus.CLOCK_NS - half, 0)
    for frame in range(frames + 1):
        start = frame_start(frame)
        if frame > 0:
            set_level("blank", start - half, 1)
            set_level("strobe", start - half, 1)
            set_level("strobe", start, 0)
            set_level("reset", start, 1)
        if frame == frames:
            break
        set_level("code", start + half - SKEW, codes[0])
        set_level("reset", start + stimulus.CLOCK_NS, 0)
        set_level("blank", start + stimulus.CLOCK_NS, 0)
        for n in range(1, FRAME_CHIPS):
            edge = start + n * stimulus.CHIP_NS
            if n >= STEADY_CHIPS:
                set_level("blank", edge - half, 1)
            set_level("code", edge - half - SKEW, codes[n])
            if n >= STEADY_CHIPS:
                set_level("blank", edge + half, 0)
    return wave


def characterize_times(frame):
    """Held-output probes of a frame: reset still closed, end of the steady chips, before the swaps, after them."""
    start = frame_start(frame)
    half = stimulus.CLOCK_NS / 2
    return {"reset": start + stimulus.CLOCK_NS - 0.2,
            "steady": start + STEADY_CHIPS * stimulus.CHIP_NS - half - 0.1,
            "windowed": start + (STEADY_CHIPS + WINDOWED_CHIPS) * stimulus.CHIP_NS - half - 0.1,
            "swapped": start + FRAME_CHIPS * stimulus.CHIP_NS - half - 0.1}


def steady_seconds():
    """Integration time of the steady chips, from the end of the reset to the first blank."""
    return (STEADY_CHIPS * stimulus.CHIP_NS - stimulus.CLOCK_NS / 2 - stimulus.CLOCK_NS) * 1e-9


def characterize_deck(header, netlist, vdd, temp):
    signs = (1, -1)
    line = []
    for sign in signs:
        line += [sign * CHARACTERIZE_AMPLITUDE] * (STEADY_CHIPS + WINDOWED_CHIPS) + [0.0] * SWAPS
    out = io.StringIO()
    stimulus.write_differential(out, stimulus.steps(CLOCK0 + 0.5, line, stimulus.CHIP_NS, stimulus.EDGE_NS))
    for name, points in characterize_waves(len(signs)).items():
        out.write(stimulus.pwl(f"v{name}", f"{name}_in", "0", points, "vdd") + "\n")
    trim_pins(out, TRIM)
    measures = []
    for frame in range(len(signs)):
        for name, time in characterize_times(frame).items():
            measures.append(f".meas tran {name}{frame} find {PROBE} at={time:.2f}n")
    stop = characterize_times(len(signs) - 1)["swapped"] + 1
    lines = [f"* integrator characterization at trim {TRIM}, {vdd:g} V, {temp:g} C",
             gain_bench.with_temperature(header, temp), f'.include "{netlist}"', f'.include "{gain_bench.ROOT}/spice/correlator.spice"']
    return "\n".join(lines + [out.getvalue()]) + gain_bench.TESTBENCH.format(vdd=vdd, root=gain_bench.ROOT, stop=stop, measures="\n".join(measures))


def trim_pins(out, trim):
    for bit in range(4):
        out.write(f"vtrim{bit} trim{bit} 0 {{{(trim >> bit) & 1}*vdd}}\n")


def characterization(values, resistance):
    """Capacitance, window and alpha from the two frames of the characterization run, given the resistance."""
    names = ("reset", "steady", "windowed", "swapped")
    positive = dict(zip(names, measure.require(values, *(f"{name}0" for name in names))))
    negative = dict(zip(names, measure.require(values, *(f"{name}1" for name in names))))
    steady = ((positive["steady"] - positive["reset"]) - (negative["steady"] - negative["reset"])) / 2
    windowed = ((positive["windowed"] - positive["steady"]) - (negative["windowed"] - negative["steady"])) / 2
    if steady <= 0 or windowed <= 0:
        raise measure.MeasureError("the integrator did not integrate the steady line")
    rate = steady / (CHARACTERIZE_AMPLITUDE * steady_seconds())
    window = windowed / (CHARACTERIZE_AMPLITUDE * WINDOWED_CHIPS * model.WINDOWS_S[1] * rate)
    alpha = measure.retention(positive["windowed"] - negative["windowed"], positive["swapped"] - negative["swapped"], SWAPS)
    return {"capacitance": 1 / (resistance * rate), "window": window, "alpha": alpha}


def periods():
    """The worst pattern for +1 twice, then every bit inverted."""
    worst = code.worst_pattern(WANTED, 1)
    return [worst, worst, [-bit for bit in worst]]


def comparison_deck(header, netlist, vdd, temp):
    data = periods()
    out = io.StringIO()
    stimulus.write_differential(out, stimulus.line_points(data, CHANNEL_AMPLITUDE, CLOCK0))
    stimulus.write_controls(out, [stimulus.channel_code(WANTED)] * len(data), CLOCK0, SKEW)
    trim_pins(out, TRIM)
    times = gain_bench.held_times(len(data))
    measures = "\n".join(f".meas tran held{index} find {PROBE} at={time:.2f}n" for index, time in enumerate(times))
    lines = [f"* channel {WANTED} among seven interferers at trim {TRIM}, {vdd:g} V, {temp:g} C",
             gain_bench.with_temperature(header, temp), f'.include "{netlist}"', f'.include "{gain_bench.ROOT}/spice/correlator.spice"']
    return "\n".join(lines + [out.getvalue()]) + gain_bench.TESTBENCH.format(vdd=vdd, root=gain_bench.ROOT, stop=times[-1] + 1, measures=measures)


def transistor_output(held):
    """Correlation output of the +1 pattern from the held outputs of the three periods."""
    return (held[1] - held[2]) / 2


def error_pct(predicted, simulated):
    if simulated == 0:
        raise measure.MeasureError("the transistor run gave no correlation output")
    return 100 * abs(predicted - simulated) / abs(simulated)


def parameters(folder, header, netlist, vdd, temp):
    """Model parameters at the bench's corner, supply and temperature."""
    values = gain_bench.run(folder, "estimate", gain_bench.estimate_deck(header, netlist, vdd, temp))
    resistances = [5e-3 / current for current in measure.require(values, *(f"current{trim}" for trim in range(gain_bench.CODES)))]
    found = characterization(gain_bench.run(folder, "characterize", characterize_deck(header, netlist, vdd, temp)), resistances[TRIM])
    return model.Parameters(resistances[TRIM], temperature=temp, **found), resistances


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

    found, _ = parameters(folder, header, netlist, vdd, temp)
    predicted = model.period_output(found, model.line_chips(periods()[0], CHANNEL_AMPLITUDE), WANTED)
    held = gain_bench.held(folder, "comparison", comparison_deck(header, netlist, vdd, temp), len(periods()))
    simulated = transistor_output(held)

    print(f"resistance_kohm = {found.resistance / 1e3:.5g}")
    print(f"capacitance_pf = {found.capacitance * 1e12:.5g}")
    print(f"window = {found.window:.5g}")
    print(f"alpha_model = {found.alpha:.6g}")
    print(f"gain_model = {model.gain(found, WANTED):.5g}")
    print(f"output_model_mv = {1000 * predicted:.5g}")
    print(f"output_transistor_mv = {1000 * simulated:.5g}")
    print(f"error_pct = {error_pct(predicted, simulated):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, KeyError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
