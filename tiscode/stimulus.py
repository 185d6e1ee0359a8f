"""Seeded line and control stimuli for the benches, written as ngspice piecewise-linear sources."""

import argparse
import random
import sys

from . import code

CLOCK_NS = 5.0
CHIP_NS = 4 * CLOCK_NS
PERIOD_NS = code.CHIPS * CHIP_NS
EDGE_NS = 1.0
LOGIC_EDGE_NS = 0.1
VCM = 0.6


def line_chips(periods, amplitude, wanted=None):
    """Differential line value of each chip, one list per period.

    periods holds one entry per period: a list of eight data bits (+1, -1 or 0).
    """
    values = []
    for bits in periods:
        for n in range(code.CHIPS):
            values.append(amplitude * sum(bit * code.signs(channel)[n] for channel, bit in enumerate(bits)))
    return values


def steps(start, values, width, edge, before=0.0):
    """Points of a staircase that holds each value for width, ramping over edge at each change."""
    points = [(0.0, before)]
    level = before
    for index, value in enumerate(values):
        time = start + index * width
        if value != level:
            points += [(time, level), (time + edge, value)]
            level = value
    return points


def line_points(periods, amplitude, clock0, delay=0.5):
    """(time in ns, differential volts) of the line; chip edges at rising clock edges plus the transmitters' delay."""
    return steps(clock0 + delay, line_chips(periods, amplitude), CHIP_NS, EDGE_NS)


# period boundary, ns from the rising edge of clock 0
# the code holds the ending period's chip 63 state through chip 0's blank and the strobe, so nothing moves before the
# latch reads, and takes the coming period's chip 63 state at the falling edge in clock 1, inside the reset. chip 0
# is blanked, and the code moves to chip 1's state only after the reset has opened, so every period, the first after
# the release and the first after a change of channel too, starts at the reset's opening and ends at its strobe in
# its own chip 63 state and integrates an even count of swaps.
STROBE_RISE_NS = 2.5
RESET_RISE_NS = 5.0
CODE_IN_RESET_NS = 7.5
RESET_FALL_NS = 15.0


def control_points(channel_codes, clock0, skew=0.0):
    """Sequencer outputs (code, blank, reset, strobe, clear) as 0/1 points, one code list per period.

    Code and blank are launched at falling edges, and so is the strobe's rise. The reset and the strobe's fall are
    launched at rising edges. skew moves every code edge earlier than the blank, as a routed sequencer may. The code
    starts low, its value after rst_n rises.
    """
    half = CLOCK_NS / 2
    first = {"code": 0, "blank": 1, "reset": 1, "clear": 1}
    wave = {name: [(0.0, first.get(name, 0))] for name in ("code", "blank", "reset", "strobe", "clear")}

    def set_level(name, time, level):
        last_time, last_level = wave[name][-1]
        if level != last_level:
            wave[name] += [(time, last_level), (time + LOGIC_EDGE_NS, level)]

    set_level("clear", clock0 - CLOCK_NS - half, 0)
    for index, chips in enumerate(channel_codes + [None]):
        start = clock0 + index * PERIOD_NS
        if index > 0:
            set_level("blank", start - half, 1)
            set_level("strobe", start + STROBE_RISE_NS, 1)
            set_level("strobe", start + RESET_RISE_NS, 0)
            set_level("reset", start + RESET_RISE_NS, 1)
        set_level("reset", start + RESET_FALL_NS, 0)
        if chips is None:
            break
        set_level("code", start + CODE_IN_RESET_NS - skew, chips[-1])
        for n in range(1, code.CHIPS):
            edge = start + n * CHIP_NS
            set_level("blank", edge - half, 1)
            set_level("code", edge - half - skew, chips[n])
            set_level("blank", edge + half, 0)
    return wave


def channel_code(channel):
    return [code.channel_chip(channel, n) for n in range(code.CHIPS)]


def pwl(name, plus, minus, points, scale="1", offset="0"):
    """A voltage source line; values are written as expressions of scale and offset so that {vdd} can follow the corner."""
    body = " ".join(f"{time:.4f}n {{{offset}+({value:.6g})*{scale}}}" for time, value in points)
    return f"{name} {plus} {minus} pwl({body})"


def decode_periods(channel, count, seed):
    """The worst interference pattern for each data polarity, then seeded random data on every channel."""
    generator = random.Random(seed)
    periods = [code.worst_pattern(channel, 1), code.worst_pattern(channel, -1)]
    while len(periods) < count:
        periods.append([generator.choice((1, -1)) for _ in range(code.CHANNELS)])
    return periods


def other_channel(channel):
    """The channel before the offset bench's change of channel: one whose chip 63 differs from the channel's."""
    return next(other for other in range(code.CHANNELS) if code.channel_chip(other, 63) != code.channel_chip(channel, 63))


