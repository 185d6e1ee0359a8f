"""Datasheet plots from the record runs of the gain search, the model records and the period waveform.

Every input is read and checked before any plot is drawn, so a missing or unreadable run stops the script with an
error and leaves no plot behind.
"""

import argparse
import math
import pathlib
import re
import sys

from . import code, decks, measure, model, model_bench, period_wave, record_page, stimulus

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
MARKERS = {"tt": "o", "ss_cold": "s", "ff_hot": "^"}
LINES = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
SCRIPT = "tiscode/plots.py"
GAIN_BAND = (15.68, 16.32)
SEARCH_POINT = "temp_27.0_vdd_1.8"
PERIOD_CORNER = "tt"
WAVE_PERIOD = 1
PERIOD_START_NS = decks.CLOCK0 + WAVE_PERIOD * stimulus.PERIOD_NS
# the blank rises half a clock before each chip edge, which closes the chip's window
WINDOW_CLOSE_NS = stimulus.CHIP_NS - stimulus.CLOCK_NS / 2
# the log prints the parameters to six digits and the output to five
LOG_TOLERANCE = 1e-3
WAVE_TOLERANCE_V = 1e-3
DPI = 100

IMAGES = {
    "gain": "datasheet_gain_codes.png",
    "linearity": "datasheet_linearity.png",
    "margin": "datasheet_margin.png",
    "period": "datasheet_period.png",
}
TARGETS = {"gain": "make gain-search", "linearity": "make model-records", "margin": "make model-records",
           "period": "make period-wave"}


class PlotError(Exception):
    pass


def running_held(parameters, line, wanted, previous=0.0):
    """Held output at the close of each chip's window; the last is the period's output."""
    if len(line) != code.CHIPS:
        raise ValueError(f"a period has {code.CHIPS} chips, not {len(line)}")
    signs = code.signs(wanted)
    held = parameters.memory * previous
    values = []
    for n, (sign, value, window) in enumerate(zip(signs, line, model.WINDOWS_S)):
        if n > 0 and sign != signs[n - 1]:
            held *= parameters.alpha
        held += sign * (value - parameters.offset) * window * parameters.rate
        values.append(held)
    return values


def chip_ends_ns():
    """Close of each chip's window from the start of the period."""
    return [n * stimulus.CHIP_NS + WINDOW_CLOSE_NS for n in range(code.CHIPS)]


# reading

def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}")
    text = path.read_text()
    if not text.strip():
        raise PlotError(f"empty {path}")
    return text


def read_log(path, *names):
    """The named values of a command log, each a finite number."""
    values = measure.read_values(read_text(path))
    try:
        found = measure.require(values, *names)
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from error
    return values, found


def record_commit(folder, given, option):
    """The commit a record's run folder names, else the one given."""
    path = pathlib.Path(folder) / "commit"
    if path.is_file():
        commit = path.read_text().strip()
        if not commit:
            raise PlotError(f"empty {path}")
        return commit
    if given:
        return given
    raise PlotError(f"no commit recorded in {path}, so it must be given with {option}")


def whole_code(value, where):
    if value != int(value) or not 0 <= value < decks.CODES:
        raise PlotError(f"{where}: {value:g} is not a trim code")
    return int(value)


def numbers(values, count, where):
    if not isinstance(values, list) or len(values) != count:
        raise PlotError(f"{where}: expected {count} values")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise PlotError(f"{where}: not every value is a finite number")
    return [float(value) for value in values]


def read_gain_search(folder):
    """Every code's modelled gain, the measured gain of each searched code and the codes chosen, at each corner."""
    corners = {}
    for corner in CORNERS:
        path = pathlib.Path(folder) / "spec" / "gain_search" / f"{corner}_{SEARCH_POINT}" / "command.log"
        names = [f"gain_model_code{index}" for index in range(decks.CODES)] + ["trim_code", "search_code"]
        values, found = read_log(path, *names)
        measured = {}
        for name, value in values.items():
            match = re.fullmatch(r"gain_code(\d+)", name)
            if match and math.isfinite(value):
                measured[whole_code(float(match[1]), path)] = value
        if len(measured) != 3:
            raise PlotError(f"{path}: the search measured {len(measured)} codes, not 3")
        trim, kept = whole_code(found[-2], path), whole_code(found[-1], path)
        if kept not in measured or trim not in measured:
            raise PlotError(f"{path}: the procedure's or the kept code was not measured")
        corners[corner] = {"model": found[:decks.CODES], "measured": measured, "trim": trim, "kept": kept}
    return corners


