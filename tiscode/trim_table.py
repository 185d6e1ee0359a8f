"""Resistor table of the trim string from the gain measured at every code.

Reads the gain_codes logs of tt, ss_cold and ff_hot, and scales the table so that the slow corner's highest code and
the fast corner's lowest code clear 16 by the same ratio. Prints the margins before and after, and the length of every
piece of the string at that scale.
"""

import argparse
import math
import pathlib
import sys

from . import measure

TARGET = 16.0
CODES = 16
STEP = 1.038
LINE_AND_SWITCHES = 1.6e3
BASE_PIECES = 4
# res_high_po, w = 0.69 um, at tt: body per um and the two heads of one piece
BODY_PER_UM = 471.0
HEADS = 526.0


def read_gains(path):
    values = measure.read_values(pathlib.Path(path).read_text())
    return measure.require(values, *(f"gain{trim}" for trim in range(CODES)))


def fitted(gains):
    """The gains of a least-squares line through log(gain) against the code.

    The table is geometric, so the line keeps the level and the step and drops a reading error that alternates from
    code to code, as a held offset that differs from the one subtracted gives when the data sign alternates.
    """
    if len(gains) != CODES or min(gains) <= 0:
        raise measure.MeasureError("every code needs a positive gain")
    logs = [math.log(gain) for gain in gains]
    mean_code, mean_log = (CODES - 1) / 2, sum(logs) / CODES
    slope = sum((code - mean_code) * (value - mean_log) for code, value in enumerate(logs)) / \
        sum((code - mean_code) ** 2 for code in range(CODES))
    return [math.exp(mean_log + slope * (code - mean_code)) for code in range(CODES)]


def margins(slow, fast):
    """How far the slow corner's top code sits over 16 and the fast corner's bottom code under it, as ratios."""
    if len(slow) != CODES or len(fast) != CODES:
        raise measure.MeasureError("every code needs a gain")
    return slow[-1] / TARGET, TARGET / fast[0]


def balance(slow, fast):
    """Scale of every resistance that gives both ends the same margin; gain goes as 1 / R."""
    high, low = margins(slow, fast)
    if high * low < 1:
        raise measure.MeasureError(f"the codes span {high * low:.4f} of what the corners need")
    return math.sqrt(high / low)


def lengths(top):
    """Piece lengths in um for a table of top / STEP^c, less the line and switches."""
    string = [top / STEP ** trim - LINE_AND_SWITCHES for trim in range(CODES)]
    base = (string[-1] / BASE_PIECES - HEADS) / BODY_PER_UM
    steps = [(string[trim] - string[trim + 1] - HEADS) / BODY_PER_UM for trim in range(CODES - 1)]
    if base <= 0 or min(steps) <= 0:
        raise measure.MeasureError("a piece would have no length")
    return base, steps


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow", required=True, help="gain_codes log of the slow corner")
    parser.add_argument("--fast", required=True, help="gain_codes log of the fast corner")
    parser.add_argument("--top", type=float, default=95.5e3, help="the table's code 0 resistance now, ohms")
    parser.add_argument("--fit", action="store_true", help="take the ends from a line through log(gain), not the readings")
    args = parser.parse_args(argv)
    slow, fast = read_gains(args.slow), read_gains(args.fast)
    if args.fit:
        slow, fast = fitted(slow), fitted(fast)
    high, low = margins(slow, fast)
    scale = balance(slow, fast)
    print(f"margin_slow_pct = {100 * (high - 1):.3f}")
    print(f"margin_fast_pct = {100 * (low - 1):.3f}")
    print(f"scale = {scale:.5f}")
    print(f"margin_both_pct = {100 * (math.sqrt(high * low) - 1):.3f}")
    top = args.top * scale
    base, steps = lengths(top)
    print(f"top_kohm = {top / 1e3:.2f}")
    print(f"base_um = {base:.2f}")
    for trim, length in enumerate(steps):
        print(f"step{trim}_um = {length:.2f}  ({(top / STEP ** trim - top / STEP ** (trim + 1)) / 1e3:.2f} kOhm)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, OSError) as error:
        print(f"trim table failed: {error}", file=sys.stderr)
        sys.exit(1)
