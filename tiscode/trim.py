"""Trim procedure of a part, and the characterization of the integrator that it relies on.

A test floor holds rst_n low, so that both blank pairs hold the string outputs at vcm, forces inp at vcm + 50 mV and
measures the current of every code. With the wafer's measured MIM capacitance, the model then gives the gain of every
code, and the code nearest to 16 is programmed. The model's window, alpha and the ratio of Cf as the integrator sees
it to its MIM units come from the characterization at the part's corner.
"""

import dataclasses
import io

from . import decks, measure, model, stimulus

TARGET = 16.0
FORCED = 50e-3
LINE_OHMS = 1e3

MEASUREMENT = """
.param vdd={vdd}
vdda vdda 0 {{vdd}}
vcm vcm 0 0.6
vforced forced 0 {forced}
vtovcm tovcm 0 {{vdd}}
{strings}
icf 0 cf pwl(0 0 0.1n 1u)
xcf cf 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4
rcf cf 0 1g
.tran 0.1n 2.1n
{measures}
.meas tran cf_first find v(cf) at=1.1n
.meas tran cf_second find v(cf) at=2.1n
.end
"""

# characterization frames of 32 chips, one for each sign of the line
CHARACTERIZE_AMPLITUDE = 20e-3
FRAME_CHIPS = 32
STEADY_CHIPS = 8
CORRELATED_CHIPS = 8
SWAPS = 16


@dataclasses.dataclass(frozen=True)
class Characterization:
    resistances: tuple  # ohm per side at every code, the line's 1 kOhm included
    mim: float  # farad, one Cf's MIM units alone
    parameters: model.Parameters  # at the characterized code


def measurement_deck(header, netlist, vdd, temp):
    """Every code's string, selected by its own trim decode, from inp forced above vcm into its blank pair held at
    vcm, and one Cf's MIM units charged by 1 uA."""
    strings, measures = [], []
    for trim in range(decks.CODES):
        pins = " ".join("vdda" if (trim >> bit) & 1 else "0" for bit in range(4))
        sels = " ".join(f"sel{trim}_{tap}" for tap in range(decks.CODES))
        strings += [f"xdecode{trim} {pins} {sels} vdda 0 trimdec",
                    f"vinp{trim} forced inp{trim} 0",
                    f"xstring{trim} inp{trim} sum{trim} vcm 0 vdda tovcm 0 {sels} vdda 0 rtrim",
                    f"vsum{trim} sum{trim} vcm 0"]
        measures.append(f".meas tran current{trim} find i(vinp{trim}) at=0.05n")
    text = MEASUREMENT.format(vdd=vdd, forced=0.6 + FORCED, strings="\n".join(strings), measures="\n".join(measures))
    return "\n".join([f"* string currents and MIM capacitance, {vdd:g} V, {temp:g} C", decks.with_temperature(header, temp),
                      f'.include "{netlist}"']) + text


def measured(values):
    """Resistance of every code with the line's source, and the MIM capacitance, from a measurement run."""
    currents = measure.require(values, *(f"current{trim}" for trim in range(decks.CODES)))
    if any(current <= 0 for current in currents):
        raise measure.MeasureError("a string carried no current from inp")
    mim = measure.capacitance(1e-6, 1e-9, *measure.require(values, "cf_first", "cf_second"))
    return tuple(FORCED / current + LINE_OHMS for current in currents), mim


def frame_start(frame):
    return decks.CLOCK0 + frame * FRAME_CHIPS * stimulus.CHIP_NS


def characterize_codes():
    """The code of a frame: steady, then swapping at every chip from the first correlated chip on."""
    return [1] * STEADY_CHIPS + [n % 2 for n in range(STEADY_CHIPS, FRAME_CHIPS)]


def characterize_line(sign):
    """Line of a frame: steady, then following the code, then zero."""
    codes = characterize_codes()
    return ([sign * CHARACTERIZE_AMPLITUDE] * STEADY_CHIPS
            + [sign * CHARACTERIZE_AMPLITUDE * (2 * codes[n] - 1) for n in range(STEADY_CHIPS, STEADY_CHIPS + CORRELATED_CHIPS)]
            + [0.0] * SWAPS)


def characterize_waves(frames):
    """Controls of the characterization run: the blank held low over the first STEADY_CHIPS chips of every frame, then
    the usual blanks."""
    half = stimulus.CLOCK_NS / 2
    codes = characterize_codes()
    wave = {name: [(0.0, 1 if name in ("blank", "reset", "clear") else 0)] for name in ("code", "blank", "reset", "strobe", "clear")}

    def set_level(name, time, level):
        last_level = wave[name][-1][1]
        if level != last_level:
            wave[name] += [(time, last_level), (time + stimulus.LOGIC_EDGE_NS, level)]

    set_level("clear", decks.CLOCK0 - stimulus.CLOCK_NS - half, 0)
    for frame in range(frames + 1):
        start = frame_start(frame)
        if frame > 0:
            set_level("blank", start - half, 1)
            set_level("strobe", start - half, 1)
            set_level("strobe", start, 0)
            set_level("reset", start, 1)
        if frame == frames:
            break
        set_level("code", start + half - decks.SKEW, codes[0])
        set_level("reset", start + stimulus.CLOCK_NS, 0)
        set_level("blank", start + stimulus.CLOCK_NS, 0)
        for n in range(1, FRAME_CHIPS):
            edge = start + n * stimulus.CHIP_NS
            if n >= STEADY_CHIPS:
                set_level("blank", edge - half, 1)
            set_level("code", edge - half - decks.SKEW, codes[n])
            if n >= STEADY_CHIPS:
                set_level("blank", edge + half, 0)
    return wave


