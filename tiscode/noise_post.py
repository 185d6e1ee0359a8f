"""Post script of the noise bench: input-referred rms over one integration period from the densities it wrote.

Below ten times the window's first null the input-referred density is integrated through the window. Above it the
integrator no longer integrates, so the output density there is taken as sampled directly and referred to the input
by the correlation gain.
"""

import math
import os
import pathlib
import sys

from . import measure, model

PERIOD = model.INTEGRATION_S
SPLIT = 10 / PERIOD
GAIN = 16.0


def read_density(path):
    """Frequency, input-referred and output densities from an ngspice wrdata file of the two spectra."""
    frequencies, (inputs, outputs) = measure.read_wrdata(path, 2)
    return frequencies, inputs, outputs


def main():
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise_density.txt"
    frequencies, inputs, outputs = read_density(path)
    integrated = measure.window_noise(frequencies, inputs, PERIOD, SPLIT)
    direct = measure.band_noise(frequencies, outputs, SPLIT) / GAIN
    print(f"integrated_uv = {integrated * 1e6:.4g}")
    print(f"direct_uv = {direct * 1e6:.4g}")
    print(f"input_uv = {math.hypot(integrated, direct) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"noise post failed: {error}", file=sys.stderr)
        sys.exit(1)
