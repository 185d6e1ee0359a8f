"""Period memory record: five periods (+1, +1, -1, -1, +1) on channel 0 at 10 mV chips and trim code 7.

A period holds H(k) = d(k) G A + offset + m H(k - 1). The periods after the opening one give m from a like-sign pair
(+1 after +1 against -1 after -1) and an opposite-sign pair (-1 after +1 against +1 after -1), in which the offset
and G A drop out. The opening period follows the clear, and its deficit against G A + offset is printed apart.
Run as a command bench of tests/records/records.toml; it prints memory_pct, memory_positive_pct,
memory_negative_pct, first_deficit_pct and the five held outputs. With --table FOLDER it writes the record's page
from the runs under FOLDER, one folder a corner.
"""

import argparse
import os
import pathlib
import sys

from . import decks, measure

FIGURES = ("memory_pct", "memory_positive_pct", "memory_negative_pct", "first_deficit_pct")

DATA = (1, 1, -1, -1, 1)


def figures(held):
    """Memory from the pairs after the opening period, each sign's own estimate, and the opening period's deficit,
    all as shares of G A."""
    if len(held) != len(DATA):
        raise measure.MeasureError(f"the record has {len(DATA)} periods, not {len(held)}")
    first, second, third, fourth, fifth = held
    like = second - fourth
    opposite = fifth - third
    swing = first + second - third - fourth
    if like <= 0 or opposite <= 0 or swing <= 0:
        raise measure.MeasureError("the held outputs do not follow the data +1, +1, -1, -1, +1")
    memory = (like - opposite) / swing
    positive = (second - fifth) / (first - fourth)
    negative = (fourth - third) / (third - second)
    full = (fifth - fourth - memory * (fourth - third)) / 2
    deficit = (fifth - memory * fourth - first) / full
    return memory, positive, negative, deficit


def read_corners(folder):
    """{corner: figures} from the command.log of each corner's run under folder."""
    found = {}
    for log in sorted(pathlib.Path(folder).rglob("command.log")):
        found[log.parent.name] = dict(zip(FIGURES, measure.require(measure.read_values(log.read_text()), *FIGURES)))
    if not found:
        raise measure.MeasureError(f"no runs under {folder}")
    return found


def page(corners, commit, limit=0.3):
    lines = ["# Period memory", "",
             "Five periods (+1, +1, -1, -1, +1) run on channel 0 at 10 mV chips and trim code 7 on the extracted core, "
             f"without mismatch, at commit {commit}. The memory is the share of a period's held output carried into "
             "the next, from the like-sign and opposite-sign pairs after the opening period. The two single-sign "
             "estimates use +1 after +1 against +1 after -1, and -1 after -1 against -1 after +1. The opening "
             "period follows the clear, and its deficit is how much lower than a period in steady operation it "
             f"reads. The aim is a memory under {limit}% at every corner.", "",
             "| Corner | Memory (%) | From +1 periods (%) | From -1 periods (%) | Opening period's deficit (%) |",
             "|---|---|---|---|---|"]
    for corner, values in corners.items():
        lines.append(f"| {corner} | " + " | ".join(f"{values[name]:.3f}" for name in FIGURES) + " |")
    worst = max(corners, key=lambda corner: abs(corners[corner]["memory_pct"]))
    lines += ["", f"The largest memory is {corners[worst]['memory_pct']:.3f}% at {worst}.", ""]
    return "\n".join(lines)


def bench():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    deck = decks.gain_deck(header, os.environ["SIGNOFF_NETLIST"], list(DATA), [decks.DEFAULT_CODE] * len(DATA), vdd, temp)
    held = decks.held(folder, "memory", deck, len(DATA))
    memory, positive, negative, deficit = figures(held)
    for index, value in enumerate(held):
        print(f"held{index}_mv = {1000 * value:.6g}")
    print(f"memory_pct = {100 * memory:.4g}")
    print(f"memory_positive_pct = {100 * positive:.4g}")
    print(f"memory_negative_pct = {100 * negative:.4g}")
    print(f"first_deficit_pct = {100 * deficit:.4g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--table", help="write the page from the runs under this folder")
    parser.add_argument("--commit", help="the commit the record ran at, for the page")
    args = parser.parse_args(argv)
    if args.table is None:
        return bench()
    if not args.commit:
        raise measure.MeasureError("the page needs the commit the record ran at")
    sys.stdout.write(page(read_corners(args.table), args.commit))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, KeyError, OSError) as error:
        print(f"period memory record failed: {error}", file=sys.stderr)
        sys.exit(1)
