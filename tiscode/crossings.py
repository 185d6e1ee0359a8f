"""Writes doc/crossings.md from the logs of `make crossings`: each bench's printed figures and row lines at each
crossing corner, with the commit they ran on. A missing log, or a log whose run printed no row, is written as a
failure, never left out. With --keep, a corner and bench that has no log takes its row, commit included, from the
record written before, so that one bench can be run again alone; a row the old record lacks is still a failure."""

import argparse
import pathlib
import re
import sys

FIGURES = re.compile(r"^(\w+) (\w+)( seed \d+)?: (.*)$")


class RecordError(Exception):
    pass


def read_log(path, bench, corner):
    """(figure lines, row lines, exit code, commit) of one run."""
    if not path.exists():
        raise RecordError(f"missing log {path}")
    figures, rows, status, commit = [], [], None, "unknown"
    for line in path.read_text().splitlines():
        match = FIGURES.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            figures.append(match.group(4) + (f" ({match.group(3).strip()})" if match.group(3) else ""))
        elif line.startswith("row "):
            rows.append(line[len("row "):])
        elif line.startswith("exit "):
            words = line.split()
            status = int(words[1])
            if len(words) >= 4 and words[2] == "commit":
                commit = words[3]
    if status is None:
        raise RecordError(f"{path} has no exit line")
    return figures, rows, status, commit


def kept_rows(text):
    """{(corner, bench): table line} of a record written before."""
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("| ") and len(cells) == 5 and cells[0] not in ("Corner", "---"):
            if (cells[0], cells[1]) in rows:
                raise RecordError(f"the kept record has {cells[0]} {cells[1]} twice")
            rows[cells[0], cells[1]] = line
    return rows


def table(folder, corners, benches, kept=None):
    lines = ["| Corner | Bench | Figures | Rows | Commit |", "|---|---|---|---|---|"]
    for corner in corners:
        for bench in benches:
            path = folder / f"{corner}.{bench}.log"
            if kept is not None and not path.exists() and (corner, bench) in kept:
                lines.append(kept[corner, bench])
                continue
            try:
                figures, rows, status, commit = read_log(path, bench, corner)
            except RecordError as error:
                lines.append(f"| {corner} | {bench} | failed: {error} | | |")
                continue
            if status != 0 or not rows:
                rows = rows + [f"run failed, exit {status}" if status else "no row printed"]
            lines.append(f"| {corner} | {bench} | {'<br>'.join(figures) or 'none'} | {'<br>'.join(rows)} | {commit} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--keep", type=pathlib.Path, help="the record written before, whose rows stand where no log is")
    args = parser.parse_args(argv)
    kept = kept_rows(args.keep.read_text()) if args.keep else None
    print("# Crossings\n")
    print("Each block's shortest bench was run once, outside CI, at the crossings of process, supply, temperature and "
          "passives that the specification's ranges allow, from tests/crossings/crossings.toml "
          "(`make -j6 crossings`, or the same `signoff sim` calls with the corners side by side, each into its own folder); each row names the commit it ran on, with +changes where the circuit files differed from it. "
          "The drawn core and its blocks run from their extractions, as in signoff/correlator.toml, and the other blocks from "
          "their schematics (signoff's row lines say 'on the schematic' for every run of this kind of configuration). "
          "A row line says whether the locked limit holds at that corner.\n")
    print("| Corner | Process | Supply | Temperature | Resistors and capacitors |\n|---|---|---|---|---|")
    print("| ff_hot_low | ff | 1.62 V | 85 C | low |\n| ss_cold_low | ss | 1.62 V | -40 C | low |")
    print("| ff_hot_high | ff | 1.98 V | 85 C | high |\n| ss_hot_high | ss | 1.62 V | 85 C | high |\n")
    print("\n".join(table(args.folder, args.corners, args.benches, kept)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
