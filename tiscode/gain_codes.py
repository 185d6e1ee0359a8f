"""Gain at every trim code at 27 C and 1.8 V, the record that the trim table is sized from.

One run holds a zero-input period, whose held output is the held offset, a period at code 0 that only sets the history,
then codes 0 to 15 with data of alternating sign, so that every code follows a period of opposite data. Each gain is
the period's held output less that offset, over the chip amplitude; all of them carry the same share of the period
memory, which leaves the steps exact. The ratio of each gain to the model's gain of the code, from the trim
procedure's measurement and characterization, is printed as model_ratio<c>.

Run by sign-off as a command bench of tests/records/records.toml.
"""

import os
import pathlib
import sys

from . import decks, gain_bench, measure, trim


def sequence():
    data = [0, -1] + [1 if trim % 2 == 0 else -1 for trim in range(decks.CODES)]
    trims = [decks.DEFAULT_CODE, 0] + list(range(decks.CODES))
    return data, trims


def gains(values, data):
    """Gain of every data period after the second, less the held offset of the first, zero-input period."""
    if data[0] != 0 or data[1] != -data[2]:
        raise measure.MeasureError("the run must start with the zero-input period and a period of opposite data")
    return [measure.gain(value - values[0], decks.AMPLITUDE, bit) for value, bit in zip(values[2:], data[2:])]


def steps(values):
    """Rise from each code to the next, as a ratio less one."""
    return [second / first - 1 for first, second in zip(values, values[1:])]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]

    reference = trim.characterize(folder, header, netlist, gain_bench.SEARCH_VDD, gain_bench.SEARCH_TEMP)
    _, modelled = trim.choose(reference.resistances, reference.mim, reference)
    data, trims = sequence()
    deck = decks.gain_deck(header, netlist, data, trims, gain_bench.SEARCH_VDD, gain_bench.SEARCH_TEMP)
    values = decks.held(folder, "codes", deck, len(data))
    measured = gains(values, data)
    print(f"held_offset_mv = {1000 * values[0]:.4g}")
    for code, (value, predicted) in enumerate(zip(measured, modelled)):
        print(f"gain{code} = {value:.5g}")
        print(f"model_ratio{code} = {value / predicted:.5g}")
    rises = steps(measured)
    for code, rise in enumerate(rises, start=1):
        print(f"step{code}_pct = {100 * rise:.4g}")
    print(f"step_max_pct = {100 * max(rises):.4g}")
    print(f"step_min_pct = {100 * min(rises):.4g}")
    print(f"codes_over_16 = {sum(value > gain_bench.TARGET for value in measured)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, KeyError, OSError) as error:
        print(f"gain codes failed: {error}", file=sys.stderr)
        sys.exit(1)
