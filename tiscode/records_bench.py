"""Command benches of the model records (tests/records/records.toml).

`corner` characterizes the integrator at the bench's corner at four chip amplitudes and runs the linearity, decision
margin and offset records on the model. `trim` characterizes the typical part at 27 C and 1.8 V and at the four ends
of supply and temperature, fits the strings' temperature coefficients, and trims 1,000 drawn parts.

Both write records.json in $SIGNOFF_DIR, which tiscode/record_page.py reads.
"""

import argparse
import contextlib
import dataclasses
import json
import os
import pathlib
import re
import statistics
import sys

from . import code, decks, measure, model, offset_leak, records, trim

AMPLITUDES = (5e-3, 10e-3, 20e-3, 40e-3)
SWEEP = [step * 1e-3 for step in range(41)]
PAPER_TRIALS = 100_000
PAPER_SEED = 1
PAPER_SPAN = 2.0
HISTOGRAM = (-1.6, 1.6, 160)
PARTS = 1000
PARTS_SEED = 7
NOMINAL = (1.8, 27.0)
PVT_POINTS = ((1.62, -40.0), (1.98, -40.0), (1.62, 85.0), (1.98, 85.0))
TC_TEMPERATURES = (-40.0, 27.0, 85.0)


def at_point(header, vdd, temp):
    """The header with the supply parameter and the temperature of another point."""
    text, count = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd:g}", header)
    if count != 1:
        raise measure.MeasureError("the header does not set vdd exactly once")
    return decks.with_temperature(text, temp)


@contextlib.contextmanager
def characterize_amplitude(amplitude):
    # the characterization reads its amplitude from a module constant at call time, so it is set for one call and put
    # back
    saved = trim.CHARACTERIZE_AMPLITUDE
    trim.CHARACTERIZE_AMPLITUDE = amplitude
    try:
        yield
    finally:
        trim.CHARACTERIZE_AMPLITUDE = saved


def characterize(folder, header, netlist, vdd, temp, amplitude=None):
    """Every code's resistance, the MIM alone and the parameters at code 7, in a folder of their own."""
    amplitude = trim.CHARACTERIZE_AMPLITUDE if amplitude is None else amplitude
    where = folder / f"{vdd:g}V_{temp:g}C_{1000 * amplitude:g}mV"
    where.mkdir(parents=True, exist_ok=True)
    with characterize_amplitude(amplitude):
        return trim.characterize(where, at_point(header, vdd, temp), netlist, vdd, temp)


def leak_at(folder, header, netlist, vdd, temp, parameters):
    """The forced-offset run at one point, in a folder of its own: the transistors' slope and the model's leak."""
    where = folder / f"{vdd:g}V_{temp:g}C_forced"
    where.mkdir(parents=True, exist_ok=True)
    return offset_leak.measure_leak(where, at_point(header, vdd, temp), netlist, vdd, temp, parameters, 0)


def levels_of(found, amplitude):
    windowed_seconds = trim.CORRELATED_CHIPS * model.WINDOWS_S[1]
    return records.characterized_levels(found, amplitude, trim.steady_seconds(), windowed_seconds, trim.SWAPS)


def parameters_record(found):
    return {"resistance": found.resistance, "capacitance": found.capacitance, "window": found.window, "alpha": found.alpha}