def read_model_records(folder):
    """Sweep, outputs, deviations and margins of each corner's records.json."""
    corners = {}
    for corner in CORNERS:
        where = f"{corner} records.json"
        found = record_page.read_record(pathlib.Path(folder) / "corners", "model_records", corner, "corner")
        sweep, outputs, deviations, margins = record_page.need(found, "sweep", "outputs", "deviations_pct", "margins")
        if not isinstance(sweep, list) or len(sweep) < 2:
            raise PlotError(f"{where}: no sweep")
        count = len(sweep)
        entries = []
        if not isinstance(margins, list) or len(margins) != code.CHANNELS:
            raise PlotError(f"{where}: margins of {len(margins) if isinstance(margins, list) else 0} channels, not {code.CHANNELS}")
        for entry in margins:
            if not isinstance(entry, dict):
                raise PlotError(f"{where}: a margin entry is not a record")
            entries.append(numbers(record_page.need(entry, "margin", "chips"), 2, f"{where} margins"))
        corners[corner] = {"sweep": numbers(sweep, count, f"{where} sweep"),
                           "outputs": numbers(outputs, count, f"{where} outputs"),
                           "deviations": numbers(deviations, count, f"{where} deviations_pct"),
                           "margins": [margin for margin, _ in entries], "chips": [chips for _, chips in entries]}
    return corners


def read_period_wave(folder):
    """The held output over the wave's second period and the model's at the close of every chip."""
    run = pathlib.Path(folder) / "spec" / "period_wave" / PERIOD_CORNER
    log = run / "command.log"
    _, (resistance, capacitance, window, alpha, output_mv, held_mv) = read_log(
        log, "resistance_kohm", "capacitance_pf", "window", "alpha_model", "output_model_mv", "held_second_mv")
    parameters = model.Parameters(resistance * 1e3, capacitance * 1e-12, window=window, alpha=alpha)
    line = model.line_chips(model_bench.periods(period_wave.CHANNEL)[0], model_bench.CHANNEL_AMPLITUDE)
    held = running_held(parameters, line, period_wave.CHANNEL)
    if not math.isclose(1000 * held[-1], output_mv, rel_tol=LOG_TOLERANCE):
        raise PlotError(f"{log}: the model gives {1000 * held[-1]:.5g} mV from the printed parameters, "
                        f"the log {output_mv:.5g} mV")

    path = run / "wave.txt"
    read_text(path)
    try:
        times, (values,) = measure.read_wrdata(path, 1)
    except ValueError as error:
        raise PlotError(str(error)) from error
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise PlotError(f"{path}: time does not rise")
    strobe = decks.held_times(WAVE_PERIOD + 1)[WAVE_PERIOD] * 1e-9
    if times[0] > PERIOD_START_NS * 1e-9 or times[-1] < strobe:
        raise PlotError(f"{path}: the wave does not cover the second period up to its strobe")
    at_strobe = interpolate(times, values, strobe)
    if abs(at_strobe - held_mv / 1000) > WAVE_TOLERANCE_V:
        raise PlotError(f"{path}: {1000 * at_strobe:.2f} mV before the strobe against {held_mv:.2f} mV in {log}")

    kept = [(1e9 * time - PERIOD_START_NS, value) for time, value in zip(times, values)
            if PERIOD_START_NS <= 1e9 * time <= PERIOD_START_NS + stimulus.PERIOD_NS]
    return {"time_ns": [time for time, _ in kept], "held": [value for _, value in kept], "model": held,
            "held_mv": held_mv, "output_mv": output_mv, "parameters": parameters}


