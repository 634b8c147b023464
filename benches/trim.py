import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
from measure import read_raw

NS = 1e-9
EDGE = 0.1 * NS
PERIOD = 20 * NS
WINDOW = 1000 * NS
SETTLE = 3 * NS
SHORTEST = 0.3 * NS
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
SIGNALS = ("IN1", "IN2", "EN1", "EN2", "RST", "CMP", "CLR", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4")

# Trip at code c is about (c - 15.5) steps from the middle trip, which lies within the
# untrimmed offset of the held level. The first probes allow steps 60% off the nominal one.
NOMINAL_STEP_PCT = 0.15
STEP_SPREAD = 0.6
MIDDLE_SPAN_PCT = 0.3
FINE_STEP_PCT = 0.016
MEDIUM_WIDTH_PCT = 0.02
FINE_COUNT = 3
RUNS = 24

# Slew of one pump at 2 uA into 3.6 pF, used until the calibration pulses are read back.
SLEW = 2e-6 / 3.6e-12
CALIBRATION = ((("one", True), 4 * NS), (("one", False), 4 * NS), (("one", True), 16 * NS),
               (("one", False), 16 * NS), (("both", True), 2 * NS), (("both", False), 2 * NS),
               (("both", True), 6 * NS), (("both", False), 6 * NS), (("one", True), 1 * NS),
               (("one", False), 1 * NS), (("one", True), 0.5 * NS), (("one", False), 0.5 * NS))


class BenchError(RuntimeError):
    pass


class Sequence:
    """Logic levels of every duty-path input over time, with the decisions to read back.

    Edges that can share a time do so, because every source corner costs the simulator a burst
    of short steps: a move starts on the falling comparator clock and its input levels are set
    on the rising one, while the pumps are still disabled.
    """

    def __init__(self, code=16, moves=None, levels=None):
        if levels is None:
            levels = {name: 0 for name in SIGNALS}
            levels.update(RST=1, CLR=1)
            for bit, level in enumerate(measure.code_bits(code)):
                levels[f"TRIM{bit}"] = level
        self.changes = {name: [(0.0, levels[name])] for name in SIGNALS}
        self.now = 10 * NS
        self.moves = moves or Moves()
        self.clock = None
        self.decisions = []
        self.steps = []

    def set(self, name, time, level):
        last_time, last_level = self.changes[name][-1]
        if level == last_level:
            return
        if time < last_time + 2 * EDGE:
            raise BenchError(f"{name} changes twice within {2 * EDGE:.1e} s at {time:.4e} s")
        self.changes[name].append((time, level))

    def levels(self):
        return {name: changes[-1][1] for name, changes in self.changes.items()}

    def pwl(self, name, vdd):
        points = [(0.0, self.changes[name][0][1])]
        for time, level in self.changes[name][1:]:
            points.append((time, points[-1][1]))
            points.append((time + EDGE, level))
        return " ".join(f"{time:.5e} {level * vdd:.4g}" for time, level in points)

    def code(self, value, time=None):
        for bit, level in enumerate(measure.code_bits(value)):
            self.set(f"TRIM{bit}", self.now if time is None else time, level)
        if time is None:
            self.now += 5 * NS

    def reset(self, length=100 * NS):
        self.set("RST", self.now, 1)
        self.set("RST", self.now + length, 0)
        self.now += length + 20 * NS
        self.clock = None

    def window(self, duty1, duty2):
        start = self.now
        self.set("EN1", start, 1)
        self.set("EN2", start, 1)
        for index in range(round(WINDOW / PERIOD)):
            rise = start + (index + 0.2) * PERIOD
            for name, duty in (("IN1", duty1), ("IN2", duty2)):
                self.set(name, rise, 1)
                self.set(name, rise + duty * PERIOD, 0)
        self.set("EN1", start + WINDOW, 0)
        self.set("EN2", start + WINDOW, 0)
        self.now = start + WINDOW + 80 * NS
        self.clock = None

    def compare(self, tag, code):
        """One decision at code. A new code is set on the falling clock before, or just now."""
        current = [self.changes[f"TRIM{bit}"][-1][1] for bit in range(measure.BITS)]
        if measure.code_bits(code) != current:
            if self.clock is not None and self.clock[1] >= self.now - 10 * NS:
                self.code(code, self.clock[1])
            else:
                self.code(code)
        rise = self.now
        self.set("CMP", rise, 1)
        self.set("CLR", rise, 0)
        self.set("CMP", rise + 20 * NS, 0)
        self.set("CLR", rise + 20 * NS, 1)
        self.decisions.append((tag, code, rise - 0.5 * NS, rise + 15 * NS))
        self.clock = (rise, rise + 20 * NS)
        self.now = rise + 30 * NS

    def move(self, volts, both, length=None):
        """Moves V1 - V2 by about volts, pump 1 alone or both pumps in opposite directions."""
        rising = volts > 0
        kind = ("both" if both else "one", rising)
        if length is None:
            length = self.moves.length(kind, volts)
        if self.clock is not None and self.clock[1] >= self.now - 10 * NS:
            levels_time, start = self.clock
            before = levels_time - 0.5 * NS
        else:
            levels_time, start = self.now, self.now + 1 * NS
            before = start - 0.5 * NS
        self.set("IN1", levels_time, int(rising))
        self.set("IN2", levels_time, int(not rising) if both else 0)
        for name in ("EN1", "EN2") if both else ("EN1",):
            self.set(name, start, 1)
            self.set(name, start + length, 0)
        self.now = max(self.now, start + length + SETTLE)
        self.steps.append((kind, length, before, self.now - 0.5 * NS))
        self.clock = None
        return math.copysign(self.moves.change(kind, length), volts)

    def move_by(self, volts):
        """Pump 1 alone for short moves, both pumps for long ones. Returns the planned change.

        A move shorter than the shortest pulse gives is made as two, away and back.
        """
        if abs(volts) < 1e-6:
            return 0.0
        shortest = self.moves.change(("one", volts > 0), SHORTEST)
        if abs(volts) < shortest:
            away = -math.copysign(2 * shortest, volts)
            done = self.move(away, both=False)
            return done + self.move(volts - done, both=False)
        return self.move(volts, both=abs(volts) > 3e-3)

    def finish(self):
        self.now += 20 * NS
        return self.now


class Moves:
    """Change of V1 - V2 against the enable length for each kind of move, from measured moves.

    Short pulses lose part of their length in the buffers, so the change is interpolated
    between measured lengths and not taken as proportional.
    """

    def __init__(self, measured=()):
        self.table = {}
        self.slopes = {}
        for kind in (("both", True), ("both", False), ("one", True), ("one", False)):
            bins = {}
            for item, length, change in measured:
                if item == kind:
                    bins.setdefault(round(length / NS, 1) * NS, []).append(abs(change))
            slope = SLEW * (2 if kind[0] == "both" else 1)
            long = [(length, change) for length in bins for change in bins[length] if length >= 1 * NS]
            if len({length for length, _ in long}) >= 2:
                fitted = np.polyfit([length for length, _ in long], [change for _, change in long], 1)[0]
                slope = fitted if fitted > 0 else slope
            lengths = [0.0] + sorted(bins)
            changes = np.maximum.accumulate([0.0] + [float(np.mean(bins[length])) for length in sorted(bins)])
            self.table[kind] = (lengths, list(changes), slope)
            self.slopes[kind] = slope

    def change(self, kind, length):
        lengths, changes, slope = self.table[kind]
        if length >= lengths[-1]:
            return changes[-1] + slope * (length - lengths[-1])
        return float(np.interp(length, lengths, changes))

    def length(self, kind, volts):
        """Enable length for a change of volts, by bisection on the interpolated change."""
        low, high = 0.0, 200 * NS
        if self.change(kind, high) < abs(volts):
            raise BenchError(f"a move of {volts:.4g} V needs more than {high:.1e} s")
        for _ in range(50):
            middle = 0.5 * (low + high)
            if self.change(kind, middle) < abs(volts):
                low = middle
            else:
                high = middle
        return max(high, SHORTEST)

    def gain(self):
        """Pump 1 gain per 1% duty over a window, from its source and sink slews in long pulses.

        A duty change of 1% moves a hundredth of every period from the sink to the source, so
        the window's gain is the sum of the two slews over a hundredth of the window.
        """
        return 0.01 * WINDOW * (self.slopes[("one", True)] + self.slopes[("one", False)])


# DECKS

def deck(sequence, header, netlist, stdcells, vdd, raw, state=None, keep_all=False):
    lines = [f"* duty path trim run\n.include {header}\n.include {netlist}\n.include {stdcells}\n"]
    # The bias pin carries its pad and wire.
    lines.append("vdd VDD 0 {vdd}\nibias VDD IBIAS 10u\nxw_ibias IBIAS 0 cap_cmim w=8u l=8u")
    lines.append("xbias IBIAS VBP VBPC VBN VBNC VREF VDD 0 viora_bias")
    for name in SIGNALS:
        lines.append(f"v{name.lower()} {name}_SOURCE 0 PWL({sequence.pwl(name, vdd)})")
        lines.append(f"r{name.lower()} {name}_SOURCE {name}_DRIVE 1k")
        if name.startswith("TRIM"):
            lines.append(f"r{name.lower()}_pin {name}_DRIVE {name} 1")
        else:
            lines.append(f"xbuf_{name.lower()} {name} {name}_DRIVE VDD 0 sg13g2_buf_1")
            lines.append(f"xw_{name.lower()} {name} 0 cap_cmim w=2.5u l=2.5u")
    # Counter loads: the clock input stage of the counter's first flop (sg13g2_dfrbp_1), which is
    # all of the flop that the pump input sees. The whole flop adds a third to the cost of a step.
    for path in (1, 2):
        lines.append(f"xcount{path}_n CLK{path}_N IN{path} 0 0 sg13_lv_nmos w=0.74u l=0.13u")
        lines.append(f"xcount{path}_p CLK{path}_N IN{path} VDD VDD sg13_lv_pmos w=1.12u l=0.13u")
    lines.append("xduty IN1 IN2 EN1 EN2 RST CMP CLR TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBP VBPC VBN VBNC VREF DOUT VDD 0 viora_duty")
    lines.append("xlogic_in DOUT_LOGIC DOUT VDD 0 sg13g2_buf_1")
    if state is not None:
        lines += [f".ic v({node})={value:.12g}" for node, value in state.items()]
    probes = "v(xduty.v1) v(xduty.v2) v(dout)"
    # Every change sits on a source corner, so a 5 ns largest step only thins the flat stretches.
    lines.append(".control\nset num_threads=1" + ("" if keep_all else f"\nsave {probes}"))
    lines.append(f"tran 1n {sequence.finish():.5e} 0 5n")
    lines.append(f"write {raw}{'' if keep_all else ' ' + probes}\n.endc\n.end\n")
    wrapped = []
    for line in "\n".join(lines).splitlines():
        while len(line) > 900:
            cut = line.rfind(" ", 0, 900)
            wrapped.append(line[:cut])
            line = "+ " + line[cut + 1:]
        wrapped.append(line)
    return "\n".join(wrapped) + "\n"


def spice_init(folder, kit):
    models = kit / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1"] + [f"osdi {models / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Run:
    """Levels and decisions read back from one simulated sequence.

    A run given a state starts from it (every node voltage at the end of a window run), so the
    pumps hold what the window left on them. The state enters as initial conditions that hold
    the nodes while the operating point is found, and not with uic, because the kit's models
    have internal nodes that take no initial condition, and those start at zero under uic and
    pull charge from the bias and the pump capacitors.
    """

    def __init__(self, sequence, name, header, env, state=None, keep_state=False):
        folder = Path(env["SIGNOFF_DIR"])
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
        stdcells = kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        spice_init(folder, kit)
        raw = folder / f"{name}.raw"
        path = folder / f"{name}.sp"
        vdd = float(env["SIGNOFF_VDD"])
        path.write_text(deck(sequence, header, env["SIGNOFF_NETLIST"], stdcells, vdd, raw, state, keep_state))
        if raw.exists():
            raw.unlink()
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / f"{name}.log").write_text(log)
        if result.returncode != 0 or not raw.exists():
            raise BenchError(f"ngspice failed on {path} (exit {result.returncode})")
        if re.search(r"(?im)^\s*error\b|timestep too small|simulation\(s\) aborted", log):
            raise BenchError(f"ngspice reported an error on {path}")
        waves = read_raw(raw)
        self.time = waves["time"]
        if self.time[-1] < sequence.now - 1 * NS:
            raise BenchError(f"{name} stopped at {self.time[-1]:.4e} s")
        self.difference = waves["v(xduty.v1)"] - waves["v(xduty.v2)"]
        self.points = len(self.time)
        self.state = None
        if keep_state:
            # internal nodes of the kit's device models take no initial condition
            self.state = {key[2:-1]: float(values[-1]) for key, values in waves.items()
                          if key.startswith("v(") and "#" not in key}
            self.levels = sequence.levels()
            raw.unlink()
        half = 0.5 * vdd
        self.readings = []
        for tag, code, level_time, dout_time in sequence.decisions:
            decision = int(np.interp(dout_time, self.time, waves["v(dout)"]) > half)
            self.readings.append((tag, code, self.level(level_time), decision))
        self.steps = [(kind, length, self.level(after) - self.level(before))
                      for kind, length, before, after in sequence.steps]

    def level(self, time):
        if time > self.time[-1]:
            raise BenchError(f"no level at {time:.4e} s")
        return float(np.interp(time, self.time, self.difference))

    def tagged(self, tag):
        return [(code, level, decision) for item, code, level, decision in self.readings if item == tag]


# TRIPS

class Trip:
    """Trip of one code, bracketed by successive approximation between the highest level read
    as 0 and the lowest read as 1. A trip that a figure reads then gets a fine staircase
    through it, up and back down, so that the comparator's lag cancels."""

    def __init__(self, code, centre, span, fine):
        self.code = code
        self.centre = centre
        self.span = span
        self.fine = fine
        self.low = -math.inf
        self.high = math.inf
        self.attempts = 0
        self.value = None
        self.lag = None
        self.width = None

    def observe(self, level, decision):
        if decision:
            self.high = min(self.high, level)
        else:
            self.low = max(self.low, level)

    def bracketed(self):
        return math.isfinite(self.low) and math.isfinite(self.high)

    def target(self):
        """Next probe: the middle of the bracket, or a doubling reach past its only side."""
        if self.bracketed():
            return 0.5 * (self.low + self.high)
        if math.isfinite(self.high):
            target = min(self.high - self.span, self.centre)
        elif math.isfinite(self.low):
            target = max(self.low + self.span, self.centre)
        else:
            return self.centre
        self.span *= 2
        return target

    def narrow(self, limit):
        return self.bracketed() and 0 <= self.high - self.low <= limit


def staircase(middle, step, count):
    """Levels of a fine approach from below, centred on middle."""
    return [middle + (index - 0.5 * (count - 1)) * step for index in range(count)]


def fine_trip(ups, downs):
    """Trip, lag and resolution from a staircase up through a trip and back down.

    The way down starts from the top of the way up, so its first decision is the last one up.
    """
    up_levels = [level for level, _ in ups]
    down_levels = [ups[-1][0]] + [level for level, _ in downs]
    up, up_width = measure.split(up_levels, [decision for _, decision in ups], rising=True)
    down, down_width = measure.split(down_levels, [ups[-1][1]] + [decision for _, decision in downs],
                                     rising=False)
    return 0.5 * (up + down), 0.5 * (up - down), max(up_width, down_width)


class Characterisation:
    """Runs that all start from the levels one window left on the pumps.

    Each run first clocks the comparator on the held level (the tester's next trial code,
    then any code to confirm), then moves the level to one probe for every open trip. The
    first run also calibrates the moves. Runs repeat until every trip is found.
    """

    def __init__(self, header, env, window, search):
        self.header, self.env, self.window = header, env, window
        self.search = search
        self.moves = Moves()
        self.measured_steps = []
        self.trips = {}
        self.tester = []
        self.held = {}
        self.confirm = []
        self.points = 0
        self.runs = 0
        self.equal = None
        self.start = float(window.difference[-1])
        self.gain = None

    def add(self, code, fine):
        if code in self.trips:
            self.trips[code].fine |= fine
            return
        gain = self.gain or SLEW * 0.02 * WINDOW
        middle = self.equal if self.equal is not None else self.start
        centre, span = self.estimate(code, middle, gain)
        self.trips[code] = Trip(code, centre, span, fine)

    def estimate(self, code, middle, gain):
        known = {trip.code: 0.5 * (trip.low + trip.high) for trip in self.trips.values() if trip.bracketed()}
        step = NOMINAL_STEP_PCT * gain
        if len(known) >= 2 and max(known) - min(known) >= 4:
            codes = sorted(known)
            slope, offset = np.polyfit(codes, [known[item] for item in codes], 1)
            if slope > 0:
                return offset + slope * code, STEP_SPREAD * slope * max(2, abs(code - codes[0]))
        if known:
            base = min(known, key=lambda item: abs(item - code))
            return known[base] + (code - base) * step, STEP_SPREAD * step * max(1, abs(code - base))
        return middle + (code - 15.5) * step, MIDDLE_SPAN_PCT * gain + STEP_SPREAD * step * abs(code - 15.5)

    def trial(self):
        code = 0
        for bit, decision in zip(reversed(range(measure.BITS)), self.tester):
            if decision:
                code |= 1 << bit
        return code | (1 << (measure.BITS - 1 - len(self.tester)))

    def searching(self):
        return self.search and len(self.tester) < measure.BITS

    def done(self):
        return not self.searching() and not self.confirm and all(trip.value is not None for trip in self.trips.values())

    def step(self):
        sequence = Sequence(moves=self.moves, levels=self.window.levels)
        held = [self.trial()] if self.searching() else [16] if self.runs == 0 else []
        held += [code for code in self.confirm if code not in held]
        for code in held:
            sequence.compare(("held", code), code)
        level = self.equal if self.equal is not None else self.start
        if self.runs == 0 and self.trips:
            for kind, length in CALIBRATION:
                level += sequence.move(1 if kind[1] else -1, both=kind[0] == "both", length=length)
        medium = MEDIUM_WIDTH_PCT * (self.gain or SLEW * 0.02 * WINDOW)
        fine = FINE_STEP_PCT * (self.gain or SLEW * 0.02 * WINDOW)
        plan = []
        for trip in self.trips.values():
            if trip.value is not None:
                continue
            if trip.fine and (trip.narrow(1.5 * fine) or trip.high < trip.low):
                # a bracket turned inside out by the comparator's lag still centres the staircase
                count = FINE_COUNT + 2 * (trip.attempts + (trip.high < trip.low))
                plan.append((staircase(0.5 * (trip.low + trip.high), fine, count), trip))
            elif not trip.fine and (trip.narrow(medium) or trip.high < trip.low):
                trip.value = 0.5 * (trip.low + trip.high)
                trip.width = abs(trip.high - trip.low)
            else:
                plan.append(([trip.target()], trip))
        # probes are taken in order of level, so the moves between them stay short
        plan.sort(key=lambda item: item[0][0])
        for levels, trip in plan:
            if len(levels) == 1:
                level += sequence.move_by(levels[0] - level)
                sequence.compare(("probe", trip.code), trip.code)
                continue
            for value in levels:
                level += sequence.move_by(value - level)
                sequence.compare(("up", trip.code), trip.code)
            for value in reversed(levels[:-1]):
                level += sequence.move_by(value - level)
                sequence.compare(("down", trip.code), trip.code)
        if self.done():
            return
        result = Run(sequence, f"probe{self.runs}", self.header, self.env, state=self.window.state)
        self.runs += 1
        self.points += result.points
        self.read(result)

    def read(self, result):
        for tag, code, level, decision in result.readings:
            if tag == ("held", code):
                if self.equal is None:
                    self.equal = level
                self.held[code] = (level, decision)
                if code in self.trips:
                    self.trips[code].observe(level, decision)
                if self.searching() and code == self.trial():
                    self.tester.append(decision)
                if code in self.confirm:
                    self.confirm.remove(code)
        if self.runs == 1:
            self.measured_steps += result.steps
            self.moves = Moves(self.measured_steps)
            self.gain = self.moves.gain()
            for trip in self.trips.values():
                trip.centre, trip.span = self.estimate(trip.code, self.equal, self.gain)
        for trip in self.trips.values():
            for code, level, decision in result.tagged(("probe", trip.code)):
                trip.observe(level, decision)
            ups = [(level, decision) for _, level, decision in result.tagged(("up", trip.code))]
            downs = [(level, decision) for _, level, decision in result.tagged(("down", trip.code))]
            for level, decision in ups + downs:
                trip.observe(level, decision)
            if ups:
                try:
                    trip.value, trip.lag, trip.width = fine_trip(ups, downs)
                except measure.TrimError:
                    trip.attempts += 1
                    if trip.attempts > 3:
                        raise BenchError(f"no clean fine crossing at code {trip.code}")
        for trip in self.trips.values():
            if not trip.bracketed() and trip.value is None:
                trip.centre, _ = self.estimate(trip.code, self.equal, self.gain)

    def until_done(self, between=None):
        while not self.done():
            if self.runs >= RUNS:
                open_codes = sorted(trip.code for trip in self.trips.values() if trip.value is None)
                raise BenchError(f"no result after {RUNS} runs; open trips {open_codes}")
            self.step()
            if between is not None:
                between(self)


def window_run(header, env, name, code=16):
    """One 1 us integration of a 50 MHz 50% clock on both pumps, ending with every node held."""
    sequence = Sequence(code=code)
    sequence.reset()
    sequence.window(0.5, 0.5)
    return Run(sequence, name, header, env, keep_state=True)


# TRIM BIT MODEL
# Trips measured at codes 15 to 24 give the weights: bit k < 4 adds t(16 + 2^k) - t(16), and
# the MSB adds t(16) - t(15) plus the four lower weights.

WEIGHT_CODES = (15, 16, 17, 18, 20, 24)


def weights(trips):
    lower = [trips[16 + (1 << bit)] - trips[16] for bit in range(measure.BITS - 1)]
    return lower + [trips[16] - trips[15] + sum(lower)]


def model_trip(code, trips):
    """Trip at any code from the trip at code 16 and the bit weights."""
    weight = weights(trips)
    bits = measure.code_bits(code)
    return trips[16] - (1 - bits[-1]) * weight[-1] + sum(w for w, bit in zip(weight[:-1], bits[:-1]) if bit)


def steps(trips):
    """Every single-code step, from code 0 to 1 up to 30 to 31."""
    return [model_trip(code + 1, trips) - model_trip(code, trips) for code in range(measure.TOP_CODE)]


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}")


