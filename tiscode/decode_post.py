"""Post script of the decode bench: wrong or missing decisions against the stimulus's expected data."""

import os
import pathlib
import sys

from . import measure

STIMULUS = pathlib.Path("tests/cases/decode_stimulus.spice")


def expected_bits(path):
    for line in pathlib.Path(path).read_text().splitlines():
        if line.startswith("* expected "):
            return [int(word) for word in line.split()[2:]]
    raise measure.MeasureError(f"{path} names no expected data")


def read_waves(path):
    """Time, data and valid from an ngspice wrdata file of v(data) and v(valid)."""
    times, (data, valid) = measure.read_wrdata(path, 2)
    return times, data, valid


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    expected = expected_bits(STIMULUS)
    times, data, valid = read_waves(folder / "decode_waves.txt")
    got = measure.decisions(times, valid, data, vdd / 2)
    print(f"decisions = {len(got)}")
    print(f"errors = {measure.errors(expected, got)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"decode post failed: {error}", file=sys.stderr)
        sys.exit(1)
