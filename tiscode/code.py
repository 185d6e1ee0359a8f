"""The extended m-sequence and the channel shifts."""

import functools

SEQUENCE = 0xFD59BB49C5E51840
CHIPS = 64
CHANNELS = 8
SHIFT = 8


@functools.cache
def chips():
    """Chip 0 first; 1 is a high chip."""
    return tuple((SEQUENCE >> (CHIPS - 1 - n)) & 1 for n in range(CHIPS))


def recurrence():
    """The same sequence from a[n+6] = a[n] xor a[n+5], six ones first, one low chip appended."""
    bits = [1] * 6
    while len(bits) < CHIPS - 1:
        bits.append(bits[-6] ^ bits[-1])
    return bits + [0]


def channel_chip(channel, n):
    return chips()[(n + SHIFT * channel) % CHIPS]


@functools.cache
def signs(channel):
    """Chip values of a channel as +1 and -1."""
    return tuple(2 * channel_chip(channel, n) - 1 for n in range(CHIPS))


def correlation(first, second):
    """Full-chip periodic correlation of two channels, in chips."""
    return sum(a * b for a, b in zip(signs(first), signs(second)))


def worst_pattern(wanted, bit):
    """Data bits (+1 or -1) of all channels that take the most from the wanted channel's correlation."""
    pattern = []
    for channel in range(CHANNELS):
        if channel == wanted:
            pattern.append(bit)
        else:
            overlap = correlation(wanted, channel)
            pattern.append(-bit if overlap > 0 else bit)
    return pattern


def margin(wanted, pattern):
    """Correlation of the summed line with the wanted code, in chips of one channel's amplitude."""
    line = [sum(pattern[channel] * signs(channel)[n] for channel in range(CHANNELS)) for n in range(CHIPS)]
    return sum(value * chip for value, chip in zip(line, signs(wanted)))