def offset_periods(channel, zero=False):
    """Channels and line data of the offset bench's five periods from the release of rst_n.

    Zero input in each: the first period after the release on the channel, a period on another channel in which
    chan moves to the channel, the period after it on the channel, then full scale +1 on the channel alone and zero
    input once more; with zero, the fourth period has zero input as well. The last zero-input period follows a
    full-scale one, so that the strobe, the latch's kickback and the reset after a large held output are inside its
    offset; the difference of the last two periods gives the gain.
    """
    full = [1 if wanted == channel and not zero else 0 for wanted in range(code.CHANNELS)]
    nothing = [0] * code.CHANNELS
    channels = [channel, other_channel(channel), channel, channel, channel]
    return channels, [nothing, nothing, nothing, full, nothing]


def write_line(out, periods, amplitude, clock0, wanted):
    write_differential(out, line_points(periods, amplitude, clock0))
    out.write("* expected " + " ".join("1" if bits[wanted] > 0 else "0" for bits in periods) + "\n")


def alpha_case(amplitude):
    """Two periods: chips 0 to 15 integrate a steady input with no swap, chips 16 to 47 swap at every chip with no
    input. The second period repeats the first with the input inverted, so that what every swap adds whatever the
    held charge drops out of the difference."""
    codes = [1] * 16 + [n % 2 for n in range(16, 48)] + [1] * 16
    line = [amplitude] * 16 + [0.0] * 48
    return [codes, codes], line + [-value for value in line]


def hold_blank(points, start, end):
    """Blank points held high from start to end; the blank must already be high at both times."""
    if start >= end:
        raise ValueError("the held blank must end after it starts")
    inside = [point for point in points if start < point[0] < end]
    if not inside or any(level != 1 for time, level in points if time in (start, end)):
        raise ValueError("the held blank must join two blank pulses")
    kept = [point for point in points if not start < point[0] < end]
    if [time for time, _ in kept].count(start) != 1 or [time for time, _ in kept].count(end) != 1:
        raise ValueError("the held blank must start and end on blank points")
    return kept


def alpha_blank_held(wave, clock0):
    """Blank held over the swaps of both periods, so that no resistor is connected from chip 16 to chip 48."""
    half = CLOCK_NS / 2
    for period in range(2):
        first = clock0 + period * PERIOD_NS + 16 * CHIP_NS
        last = clock0 + period * PERIOD_NS + 48 * CHIP_NS
        wave["blank"] = hold_blank(wave["blank"], first - half + LOGIC_EDGE_NS, last + half)
    return wave


def write_differential(out, points, sign=""):
    """The line about VCM; sign names a parameter that scales it, so that a deck can invert the line."""
    scale = f"*{sign}" if sign else ""
    out.write(pwl("vlinep", "linep", "0", points, "0.5" + scale, str(VCM)) + "\n")
    out.write(pwl("vlinen", "linen", "0", points, "-0.5" + scale, str(VCM)) + "\n")


def write_offset(out, channel, zero, amplitude, clock0, sign, skew=0.0):
    """The offset bench's line and controls, the controls from the release of rst_n."""
    channels, periods = offset_periods(channel, zero)
    write_differential(out, line_points(periods, amplitude, clock0), sign)
    write_controls(out, [channel_code(each) for each in channels], clock0, skew)


def write_controls(out, codes, clock0, skew, blank_held=False):
    wave = control_points(codes, clock0, skew)
    if blank_held:
        wave = alpha_blank_held(wave, clock0)
    for name, points in wave.items():
        out.write(pwl(f"v{name}", f"{name}_in", "0", points, "vdd") + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("case", choices=("decode", "alpha", "offset", "controls"))
    parser.add_argument("--channel", type=int, default=0)
    parser.add_argument("--periods", type=int, default=4)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--amplitude", type=float, default=5e-3)
    parser.add_argument("--clock0", type=float, required=True, help="rising edge of clock 0 of the first period, ns")
    parser.add_argument("--skew", type=float, default=0.0, help="code ahead of blank, ns")
    parser.add_argument("--blank-held", action="store_true", help="alpha: no resistor connected during the swaps")
    parser.add_argument("--zero", action="store_true", help="offset: zero input in every period")
    parser.add_argument("--sign", default="", help="offset: the deck parameter that scales the line")
    parser.add_argument("--out", type=argparse.FileType("w"), default=sys.stdout)
    args = parser.parse_args(argv)
    command = "python3 -m tiscode.stimulus " + " ".join(argv if argv is not None else sys.argv[1:])
    out = args.out
    out.write(f"* generated by {command}\n")
    if args.case == "decode":
        periods = decode_periods(args.channel, args.periods, args.seed)
        write_line(out, periods, args.amplitude, args.clock0, args.channel)
    elif args.case == "offset":
        write_offset(out, args.channel, args.zero, args.amplitude, args.clock0, args.sign, args.skew)
    elif args.case == "alpha":
        codes, line = alpha_case(args.amplitude)
        write_differential(out, steps(args.clock0 + 0.5, line, CHIP_NS, EDGE_NS))
        write_controls(out, codes, args.clock0, args.skew, args.blank_held)
    else:
        write_controls(out, [channel_code(args.channel)] * args.periods, args.clock0, args.skew)
    if out is not sys.stdout:
        out.close()


if __name__ == "__main__":
    main()
