"""Behavioural model of the correlator.

The held output is the voltage across Cf_b minus that across Cf_a at the strobe, as the latch reads it. Each side's
resistor R carries half the differential line into its capacitor while the blank is low, so a chip of line voltage v
adds s v t / (R Cf) to the held output, where s is the code's sign and t the chip's window. Every code transition
keeps alpha of the held output, and the reset keeps memory of it into the next period.
"""

import dataclasses
import math

from . import code

CLOCK_S = 5e-9
CHIP_S = 4 * CLOCK_S
BLANK_S = CLOCK_S
# chip 0 carries the period boundary and is blanked whole; each period's reset opens and its strobe rises in its own
# chip 63 state
WINDOWS_S = (0.0,) + (CHIP_S - BLANK_S,) * (code.CHIPS - 1)
INTEGRATION_S = sum(WINDOWS_S)
BOLTZMANN = 1.380649e-23
KELVIN = 273.15


@dataclasses.dataclass(frozen=True)
class Parameters:
    resistance: float  # ohm per side, line source and switches included
    capacitance: float  # farad, each Cf with its fringe and wiring across the plates
    window: float = 1.0  # charge per chip over that of a steady line over the same window
    alpha: float = 1.0  # share of the held output kept at each code transition
    offset: float = 0.0  # op-amp input offset, volt
    leak: float = 0.0  # residual input offset per volt of op-amp offset beside the window imbalance
    memory: float = 0.0  # share of a period's held output left in the next
    amplifier_noise: float = 0.0  # op-amp input noise density, V / sqrt(Hz)
    temperature: float = 27.0  # deg C, for the resistors' noise

    @property
    def rate(self):
        """Held output per volt-second of line inside a window."""
        return self.window / (self.resistance * self.capacitance)


def transitions_after(signs):
    """Code transitions that follow each chip up to the strobe."""
    counts = [0] * len(signs)
    for n in range(len(signs) - 2, -1, -1):
        counts[n] = counts[n + 1] + (signs[n + 1] != signs[n])
    return counts


def period_output(parameters, line, wanted, previous=0.0):
    """Held output at the strobe of a period whose 64 chips carry the differential line voltages line."""
    if len(line) != code.CHIPS:
        raise ValueError(f"a period has {code.CHIPS} chips, not {len(line)}")
    signs = code.signs(wanted)
    held = parameters.memory * previous
    for n, (sign, value, window) in enumerate(zip(signs, line, WINDOWS_S)):
        if n > 0 and sign != signs[n - 1]:
            held *= parameters.alpha
        held += sign * (value - parameters.offset) * window * parameters.rate
    return held + parameters.leak * parameters.offset * gain(parameters, wanted)


def gain(parameters, wanted=0):
    """Held output per volt of chip amplitude on the wanted channel alone."""
    signs = code.signs(wanted)
    kept = transitions_after(signs)
    return parameters.rate * sum(window * parameters.alpha ** count for window, count in zip(WINDOWS_S, kept))


def ideal_gain(parameters):
    """The gain with no loss: the integration time over R Cf."""
    return INTEGRATION_S / (parameters.resistance * parameters.capacitance)


def residual_offset(parameters, wanted=0):
    """Input-referred offset left by the op-amp offset: the window imbalance and alpha, and the leak.

    The code has 32 high and 32 low chips, but chip 0 integrates less than the others, so vos times the missing time
    over the integration time is left. The leak is what the swaps and the period boundary leave beside that, which
    the model takes from a transistor run with an offset forced at the op-amp's input (tiscode/offset_leak.py).
    """
    zero = period_output(parameters, [0.0] * code.CHIPS, wanted)
    return zero / gain(parameters, wanted)


def line_chips(data, amplitude):
    """Differential line voltage of each chip of a period with data (+1, -1 or 0) on each of the eight channels."""
    return [amplitude * sum(bit * code.signs(channel)[n] for channel, bit in enumerate(data)) for n in range(code.CHIPS)]


def input_noise(parameters):
    """Input-referred rms noise over one period: both resistors and the op-amp, white, through the windows.

    A white differential density S (V^2/Hz, one-sided) integrated over T with gain T / (R Cf) refers to the input
    as sqrt(S / (2 T)).
    """
    resistors = 2 * 4 * BOLTZMANN * (parameters.temperature + KELVIN) * parameters.resistance
    density = resistors + parameters.amplifier_noise ** 2
    return math.sqrt(density / (2 * INTEGRATION_S))


def alpha_at(alpha, resistance, reference):
    """Alpha at another code's resistance, from alpha at the reference resistance.

    The charge lost at a swap goes as 1 / (gm R Cf), as in the source paper's section 3 (equation 9).
    """
    return 1 - (1 - alpha) * reference / resistance


def resistance_at(resistance, temperature, reference, tc1):
    """A resistance measured at the reference temperature, moved to another by its first-order coefficient."""
    return resistance * (1 + tc1 * (temperature - reference))


def trim_code(resistances, capacitance, target=16.0, **losses):
    """The code whose modelled gain is nearest to target, from each code's resistance and the capacitance."""
    gains = [gain(Parameters(resistance, capacitance, **losses)) for resistance in resistances]
    return min(range(len(gains)), key=lambda index: abs(gains[index] - target)), gains


class Integrator:
    """The held output driven by the sequencer's own code, blank, reset and strobe, step by step."""

    def __init__(self, parameters, latch_offset=0.0):
        self.parameters = parameters
        self.latch_offset = latch_offset
        self.held = 0.0
        self.sign = None
        self.resetting = False
        self.strobed = False
        self.decision = 0

    def step(self, duration, line, code_bit, blank, reset, strobe):
        """Advance by duration seconds with the line and the sequencer's outputs steady over it."""
        sign = 1 if code_bit else -1
        if self.sign is not None and sign != self.sign:
            self.held *= self.parameters.alpha
        self.sign = sign
        if reset and not self.resetting:
            self.held *= self.parameters.memory
        self.resetting = bool(reset)
        if strobe and not self.strobed:
            self.decision = int(self.held > self.latch_offset)
        self.strobed = bool(strobe)
        if not blank and not reset:
            self.held += sign * (line - self.parameters.offset) * duration * self.parameters.rate