def header_at(env, temp):
    source = Path(env["SIGNOFF_HEADER"]).read_text()
    lines = [f".temp {temp}" if line.strip().lower().startswith(".temp") else line for line in source.splitlines()]
    if not any(line.startswith(".temp") for line in lines):
        raise BenchError("the header has no .temp line")
    path = Path(env["SIGNOFF_DIR"]) / "header_27c.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def tester_at(header, env):
    """The tester's five decisions at 27 C on the level of one equal-duty window there."""
    window = window_run(header, env, "window_27c")
    search = Characterisation(header, env, window, search=True)
    search.until_done()
    code = 0
    for bit, decision in zip(reversed(range(measure.BITS)), search.tester):
        code |= decision << bit
    return code, search.points + window.points


def main():
    env = os.environ
    header = env["SIGNOFF_HEADER"]
    start = cpu_seconds()

    # TESTER CODE AT 27 C
    extra = 0
    stored = None
    if float(env["SIGNOFF_TEMP"]) != 27:
        stored, extra = tester_at(header_at(env, 27), env)

    # CHARACTERISATION AT THIS CORNER
    window = window_run(header, env, "window")
    work = Characterisation(header, env, window, search=True)
    for code in WEIGHT_CODES:
        work.add(code, fine=code in (15, 16))
    if stored is not None:
        work.add(stored, fine=True)
    computed = {}

    def follow(work):
        if not work.searching() and "tester" not in computed:
            computed["tester"] = sum(decision << bit for bit, decision in zip(reversed(range(measure.BITS)), work.tester))
            work.add(computed["tester"], fine=True)
        if "code" not in computed and all(work.trips[code].value is not None for code in WEIGHT_CODES):
            trips = {code: work.trips[code].value for code in WEIGHT_CODES}
            code = measure.tester_code(lambda trial: int(work.equal > model_trip(trial, trips)))
            computed["code"] = code
            work.add(code, fine=True)
            work.confirm += [item for item in (code, code + 1) if item <= measure.TOP_CODE and item not in work.held]

    work.until_done(follow)
    follow(work)
    work.until_done(follow)
    code = computed["code"]
    if stored is None:
        stored = code
    gain, equal = work.gain, work.equal
    trips = {item: trip.value for item, trip in work.trips.items()}
    single = steps({item: trips[item] for item in WEIGHT_CODES})
    print(f"trim bench: {work.points + window.points + extra} time points, {work.runs} runs, "
          f"{cpu_seconds() - start:.1f} s of CPU", file=sys.stderr)

    confirm = work.held[code][1]
    above = work.held[code + 1][1] if code < measure.TOP_CODE else 0
    tester = computed["tester"]
    if (confirm, above) != (1, 0) and abs(code - tester) == 1:
        # A level within the resolution of a trip decides late and reads 0 there, as it would
        # for the tester, so the tester's own code stands.
        nearest = max(code, tester)
        if abs(equal - trips[nearest]) <= work.trips[nearest].width:
            code = tester
            confirm = work.held[code][1]
            above = work.held[code + 1][1] if code < measure.TOP_CODE else 0
            if float(env["SIGNOFF_TEMP"]) == 27:
                stored = code
    offset = measure.offset_pct(equal, trips[code], gain)
    drift = measure.offset_pct(equal, trips[stored], gain)
    untrimmed = measure.offset_pct(equal, 0.5 * (trips[15] + trips[16]), gain)
    fine = [trip for trip in work.trips.values() if trip.fine]
    figure("gain_mv_per_pct", 1000 * gain)
    print(f"code = {code}")
    print(f"tester_code = {tester}")
    print(f"code_27c = {stored}")
    print(f"confirm_decision = {confirm}")
    print(f"confirm_above_decision = {above}")
    figure("offset_signed_pct", offset)
    figure("offset_pct", abs(offset))
    figure("untrimmed_signed_pct", untrimmed)
    figure("untrimmed_pct", abs(untrimmed))
    figure("drift_signed_pct", drift)
    figure("drift_pct", abs(drift))
    figure("step_pct", measure.step_pct(model_trip(0, trips), model_trip(31, trips), gain))
    figure("max_step_pct", measure.largest(single) / gain)
    figure("min_step_pct", min(single) / gain)
    figure("range_lo_pct", measure.offset_pct(equal, model_trip(0, trips), gain))
    figure("range_hi_pct", measure.offset_pct(equal, model_trip(31, trips), gain))
    figure("lag_pct", measure.worst([trip.lag for trip in fine]) / gain)
    figure("resolution_pct", max(trip.width for trip in fine) / gain)
    if confirm != 1 or above != 0:
        raise BenchError(f"the window at code {code} decided {confirm} there and {above} one code above")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.TrimError, KeyError, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