def interpolate(times, values, at):
    for index in range(1, len(times)):
        if times[index] >= at:
            share = (at - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise PlotError("the wave ends before the strobe")


# drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as module
    return module


def caption(key, commit):
    return f"Record {TARGETS[key]} at commit {commit}, generated by {SCRIPT} (make datasheet-plots)"


def save(figure, key, commit, out):
    plt = pyplot()
    figure.text(0.01, 0.99, caption(key, commit), fontsize=7, color="0.3", va="top")
    figure.tight_layout(rect=(0, 0, 1, 0.96))
    path = pathlib.Path(out) / IMAGES[key]
    figure.savefig(path, dpi=DPI, metadata={"Software": SCRIPT}, pil_kwargs={"optimize": True})
    plt.close(figure)
    return path


def gain_plot(corners, commit, out):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    axes.axhspan(*GAIN_BAND, color="0.85", label=f"limit at 27 C, {GAIN_BAND[0]} to {GAIN_BAND[1]}")
    codes = list(range(decks.CODES))
    for corner, found in corners.items():
        colour = COLOURS[corner]
        axes.plot(codes, found["model"], color=colour, linewidth=1.2, label=f"{corner} model")
        measured = sorted(found["measured"].items())
        kept = found["kept"]
        axes.plot([index for index, _ in measured], [gain for _, gain in measured], MARKERS[corner], color=colour, markersize=5,
                  label=f"{corner} transistors (code {kept}: {found['measured'][kept]:.3f})")
    axes.set_ylim(bottom=4)
    axes.set_xticks(codes)
    axes.set_xlabel("trim code")
    axes.set_ylabel("correlation gain (V/V)")
    axes.set_title("Gain against trim code at 27 C, 1.8 V", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower right")
    return save(figure, "gain", commit, out)


def linearity_plot(corners, commit, out):
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True, gridspec_kw={"height_ratios": (3, 2)})
    for corner, found in corners.items():
        amplitudes = [1000 * value for value in found["sweep"]]
        upper.plot(amplitudes, [1000 * value for value in found["outputs"]], color=COLOURS[corner],
                   label=f"{corner} ({1000 * found['outputs'][-1]:.1f} mV at {amplitudes[-1]:g} mV)")
        lower.plot(amplitudes, found["deviations"], color=COLOURS[corner], label=corner)
    swing = 1000 * record_page.SWING_V
    upper.axhline(swing, color="0.3", linestyle="--", linewidth=1)
    upper.text(40, swing - 12, "held-output swing, about 0.2 V\nthe circuit clips here, the model does not",
               fontsize=7, color="0.3", ha="right", va="top")
    upper.set_ylabel("output of one period (mV)")
    upper.set_title("Correlation output against chip amplitude, model, code 7", fontsize=10)
    upper.grid(alpha=0.3)
    upper.legend(fontsize=7, loc="upper left")
    lower.axhline(0, color="0.3", linewidth=0.8)
    lower.set_xlabel("chip amplitude, channel 0 alone (mV)")
    lower.set_ylabel("from best line\n(% of output at 40 mV)")
    lower.grid(alpha=0.3)
    lower.legend(fontsize=7, ncol=3)
    return save(figure, "linearity", commit, out)


def margin_plot(corners, commit, out):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    channels = list(range(code.CHANNELS))
    chips = corners[CORNERS[0]]["chips"]
    axes.plot(channels, chips, color="black", linestyle="--", linewidth=1, label="full chips (48/64)")
    for corner, found in corners.items():
        worst = min(channels, key=lambda channel: found["margins"][channel])
        axes.plot(channels, found["margins"], color=COLOURS[corner], marker=MARKERS[corner], linestyle=LINES[corner], markersize=4,
                  label=f"{corner} (worst {found['margins'][worst]:.4f}, channel {worst})")
    axes.set_ylim(0.70, 0.755)
    axes.set_xticks(channels)
    axes.set_xlabel("wanted channel")
    axes.set_ylabel("worst margin (output over wanted alone)")
    axes.set_title("Decision margin, seven interferers at 5 mV, model", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower center")
    return save(figure, "margin", commit, out)


def period_plot(found, commit, out):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.plot(found["time_ns"], [1000 * value for value in found["held"]], color="tab:blue", linewidth=0.8,
              label=f"extracted core, tt ({found['held_mv']:.1f} mV before the strobe)")
    axes.plot(chip_ends_ns(), [1000 * value for value in found["model"]], "x", color="tab:red", markersize=4,
              label=f"model from zero at the reset, at the close of each chip ({found['output_mv']:.1f} mV)")
    axes.axhline(0, color="0.3", linewidth=0.6)
    axes.text(0.99, 0.03, "the short dips fall at the code transitions, while the plates are swapped", transform=axes.transAxes,
              fontsize=7, color="0.3", ha="right")
    axes.set_xlim(0, stimulus.PERIOD_NS)
    axes.set_xlabel("time from the start of the second period (ns)")
    axes.set_ylabel("held output, Cf_b minus Cf_a (mV)")
    axes.set_title("One period, channel 0 at +1, worst pattern of seven interferers at 5 mV, code 7", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    return save(figure, "period", commit, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gain-search", type=pathlib.Path, required=True, help="output folder of make gain-search")
    parser.add_argument("--model-records", type=pathlib.Path, required=True, help="output folder of make model-records")
    parser.add_argument("--period-wave", type=pathlib.Path, required=True, help="output folder of make period-wave")
    parser.add_argument("--gain-search-commit", default="", help="commit of the gain search, if its folder names none")
    parser.add_argument("--model-records-commit", default="", help="commit of the model records, if its folder names none")
    parser.add_argument("--period-wave-commit", default="", help="commit of the period wave, if its folder names none")
    parser.add_argument("--out", type=pathlib.Path, required=True, help="folder of the plots")
    args = parser.parse_args(argv)
    try:
        if not args.out.is_dir():
            raise PlotError(f"missing folder {args.out}")
        gain = (read_gain_search(args.gain_search), record_commit(args.gain_search, args.gain_search_commit, "--gain-search-commit"))
        records = (read_model_records(args.model_records),
                   record_commit(args.model_records, args.model_records_commit, "--model-records-commit"))
        period = (read_period_wave(args.period_wave), record_commit(args.period_wave, args.period_wave_commit, "--period-wave-commit"))
    except (PlotError, record_page.RecordError, measure.MeasureError, OSError, TypeError, ValueError) as error:
        print(f"datasheet plots failed: {error}", file=sys.stderr)
        return 1

    written = [("gain", gain_plot(*gain, args.out)), ("linearity", linearity_plot(*records, args.out)),
               ("margin", margin_plot(*records, args.out)), ("period", period_plot(*period, args.out))]
    commits = {"gain": gain[1], "linearity": records[1], "margin": records[1], "period": period[1]}
    for key, path in written:
        print(f"{path}: {caption(key, commits[key])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
