"""The sequencer driving the behavioural model of the correlator, in cocotb.

Eight channels share the line with seeded data. The model integrates it with the sequencer's own code, blank, reset
and strobe, and its latch decision goes back on the decision input. The failures go to the JSON file named by
LOGIC_RESULTS, which tiscode.logic_bench reads.
"""

import dataclasses
import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import Logic

from tiscode import code, model

CLOCKS = 256
CLOCK_NS = 5.0
HALF_NS = CLOCK_NS / 2
FIRST_RISE_NS = HALF_NS
TRANSMIT_DELAY_NS = 1.0
LATCH_DELAY_NS = 1.0
LATCH_PRECHARGE_NS = 0.1
AMPLITUDE = 5e-3
SEED = 1
LINE_START = 8
OUTPUTS = ("code", "blank", "reset", "strobe", "clear", "data", "valid")
RESET_LEVELS = {"code": 0, "blank": 1, "reset": 1, "strobe": 0, "clear": 1, "data": 0, "valid": 0}

# design values of the sizing budget (R at code 7, Cf typical, the 1 - alpha budget); the decisions depend only on
# the sign of the held output, so the values are not critical here
PARAMETERS = model.Parameters(resistance=72e3, capacitance=0.812e-12, alpha=0.998)

# a held output further than this from the model's own period sum means the code, blank, reset or strobe moved
HELD_TOLERANCE = 1e-3 * model.gain(PARAMETERS) * AMPLITUDE


def edge_of(period, clock):
    """Rising edge that starts a clock of a line period."""
    return LINE_START + CLOCKS * period + clock


@dataclasses.dataclass
class Plan:
    actions: dict  # half clock -> [(offset in ns, input, value)]
    channels: dict  # line period -> wanted channel, for every period decided
    releases: list  # (first edge that samples rst_n high, channel of the first period)
    halves: int


def make_plan():
    """Five whole periods on each channel with a channel change in mid-period between them, then two resets in
    mid-period, one released with exactly the hold time and one with exactly the setup time, and a chan glitch."""
    events = []  # (time in ns, input, value)
    channels = {}
    releases = []

    def at(edge, offset):
        return FIRST_RISE_NS + CLOCK_NS * edge + offset

    def release(period, setup=None, hold=None):
        first = edge_of(period, -2)
        time = at(first, -setup) if setup is not None else at(first - 1, hold)
        events.append((time, "rst_n", 1))
        return first

    # power-up: rst_n low from the start
    order = [0, 3, 6, 1, 4, 7, 2, 5]
    releases.append((release(0, setup=1.0), order[0]))
    period = 0
    for index, channel in enumerate(order):
        if index > 0:
            events.append((at(edge_of(period, 100), 1.3), "chan", channel))
            period += 1
        for _ in range(5):
            channels[period] = channel
            period += 1

    # one more whole period, then rst_n asserted in clock 130 with a new channel while it is low
    channels[period] = order[-1]
    period += 1
    events.append((at(edge_of(period, 130), 1.7), "rst_n", 0))
    events.append((at(edge_of(period, 200), 0.6), "chan", 1))
    releases.append((release(period + 1, hold=1.0), 1))
    period += 1
    for _ in range(3):
        channels[period] = 1
        period += 1

    # a two-clock glitch on chan
    events.append((at(edge_of(period, 80), 1.3), "chan", 6))
    events.append((at(edge_of(period, 82), 1.3), "chan", 1))
    period += 1
    channels[period] = 1
    period += 1

    # rst_n asserted in clock 60 and held over the next period
    events.append((at(edge_of(period, 60), 2.2), "rst_n", 0))
    events.append((at(edge_of(period, 150), 3.9), "chan", 2))
    period += 2
    releases.append((release(period, setup=1.0), 2))
    for _ in range(4):
        channels[period] = 2
        period += 1

    actions = {}
    for time, name, value in events:
        half, offset = divmod(time - FIRST_RISE_NS, HALF_NS)
        half = int(half)
        if not 0.05 < offset < HALF_NS - 0.05:
            raise ValueError(f"{name} moves too near a clock edge at {time} ns")
        actions.setdefault(half, []).append((offset, name, value))
    for entries in actions.values():
        entries.sort()
    halves = 2 * edge_of(period, 8)
    return Plan(actions, channels, releases, halves)


