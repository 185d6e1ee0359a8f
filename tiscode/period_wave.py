"""Record of one period's held output: channel 0 among seven interferers at 5 mV, on the extracted core.

Two periods of the worst pattern for +1 run at code 7; the second, which follows a like-sign period, is written as
wave.txt (time, held output) in SIGNOFF_DIR, with the model's parameters from the same corner printed beside it.
Run as a command bench of tests/records/records.toml.
"""

import os
import pathlib
import sys

from . import decks, measure, model, model_bench, trim

WAVE = "wave.txt"
CHANNEL = 0


def wave_deck(header, netlist, vdd, temp):
    periods = model_bench.periods(CHANNEL)[:2]
    deck = decks.periods_deck(header, netlist, periods, [decks.DEFAULT_CODE] * 2, vdd, temp, CHANNEL,
                              model_bench.CHANNEL_AMPLITUDE)
    control = f".control\nrun\nwrdata {WAVE} {decks.HELD[5:-2]}\n.endc\n.end\n"
    return deck.replace("\n.end\n", "\n" + control)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

    found = trim.characterize(folder, header, netlist, vdd, temp).parameters
    held = decks.held(folder, "wave", wave_deck(header, netlist, vdd, temp), 2)
    if not (folder / WAVE).exists():
        raise measure.MeasureError(f"no {WAVE} written")
    line = model.line_chips(model_bench.periods(CHANNEL)[0], model_bench.CHANNEL_AMPLITUDE)
    print(f"resistance_kohm = {found.resistance / 1e3:.6g}")
    print(f"capacitance_pf = {found.capacitance * 1e12:.6g}")
    print(f"window = {found.window:.6g}")
    print(f"alpha_model = {found.alpha:.6g}")
    print(f"output_model_mv = {1000 * model.period_output(found, line, CHANNEL):.5g}")
    print(f"held_second_mv = {1000 * held[1]:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, KeyError, OSError) as error:
        print(f"period wave failed: {error}", file=sys.stderr)
        sys.exit(1)
