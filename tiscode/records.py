"""The model records: linearity, decision margin, trimmed gain over drawn parts, and the offset test of the source
paper with seven interferers.

Everything here works from model parameters that the record benches characterize at the same corner
(tiscode/records_bench.py).
"""

import bisect
import dataclasses
import itertools
import math
import random

from . import code, measure, model

TARGET = 16.0
CHANNEL_AMPLITUDE = 5e-3

# res_high_po sheet and its corners, cap_mim_m3_1 spread; each corner is read as 3 sigma
SHEET_OHMS = 325.0
SHEET_HIGH_OHMS = 45.0
SHEET_LOW_OHMS = 48.0
MIM_SPREAD = 0.115
CORNER_SIGMAS = 3.0


@dataclasses.dataclass(frozen=True)
class Curve:
    """A quantity against the held output, linear between points and held flat beyond the ends."""

    levels: tuple
    values: tuple

    def __post_init__(self):
        if not self.levels or len(self.levels) != len(self.values):
            raise measure.MeasureError("a curve needs as many values as levels, at least one")
        if any(second <= first for first, second in zip(self.levels, self.levels[1:])):
            raise measure.MeasureError("a curve's levels must rise")

    def __call__(self, level):
        if level <= self.levels[0]:
            return self.values[0]
        if level >= self.levels[-1]:
            return self.values[-1]
        index = bisect.bisect_right(self.levels, level)
        low, high = self.levels[index - 1], self.levels[index]
        share = (level - low) / (high - low)
        return self.values[index - 1] + share * (self.values[index] - self.values[index - 1])


def sorted_curve(pairs):
    pairs = sorted(pairs)
    return Curve(tuple(level for level, _ in pairs), tuple(value for _, value in pairs))


# linearity

def characterized_levels(parameters, amplitude, steady_seconds, windowed_seconds, swaps):
    """Held output at which a characterization at one amplitude measured the model's rate (the middle of the windowed
    chips, which follow the steady ones) and alpha (the middle of the swaps). Retention over the windowed chips is left
    out, which puts the levels up to a few tenths of a percent high."""
    steady = amplitude * steady_seconds / (parameters.resistance * parameters.capacitance)
    windowed = steady + amplitude * windowed_seconds * parameters.rate
    return {"rate": (steady + windowed) / 2, "alpha": windowed * (1 + parameters.alpha ** swaps) / 2}


def held_curves(characterized):
    """Curves of the model's rate and alpha against the held output from [(parameters, levels), ...].

    The rate is taken whole rather than as R Cf and the window apart, because the characterization finds the window
    from the charge of the windowed chips over the steady chips' R Cf, so only their ratio is a measured charge.
    """
    if not characterized:
        raise measure.MeasureError("no characterization to build the curves from")
    return {"rate": sorted_curve((levels["rate"], found.rate) for found, levels in characterized),
            "alpha": sorted_curve((levels["alpha"], found.alpha) for found, levels in characterized)}


def held_output(curves, line, wanted):
    """model.period_output with the rate and alpha taken at the held output reached before each chip."""
    if len(line) != code.CHIPS:
        raise ValueError(f"a period has {code.CHIPS} chips, not {len(line)}")
    signs = code.signs(wanted)
    held = 0.0
    for n, (sign, value, window) in enumerate(zip(signs, line, model.WINDOWS_S)):
        level = abs(held)
        if n > 0 and sign != signs[n - 1]:
            held *= curves["alpha"](level)
        held += sign * value * window * curves["rate"](level)
    return held


def straight_line(xs, ys):
    """Least-squares slope and intercept."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise measure.MeasureError("a straight line needs two points or more")
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise measure.MeasureError("a straight line needs two different amplitudes")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def nonlinearity_pct(xs, ys):
    """Deviation of every point from the best straight line, in percent of the full-scale output."""
    slope, intercept = straight_line(xs, ys)
    scale = max(ys) - min(ys)
    if scale <= 0:
        raise measure.MeasureError("the output does not change over the sweep")
    return [100 * (y - slope * x - intercept) / scale for x, y in zip(xs, ys)]


def worst_magnitude(values):
    """The entry farthest from zero, with its sign."""
    if not values:
        raise measure.MeasureError("nothing to pick from")
    return max(values, key=abs)


# decision margin

def interferer_patterns(wanted):
    """Every pattern of +1 and -1 data on the seven channels other than wanted, with wanted's own entry 0."""
    others = [channel for channel in range(code.CHANNELS) if channel != wanted]
    for bits in itertools.product((1, -1), repeat=len(others)):
        pattern = [0] * code.CHANNELS
        for channel, bit in zip(others, bits):
            pattern[channel] = bit
        yield pattern