class Line:
    """The transmitters: chip n of every channel on clocks 4n to 4n + 3 of each line period, seeded data."""

    def __init__(self, periods, seed=SEED, amplitude=AMPLITUDE):
        generator = random.Random(seed)
        self.amplitude = amplitude
        self.data = {period: [generator.choice((-1, 1)) for _ in range(code.CHANNELS)] for period in range(-1, periods)}
        self.chips = {}

    def bits(self, period):
        return self.data[period]

    def period_chips(self, period):
        if period not in self.chips:
            self.chips[period] = model.line_chips(self.bits(period), self.amplitude)
        return self.chips[period]

    def at_clock(self, clock):
        """Differential line voltage during the clock that the rising edge clock starts, after the line edge."""
        period, inside = divmod(clock - LINE_START, CLOCKS)
        return self.period_chips(period)[inside // 4]


def level(handle):
    text = str(handle.value)
    return int(text) if text in ("0", "1") else None


class Bench:
    def __init__(self, plan):
        self.plan = plan
        self.line = Line(plan.halves // (2 * CLOCKS) + 1)
        self.integrator = model.Integrator(PARAMETERS)
        self.failures = []
        self.checked = 0
        self.rst_n = 0
        self.episode_failed = set()
        self.unknown_seen = set()
        self.shown = 0
        self.previous_valid = None
        self.valid_expected_before = False
        self.strobe_before = 0
        self.strobed = {}
        self.data_moved = set()
        self.released = False
        self.valid_edges = {edge_of(period + 1, 2): period for period in plan.channels}
        self.release_checks = {}
        for first, channel in plan.releases:
            zero = first + 2
            self.release_checks[2 * zero] = [("reset", 1, "reset must be high in clock 0"),
                                             ("blank", 1, "blank must be high in clock 0")]
            self.release_checks[2 * zero + 2] = [("code", 0, "code must keep its reset level through clock 0")]
            self.release_checks[2 * zero + 6] = [("reset", 0, "reset must fall at the rising edge of clock 3")]
            self.release_checks[2 * zero + 7] = [("code", code.channel_chip(channel, 1),
                                                  "code must take chip 1 at the falling edge in clock 3")]
            self.release_checks[2 * zero + 9] = [("blank", 0, "blank must fall at the falling edge in clock 4")]
        # half clock -> (decided period, what) whose chip 63 the code must hold: the period's own from the falling
        # edge in its clock 255 through the strobe to the rising edge of clock 1 of the next period, and from the
        # falling edge in its clock 1, inside its reset, to the rising edge of its clock 3
        self.boundary_checks = {}
        for period in plan.channels:
            for half in range(2 * edge_of(period, CLOCKS - 1) + 1, 2 * edge_of(period + 1, 1) + 1):
                self.boundary_checks[half] = (period, "through the strobe")
        for period in plan.channels:
            for half in range(2 * edge_of(period, 1) + 1, 2 * edge_of(period, 3) + 1):
                self.boundary_checks[half] = (period, "through its reset")
        self.boundary_failed = set()
        self.latch = None
        self.latch_value = None

    def fail(self, message):
        self.failures.append(message)

    def where(self, half):
        edge, second = divmod(half, 2)
        period, clock = divmod(edge - LINE_START, CLOCKS)
        return f"period {period} clock {clock} {'falling' if second else 'rising'} edge"

    def sample(self, half, levels):
        edge, second = divmod(half, 2)
        period, clock = divmod(edge - LINE_START, CLOCKS)

        # reset levels while rst_n is low
        if self.rst_n == 0:
            self.check_reset_levels(half, levels)
            self.shown = 0
            self.previous_valid = 0
            self.valid_expected_before = False
            self.strobe_before = levels["strobe"]
            return

        if not self.released:
            return

        for name in OUTPUTS:
            if levels[name] is None and (name, period) not in self.unknown_seen:
                self.unknown_seen.add((name, period))
                self.fail(f"{name} is unknown at {self.where(half)}")

        for name, wanted, message in self.release_checks.get(half, ()):
            if levels[name] != wanted:
                self.fail(f"release rule: {message} ({name} is {levels[name]} at {self.where(half)})")

        self.check_boundary(half, levels)
        self.check_valid(half, edge, second, period, levels)
        self.check_strobe(half, second, clock, period, levels)

    def check_boundary(self, half, levels):
        check = self.boundary_checks.get(half)
        if check is None or check in self.boundary_failed:
            return
        decided, what = check
        channel = self.plan.channels[decided]
        wanted = code.channel_chip(channel, code.CHIPS - 1)
        if levels["code"] != wanted:
            self.boundary_failed.add(check)
            self.fail(f"code is {levels['code']} at the {self.where(half)}: it must hold chip 63 of channel {channel} "
                      f"({wanted}) {what}")

    def check_reset_levels(self, half, levels):
        for name in OUTPUTS:
            if levels[name] != RESET_LEVELS[name] and name not in self.episode_failed:
                self.episode_failed.add(name)
                self.fail(f"{name} is {levels[name]} with rst_n low, at {self.where(half)}")

    def check_valid(self, half, edge, second, period, levels):
        valid, data = levels["valid"], levels["data"]
        expected = edge in self.valid_edges
        if second:
            if valid != self.previous_valid:
                self.fail(f"valid moved at the {self.where(half)}")
            self.check_data(half, period, data)
            return

        if expected:
            decided = self.valid_edges[edge]
            self.checked += 1
            wanted = int(self.line.bits(decided)[self.plan.channels[decided]] > 0)
            if not self.strobed.get(decided):
                self.fail(f"no strobe at the end of period {decided}")
            if valid != 1:
                self.fail(f"missing valid for period {decided} at {self.where(half)}")
            elif data != wanted:
                self.fail(f"wrong decision for period {decided} on channel {self.plan.channels[decided]}: data is "
                          f"{data}, the channel sent {wanted}")
        elif valid == 1 and self.previous_valid != 1:
            self.fail(f"extra valid at {self.where(half)}")
        elif valid == 1 and self.valid_expected_before:
            self.fail(f"valid longer than one clock at {self.where(half)}")

        if valid == 1:
            self.shown = data
        self.check_data(half, period, data)
        self.previous_valid = valid
        self.valid_expected_before = expected

    def check_data(self, half, period, data):
        if data != self.shown and period not in self.data_moved:
            self.data_moved.add(period)
            self.fail(f"data moved to {data} without valid at {self.where(half)}")

    def check_strobe(self, half, second, clock, period, levels):
        strobe = levels["strobe"]
        if strobe == 1 and self.strobe_before != 1:
            decided = period - 1
            if not second or clock != 0:
                self.fail(f"strobe rises at {self.where(half)}")
            elif decided in self.plan.channels:
                self.strobed[decided] = True
                wanted = self.plan.channels[decided]
                expected = model.period_output(PARAMETERS, self.line.period_chips(decided), wanted)
                if abs(self.integrator.held - expected) > HELD_TOLERANCE:
                    self.fail(f"held output {self.integrator.held * 1e3:.3f} mV at the strobe of period {decided}, "
                              f"the model's period sum is {expected * 1e3:.3f} mV")
        self.strobe_before = strobe

    def integrate(self, half, start, stop, levels):
        """Advance the model from start to stop ns inside a half clock, splitting at the line edge."""
        edge, second = divmod(half, 2)
        pieces = [(start, stop)]
        if not second and start < TRANSMIT_DELAY_NS < stop:
            pieces = [(start, TRANSMIT_DELAY_NS), (TRANSMIT_DELAY_NS, stop)]
        for begin, end in pieces:
            clock = edge if second or begin >= TRANSMIT_DELAY_NS else edge - 1
            line = self.line.at_clock(clock)
            outputs = [levels[name] or 0 for name in ("code", "blank", "reset", "strobe")]
            # a zero step first, so that the held output read at a strobe is the one the latch decides on
            self.integrator.step(0.0, line, *outputs)
            self.integrator.step((end - begin) * 1e-9, line, *outputs)

    def latch_output(self, levels):
        """The SR latch: cleared while clear is high, the new decision a latch delay after the strobe rises."""
        if levels["clear"] == 1:
            return [(LATCH_PRECHARGE_NS, 0)]
        if levels["strobe"] == 1 and self.latch != "strobed":
            self.latch = "strobed"
            return [(LATCH_PRECHARGE_NS, None), (LATCH_DELAY_NS, "model")]
        if levels["strobe"] != 1:
            self.latch = None
        return []


def read(dut):
    return {name: level(getattr(dut, name)) for name in OUTPUTS}


def drive(dut, bench, name, value):
    if name == "decision":
        if value == "model":
            value = bench.integrator.decision
        if value != bench.latch_value:
            bench.latch_value = value
            dut.decision.value = Logic("X") if value is None else value
    elif name == "chan":
        dut.chan.value = value
    else:
        dut.rst_n.value = value
        bench.rst_n = value
        if value == 0:
            bench.episode_failed = set()
        else:
            bench.released = True


@cocotb.test()
async def sequencer_drives_the_model(dut):
    plan = make_plan()
    bench = Bench(plan)
    dut.rst_n.value = 0
    dut.chan.value = plan.releases[0][1]
    dut.decision.value = Logic("X")
    Clock(dut.clk, CLOCK_NS, unit="ns").start(start_high=False)

    for half in range(plan.halves):
        await (FallingEdge(dut.clk) if half % 2 else RisingEdge(dut.clk))
        await ReadOnly()
        levels = read(dut)
        bench.sample(half, levels)

        points = [(offset, name, value) for offset, name, value in plan.actions.get(half, ())]
        points += [(offset, "decision", value) for offset, value in bench.latch_output(levels)]
        points.sort(key=lambda point: point[0])
        elapsed = 0.0
        for offset, name, value in points:
            if offset > elapsed:
                bench.integrate(half, elapsed, offset, levels)
                await Timer(round(offset - elapsed, 3), unit="ns")
                elapsed = offset
            drive(dut, bench, name, value)
            if name == "rst_n" and value == 0:
                # asserted asynchronously: the outputs must reach their reset levels at once
                await ReadOnly()
                levels = read(dut)
                bench.check_reset_levels(half, levels)
                if levels["clear"] == 1:
                    bench.integrate(half, elapsed, elapsed + 0.05, levels)
                    await Timer(0.05, unit="ns")
                    elapsed += 0.05
                    drive(dut, bench, "decision", 0)
        bench.integrate(half, elapsed, HALF_NS, levels)

    results = {
        "failures": bench.failures,
        "planned": len(plan.channels),
        "checked": bench.checked,
        "channels": sorted(set(plan.channels.values())),
        "complete": True,
    }
    with open(os.environ["LOGIC_RESULTS"], "w") as handle:
        json.dump(results, handle, indent=1)
