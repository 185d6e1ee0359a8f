"""Record of the model's noise over one period: both resistors at code 7 from the string measurement, and the
op-amp's input noise density from a .noise run of the op-amp with its cmfb and bias in unity-gain feedback, taken
as the rms density from 1 to 100 MHz, where the swaps have removed the flicker noise and the window still passes.

Run as a command bench of tests/records/records.toml; it prints the density, both terms and the model's total.
"""

import math
import os
import pathlib
import sys

from . import decks, measure, model, trim

BAND_HZ = (1e6, 100e6)
DENSITY = "density.txt"

DECK = """* op-amp input noise in unity-gain feedback, {vdd:g} V, {temp:g} C
{header}
.include "{netlist}"
.param vdd={vdd}
vdda vdda 0 {vdd}
vcm vcm 0 0.6
iibias vdda ibias 10u
xbias ibias ib_ota ib_cmfb vdda 0 bias
vinput inplus outn dc 0 ac 1
xota inplus outp outp outn cmc ib_ota vdda 0 ota
xcmfb outp outn vcm cmc ib_cmfb vdda 0 cmfb
.nodeset v(outp)=0.6 v(outn)=0.6
.control
noise v(outp,outn) vinput dec 20 100k 1g
setplot noise1
wrdata {density} inoise_spectrum
.endc
.end
"""


def band_density(frequencies, density, band=BAND_HZ):
    """Rms of a density over a band, by the trapezoid rule on its square."""
    low, high = band
    if not low < high:
        raise measure.MeasureError("the band must rise")
    inside = [frequency for frequency in frequencies if low <= frequency <= high]
    if len(inside) < 2:
        raise measure.MeasureError("fewer than two noise points inside the band")
    return math.sqrt(measure.band_power(frequencies, density, low, high) / (inside[-1] - inside[0]))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

    resistances, _ = trim.measured(decks.run(folder, "measurement", trim.measurement_deck(header, netlist, vdd, temp)))
    text = DECK.format(header=decks.with_temperature(header, temp), netlist=netlist, vdd=vdd, temp=temp, density=DENSITY)
    decks.run(folder, "noise", text)
    frequencies, (density,) = measure.read_wrdata(folder / DENSITY, 1)
    amplifier = band_density(frequencies, density)

    resistor_only = model.Parameters(resistances[decks.DEFAULT_CODE], 1e-12, temperature=temp)
    both = model.Parameters(resistances[decks.DEFAULT_CODE], 1e-12, amplifier_noise=amplifier, temperature=temp)
    print(f"amplifier_density_nv = {1e9 * amplifier:.4g}")
    print(f"resistor_uv = {1e6 * model.input_noise(resistor_only):.4g}")
    print(f"model_noise_uv = {1e6 * model.input_noise(both):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, KeyError, OSError) as error:
        print(f"model noise record failed: {error}", file=sys.stderr)
        sys.exit(1)