def corner(folder, header, netlist, vdd, temp):
    characterized, table = [], []
    for amplitude in AMPLITUDES:
        found = characterize(folder, header, netlist, vdd, temp, amplitude).parameters
        levels = levels_of(found, amplitude)
        characterized.append((found, levels))
        table.append({"amplitude": amplitude, **parameters_record(found), "levels": levels})
    curves = records.held_curves(characterized)
    reference = characterized[AMPLITUDES.index(trim.CHARACTERIZE_AMPLITUDE)][0]
    slope, leak = leak_at(folder, header, netlist, vdd, temp, reference)
    reference = dataclasses.replace(reference, leak=leak)

    line = [[amplitude * sign for sign in code.signs(0)] for amplitude in SWEEP]
    outputs = [records.held_output(curves, chips, 0) for chips in line]
    linear = [model.period_output(reference, chips, 0) for chips in line]
    deviations = records.nonlinearity_pct(SWEEP, outputs)

    margins = [records.worst_margin(reference, wanted) for wanted in range(code.CHANNELS)]

    without, with_offset, bits = records.offset_trials(reference, PAPER_TRIALS, PAPER_SEED, PAPER_SPAN * records.CHANNEL_AMPLITUDE)
    low, high, bins = HISTOGRAM
    paper = {"trials": PAPER_TRIALS, "seed": PAPER_SEED, "span": PAPER_SPAN, "histogram": list(HISTOGRAM),
             "counts_without": records.histogram(without, low, high, bins), "counts_with": records.histogram(with_offset, low, high, bins),
             "overlap": records.overlap(without, with_offset, low, high, bins),
             "quantile_shift": records.largest_quantile_shift(without, with_offset),
             "margin_without": records.smallest_margin(without, bits), "margin_with": records.smallest_margin(with_offset, bits),
             "residual_per_offset": model.residual_offset(dataclasses.replace(reference, offset=1.0))}

    result = {"characterizations": table, "sweep": SWEEP, "outputs": outputs, "linear": linear, "deviations_pct": deviations,
              "margins": margins, "paper": paper}
    print(f"alpha_model = {reference.alpha:.6g}")
    print(f"window = {reference.window:.5g}")
    print(f"offset_slope = {slope:.4g}")
    print(f"nonlinearity_pct = {records.worst_magnitude(deviations):.4g}")
    print(f"output_40mv = {outputs[-1]:.5g}")
    print(f"margin_min = {min(entry['margin'] for entry in margins):.5g}")
    print(f"paper_overlap = {paper['overlap']:.5g}")
    print(f"paper_quantile_shift = {paper['quantile_shift']:.4g}")
    print(f"paper_margin_without = {paper['margin_without']:.5g}")
    print(f"paper_margin_with = {paper['margin_with']:.5g}")
    return result


def offset_samples(folder):
    """The op-amp offsets of the ota_offset bench's samples, in volts."""
    logs = sorted(pathlib.Path(folder).glob("spec/ota_offset/*_sample_*/command.log"))
    if not logs:
        raise measure.MeasureError(f"no op-amp offset samples under {folder}")
    return [measure.require(measure.read_values(log.read_text()), "offset_mv")[0] / 1000 for log in logs]


