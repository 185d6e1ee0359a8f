"""Offset record: the offset bench's deck on any channel, and the same channel with zero input in both periods.

Run as a command bench of tests/records/records.toml, once for each corner and sample. The corner's channel
parameter names the channel and its zero parameter (0 or 1) the case. The deck is benches/offset.sp with its
stimulus written for that channel, run through sign-off's header and netlist, so that its sign follows the seed as in
CI. It prints channel, zero, seed, the data sign, gain, offset_mv and both held
outputs; with zero input the deck's gain and offset mean nothing, and the table refers the held outputs to the gain
of the same channel and seed.
"""

import io
import os
import pathlib
import re
import sys

from . import decks, measure, stimulus

DECK = decks.ROOT / "benches" / "offset.sp"
STIMULUS = ".include ../tests/cases/offset_stimulus.spice"
AMPLITUDE = 0.01
CLOCK0 = 50.0


def stimulus_text(channel, zero):
    out = io.StringIO()
    stimulus.write_offset(out, channel, zero, AMPLITUDE, CLOCK0, "sign")
    return out.getvalue()


def record_deck(text, header, netlist, channel, zero):
    """The offset deck with the channel's stimulus in place of CI's, and sign-off's models and cells in place of the
    deck's own includes."""
    if STIMULUS not in text:
        raise measure.MeasureError(f"the offset deck has no line {STIMULUS!r}")
    lines = text.splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    body = re.sub(r"(?m)^\.include \.\./spice/(?!correlator\.spice)\S+\n", "", body)
    body = body.replace(".include ../spice/correlator.spice", f'.include "{decks.ROOT}/spice/correlator.spice"')
    body = body.replace(".include ../benches/common.spice", f'.include "{decks.ROOT}/benches/common.spice"')
    body = body.replace(STIMULUS, stimulus_text(channel, zero))
    if re.search(r"(?m)^\.include \.\./", body):
        raise measure.MeasureError("the offset deck includes a file the record does not place")
    return "\n".join([title, header, f'.include "{netlist}"', body]) + "\n"


def case(environment):
    """Channel and case from the corner's parameters."""
    try:
        channel, zero = int(environment["SIGNOFF_CHANNEL"]), int(environment["SIGNOFF_ZERO"])
    except (KeyError, ValueError) as error:
        raise measure.MeasureError(f"the corner names no channel and case: {error}") from None
    if not 0 <= channel < stimulus.code.CHANNELS or zero not in (0, 1):
        raise measure.MeasureError(f"channel {channel} and zero {zero} are out of range")
    return channel, zero


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    channel, zero = case(os.environ)
    deck = record_deck(DECK.read_text(), header, os.environ["SIGNOFF_NETLIST"], channel, zero)
    values = decks.run(folder, "offset", deck)
    gain, offset, data, first, second = measure.require(values, "gain", "offset_mv", "data", "held_full_mv",
                                                        "held_after_full_mv")
    print(f"channel = {channel}")
    print(f"zero = {zero}")
    print(f"seed = {int(os.environ['SIGNOFF_SEED'])}")
    print(f"data = {data:g}")
    print(f"gain = {gain:.6g}")
    print(f"offset_mv = {offset:.6g}")
    print(f"held_first_mv = {first:.6g}")
    print(f"held_second_mv = {second:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, KeyError, OSError, ValueError) as error:
        print(f"offset record failed: {error}", file=sys.stderr)
        sys.exit(1)
