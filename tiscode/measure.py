"""Figures from simulation results: held charge, gain, trim choice, decisions, settling and noise."""

import math
import pathlib
import re


class MeasureError(ValueError):
    """The input can't give the figure."""


def read_values(text):
    """{name: value} of the lines 'name = number' in an ngspice log; a name measured twice keeps its last value."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if not match:
            continue
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            continue
    return values


def read_wrdata(path, count):
    """The scale and count vectors of an ngspice wrdata file, which repeats the scale before every vector."""
    scale, vectors = [], [[] for _ in range(count)]
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise MeasureError(f"unreadable line in {path}: {line!r}")
        scale.append(float(words[0]))
        for index in range(count):
            vectors[index].append(float(words[2 * index + 1]))
    return scale, vectors


def require(values, *names):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise MeasureError("not measured: " + ", ".join(missing))
    return [values[name] for name in names]


def gain(held, amplitude, bit):
    """Correlation gain from the held output of a period whose wanted data was bit (+1 or -1)."""
    if amplitude <= 0 or bit not in (1, -1):
        raise MeasureError("gain needs a positive amplitude and a data bit of +1 or -1")
    return held * bit / amplitude


def pair_gain(positive, negative, amplitude):
    """Gain from the held outputs of two adjacent periods of opposite data; a held offset drops out."""
    if amplitude <= 0:
        raise MeasureError("gain needs a positive amplitude")
    return (positive - negative) / (2 * amplitude)


def nearest(values, target):
    """Index of the value nearest to target; on a tie the first."""
    if not values:
        raise MeasureError("no values to compare")
    return min(range(len(values)), key=lambda index: abs(values[index] - target))


def window(centre, count, width=3):
    """width adjacent codes around centre, moved inside 0 to count - 1."""
    if not 0 <= centre < count or width > count:
        raise MeasureError(f"code {centre} is outside 0 to {count - 1}")
    first = min(max(centre - width // 2, 0), count - width)
    return list(range(first, first + width))


def capacitance(current, time, first, second):
    """Capacitance charged by a steady current, from two voltages time apart."""
    if second == first:
        raise MeasureError("the capacitor did not charge")
    return current * time / (second - first)


def retention(before, after, swaps):
    """Alpha per swap from the held value before and after an even number of swaps."""
    if swaps <= 0 or swaps % 2 or before == 0 or after / before <= 0:
        raise MeasureError("retention needs an even swap count and held values of one sign")
    return (after / before) ** (1 / swaps)


def crossings(times, values, threshold):
    """Times where values pass threshold upward and downward, by linear interpolation."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("a waveform needs matching times and values, two points at least")
    rising, falling = [], []
    for index in range(1, len(times)):
        first, second = values[index - 1] - threshold, values[index] - threshold
        if first < 0 <= second or first >= 0 > second:
            time = times[index - 1] + (times[index] - times[index - 1]) * first / (first - second)
            (rising if second >= 0 else falling).append(time)
    return rising, falling


def decisions(times, valid, data, threshold):
    """Data sampled at the middle of each valid pulse."""
    rising, falling = crossings(times, valid, threshold)
    samples = []
    for start in rising:
        end = next((time for time in falling if time > start), None)
        if end is None:
            break
        middle = (start + end) / 2
        index = min(range(len(times)), key=lambda i: abs(times[i] - middle))
        samples.append(1 if data[index] > threshold else 0)
    return samples


def errors(expected, got):
    """Wrong decisions plus missing ones; extra pulses count as errors too."""
    wrong = sum(1 for want, have in zip(expected, got) if want != have)
    return wrong + abs(len(expected) - len(got))


def settle_time(times, values, target, band):
    """The last time at which values leave or enter the band around target; 0 if always inside."""
    if len(times) != len(values) or not times:
        raise MeasureError("a waveform needs matching times and values")
    outside = [abs(value - target) > band for value in values]
    if outside[-1]:
        raise MeasureError("the waveform ends outside the band")
    last = max((index for index, out in enumerate(outside) if out), default=None)
    return 0.0 if last is None else times[last + 1]


def _trapezoid(frequencies, weights, low, high):
    total = 0.0
    for index in range(1, len(frequencies)):
        first, second = frequencies[index - 1], frequencies[index]
        if second <= first:
            raise MeasureError("noise frequencies must rise")
        if first >= low and second <= high:
            total += (second - first) * (weights[index - 1] + weights[index]) / 2
    return total


def _check(frequencies, density):
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise MeasureError("noise needs a density on two frequencies at least")


def window_noise(frequencies, density, period, upto=math.inf):
    """Rms of an input noise density (V/rtHz) through an integrate-and-dump window of length period, up to a frequency.

    The window's power response is sinc^2(f period), and a white density S gives S / (2 period). Past the first
    null the response is taken as its average over each lobe, 1 / (2 x^2), because the frequency points are too sparse
    to follow the lobes.
    """
    _check(frequencies, density)
    if period <= 0:
        raise MeasureError("the window needs a positive period")
    weights = []
    for frequency, value in zip(frequencies, density):
        argument = math.pi * frequency * period
        if argument == 0:
            shape = 1.0
        elif argument <= math.pi:
            shape = (math.sin(argument) / argument) ** 2
        else:
            shape = 1 / (2 * argument * argument)
        weights.append(value * value * shape)
    return math.sqrt(_trapezoid(frequencies, weights, 0, upto))


def band_power(frequencies, density, low, high):
    """Integral of a density's square from low to high, over the frequency points inside."""
    _check(frequencies, density)
    return _trapezoid(frequencies, [value * value for value in density], low, high)


def band_noise(frequencies, density, low):
    """Rms of a density above the frequency low."""
    return math.sqrt(band_power(frequencies, density, low, math.inf))