def trimmed_parts(folder, header, netlist, offsets_folder):
    offsets = offset_samples(offsets_folder)
    if len(offsets) < 2:
        raise measure.MeasureError("the op-amp offset needs two samples or more")
    offset_mean, offset_sigma = statistics.mean(offsets), statistics.stdev(offsets)

    found = {}
    for vdd, temp in (NOMINAL,) + PVT_POINTS:
        found[(vdd, temp)] = characterize(folder, header, netlist, vdd, temp)
    resistances, mim = found[NOMINAL].resistances, found[NOMINAL].mim
    by_temperature = []
    for temp in TC_TEMPERATURES:
        if temp == NOMINAL[1]:
            by_temperature.append(resistances)
            continue
        where = folder / f"measurement_{temp:g}C"
        where.mkdir(exist_ok=True)
        values = decks.run(where, "measurement", trim.measurement_deck(at_point(header, NOMINAL[0], temp), netlist, NOMINAL[0], temp))
        by_temperature.append(trim.measured(values)[0])
    coefficients = records.temperature_coefficients(list(TC_TEMPERATURES), by_temperature)

    points = {}
    for (vdd, temp), characterization in found.items():
        parameters = characterization.parameters
        points[(vdd, temp)] = records.Point(vdd, temp, parameters.capacitance / mim, parameters.window, parameters.alpha)
    _, leak = leak_at(folder, header, netlist, *NOMINAL, found[NOMINAL].parameters)
    nominal = points[NOMINAL] = dataclasses.replace(points[NOMINAL], leak=leak)
    corners = [points[key] for key in PVT_POINTS]

    parts = records.draw_parts(PARTS, PARTS_SEED, mim, offset_mean, offset_sigma)
    results = [records.trim_part(part, resistances, coefficients, nominal, corners, trim.LINE_OHMS) for part in parts]
    summary = records.yield_summary(results)
    residuals = [result["residual_offset"] for result in results]

    def part_record(index):
        part, result = parts[index], results[index]
        return {"index": index, "sheet": part.sheet, "mim": part.mim, "offset": part.offset, "trim": result["trim"], "gain": result["gain"],
                "gains": [[vdd, temp, gain] for (vdd, temp), gain in result["gains"].items()]}

    gains = [result["gain"] for result in results]
    pvt = [records.worst_pvt_gain(result) for result in results]
    codes = [result["trim"] for result in results]
    untrimmed = [model.gain(model.Parameters(records.part_resistances(part, resistances, trim.LINE_OHMS)[decks.DEFAULT_CODE],
                                             part.mim * nominal.ratio, window=nominal.window, alpha=nominal.alpha)) for part in parts]
    result = {"offset_samples": offsets, "offset_mean": offset_mean, "offset_sigma": offset_sigma, "mim": mim,
              "resistances": list(resistances), "resistances_by_temperature": by_temperature, "tc_temperatures": list(TC_TEMPERATURES),
              "coefficients": coefficients,
              "points": [{"vdd": point.vdd, "temp": point.temp, "ratio": point.ratio, "window": point.window, "alpha": point.alpha,
                          "leak": point.leak,
                          "resistance": found[key].parameters.resistance, "string": list(found[key].resistances)} for key, point in points.items()],
              "parts": PARTS, "seed": PARTS_SEED, "nominal_pass": summary["nominal_pass"], "pvt_pass": summary["pvt_pass"],
              "gain_min": min(gains), "gain_max": max(gains), "pvt_min": min(pvt), "pvt_max": max(pvt),
              "untrimmed_min": min(untrimmed), "untrimmed_max": max(untrimmed),
              "codes": [codes.count(index) for index in range(decks.CODES)],
              "residual_mean": statistics.mean(residuals), "residual_sigma": statistics.stdev(residuals),
              "residual_worst": records.worst_magnitude(residuals),
              "worst_nominal": [part_record(index) for index in summary["nominal_ranked"][:5]],
              "worst_pvt": [part_record(index) for index in summary["pvt_ranked"][:5]]}
    print(f"offset_sigma_mv = {1000 * offset_sigma:.4g}")
    print(f"nominal_pass = {summary['nominal_pass']}")
    print(f"pvt_pass = {summary['pvt_pass']}")
    print(f"gain_min = {min(gains):.5g}")
    print(f"gain_max = {max(gains):.5g}")
    print(f"gain_pvt_min = {min(pvt):.5g}")
    print(f"gain_pvt_max = {max(pvt):.5g}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tiscode.records_bench")
    parser.add_argument("record", choices=("corner", "trim"))
    parser.add_argument("--offsets", help="output folder of the ota_offset bench's mismatch run")
    args = parser.parse_args(argv)
    if args.record == "trim" and not args.offsets:
        parser.error("trim needs --offsets")

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    if args.record == "corner":
        result = corner(folder, header, netlist, vdd, temp)
    else:
        result = trimmed_parts(folder, header, netlist, args.offsets)
    result.update({"record": args.record, "corner": os.environ["SIGNOFF_CORNER"], "vdd": vdd, "temp": temp})
    (folder / "records.json").write_text(json.dumps(result, indent=1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, KeyError, OSError, ValueError) as error:
        print(f"model records failed: {error}", file=sys.stderr)
        sys.exit(1)
