"""Gain bench: the trim procedure at 27 C and 1.8 V, then the gain, held offset and period memory at the run's own
supply and temperature.

The trim procedure (tiscode/trim.py) measures the resistance of every code and the MIM capacitance, characterizes the
integrator, and picks the code whose modelled gain is nearest to 16. One static code serves every channel, so the run
then takes four periods at that code, +1, +1, -1 and -1 at 10 mV chips, on channel 4 and again on channel 1, or on the
one channel that the corner's channel parameter names. Each held output is read just before the strobe, where the latch
reads it. Channel 4's gain lies lowest and channel 1's highest of the eight channels in the every-channel record with
mismatch (make gain-channels), so the two bound the others. The gain is (H+ - H-) / (2 A)
from the second and third, which both follow a +1 period, so that a held offset and the memory of the period before both
drop out. The period memory is the share of a period's held output carried into the next, from the third period (-1
after +1) against the fourth (-1 after -1), and the held offset comes from the fourth. The first period follows the
clear and reads low, so it enters no figure. At 27 C and 1.8 V a fifth and sixth period (-1, +1) at code 7 give the
untrimmed gain, unless the trim is code 7, on the first channel.

The code may lead the blank by anything up to the flow row's skew. The run above has the code that far ahead; a second
run of the same four periods has the code move with the blank. The bench prints each channel's figures under its own
name (gain_channel4, ...) and, for the rows, the one lying farther from 16 (gain of the first runs,
gain_code_with_blank of the second, gain_skew_worst of both) and the held offset and memory lying farther from zero.

With --search, the bench is the record of the transistor search instead: it measures the procedure's code and both
neighbours at 27 C and 1.8 V and keeps the gain nearest to 16.

Run by sign-off as a command bench: it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP and
SIGNOFF_CHANNEL where the corner sets it, and prints channel (that of the gain printed), gain, gain_code_with_blank,
gain_skew_worst, held_offset_mv, period_memory_pct, trim_code and gain_model, gain_untrimmed at 27 C and 1.8 V, and
each channel's gain_channelN, gain_code_with_blank_channelN, held_offset_mv_channelN and period_memory_pct_channelN.
"""

import argparse
import os
import pathlib
import sys

from . import decks, measure, trim

AMPLITUDE = decks.AMPLITUDE
TARGET = trim.TARGET
DEFAULT_CODE = decks.DEFAULT_CODE
CODES = decks.CODES
SEARCH_VDD, SEARCH_TEMP = 1.8, 27.0
LOW_CHANNEL, HIGH_CHANNEL = 4, 1
CHANNELS = (LOW_CHANNEL, HIGH_CHANNEL)
WITH_BLANK = 0.0


def procedure(folder, header, netlist):
    """The trim code and every code's modelled gain at 27 C and 1.8 V."""
    reference = trim.characterize(folder, header, netlist, SEARCH_VDD, SEARCH_TEMP)
    return trim.choose(reference.resistances, reference.mim, reference)


def trimmed_sequence(code, untrimmed):
    """Data and trims of the gain run."""
    data, trims = [1, 1, -1, -1], [code] * 4
    if untrimmed and code != DEFAULT_CODE:
        data, trims = data + [-1, 1], trims + [DEFAULT_CODE] * 2
    return data, trims


def figures(values, data, trims):
    """Gain, held offset, memory, and the untrimmed gain where the run has it, from a gain run's held outputs."""
    if data[:4] != [1, 1, -1, -1] or len(values) != len(data):
        raise measure.MeasureError("a gain run starts +1, +1, -1, -1 and has a held output for every period")
    gain = measure.pair_gain(values[1], values[2], AMPLITUDE)
    if gain <= 0:
        raise measure.MeasureError(f"the gain reads {gain:.4g}")
    # H(k) = d(k) G A + offset + m H(k - 1), so the like-sign fourth period holds m (H2 - H1) more than the third
    memory = (values[2] - values[3]) / (values[1] - values[2])
    offset = values[3] + gain * AMPLITUDE - memory * values[2]
    untrimmed = gain if trims[0] == DEFAULT_CODE else None
    if len(data) == 6:
        untrimmed = measure.pair_gain(values[5], values[4], AMPLITUDE)
    return gain, offset, memory, untrimmed


def farther(gains, target=TARGET):
    """The gain that lies farther from target, the first of two equally far."""
    if not gains:
        raise measure.MeasureError("no gain to judge")
    return max(gains, key=lambda gain: abs(gain - target))