def characterize_times(frame):
    """Held-output probes of a frame: reset still closed, end of the steady chips, end of the correlated chips, after the
    swaps at zero input."""
    start = frame_start(frame)
    half = stimulus.CLOCK_NS / 2
    return {"reset": start + stimulus.CLOCK_NS - 0.2,
            "steady": start + STEADY_CHIPS * stimulus.CHIP_NS - half - 0.1,
            "correlated": start + (STEADY_CHIPS + CORRELATED_CHIPS) * stimulus.CHIP_NS - half - 0.1,
            "swapped": start + FRAME_CHIPS * stimulus.CHIP_NS - half - 0.1}


def steady_seconds():
    """Integration time of the steady chips, from the end of the reset to the first blank."""
    return (STEADY_CHIPS * stimulus.CHIP_NS - stimulus.CLOCK_NS / 2 - stimulus.CLOCK_NS) * 1e-9


def characterize_deck(header, netlist, vdd, temp, trim):
    signs = (1, -1)
    line = [value for sign in signs for value in characterize_line(sign)]
    out = io.StringIO()
    stimulus.write_differential(out, stimulus.steps(decks.CLOCK0 + 0.5, line, stimulus.CHIP_NS, stimulus.EDGE_NS))
    for name, points in characterize_waves(len(signs)).items():
        out.write(stimulus.pwl(f"v{name}", f"{name}_in", "0", points, "vdd") + "\n")
    decks.write_trims(out, [trim])
    measures = [f".meas tran {name}{frame} find {decks.HELD} at={time:.2f}n"
                for frame in range(len(signs)) for name, time in characterize_times(frame).items()]
    stop = characterize_times(len(signs) - 1)["swapped"] + 1
    return decks.analog_deck(f"integrator characterization at trim {trim}, {vdd:g} V, {temp:g} C", header, netlist,
                             out.getvalue(), vdd, temp, stop, measures)


def characterization(values, resistance):
    """Capacitance, window and alpha from the two frames of a characterization run, given the code's resistance.

    Half the difference of the two frames is free of the op-amp offset and of the switches' charge. The steady chips
    give R Cf. The swaps at zero input give alpha. Each correlated chip adds the same charge, and each swap keeps alpha
    of what is held, so the correlated chips give the window.
    """
    names = ("reset", "steady", "correlated", "swapped")
    positive = dict(zip(names, measure.require(values, *(f"{name}0" for name in names))))
    negative = dict(zip(names, measure.require(values, *(f"{name}1" for name in names))))
    held = {name: (positive[name] - negative[name]) / 2 for name in names}
    steady = held["steady"] - held["reset"]
    if steady <= 0 or held["correlated"] <= 0:
        raise measure.MeasureError("the integrator did not integrate the steady line")
    rate = steady / (CHARACTERIZE_AMPLITUDE * steady_seconds())
    alpha = measure.retention(held["correlated"], held["swapped"], SWAPS)
    kept = sum(alpha ** index for index in range(CORRELATED_CHIPS))
    added = held["correlated"] - alpha ** CORRELATED_CHIPS * held["steady"]
    window = added / (CHARACTERIZE_AMPLITUDE * model.WINDOWS_S[1] * rate * kept)
    return {"capacitance": 1 / (resistance * rate), "window": window, "alpha": alpha}


def characterize(folder, header, netlist, vdd, temp, trim=decks.DEFAULT_CODE):
    """The measurement of every code and the integrator's characterization at one code, supply and temperature."""
    resistances, mim = measured(decks.run(folder, "measurement", measurement_deck(header, netlist, vdd, temp)))
    values = decks.run(folder, "characterization", characterize_deck(header, netlist, vdd, temp, trim))
    found = characterization(values, resistances[trim])
    return Characterization(resistances, mim, model.Parameters(resistances[trim], temperature=temp, **found))


def choose(resistances, mim, reference, target=TARGET):
    """The code whose modelled gain is nearest to target, and every code's modelled gain, for a part whose codes
    measure resistances and whose MIM measures mim."""
    capacitance = mim * reference.parameters.capacitance / reference.mim
    alpha, characterized = reference.parameters.alpha, reference.parameters.resistance
    gains = [model.gain(dataclasses.replace(reference.parameters, resistance=resistance, capacitance=capacitance,
                                            alpha=model.alpha_at(alpha, resistance, characterized)))
             for resistance in resistances]
    return measure.nearest(gains, target), gains
