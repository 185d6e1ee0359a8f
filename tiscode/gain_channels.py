"""Table of the gain on every channel (make gain-channels): the gain bench at tt on each channel with mismatch, the trim
by the procedure of each part, and the channels whose gains lie lowest and highest, which the gain bench runs under one
trim code because one static code serves every channel."""

import argparse
import pathlib
import re
import statistics
import sys

from . import code, measure, trim

RUN = re.compile(r"_sample_(\d+)$")


def read_runs(folder):
    """{(channel, seed): (gain, trim code)} of every run under folder, the seed from the run's folder name."""
    runs = {}
    for log in sorted(pathlib.Path(folder).rglob("command.log")):
        seed = RUN.search(log.parent.name)
        if not seed:
            raise measure.MeasureError(f"{log}: the run's folder names no sample")
        try:
            channel, gain, trim_code = measure.require(measure.read_values(log.read_text()), "channel", "gain", "trim_code")
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{log}: {error}") from None
        key = (int(channel), int(seed[1]))
        if key in runs:
            raise measure.MeasureError(f"{log}: channel {key[0]} at seed {key[1]} ran twice")
        runs[key] = (gain, int(trim_code))
    if not runs:
        raise measure.MeasureError(f"no runs under {folder}")
    return runs


def words(numbers):
    """1, 2 and 3."""
    names = [str(number) for number in numbers]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def extremes(means):
    """(lowest, highest): the channels with the lowest and the highest mean gain; on a tie the lower channel."""
    if len(means) < 2:
        raise measure.MeasureError("fewer than two channels to compare")
    ordered = sorted(means)
    return min(ordered, key=lambda channel: means[channel]), max(ordered, key=lambda channel: (means[channel], -channel))


def summarize(runs):
    """Per channel the gain at every seed and their mean; every channel must have the same seeds."""
    seeds = sorted({seed for _, seed in runs})
    channels = sorted({channel for channel, _ in runs})
    rows = {}
    for channel in channels:
        missing = [seed for seed in seeds if (channel, seed) not in runs]
        if missing:
            raise measure.MeasureError(f"channel {channel} has no run at seeds {missing}")
        gains = [runs[channel, seed][0] for seed in seeds]
        rows[channel] = {"gains": gains, "mean": statistics.mean(gains),
                         "codes": [runs[channel, seed][1] for seed in seeds]}
    return seeds, rows


def table(runs, commit):
    seeds, rows = summarize(runs)
    low, high = extremes({channel: row["mean"] for channel, row in rows.items()})
    lines = ["# Gain on every channel", "",
             f"The gain bench (tiscode/gain_bench.py) ran on each channel at tt with mismatch at seeds "
             f"{words(seeds)}, at commit {commit}. Each part is trimmed by the procedure at "
             "27 C and 1.8 V, and the gain is read just before the strobe from the second and third of four periods "
             "(+1, +1, -1, -1) at 10 mV chips.", "",
             "| Channel | Chip 63 | " + " | ".join(f"Seed {seed}" for seed in seeds) + " | Mean | Trim codes |",
             "|---|---|" + "---|" * len(seeds) + "---|---|"]
    for channel, row in rows.items():
        state = "high" if code.channel_chip(channel, code.CHIPS - 1) else "low"
        lines.append(f"| {channel} | {state} | " + " | ".join(f"{gain:.3f}" for gain in row["gains"])
                     + f" | {row['mean']:.3f} | {', '.join(str(value) for value in row['codes'])} |")
    means = [row["mean"] for row in rows.values()]
    lines += ["", f"The channels' means span {min(means):.3f} to {max(means):.3f} "
              f"({100 * (max(means) - min(means)) / statistics.mean(means):.2f}%). Channel {low} reads lowest and channel "
              f"{high} highest; with one static trim code for every channel these two bound the others, and the gain "
              f"bench runs both. The model bench runs channel {low}."]
    return "\n".join(lines) + "\n", (low, high)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=pathlib.Path, help="the record's spec folder")
    parser.add_argument("--commit", required=True)
    args = parser.parse_args(argv)
    text, _ = table(read_runs(args.folder), args.commit)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"gain-channels: {error}", file=sys.stderr)
        sys.exit(1)