def worst_margin(parameters, wanted, amplitude=CHANNEL_AMPLITUDE):
    """The smallest right-signed output over every interferer pattern and both data, over the wanted output alone."""
    alone = {bit: model.period_output(parameters, model.line_chips([bit if channel == wanted else 0 for channel in range(code.CHANNELS)], amplitude), wanted)
             for bit in (1, -1)}
    if alone[1] <= 0 or alone[-1] >= 0:
        raise measure.MeasureError(f"channel {wanted} alone gives the wrong sign")
    worst = None
    for pattern in interferer_patterns(wanted):
        for bit in (1, -1):
            data = list(pattern)
            data[wanted] = bit
            share = model.period_output(parameters, model.line_chips(data, amplitude), wanted) / alone[bit]
            if worst is None or share < worst[0]:
                worst = (share, data)
    return {"margin": worst[0], "data": worst[1], "chips": code.margin(wanted, worst[1]) * worst[1][wanted] / code.CHIPS, "alone": alone[1]}


# trimmed gain over drawn parts

@dataclasses.dataclass(frozen=True)
class Part:
    sheet: float  # res_high_po sheet resistance, ohm/sq
    mim: float  # one Cf's MIM capacitance, farad
    offset: float  # op-amp input offset, volt


def draw_parts(count, seed, mim, offset_mean, offset_sigma):
    """Parts with R, Cf and the op-amp offset drawn independently. The sheet's corners are unequal, so each side of
    the nominal has its own sigma."""
    generator = random.Random(seed)
    parts = []
    for _ in range(count):
        z = generator.gauss(0, 1)
        sheet = SHEET_OHMS + z * (SHEET_HIGH_OHMS if z > 0 else SHEET_LOW_OHMS) / CORNER_SIGMAS
        capacitance = mim * (1 + generator.gauss(0, MIM_SPREAD / CORNER_SIGMAS))
        parts.append(Part(sheet, capacitance, generator.gauss(offset_mean, offset_sigma)))
    return parts


def temperature_coefficients(temperatures, resistances, reference=27.0):
    """First-order coefficient of each code, the least-squares slope over the value at the reference temperature;
    resistances[t][c] is code c at temperatures[t]."""
    if reference not in temperatures:
        raise measure.MeasureError(f"no resistance at the reference {reference:g} C")
    base = resistances[temperatures.index(reference)]
    coefficients = []
    for trim in range(len(base)):
        slope, _ = straight_line(temperatures, [row[trim] for row in resistances])
        coefficients.append(slope / base[trim])
    return coefficients


@dataclasses.dataclass(frozen=True)
class Point:
    """One supply and temperature with what the characterization there gave."""

    vdd: float
    temp: float
    ratio: float  # the integrator's capacitance over the MIM alone at 27 C and 1.8 V
    window: float
    alpha: float
    leak: float = 0.0  # the model's residual offset per volt of op-amp offset beside its windows


def part_gain(resistance, mim, point, tc1, reference=27.0):
    found = model.Parameters(model.resistance_at(resistance, point.temp, reference, tc1), mim * point.ratio,
                             window=point.window, alpha=point.alpha, temperature=point.temp)
    return model.gain(found)


def part_resistances(part, resistances, fixed=0.0):
    """Every code's resistance of a part, the string scaled by its sheet and a fixed series part (the line's source)
    left alone."""
    scale = part.sheet / SHEET_OHMS
    return [(resistance - fixed) * scale + fixed for resistance in resistances]


def trim_part(part, resistances, coefficients, nominal, points, fixed=0.0):
    """The part's code from its measured string and MIM at nominal, then its gain there and at every point."""
    measured = part_resistances(part, resistances, fixed)
    trim, _ = model.trim_code(measured, part.mim * nominal.ratio, TARGET, window=nominal.window, alpha=nominal.alpha)
    gains = {(point.vdd, point.temp): part_gain(measured[trim], part.mim, point, coefficients[trim]) for point in points}
    residual = model.residual_offset(model.Parameters(measured[trim], part.mim * nominal.ratio, window=nominal.window,
                                                      alpha=nominal.alpha, offset=part.offset, leak=nominal.leak))
    return {"trim": trim, "gain": part_gain(measured[trim], part.mim, nominal, coefficients[trim]), "gains": gains,
            "residual_offset": residual}


