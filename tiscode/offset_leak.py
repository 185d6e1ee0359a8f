"""Op-amp offset rejection of the integrator, from a run with an offset forced in series with the op-amp's input.

Three periods at zero input: nothing forced in the first, which carries the clear, then +FORCED and -FORCED, each
stepped in the middle of the reset that opens its period. Half the difference of the last two held outputs over the
gain is the residual input offset per volt of op-amp offset (the slope). The model's own window imbalance gives part
of it, and the rest is the leak that the model takes as a parameter.
"""

import dataclasses
import re

from . import code, decks, measure, model, stimulus

FORCED = 10e-3
PERIODS = 3
STEP_NS = 1.0


def forced_points():
    """(time in ns, volts) of the forced offset: 0, +FORCED, -FORCED, one value a period."""
    levels = [0.0, FORCED, -FORCED]
    points = [(0.0, levels[0])]
    for index in range(1, PERIODS):
        time = decks.CLOCK0 + index * stimulus.PERIOD_NS + stimulus.RESET_RISE_NS + STEP_NS
        points += [(time, levels[index - 1]), (time + stimulus.EDGE_NS, levels[index])]
    return points


def forced_netlist(text, points):
    """The cells' netlist with a source in series with the op-amp's non-inverting input (sumb in the core).

    On the schematic the core instantiates the op-amp, whose first node is moved. On a flat extraction the op-amp's
    devices are named xota_*, and every transistor gated by sumb with a terminal on such a net is moved.
    """
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if re.match(r"(?i)\.subckt\s+core\s", line)]
    if len(starts) != 1:
        raise measure.MeasureError("the netlist has no single core subcircuit")
    start = starts[0]
    ends = [index for index in range(start, len(lines)) if re.match(r"(?i)\.ends\b", lines[index])]
    if not ends:
        raise measure.MeasureError("the core subcircuit has no end")
    moved = 0
    for index in range(start + 1, ends[0]):
        words = lines[index].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        if words[-1] == "ota" and words[1] == "sumb":
            words[1] = "sumb_forced"
        elif (len(words) > 5 and "fet" in words[5] and words[2] == "sumb"
              and any(node.startswith("xota_") for node in (words[1], words[3]))):
            words[2] = "sumb_forced"
        else:
            continue
        lines[index] = " ".join(words)
        moved += 1
    if moved == 0:
        raise measure.MeasureError("no op-amp input on sumb in the core")
    source = stimulus.pwl("vforced_offset", "sumb_forced", "sumb", points)
    return "\n".join(lines[:start + 1] + [source] + lines[start + 1:])


def deck(header, netlist, vdd, temp, wanted):
    periods = [[0] * code.CHANNELS for _ in range(PERIODS)]
    return decks.periods_deck(header, netlist, periods, [decks.DEFAULT_CODE] * PERIODS, vdd, temp, wanted)


def slope(held, gain):
    """Residual input offset per volt of forced op-amp offset, from the held outputs of the three periods."""
    if len(held) != PERIODS:
        raise measure.MeasureError(f"{PERIODS} held outputs are needed, not {len(held)}")
    if gain <= 0:
        raise measure.MeasureError("the gain must be positive")
    return (held[1] - held[2]) / (2 * FORCED * gain)


def window_slope(parameters, wanted):
    """The model's residual input offset per volt of op-amp offset from the windows alone."""
    return model.residual_offset(dataclasses.replace(parameters, offset=1.0, leak=0.0), wanted)


def measure_leak(folder, header, netlist_path, vdd, temp, parameters, wanted):
    """The transistors' slope and the model's leak at one corner; parameters are the characterized ones."""
    with open(netlist_path) as source:
        text = source.read()
    copy = folder / "forced_cells.spice"
    copy.write_text(forced_netlist(text, forced_points()))
    held = decks.held(folder, "forced_offset", deck(header, str(copy), vdd, temp, wanted), PERIODS)
    measured = slope(held, model.gain(parameters, wanted))
    return measured, measured - window_slope(parameters, wanted)

