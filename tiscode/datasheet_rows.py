"""The datasheet's table of rows: every row of the limits with its worst figure at each corner, from the values that a
signoff run leaves in spec/values.csv.

    python3 -m tiscode.datasheet_rows --values build/signoff/correlator/spec/values.csv --limits signoff/correlator.limits.toml \
        --run R10 > table.md
"""

import argparse
import csv
import math
import pathlib
import sys
import tomllib

# what each row's bench simulates
NETLISTS = {
    "alpha": "extracted core",
    "alpha_core": "extracted core alone",
    "offset": "extracted core",
    "offset_release": "extracted core",
    "offset_change": "extracted core",
    "gain_27c": "extracted core",
    "gain_pvt": "extracted core",
    "gain_untrimmed": "extracted core",
    "gain_27c_skew": "extracted core",
    "gain_pvt_skew": "extracted core",
    "pm_dm": "extracted blocks, core wiring",
    "pm_cm": "extracted blocks, core wiring",
    "startup": "extracted core",
    "decode_typical": "extracted core, sequencer in co-simulation",
    "decode": "extracted core, sequencer in co-simulation",
    "power": "extracted core, routed sequencer as kit-cell transistors",
    "latch_offset": "schematic (the latch is not drawn)",
    "model": "model against the extracted core",
    "noise": "extracted core, estimate from .noise",
    "logic_bench": "sequencer RTL and the model",
    "logic_reset": "sequencer RTL and routed netlist",
    "flow_violations": "routed sequencer",
    "flow_setup_slack": "routed sequencer",
    "flow_hold_slack": "routed sequencer",
}


class TableError(ValueError):
    pass


def read_values(path):
    """{row: {corner: [values]}} from a values.csv."""
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"unreadable value in {path}: {record}") from None
            corner = record["where"].replace(",", " ").split()[0] if record["where"] else ""
            if not corner or not math.isfinite(value):
                raise TableError(f"unreadable line in {path}: {record}")
            rows.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    if not rows:
        raise TableError(f"{path} holds no values")
    return rows


def margin(value, spec):
    """How far a value lies inside its limits, in the row's unit; negative when it misses."""
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return min(margins) if margins else math.inf


def worst(values, spec):
    """The value nearest to missing its limits; for a row with no limit, the value farthest from the others' mean."""
    if not values:
        raise TableError("no values to choose from")
    if "min" in spec or "max" in spec:
        return min(values, key=lambda value: margin(value, spec))
    return values[0] if len(values) == 1 else max(values, key=lambda value: abs(value - sum(values) / len(values)))


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    if "max" in spec:
        return f"at most {spec['max']:g}{unit}"
    return "reported"


def status(found, spec):
    """met, missed or reported, with stretch rows marked, from a row's worst value at every corner."""
    if not found:
        return "not run"
    if "min" not in spec and "max" not in spec:
        return "reported"
    missed = any(margin(worst(values, spec), spec) < 0 for values in found.values())
    word = "missed" if missed else "met"
    return f"{word} (stretch)" if spec.get("stretch") else word


def table(values, specs, corners, run):
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Netlist | Run | Status |",
             "|---|---|" + "---|" * len(corners) + "---|---|---|"]
    for spec in specs:
        name = spec["name"]
        found = values.get(name, {})
        cells = []
        for corner in corners:
            if corner in found:
                value = worst(found[corner], spec)
                missed = " (missed)" if margin(value, spec) < 0 else ""
                cells.append(f"{value:.5g}{missed}")
            else:
                cells.append("")
        lines.append(f"| {name} | {limit_text(spec)} | " + " | ".join(cells)
                     + f" | {NETLISTS.get(name, '')} | {run} | {status(found, spec)} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--values", action="append", required=True, help="spec/values.csv of a signoff run")
    parser.add_argument("--limits", action="append", required=True, help="limits file with the rows")
    parser.add_argument("--run", required=True, help="name of the run, as the README lists it")
    args = parser.parse_args(argv)
    values, specs, corners = {}, [], []
    try:
        for path in args.values:
            for row, found in read_values(path).items():
                values.setdefault(row, {}).update(found)
        for path in args.limits:
            limits = tomllib.loads(pathlib.Path(path).read_text())
            specs += limits.get("spec", [])
            corners += [corner["name"] for corner in limits.get("corner", []) if corner["name"] not in corners]
    except (OSError, tomllib.TOMLDecodeError, TableError, KeyError) as error:
        print(f"datasheet rows failed: {error}", file=sys.stderr)
        return 1
    if not specs or not corners:
        print("datasheet rows failed: no rows or corners in the limits", file=sys.stderr)
        return 1
    sys.stdout.write(table(values, specs, corners, args.run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