def deviation_pct(gain):
    return 100 * (gain / TARGET - 1)


def worst_deviation(gains):
    """The gain farthest from the target."""
    return max(gains, key=lambda value: abs(value - TARGET))


def worst_pvt_gain(result):
    return worst_deviation(list(result["gains"].values()))


def ranked(results, gain_of):
    """Indices of the parts, farthest gain from the target first."""
    return sorted(range(len(results)), key=lambda index: -abs(gain_of(results[index]) - TARGET))


def yield_summary(results, nominal_pct=2.0, pvt_pct=8.0):
    """Parts within the nominal and the supply-and-temperature bands, and the parts ranked worst first for each."""
    if not results:
        raise measure.MeasureError("no parts")
    nominal_pass = sum(abs(deviation_pct(result["gain"])) <= nominal_pct for result in results)
    pvt_pass = sum(abs(deviation_pct(worst_pvt_gain(result))) <= pvt_pct for result in results)
    return {"parts": len(results), "nominal_pass": nominal_pass, "pvt_pass": pvt_pass,
            "nominal_ranked": ranked(results, lambda result: result["gain"]), "pvt_ranked": ranked(results, worst_pvt_gain)}


# offset test of the source paper

def pattern_outputs(parameters, wanted, amplitude):
    """Output of every data pattern of the eight channels at zero offset, and the output per volt of offset."""
    outputs = {}
    for data in itertools.product((1, -1), repeat=code.CHANNELS):
        outputs[data] = model.period_output(parameters, model.line_chips(list(data), amplitude), wanted)
    unit = dataclasses.replace(parameters, offset=1.0)
    per_offset = model.period_output(unit, [0.0] * code.CHIPS, wanted)
    return outputs, per_offset


def offset_trials(parameters, trials, seed, span, wanted=0, amplitude=CHANNEL_AMPLITUDE):
    """Normalised outputs of random periods with random data on all channels, once with no offset and once with the
    offset drawn uniformly within +/-span; 1 is the wanted channel's +1 alone. The same data is used in both."""
    outputs, per_offset = pattern_outputs(parameters, wanted, amplitude)
    alone = model.period_output(parameters, model.line_chips([1 if channel == wanted else 0 for channel in range(code.CHANNELS)], amplitude), wanted)
    generator = random.Random(seed)
    without, with_offset, bits = [], [], []
    for _ in range(trials):
        data = tuple(generator.choice((1, -1)) for _ in range(code.CHANNELS))
        offset = generator.uniform(-span, span)
        without.append(outputs[data] / alone)
        with_offset.append((outputs[data] + offset * per_offset) / alone)
        bits.append(data[wanted])
    return without, with_offset, bits


def histogram(values, low, high, bins):
    counts = [0] * bins
    width = (high - low) / bins
    for value in values:
        index = math.floor((value - low) / width)
        if 0 <= index < bins:
            counts[index] += 1
        elif value == high:
            counts[-1] += 1
    return counts


def overlap(first, second, low, high, bins):
    """Shared area of the two normalised histograms, 1 for identical ones."""
    if not first or not second:
        raise measure.MeasureError("an empty distribution")
    one, two = histogram(first, low, high, bins), histogram(second, low, high, bins)
    return sum(min(a / len(first), b / len(second)) for a, b in zip(one, two))


def quantile(ordered, share):
    position = share * (len(ordered) - 1)
    low = math.floor(position)
    high = min(low + 1, len(ordered) - 1)
    return ordered[low] + (position - low) * (ordered[high] - ordered[low])


def largest_quantile_shift(first, second, shares=tuple(index / 100 for index in range(1, 100))):
    """The largest difference of the two distributions at the same quantile, with its sign (second less first)."""
    if not first or not second:
        raise measure.MeasureError("an empty distribution")
    one, two = sorted(first), sorted(second)
    return worst_magnitude([quantile(two, share) - quantile(one, share) for share in shares])


def smallest_margin(outputs, bits):
    """The smallest right-signed normalised output; negative means a wrong decision."""
    if len(outputs) != len(bits) or not outputs:
        raise measure.MeasureError("outputs and data differ in count")
    return min(output * bit for output, bit in zip(outputs, bits))
