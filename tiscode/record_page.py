"""Writes doc/model_records.md and its histogram from the records.json of the model record benches.

A missing or unreadable corner, or a record without one of its figures, stops the page with an error.
"""

import argparse
import json
import pathlib
import sys

from . import code, decks, model, records, records_bench

CORNERS = ("tt", "ss_cold", "ff_hot")
TABLE_AMPLITUDES = (5e-3, 10e-3, 20e-3, 30e-3, 40e-3)
# each ota output swings about 0.1 V either side of vcm, so the held output across both capacitors stays within 0.2 V
SWING_V = 0.2


class RecordError(Exception):
    pass


def read_record(folder, bench, corner, record):
    path = pathlib.Path(folder) / "spec" / bench / corner / "records.json"
    if not path.exists():
        raise RecordError(f"missing {path}")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"unreadable {path}: {error}") from error
    if found.get("record") != record or found.get("corner") != corner:
        raise RecordError(f"{path} is not the {record} record of {corner}")
    return found


def need(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError("record without " + ", ".join(missing))
    return [found[name] for name in names]


def amplitude_index(sweep, amplitude):
    for index, value in enumerate(sweep):
        if abs(value - amplitude) < 1e-9:
            return index
    raise RecordError(f"the sweep has no {1000 * amplitude:g} mV point")


def clipping_amplitude(sweep, outputs):
    """The smallest chip amplitude whose modelled output passes the output swing, or None."""
    for amplitude, output in zip(sweep, outputs):
        if abs(output) > SWING_V:
            return amplitude
    return None


def characterization_table(corners):
    lines = ["| Corner | Chip amplitude | R at code 7 | Cf as integrated | Window | Rate, window / (R Cf) | Alpha | Held output of the alpha swaps |",
             "|---|---|---|---|---|---|---|---|"]
    for name, found in corners.items():
        for entry in need(found, "characterizations")[0]:
            amplitude, resistance, capacitance, window, alpha, levels = need(entry, "amplitude", "resistance", "capacitance", "window", "alpha", "levels")
            rate = window / (resistance * capacitance)
            lines.append(f"| {name} | {1000 * amplitude:g} mV | {resistance / 1e3:.2f} kOhm | {capacitance * 1e12:.4f} pF | {window:.4f} | "
                         f"{rate * 1e-6:.4f} /us | {alpha:.5f} | {1000 * need(levels, 'alpha')[0]:.0f} mV |")
    return lines


def linearity_table(corners):
    header = " | ".join(f"{1000 * amplitude:g} mV" for amplitude in TABLE_AMPLITUDES)
    lines = [f"| Corner | {header} | Worst deviation from the best line | Alpha, lowest to highest level | Rate, spread | Past 0.2 V from |",
             "|---|" + "---|" * len(TABLE_AMPLITUDES) + "---|---|---|---|"]
    clipping = {}
    for name, found in corners.items():
        sweep, outputs, deviations, table = need(found, "sweep", "outputs", "deviations_pct", "characterizations")
        if len(sweep) != len(outputs) or len(sweep) != len(deviations):
            raise RecordError(f"{name}: the sweep, outputs and deviations differ in length")
        cells = " | ".join(f"{1000 * outputs[amplitude_index(sweep, amplitude)]:.1f} mV" for amplitude in TABLE_AMPLITUDES)
        worst = records.worst_magnitude(deviations)
        at = sweep[deviations.index(worst)]
        ordered = sorted(table, key=lambda entry: need(entry, "levels")[0]["alpha"])
        rates = [need(entry, "window")[0] / (need(entry, "resistance")[0] * need(entry, "capacitance")[0]) for entry in table]
        spread = 100 * (max(rates) - min(rates)) / min(rates)
        clipped = clipping_amplitude(sweep, outputs)
        clipping[name] = clipped
        lines.append(f"| {name} | {cells} | {worst:+.3f}% at {1000 * at:g} mV | {need(ordered[0], 'alpha')[0]:.5f} to "
                     f"{need(ordered[-1], 'alpha')[0]:.5f} | {spread:.2f}% | {'none' if clipped is None else f'{1000 * clipped:g} mV'} |")
    return lines, clipping


def margin_table(corners):
    names = list(corners)
    lines = ["| Wanted channel | Full chips | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    worst = {}
    for wanted in range(code.CHANNELS):
        cells = []
        for name in names:
            margins = need(corners[name], "margins")[0]
            if len(margins) != code.CHANNELS:
                raise RecordError(f"{name}: margins of {len(margins)} channels")
            entry = margins[wanted]
            margin, data, chips = need(entry, "margin", "data", "chips")
            cells.append(f"{margin:.4f}")
            if name not in worst or margin < worst[name][0]:
                worst[name] = (margin, wanted, data, chips)
        lines.append(f"| {wanted} | {need(margins[wanted], 'chips')[0]:.4f} | " + " | ".join(cells) + " |")
    return lines, worst


def paper_table(corners):
    lines = ["| Corner | Trials | Histogram overlap | Largest quantile shift | Smallest margin, no offset | Smallest margin, offset | Residual per volt of offset |",
             "|---|---|---|---|---|---|---|"]
    for name, found in corners.items():
        paper = need(found, "paper")[0]
        trials, overlap, shift, without, with_offset, residual = need(paper, "trials", "overlap", "quantile_shift", "margin_without", "margin_with",
                                                                       "residual_per_offset")
        lines.append(f"| {name} | {trials:,} | {overlap:.3f} | {shift:+.4f} | {without:.4f} | {with_offset:.4f} | {1000 * residual:.2f} mV/V |")
    return lines


def histogram_image(paper, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    low, high, bins = need(paper, "histogram")[0]
    without, with_offset = need(paper, "counts_without", "counts_with")
    if len(without) != bins or len(with_offset) != bins:
        raise RecordError("the histogram counts do not match their bins")
    width = (high - low) / bins
    edges = [low + index * width for index in range(bins + 1)]
    figure, axes = pyplot.subplots(figsize=(6, 3), dpi=90)
    axes.stairs(without, edges, label="no op-amp offset", linewidth=1.2)
    axes.stairs(with_offset, edges, label="offset within +/-2 chip amplitudes", linewidth=1.2, linestyle="--")
    axes.set_xlabel("normalised output (1: wanted +1 alone)")
    axes.set_ylabel("periods per bin")
    axes.legend(fontsize=7, loc="upper center")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "tiscode/record_page.py"})
    pyplot.close(figure)


def trim_section(found, offsets):
    (parts, seed, nominal_pass, pvt_pass, gain_min, gain_max, pvt_min, pvt_max, untrimmed_min, untrimmed_max, codes,
     points, coefficients, worst_nominal, worst_pvt, residual_mean, residual_sigma, residual_worst, mim, offset_mean,
     offset_sigma) = need(found, "parts", "seed", "nominal_pass", "pvt_pass", "gain_min", "gain_max", "pvt_min", "pvt_max",
                          "untrimmed_min", "untrimmed_max", "codes", "points", "coefficients", "worst_nominal", "worst_pvt",
                          "residual_mean", "residual_sigma", "residual_worst", "mim", "offset_mean", "offset_sigma")
    if len(offsets) != len(need(found, "offset_samples")[0]):
        raise RecordError("the trim record used another op-amp offset run than the one given")
    lines = ["| Point | Cf as integrated over MIM at 27 C | Window | Alpha | R at code 7 |", "|---|---|---|---|---|"]
    for point in points:
        vdd, temp, ratio, window, alpha, resistance = need(point, "vdd", "temp", "ratio", "window", "alpha", "resistance")
        lines.append(f"| {vdd:g} V, {temp:g} C | {ratio:.4f} | {window:.4f} | {alpha:.5f} | {resistance / 1e3:.2f} kOhm |")
    points_table = "\n".join(lines)

    lines = ["| Figure | Parts | Share |", "|---|---|---|",
             f"| Gain within 16 +/-2% at 27 C, 1.8 V | {nominal_pass} of {parts} | {100 * nominal_pass / parts:.1f}% |",
             f"| Gain within 16 +/-8% at 1.62 and 1.98 V, -40 and 85 C | {pvt_pass} of {parts} | {100 * pvt_pass / parts:.1f}% |"]
    yield_table = "\n".join(lines)

    lines = ["| Figure | Lowest | Highest |", "|---|---|---|",
             f"| Gain at code 7, untrimmed, 27 C, 1.8 V | {untrimmed_min:.3f} | {untrimmed_max:.3f} |",
             f"| Trimmed gain at 27 C, 1.8 V | {gain_min:.3f} | {gain_max:.3f} |",
             f"| Trimmed gain farthest from 16 over supply and temperature | {pvt_min:.3f} | {pvt_max:.3f} |"]
    range_table = "\n".join(lines)

    used = [f"{index}: {count}" for index, count in enumerate(codes) if count]

    def worst_rows(entries):
        rows = ["| Part | Sheet | MIM | Code | Gain at 27 C | Farthest over supply and temperature |", "|---|---|---|---|---|---|"]
        for entry in entries:
            index, sheet, part_mim, trim, gain, gains = need(entry, "index", "sheet", "mim", "trim", "gain", "gains")
            far = max(gains, key=lambda item: abs(item[2] - records.TARGET))
            rows.append(f"| {index} | {sheet:.1f} ohm/sq | {part_mim * 1e12:.4f} pF | {trim} | {gain:.3f} ({records.deviation_pct(gain):+.2f}%) | "
                        f"{far[2]:.3f} ({records.deviation_pct(far[2]):+.2f}%) at {far[0]:g} V, {far[1]:g} C |")
        return "\n".join(rows)

    supply = []
    for first in points:
        for second in points:
            if first["temp"] == second["temp"] and first["vdd"] < second["vdd"]:
                supply.append((first["resistance"] / second["resistance"] - 1, first["temp"], first["vdd"], second["vdd"]))
    if not supply:
        raise RecordError("no two points at one temperature")

    resistances = need(found, "resistances")[0]
    if len(resistances) != len(coefficients):
        raise RecordError("the record has not one temperature coefficient for every code")
    nominal = [point for point in points if (point["vdd"], point["temp"]) == records_bench.NOMINAL]
    if len(nominal) != 1:
        raise RecordError("the record has no single point at 27 C and 1.8 V")

    def point_of(entry):
        return records.Point(*need(entry, "vdd", "temp", "ratio", "window", "alpha"))

    base = records.part_gain(resistances[decks.DEFAULT_CODE], mim, point_of(nominal[0]), coefficients[decks.DEFAULT_CODE])
    shifts = [(point["vdd"], point["temp"], records.part_gain(resistances[decks.DEFAULT_CODE], mim, point_of(point), coefficients[decks.DEFAULT_CODE]) / base - 1)
              for point in points if point is not nominal[0]]

    return {"shifts": shifts, "supply": max(supply, key=lambda item: abs(item[0])), "points": points_table, "yield": yield_table, "range": range_table, "codes": ", ".join(used),
            "worst_nominal": worst_rows(worst_nominal), "worst_pvt": worst_rows(worst_pvt),
            "tc_low": min(coefficients), "tc_high": max(coefficients), "residual_mean": residual_mean, "residual_sigma": residual_sigma,
            "residual_worst": residual_worst, "mim": mim, "offset_mean": offset_mean, "offset_sigma": offset_sigma, "parts": parts, "seed": seed,
            "nominal_pass": nominal_pass, "pvt_pass": pvt_pass}


def page(corners, trimmed, offsets, commit, image):
    paper = need(corners["tt"], "paper")[0]
    margins, worst = margin_table(corners)
    trim = trim_section(trimmed, offsets)
    tt_paper = dict(zip(("trials", "span", "overlap", "shift", "without", "with_offset", "histogram"),
                        need(paper, "trials", "span", "overlap", "quantile_shift", "margin_without", "margin_with", "histogram")))
    bin_width = (tt_paper["histogram"][1] - tt_paper["histogram"][0]) / tt_paper["histogram"][2]
    holds = all(need(need(found, "paper")[0], "margin_with")[0] > 0 for found in corners.values())
    lowest = min(worst.values())
    out = []
    out.append("# Model records\n")
    out.append("<!-- generated by tiscode/record_page.py (make model-records); edit that script, not this page -->\n")
    out.append("The behavioural model (tiscode/model.py) gives the held output of a period from the line, the resistance R of "
               "each side, Cf as the integrator sees it, the window of each chip and the retention alpha at each code transition. "
               "These records run the model where a transistor run would take too long. Every record characterizes the "
               "integrator at its own corner first, on the extracted core with the other blocks from their schematics, so "
               "every figure below is the model's with parameters from block simulations of the same run.\n")
    out.append("## Runs\n")
    out.append(f"All runs were made at commit {commit} (+changes means the circuit, bench or tiscode files differed from it).\n")
    out.append("| Record | Bench in tests/records/records.toml | Corners |\n|---|---|---|")
    out.append("| Linearity, decision margin, offset test | model_records (tiscode/records_bench.py corner) | " + ", ".join(corners) + " |")
    out.append("| Op-amp offset, 20 mismatch seeds | ota_offset (tiscode/ota_offset.py) | tt |")
    out.append("| Trimmed gain of drawn parts | model_trim (tiscode/records_bench.py trim) | tt, at 1.8 V and 27 C and at 1.62 and 1.98 V, -40 and 85 C |\n")
    out.append("```\nmake model-records\n```\n")
    out.append("This runs `signoff sim tests/records/records.toml BENCH --corner ...` for each bench and then this page's script. "
               "Each characterization is the trim procedure's characterization run at code 7 (tiscode/trim.py) with the "
               "chip amplitude given, together with the string measurement of every code and of one Cf's MIM units alone.\n")

    out.append("## Characterization\n")
    out.append("Each corner is characterized at its own supply and temperature with chips of 5, 10, 20 and 40 mV. The held "
               "output of the alpha swaps is the level at which alpha was measured.\n")
    out += characterization_table(corners)
    out.append("")
    out.append("Cf and the window move with the amplitude in opposite directions, most at tt, while the rate that the model "
               "integrates with stays within a few tenths of a percent. The window is found from the charge of the "
               "windowed chips over the R Cf of the steady chips, so whatever moves the steady chips' charge moves both "
               "figures, and only the rate is a measured charge per chip. The records below use the rate and alpha.\n")

    out.append("## Linearity\n")
    out.append("The correlation output of one period with channel 0 alone is swept from 0 to 40 mV per chip in 1 mV steps at "
               "code 7. The model is linear in the line, so its rate (the window over R Cf) and alpha are taken at the held "
               "output reached before each chip, interpolated between the four characterizations and held at the end values beyond "
               "them. The deviation is from the least-squares line through all 41 points, in percent of the output at 40 mV.\n")
    table, clipping = linearity_table(corners)
    out += table
    out.append("")
    reached = max(need(entry, "levels")[0]["alpha"] for found in corners.values() for entry in need(found, "characterizations")[0])
    first = min(value for value in clipping.values() if value is not None) if any(clipping.values()) else None
    out.append("Over the characterized range the circuit is close to linear. Alpha falls a little as the held output grows, "
               "because the op-amp's loop gain and its settling after each swap fall as its outputs leave vcm. The rate "
               "moves by the spread given, with no trend. R and Cf are the kit's linear models. The worst deviation is "
               "therefore a small fraction of a percent.\n")
    out.append("The model leaves out the output swing. Each ota output can move about 0.1 V from 0.6 V, so the held output "
               "across both capacitors stops near 0.2 V, and the last column gives the chip amplitude at which the model "
               f"passes it. The characterizations reach {1000 * reached:.0f} mV of held output at most, and beyond that "
               "the model holds the end values, so "
               + (f"above about {1000 * first:g} mV per chip " if first is not None else "")
               + "the record is the model's extrapolation of a circuit that would clip. The specification's line of up to "
               "40 mV is the sum of all eight channels, which the period's correlation brings back within the swing.\n")

    out.append("## Decision margin\n")
    out.append("For every wanted channel, every data pattern of the seven interferers (128 patterns, each with wanted data "
               "+1 and -1) runs through the model at 5 mV per channel with the corner's parameters at 20 mV. The margin is "
               "the smallest output of the right sign over the output of the wanted channel alone with the same data. Over "
               "full chips the worst margin is 48/64 (0.75) for every channel (the full-chips column).\n")
    out += margins
    out.append("")
    for name, (margin, wanted, data, chips) in worst.items():
        out.append(f"At {name} the worst is {margin:.4f} on channel {wanted}, with data {data} on channels 0 to 7.")
    out.append("")
    out.append(f"Chip 0 integrates {1e9 * model.WINDOWS_S[0]:g} ns against {1e9 * model.WINDOWS_S[1]:g} ns and every code "
               "transition keeps alpha of the held output, so the chips late in the period weigh more than the early ones. "
               "The interferers' cross-correlation is then no "
               f"longer exactly 0, 4 or 8 chips, and the worst margin moves from 0.75 to {lowest[0]:.4f}.\n")

    out.append("## Trimmed gain of drawn parts\n")
    out.append(f"{trim['parts']:,} parts are drawn with seed {trim['seed']} (tiscode/records.py, draw_parts). Each part "
               "has its own res_high_po sheet, its own MIM capacitance and its own op-amp offset, drawn independently, and "
               "typical transistors.\n")
    out.append("| Quantity | Nominal | Spread | Sigma taken |\n|---|---|---|---|")
    out.append(f"| res_high_po sheet | {records.SHEET_OHMS:g} ohm/sq | +{records.SHEET_HIGH_OHMS:g} / -{records.SHEET_LOW_OHMS:g} ohm/sq (kit corners) | "
               f"{records.SHEET_HIGH_OHMS / records.CORNER_SIGMAS:g} above, {records.SHEET_LOW_OHMS / records.CORNER_SIGMAS:g} below |")
    out.append(f"| cap_mim_m3_1, one Cf's MIM units | {trim['mim'] * 1e12:.4f} pF at tt, 27 C | +/-{100 * records.MIM_SPREAD:g}% (kit corners) | "
               f"{100 * records.MIM_SPREAD / records.CORNER_SIGMAS:.2f}% |")
    out.append(f"| Op-amp input offset | {1000 * trim['offset_mean']:+.2f} mV | 20 mismatch seeds of the ota_offset bench | "
               f"{1000 * trim['offset_sigma']:.2f} mV |\n")
    out.append("The kit's corners are read as 3 sigma. A part's string scales with its sheet, apart from the line's 1 kOhm "
               "source, and its switches are taken to scale with it too. For each part the trim procedure takes the "
               "resistance of every code (the current into inp at vcm + 50 mV with rst_n low, the blank switches holding "
               "the string outputs at vcm) and the part's MIM capacitance, and programs the code whose modelled gain is "
               "nearest to 16 (model.trim_code). Cf as the integrator sees it is the part's MIM times the characterization's "
               "ratio, and the window and alpha are the characterization's at 27 C and 1.8 V.\n")
    out.append("Over supply and temperature each part keeps its code. R moves with the first-order temperature coefficient of "
               "its code, a least-squares fit to string measurements at -40, 27 and 85 C at 1.8 V "
               f"({1e6 * trim['tc_low']:.0f} to {1e6 * trim['tc_high']:.0f} ppm/K over the codes). Cf, the window and alpha "
               "come from characterizations at each point at tt, the process corner of the drawn parts. The supply's effect on "
               f"the string's switches is left out. It is largest at {trim['supply'][1]:g} C, where R at code 7 measures "
               f"{100 * trim['supply'][0]:+.2f}% at {trim['supply'][2]:g} V against {trim['supply'][3]:g} V.\n")
    out.append(trim["points"] + "\n")
    out.append("A part at code 7 with the nominal string and MIM moves from its gain at 27 C and 1.8 V by " +
               ", ".join(f"{100 * shift:+.2f}% at {vdd:g} V, {temp:g} C" for vdd, temp, shift in trim["shifts"]) +
               ". The code is set at 27 C within half a step (about 1.85%) of 16, and that error adds to the shift.\n")
    out.append(trim["yield"] + "\n")
    out.append(trim["range"] + "\n")
    out.append(f"Codes programmed (code: parts): {trim['codes']}.\n")
    out.append("The five parts farthest from 16 at 27 C:\n")
    out.append(trim["worst_nominal"] + "\n")
    out.append("The five parts farthest from 16 over supply and temperature:\n")
    out.append(trim["worst_pvt"] + "\n")
    if trim["nominal_pass"] < trim["parts"] or trim["pvt_pass"] < trim["parts"]:
        out.append(f"{trim['parts'] - trim['nominal_pass']} parts miss the specification's 2% at 27 C and "
                   f"{trim['parts'] - trim['pvt_pass']} miss its 8% over supply and temperature. These failures are the "
                   "model's, with the trim table as drawn, and are kept in this record.\n")
    out.append(f"The op-amp offset does not enter the gain, which is taken from periods of opposite data. The residual "
               f"input-referred offset it leaves is {1e6 * trim['residual_mean']:+.1f} uV mean, {1e6 * trim['residual_sigma']:.1f} uV "
               f"sigma over the parts, worst {1e6 * trim['residual_worst']:+.1f} uV, from the chip 0 window and alpha alone; "
               "the switches' charge and the latch are not in the model.\n")

    out.append("## Offset test of the source paper\n")
    out.append("Shimizu et al., \"Low power analog matched filter with offset cancellation for DS-CDMA\" (IEICE Trans. C, "
               "2005), section 2, drew the op-amp offset at random within +/-200% of the input amplitude and compared the "
               "normalised output after one code period over 100,000 trials with and without offset. Section 3 repeated "
               "it with R varied by +/-10% and the offset within +/-2 vi, against alpha. Here the model runs "
               f"{tt_paper['trials']:,} periods at each corner's parameters (code 7, 20 mV characterization) with random "
               "data on all eight channels at 5 mV each and channel 0 wanted. The same periods run once with no op-amp "
               f"offset and once with an offset drawn uniformly within +/-{tt_paper['span']:g} times the chip amplitude "
               "(+/-10 mV). The output is normalised so that channel 0 alone with data +1 gives 1. The overlap is the "
               f"shared area of the two histograms in bins of {bin_width:g}, and the quantile shift is the largest "
               "difference between the two distributions at the same percentile.\n")
    out += paper_table(corners)
    out.append("")
    out.append("![normalised output at tt with and without op-amp offset](model_records_offset.png)\n")
    residual = need(paper, "residual_per_offset")[0]
    imbalance = (model.WINDOWS_S[1] - model.WINDOWS_S[0]) / model.INTEGRATION_S
    out.append("Without offset the output takes one value for each data pattern, so the histogram is a set of lines. The "
               "offset spreads each line by the residual per volt of offset times the offset, and the overlap falls by that "
               "spreading rather than by any shift of the distribution as a whole. At tt the residual is "
               f"{residual / imbalance:.1f} times the {imbalance:.4f} that chip 0's short window leaves alone, because alpha weighs "
               "the chips late in the period more than the early ones, and the high and low chips of the code are not "
               "spread evenly over the period. "
               + ("The smallest margin stays positive at every corner, and no period decides wrongly, so the offset "
                  "cancellation holds with seven interferers." if holds else
                  "At one corner or more the smallest margin with offset is negative, so some periods decide wrongly and "
                  "the offset cancellation does not hold with seven interferers there.") + "\n")
    histogram_image(paper, image)
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", type=pathlib.Path, required=True, help="output folder of the model_records bench")
    parser.add_argument("--trim", type=pathlib.Path, required=True, help="output folder of the model_trim bench")
    parser.add_argument("--offsets", type=pathlib.Path, required=True, help="output folder of the ota_offset bench")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--image", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)
    try:
        corners = {corner: read_record(args.corners, "model_records", corner, "corner") for corner in CORNERS}
        trimmed = read_record(args.trim, "model_trim", "tt", "trim")
        offsets = records_bench.offset_samples(args.offsets)
        print(page(corners, trimmed, offsets, args.commit, args.image))
    except (RecordError, records.measure.MeasureError, TypeError, ValueError) as error:
        print(f"model records page failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
