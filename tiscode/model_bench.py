"""Model bench: the model's correlation output of one period against the extracted core's, at one corner.

The model's parameters come from block runs at the bench's corner, supply and temperature (tiscode/trim.py): the
resistance of every code, and the characterization of the integrator at code 7, which gives Cf as the integrator sees
it, the window and alpha, and a run with an offset forced at the op-amp's input (tiscode/offset_leak.py), which
gives the residual offset that the model adds to its window imbalance; that run is on channel 0. The transistor run
carries three periods of the gain bench's channel among seven interferers at 5 mV each, the worst pattern for +1, the
same again, then every bit inverted. The correlation output is half the difference of the last two, which both follow
a +1 period, so the held offset and the period memory drop out of it as they do from the model's.

Run by sign-off as a command bench: it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP.
"""

import dataclasses
import os
import pathlib
import sys

from . import code, decks, gain_bench, measure, model, offset_leak, trim

CHANNEL_AMPLITUDE = 5e-3
WANTED = gain_bench.LOW_CHANNEL
LEAK_CHANNEL = 0


def periods(wanted=WANTED):
    """The worst pattern for +1 twice, then every bit inverted."""
    worst = code.worst_pattern(wanted, 1)
    return [worst, worst, [-bit for bit in worst]]


def transistor_output(held):
    """Correlation output of the +1 pattern from the held outputs of the three periods."""
    if len(held) != 3:
        raise measure.MeasureError(f"three held outputs are needed, not {len(held)}")
    return (held[1] - held[2]) / 2


def error_pct(predicted, simulated):
    if simulated == 0:
        raise measure.MeasureError("the transistor run gave no correlation output")
    return 100 * abs(predicted - simulated) / abs(simulated)


def rejection(slope):
    """Op-amp offset over the residual input offset that it leaves."""
    if slope == 0:
        raise measure.MeasureError("the forced offset left no residual")
    return 1 / abs(slope)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

    found = trim.characterize(folder, header, netlist, vdd, temp).parameters
    slope, leak = offset_leak.measure_leak(folder, header, netlist, vdd, temp, found, LEAK_CHANNEL)
    found = dataclasses.replace(found, leak=leak)
    predicted = model.period_output(found, model.line_chips(periods()[0], CHANNEL_AMPLITUDE), WANTED)
    deck = decks.periods_deck(header, netlist, periods(), [decks.DEFAULT_CODE] * 3, vdd, temp, WANTED, CHANNEL_AMPLITUDE)
    simulated = transistor_output(decks.held(folder, "comparison", deck, 3))

    print(f"resistance_kohm = {found.resistance / 1e3:.5g}")
    print(f"capacitance_pf = {found.capacitance * 1e12:.5g}")
    print(f"window = {found.window:.5g}")
    print(f"alpha_model = {found.alpha:.6g}")
    print(f"gain_model = {model.gain(found, WANTED):.5g}")
    print(f"offset_slope = {slope:.4g}")
    print(f"offset_rejection = {rejection(slope):.4g}")
    print(f"window_slope = {offset_leak.window_slope(found, LEAK_CHANNEL):.4g}")
    print(f"leak = {leak:.4g}")
    print(f"channel = {WANTED}")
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
