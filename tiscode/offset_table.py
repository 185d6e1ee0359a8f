"""Table of the offset record (make offset-record): every channel, and the zero-after-zero case beside it."""

import argparse
import pathlib
import statistics
import sys

from . import code, measure

FIELDS = ("channel", "zero", "seed", "data", "gain", "offset_mv", "held_first_mv", "held_second_mv")


def read_runs(folder):
    """One dict of FIELDS for every run under folder, from each run's printed figures."""
    runs = []
    for log in sorted(pathlib.Path(folder).rglob("command.log")):
        values = measure.read_values(log.read_text())
        try:
            found = dict(zip(FIELDS, measure.require(values, *FIELDS)))
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{log}: {error}") from None
        for name in ("channel", "zero", "seed"):
            found[name] = int(found[name])
        runs.append(found)
    if not runs:
        raise measure.MeasureError(f"no runs under {folder}")
    return runs


def spread(values):
    """|mean| + 3 sigma, mean and sigma (sample), in the values' unit."""
    if len(values) < 2:
        raise measure.MeasureError("a spread needs two seeds at least")
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    return abs(mean) + 3 * sigma, mean, sigma


def group(channel):
    """Chip 63's and chip 0's states of a channel, as the code's highs and lows."""
    return tuple("high" if code.channel_chip(channel, n) else "low" for n in (code.CHIPS - 1, 0))


def summarize(runs, seeds):
    """Per channel: the full-scale case's spread, and the zero-after-zero case's, each period referred to the gain of
    the same channel and seed. Every channel of the record must have every seed."""
    full = {(run["channel"], run["seed"]): run for run in runs if run["zero"] == 0}
    zero = {(run["channel"], run["seed"]): run for run in runs if run["zero"] == 1}
    rows = {}
    for channel in sorted({channel for channel, _ in full}):
        missing = [seed for seed in seeds if (channel, seed) not in full]
        if missing:
            raise measure.MeasureError(f"channel {channel} has no run at seeds {missing}")
        row = {"full": spread([full[channel, seed]["offset_mv"] for seed in seeds]),
               "positive": [full[channel, seed]["offset_mv"] for seed in seeds if full[channel, seed]["data"] > 0],
               "negative": [full[channel, seed]["offset_mv"] for seed in seeds if full[channel, seed]["data"] < 0]}
        if any((channel, seed) in zero for seed in seeds):
            if not all((channel, seed) in zero for seed in seeds):
                raise measure.MeasureError(f"channel {channel} lacks zero-input runs")
            for period, name in ((1, "held_first_mv"), (2, "held_second_mv")):
                row[f"zero{period}"] = spread([zero[channel, seed][name] / full[channel, seed]["gain"] for seed in seeds])
        rows[channel] = row
    if not rows:
        raise measure.MeasureError("the record has no full-scale runs")
    extra = sorted({channel for channel, _ in zero} - set(rows))
    if extra:
        raise measure.MeasureError(f"channels {extra} have zero-input runs and no full-scale ones")
    return rows


def worst(rows):
    """The channel whose |mean| + 3 sigma is largest; on a tie the lowest channel."""
    return max(sorted(rows), key=lambda channel: rows[channel]["full"][0])


def page(rows, seeds, commit):
    chosen = worst(rows)
    lines = ["# Offset on every channel", "",
             f"The offset bench's deck (benches/offset.sp) was run on each channel with that channel's stimulus, at tt "
             f"over seeds {seeds[0]} to {seeds[-1]} with mismatch, at commit {commit}. Odd seeds run the full-scale "
             "period at +1 and even seeds at -1, as in CI. The zero-after-zero case has zero input in both periods, "
             "and each of its periods is referred to the gain of the same channel and seed. Sigma is the sample "
             "standard deviation over the seeds.", "",
             "| Channel | Chip 63 | Chip 0 | abs(mean) + 3 sigma (mV) | Mean (mV) | Sigma (mV) | Mean after +1 (mV) | "
             "Mean after -1 (mV) | Zero after zero, first period (mV) | Zero after zero, second period (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for channel, row in sorted(rows.items()):
        last, first = group(channel)
        zero = ["", ""]
        for index in (1, 2):
            if f"zero{index}" in row:
                total, mean, sigma = row[f"zero{index}"]
                zero[index - 1] = f"{total:.3f} ({mean:+.3f} +/- {sigma:.3f})"
        total, mean, sigma = row["full"]
        positive = f"{statistics.mean(row['positive']):+.3f}" if row["positive"] else ""
        negative = f"{statistics.mean(row['negative']):+.3f}" if row["negative"] else ""
        lines.append(f"| {channel} | {last} | {first} | {total:.3f} | {mean:+.3f} | {sigma:.3f} | {positive} | "
                     f"{negative} | {zero[0]} | {zero[1]} |")
    lines += ["", f"Channel {chosen} reads worst, at {rows[chosen]['full'][0]:.3f} mV, and is the channel of the offset "
              "row in CI.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="the record's sign-off output")
    parser.add_argument("--seeds", type=int, default=10)
    parser.add_argument("--commit", required=True)
    args = parser.parse_args(argv)
    seeds = list(range(1, args.seeds + 1))
    rows = summarize([found for folder in args.folders for found in read_runs(folder)], seeds)
    sys.stdout.write(page(rows, seeds, args.commit))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, OSError) as error:
        print(f"offset table failed: {error}", file=sys.stderr)
        sys.exit(1)