def channels_of(environment):
    """The channels of the run: the one that the corner names, or the lowest and highest channels."""
    if "SIGNOFF_CHANNEL" not in environment:
        return list(CHANNELS)
    wanted = int(environment["SIGNOFF_CHANNEL"])
    if not 0 <= wanted < decks.code.CHANNELS:
        raise measure.MeasureError(f"channel {wanted} is not one of 0 to {decks.code.CHANNELS - 1}")
    return [wanted]


def channel_run(folder, header, netlist, code, channel, vdd, temp, untrimmed):
    """(gain, gain with the code moving with the blank, held offset, memory, untrimmed gain) of one channel."""
    data, trims = trimmed_sequence(code, untrimmed)
    deck = decks.gain_deck(header, netlist, data, trims, vdd, temp, channel)
    gain, offset, memory, untrimmed_gain = figures(decks.held(folder, f"gain_channel{channel}", deck, len(data)), data, trims)
    data, trims = data[:4], trims[:4]
    deck = decks.gain_deck(header, netlist, data, trims, vdd, temp, channel, skew=WITH_BLANK)
    with_blank = figures(decks.held(folder, f"gain_with_blank_channel{channel}", deck, len(data)), data, trims)[0]
    return gain, with_blank, offset, memory, untrimmed_gain


def search_sequence(window):
    """Data and trims of the search run: an opening period, then a pair for each code of the window, each pair after a
    like-sign period.

    The opening period carries the first pair's first data at its code, so that the first pair also follows a
    like-sign period and not the clear, which would read it low by half the period memory.
    """
    data = [1]
    for index in range(len(window)):
        data += [1, -1] if index % 2 == 0 else [-1, 1]
    return data, [window[0]] + [trim for trim in window for _ in range(2)]


def pair_gains(values, data):
    """Gain of each pair of periods of a search run, after its opening period."""
    return [measure.pair_gain(values[index] * data[index], values[index + 1] * data[index], AMPLITUDE)
            for index in range(1, len(data), 2)]


def search(folder, header, netlist, centre):
    """The transistor search at 27 C and 1.8 V around a code: the kept code, the gain of every pair and the window."""
    window = measure.window(centre, CODES)
    if window[0] == centre:
        # at the bottom of the table the centre goes last, after two pairs have run
        window.reverse()
    data, trims = search_sequence(window)
    values = decks.held(folder, "search", decks.gain_deck(header, netlist, data, trims, SEARCH_VDD, SEARCH_TEMP), len(data))
    gains = pair_gains(values, data)
    return window[measure.nearest(gains[:len(window)], TARGET)], gains, window


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--search", action="store_true", help="the transistor search around the procedure's code")
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    channels = channels_of(os.environ)

    code, modelled = procedure(folder, header, netlist)
    print(f"trim_code = {code}")
    print(f"gain_model = {modelled[code]:.5g}")

    if args.search:
        kept, gains, window = search(folder, header, netlist, code)
        for each, value in enumerate(modelled):
            print(f"gain_model_code{each} = {value:.5g}")
        for window_code, value in zip(window, gains):
            print(f"gain_code{window_code} = {value:.5g}")
        print(f"search_code = {kept}")
        print(f"gain_search = {gains[window.index(kept)]:.5g}")
        print(f"gain_procedure = {gains[window.index(code)]:.5g}")
        return 0

    at_27c = vdd == SEARCH_VDD and temp == SEARCH_TEMP
    runs = {}
    for index, channel in enumerate(channels):
        runs[channel] = channel_run(folder, header, netlist, code, channel, vdd, temp, untrimmed=at_27c and index == 0)
        gain, with_blank, offset, memory, _ = runs[channel]
        print(f"gain_channel{channel} = {gain:.5g}")
        print(f"gain_code_with_blank_channel{channel} = {with_blank:.5g}")
        print(f"held_offset_mv_channel{channel} = {1000 * offset:.4g}")
        print(f"period_memory_pct_channel{channel} = {100 * memory:.4g}")
    gain = farther([runs[channel][0] for channel in channels])
    print(f"channel = {next(channel for channel in channels if runs[channel][0] == gain)}")
    print(f"gain = {gain:.5g}")
    print(f"gain_code_with_blank = {farther([runs[channel][1] for channel in channels]):.5g}")
    print(f"gain_skew_worst = {farther([value for channel in channels for value in runs[channel][:2]]):.5g}")
    print(f"held_offset_mv = {1000 * farther([runs[channel][2] for channel in channels], 0.0):.4g}")
    print(f"period_memory_pct = {100 * farther([runs[channel][3] for channel in channels], 0.0):.4g}")
    if at_27c:
        print(f"gain_untrimmed = {runs[channels[0]][4]:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, KeyError, OSError, ValueError) as error:
        print(f"gain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
