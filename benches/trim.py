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
CLOCK_HIGH = 20 * NS      # comparator clock high, as one CLK cycle of COMPARE
READ = 15 * NS            # DOUT is read this long after the rising comparator clock
SETTLE = 3 * NS           # after a pump pulse
RESET_SETTLE = 5 * NS     # after the falling comparator clock, whose kick on V1 - V2 takes about 4 ns
CODE_SETTLE = 4 * NS      # after a code change or an input edge with the comparator idle
SHORTEST = 0.3 * NS
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
SIGNALS = ("IN1", "IN2", "EN1", "EN2", "RST", "CMP", "CLR", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4")

# PACING
# The kit's PSP103 has no voltage limiting, so a long step while the StrongARM and its latch
# regenerate throws their nodes far past the rails and the run stops. The corners of a source of
# its own keep the step to about half their spacing through every decision. Near the trip DOUT
# rises up to 10 ns after the clock, so the corners run on until just before it is read.
PACE_FIRST = 0.2 * NS
PACE_SPACING = 0.2 * NS
PACE_SPAN = 14 * NS

# Trip at code c is about (c - 15.5) steps from the middle trip, which lies within the
# untrimmed offset of the held level. The nominal step is allowed to be 30% off until trips are
# known, and the bits of one sample 10% off binary.
NOMINAL_STEP_PCT = 0.15
STEP_SPREAD = 0.3
SLOPE_SPREAD = 0.1
MIDDLE_SPAN_PCT = 0.3
FINE_STEP_PCT = 0.016
MEDIUM_WIDTH_PCT = 0.03
READY_SPAN_PCT = 0.12
FINE_COUNT = 3
RUNS = 30

# Slew of one pump at 2 uA into 3.6 pF, used until the calibration pulses are read back.
SLEW = 2e-6 / 3.6e-12
# Pulses of one direction run back to back, so the pump input switches only once. Below about
# 1 ns the change falls off steeply (nearly none at 0.5 ns at slow_cold), so the fine steps are
# interpolated between three short pulses.
CALIBRATION = ((True, 4 * NS), (True, 16 * NS), (True, 1 * NS), (True, 0.75 * NS), (True, 0.5 * NS),
               (False, 4 * NS), (False, 16 * NS), (False, 1 * NS), (False, 0.75 * NS), (False, 0.5 * NS))
# A search alone only restores the held level after each code change, and a coarse search
# takes no pulse shorter than 1 ns.
SEARCH_CALIBRATION = ((True, 1 * NS), (True, 4 * NS), (False, 1 * NS), (False, 4 * NS))
COARSE_CALIBRATION = tuple(item for item in CALIBRATION if item[1] >= 1 * NS)
# Duty step of the second window, pump 1 half of it above 50% and pump 2 half below. Its held
# V1 - V2 against the equal window's gives the gain at the bench's own input, which every % figure
# takes. The slews of long pump pulses read higher, because each input edge loses charge at the
# cascode drain, so they only plan the probes.
GAIN_STEP_PCT = 1.0
# Each step of this walk from code 16 sets one more bit and the last ones clear the MSB, so the
# coupling of every trim line into V1 - V2 is told apart in the first run.
CODE_WALK = (17, 19, 23, 31, 15, 16)


class BenchError(RuntimeError):
    pass


class Sequence:
    """Logic levels of every duty-path input over time, with the decisions to read back.

    Each decision is followed by the falling comparator clock, and a code change shares that
    edge. A pump pulse starts only once the kick of the reset has settled, so that the change
    across a decision, the code change and the pulse can each be measured. The sequence keeps
    the level that it expects from the measured models, so every probe is planned from the
    level after its own code change.
    """

    def __init__(self, code=16, moves=None, levels=None, transitions=None, expected=0.0):
        if levels is None:
            levels = {name: 0 for name in SIGNALS}
            levels.update(RST=1, CLR=1)
            for bit, level in enumerate(measure.code_bits(code)):
                levels[f"TRIM{bit}"] = level
        self.changes = {name: [(0.0, levels[name])] for name in SIGNALS}
        self.now = 10 * NS
        self.moves = moves or Moves()
        self.transitions = transitions or Transitions()
        self.expected = expected
        self.clock = None
        self.decisions = []
        self.planned = []
        self.steps = []
        self.between = []
        self.rises = []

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

    def pace(self):
        """Corners from PACE_FIRST to PACE_SPAN after every rising comparator clock."""
        points = [(0.0, 0)]
        for rise in self.rises:
            time, level = rise + PACE_FIRST, 1
            while time <= rise + PACE_SPAN + 1e-15:
                points.append((time, level))
                time += PACE_SPACING
                level = 1 - level
        return " ".join(f"{time:.5e} {level}" for time, level in points)

    def current(self):
        return sum(self.changes[f"TRIM{bit}"][-1][1] << bit for bit in range(measure.BITS))

    def prepare(self, code, rising=None):
        """Sets the code and the pump 1 input for what follows, on the falling clock of a decision."""
        old_code, old_input = self.current(), self.changes["IN1"][-1][1]
        new_input = old_input if rising is None else int(rising)
        after_decision = self.clock is not None
        if code == old_code and new_input == old_input and not after_decision:
            return
        time = self.clock[1] if after_decision else self.now
        before = self.clock[0] - 0.5 * NS if after_decision else time - 0.2 * NS
        for bit, level in enumerate(measure.code_bits(code)):
            self.set(f"TRIM{bit}", time, level)
        self.set("IN1", time, new_input)
        self.now = time + (RESET_SETTLE if after_decision else CODE_SETTLE)
        decision = len(self.decisions) - 1 if after_decision else None
        self.between.append((decision, old_code, code, new_input - old_input, before, self.now - 0.2 * NS))
        self.expected += self.transitions.change(None if decision is None else 0.5, old_code, code,
                                                 new_input - old_input)
        self.clock = None

    def code(self, value):
        self.prepare(value)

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
        """One decision at code, after any code change and the settling of the last decision."""
        self.prepare(code)
        rise = self.now
        self.set("CMP", rise, 1)
        self.set("CLR", rise, 0)
        self.set("CMP", rise + CLOCK_HIGH, 0)
        self.set("CLR", rise + CLOCK_HIGH, 1)
        self.decisions.append((tag, code, rise - 0.5 * NS, rise + READ))
        self.planned.append(self.expected)
        self.rises.append(rise)
        self.clock = (rise, rise + CLOCK_HIGH)
        self.now = rise + CLOCK_HIGH

    def move(self, volts, length=None):
        """Moves V1 - V2 by about volts with one pulse of pump 1. Returns the planned change."""
        rising = volts > 0
        kind = ("one", rising)
        self.prepare(self.current(), rising)
        if length is None:
            length = self.moves.length(kind, volts)
        start = self.now
        self.set("EN1", start, 1)
        self.set("EN1", start + length, 0)
        self.now = start + length + SETTLE
        self.steps.append((kind, length, start - 0.2 * NS, self.now - 0.5 * NS))
        change = math.copysign(self.moves.change(kind, length), volts)
        self.expected += change
        return change

    def move_by(self, volts):
        """One pulse of pump 1, or two (away and back) for a move shorter than the shortest pulse."""
        if abs(volts) < 1e-6:
            return 0.0
        shortest = self.moves.change(("one", volts > 0), SHORTEST)
        if abs(volts) < shortest:
            done = self.move(-math.copysign(2 * shortest, volts))
            return done + self.move(volts - done)
        return self.move(volts)

    def move_to(self, level, code):
        """Sets code and moves to level, planned from the level expected after the code change.

        The pump input takes its level on the same edge as the code, in the direction of the
        first pulse.
        """
        decision = None if self.clock is None else 0.5
        distance = level - self.expected - self.transitions.change(decision, self.current(), code, 0)
        rising = distance > 0
        if abs(distance) < self.moves.change(("one", rising), SHORTEST):
            rising = not rising
        self.prepare(code, rising)
        return self.move_by(level - self.expected)

    def finish(self):
        self.now += 20 * NS
        return self.now


class Moves:
    """Change of V1 - V2 against the enable length of a pump 1 pulse up or down, from measured moves.

    Short pulses lose part of their length in the buffers, so the change is interpolated
    between measured lengths and not taken as proportional.
    """

    def __init__(self, measured=()):
        self.table = {}
        self.slopes = {}
        for kind in (("one", True), ("one", False)):
            bins = {}
            for item, length, change in measured:
                if item == kind:
                    bins.setdefault(round(length / NS, 2) * NS, []).append(abs(change))
            slope = SLEW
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


class Transitions:
    """Change of V1 - V2 from one decision to the next pump pulse, fitted to every measured one.

    A decision kicks the held nodes while the comparator regenerates and resets, by an amount
    that depends on its outcome, and the trim lines and the pump 1 input couple into V1 and V2
    when they switch. The change is taken as linear in the outcome, the change of each trim bit
    and the input edge. A weak pull to zero keeps terms that were never exercised at zero.
    """

    TERMS = 8
    PULL = 1e-3

    def __init__(self, measured=()):
        rows = [self.terms(*item[:4]) for item in measured]
        values = [item[4] for item in measured]
        matrix = np.vstack(rows + [self.PULL * np.eye(self.TERMS)]) if rows else self.PULL * np.eye(self.TERMS)
        self.coefficients = np.linalg.lstsq(matrix, np.array(values + [0.0] * self.TERMS), rcond=None)[0]

    @classmethod
    def terms(cls, decision, old_code, new_code, edge):
        outcome = [0.0, 0.0] if decision is None else [1.0 - decision, float(decision)]
        bits = [new - old for new, old in zip(measure.code_bits(new_code), measure.code_bits(old_code))]
        return outcome + bits + [float(edge)]

    def change(self, decision, old_code, new_code, edge):
        """decision is None with no decision before, else the chance that it read 1."""
        return float(np.dot(self.terms(decision, old_code, new_code, edge), self.coefficients))

    def coupling(self, bit):
        return float(self.coefficients[2 + bit])


# DECKS

def deck(sequence, header, netlist, stdcells, vdd, raw, state=None, keep_all=False):
    lines = [f"* duty path trim run\n.include {header}\n.include {netlist}\n.include {stdcells}\n"]
    # Trapezoidal integration needs about a fifth fewer Newton iterations than the header's gear
    # over a window, and every run of a sample takes it.
    lines.append(".option method=trap")
    lines.append("vdd VDD 0 {vdd}")
    # IBIAS comes from its own bench rail through 10 MOhm, and the pin carries its pad and wire.
    lines.append("vrail RAIL 0 {vdd}\nibias RAIL IBIAS 10u\nrbias RAIL IBIAS 10meg\nxw_ibias IBIAS 0 cap_cmim w=8u l=8u")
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
    lines.append(f"vpace PACE 0 PWL({sequence.pace()})\nrpace PACE 0 1k")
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
        self.between = [(None if index is None else self.readings[index][3], old, new, edge,
                         self.level(after) - self.level(before))
                        for index, old, new, edge, before, after in sequence.between]

    def level(self, time):
        if time > self.time[-1]:
            raise BenchError(f"no level at {time:.4e} s")
        return float(np.interp(time, self.time, self.difference))

    def tagged(self, tag):
        return [(code, level, decision) for item, code, level, decision in self.readings if item == tag]


# TRIPS

class Trip:
    """Trip of one code, bracketed by successive approximation between the highest level read
    as 0 and the lowest read as 1, until the bracket is as narrow as resolution (% duty). A
    fine trip whose bracket late decisions turned inside out gets a staircase through it, up and
    back down, and resolution is then the staircase step."""

    def __init__(self, code, centre, span, fine, resolution=None):
        self.code = code
        self.centre = centre
        self.span = span
        self.fine = fine
        self.resolution = resolution if resolution is not None else FINE_STEP_PCT if fine else MEDIUM_WIDTH_PCT
        self.low = -math.inf
        self.high = math.inf
        self.attempts = 0
        self.probes = 0
        self.reach = 1
        self.value = None
        self.width = None

    def observe(self, level, decision):
        if decision:
            self.high = min(self.high, level)
        else:
            self.low = max(self.low, level)

    def bracketed(self):
        return math.isfinite(self.low) and math.isfinite(self.high)

    def target(self):
        """Next probe: the middle of the bracket, or half a span past its only side, and a span
        that doubles with every probe that lands on that side again."""
        if self.bracketed():
            return 0.5 * (self.low + self.high)
        if math.isfinite(self.high):
            target = min(self.high - 0.5 * self.span, self.centre)
        elif math.isfinite(self.low):
            target = max(self.low + 0.5 * self.span, self.centre)
        else:
            return self.centre
        self.span *= 2
        self.reach *= 2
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

    Each run first clocks the comparator at the held level (the tester's next trial code, then
    any code to confirm), then visits one probe for every open trip whose prior is narrow
    enough. The first run also measures the pump pulses and the coupling of every trim bit.
    Every probe is planned from the models fitted to all moves measured so far in the sample,
    and every decision is judged at the level measured just before it.
    """

    def __init__(self, header, env, window, search, width_pct=MEDIUM_WIDTH_PCT, calibration=CALIBRATION,
                 name="probe"):
        self.header, self.env, self.window = header, env, window
        self.search = search
        self.name = name
        self.calibration = calibration
        self.width_pct = width_pct
        self.moves = Moves()
        self.transitions = Transitions()
        self.measured_steps = []
        self.measured_between = []
        self.trips = {}
        self.tester = []
        self.held = {}
        self.confirm = []
        self.points = 0
        self.runs = 0
        self.decisions = 0
        self.errors = []
        self.equal = None
        self.origin = float(window.difference[-1])
        self.gain = None

    def scale(self):
        return self.gain or SLEW * 0.02 * WINDOW

    def add(self, code, fine, resolution=None):
        if code in self.trips:
            trip = self.trips[code]
            if fine and not trip.fine:
                trip.fine, trip.resolution, trip.value = True, resolution or FINE_STEP_PCT, None
            return
        centre, span = self.estimate(code)
        self.trips[code] = Trip(code, centre, span, fine, resolution or (FINE_STEP_PCT if fine else self.width_pct))

    def known(self, code):
        """Trips of other codes that are found or narrowly bracketed, as (middle, width)."""
        known = {}
        for trip in self.trips.values():
            if trip.code == code:
                continue
            if trip.value is not None:
                known[trip.code] = (trip.value, trip.width or 0.0)
            elif trip.narrow(4 * trip.resolution * self.scale()):
                known[trip.code] = (0.5 * (trip.low + trip.high), trip.high - trip.low)
        return known

    def estimate(self, code):
        """Prior centre and half-width of the trip at code, from the trips found so far."""
        gain = self.scale()
        step = NOMINAL_STEP_PCT * gain
        known = self.known(code)
        if not known:
            # The held level lies near the middle trip, and the tester's decisions so far place it
            # between the trips of two codes.
            middle = self.equal if self.equal is not None else self.origin
            low, high = self.interval()
            centre = min(max(15.5, low + 0.5), high - 0.5)
            span = min(MIDDLE_SPAN_PCT * gain, 0.5 * (high - low) * step * (1 + STEP_SPREAD))
            return middle + (code - centre) * step, span + STEP_SPREAD * step * abs(code - centre)
        slope, spread = step, STEP_SPREAD
        # Below and above code 16 the steps are sums of the four lower bits alone, so a fit on
        # one side is close. Across code 16 the MSB step stands in for the average step.
        for side, close in (([item for item in known if item >= 16], True), ([item for item in known if item < 16], True),
                            (list(known), False)):
            if len(side) >= 2 and max(side) - min(side) >= (2 if close else 1):
                fitted = np.polyfit(side, [known[item][0] for item in side], 1)[0]
                if fitted > 0:
                    slope, spread = fitted, SLOPE_SPREAD if close else STEP_SPREAD
                    break
        base = min(known, key=lambda item: (abs(item - code), (item >= 16) != (code >= 16)))
        middle, width = known[base]
        return middle + (code - base) * slope, spread * slope * max(1, abs(code - base)) + 0.5 * width

    def margin(self, step):
        """Twice the RMS error of the last planned levels, or one step before there are enough."""
        recent = self.errors[-12:]
        if len(recent) < 4:
            return step
        return 2 * math.sqrt(sum(error * error for error in recent) / len(recent))

    def interval(self):
        """Codes low to high - 1, between which the tester's decisions so far put its code."""
        if not self.search:
            return 0, measure.TOP_CODE + 1
        low = 0
        for bit, decision in zip(reversed(range(measure.BITS)), self.tester):
            if decision:
                low |= 1 << bit
        return low, low + (1 << (measure.BITS - len(self.tester)))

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

    def plan(self):
        """Probe levels for this run, one bisection probe or one staircase for each trip taken.

        Until one trip is known, every prior hangs on the held level alone, so only the trip
        nearest the middle code is probed and the others wait for it.
        """
        gain = self.scale()
        for trip in self.trips.values():
            inside_out = trip.bracketed() and trip.high < trip.low
            if trip.value is None and (trip.narrow(trip.resolution * gain) or inside_out and not trip.fine):
                trip.value = 0.5 * (trip.low + trip.high)
                trip.width = abs(trip.high - trip.low)
        for trip in self.trips.values():
            if trip.value is None and not trip.bracketed():
                centre, span = self.estimate(trip.code)
                trip.centre, trip.span = centre, span * trip.reach
        open_trips = [trip for trip in self.trips.values() if trip.value is None]
        known = self.known(None)
        if not known and open_trips:
            anchor = min(open_trips, key=lambda trip: (not trip.bracketed(), abs(trip.code - 15.6)))
            open_trips = [anchor]
        else:
            # Trips with a wide prior wait while nearer ones narrow the step they are placed by.
            ready = [trip for trip in open_trips
                     if trip.bracketed() or trip.probes or trip.span <= READY_SPAN_PCT * gain]
            open_trips = ready or open_trips
        plan = []
        for trip in open_trips:
            resolution = trip.resolution * gain
            inside_out = trip.bracketed() and trip.high < trip.low
            if trip.fine and inside_out:
                # Late decisions near the trip turned the bracket inside out, so a staircase up and
                # back down through it resolves the trip. It reaches past the bracket by twice the
                # recent planning error, so that it crosses the trip although its first level lands
                # off the plan, and by one more level each way, and one more for every attempt that
                # found no clean crossing.
                reach = abs(trip.high - trip.low) + 2 * self.margin(resolution)
                count = max(FINE_COUNT, math.ceil(reach / resolution) + 1) + 2 * (trip.attempts + 1)
                plan.append((staircase(0.5 * (trip.low + trip.high), resolution, count), trip))
            else:
                plan.append(([trip.target()], trip))
                trip.probes += 1
        # probes are taken in order of level, so the moves between them stay short
        plan.sort(key=lambda item: item[0][0])
        return plan

    def step(self):
        sequence = Sequence(moves=self.moves, levels=self.window.levels, transitions=self.transitions,
                            expected=self.origin)
        held = [self.trial()] if self.searching() else [16] if self.runs == 0 else []
        held += [code for code in self.confirm if code not in held]
        hold = self.equal if self.equal is not None else self.origin
        for code in held:
            # a code change couples into V1 - V2, so the held level is restored before deciding
            if code != sequence.current() and self.runs > 0:
                sequence.move_to(hold, code)
            sequence.compare(("held", code), code)
        calibration = None
        if self.runs == 0:
            first = len(sequence.steps)
            for rising, length in self.calibration:
                sequence.move(1 if rising else -1, length=length)
            calibration = (first, len(sequence.steps))
            for code in CODE_WALK:
                sequence.code(code)
        for levels, trip in self.plan() if self.runs > 0 else []:
            if len(levels) == 1:
                sequence.move_to(levels[0], trip.code)
                sequence.compare(("probe", trip.code), trip.code)
                continue
            for value in levels:
                sequence.move_to(value, trip.code)
                sequence.compare(("up", trip.code), trip.code)
            for value in reversed(levels[:-1]):
                sequence.move_to(value, trip.code)
                sequence.compare(("down", trip.code), trip.code)
        if self.done():
            return
        result = Run(sequence, f"{self.name}{self.runs}", self.header, self.env, state=self.window.state)
        self.runs += 1
        self.points += result.points
        self.decisions += len(result.readings)
        self.read(result, calibration)
        if self.runs > 1:
            self.errors += [level - planned for (_, _, level, _), planned in zip(result.readings, sequence.planned)]
        with open(Path(self.env["SIGNOFF_DIR"]) / "plan.log", "a") as log:
            for (tag, code, level, decision), planned in zip(result.readings, sequence.planned):
                log.write(f"{self.name}{self.runs - 1} {tag[0]} {code} planned {1e6 * planned:.0f} uV, "
                          f"at {1e6 * level:.0f} uV, decided {decision}\n")

    def read(self, result, calibration):
        self.origin = result.level(9.5 * NS)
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
        self.measured_steps += result.steps
        self.measured_between += result.between
        self.moves = Moves(self.measured_steps)
        self.transitions = Transitions(self.measured_between)
        if calibration is not None:
            self.gain = Moves(result.steps[calibration[0]:calibration[1]]).gain()
        for trip in self.trips.values():
            for code, level, decision in result.tagged(("probe", trip.code)):
                trip.observe(level, decision)
            ups = [(level, decision) for _, level, decision in result.tagged(("up", trip.code))]
            downs = [(level, decision) for _, level, decision in result.tagged(("down", trip.code))]
            for level, decision in ups + downs:
                trip.observe(level, decision)
            if ups:
                try:
                    trip.value, _, trip.width = fine_trip(ups, downs)
                except measure.TrimError:
                    trip.attempts += 1
                    if trip.attempts > 3:
                        raise BenchError(f"no clean fine crossing at code {trip.code}")

    def until_done(self, between=None):
        while not self.done():
            if self.runs >= RUNS:
                open_codes = sorted(trip.code for trip in self.trips.values() if trip.value is None)
                raise BenchError(f"no result after {RUNS} runs; open trips {open_codes}")
            self.step()
            if between is not None:
                between(self)


def window_sequence(code=16, step_pct=0.0):
    """A reset and one 1 us window of a 50 MHz clock, pump 1 step_pct (% duty) above pump 2 about 50%."""
    sequence = Sequence(code=code)
    sequence.reset()
    sequence.window(0.5 + 0.005 * step_pct, 0.5 - 0.005 * step_pct)
    return sequence


def window_run(header, env, name, code=16, step_pct=0.0):
    """One window, ending with every node held. Only V1 - V2 is kept after a stepped one."""
    return Run(window_sequence(code, step_pct), name, header, env, keep_state=not step_pct)


def input_gain(header, env, window):
    """Duty gain at the bench's input, from one more window with pump 1 GAIN_STEP_PCT above pump 2."""
    stepped = window_run(header, env, "window_gain", step_pct=GAIN_STEP_PCT)
    return held_gain(window, stepped), stepped


def held_gain(window, stepped):
    """V1 - V2 at the end of the stepped window less that of the equal one, over the duty step."""
    if not len(window.time) or not len(stepped.time) or abs(window.time[-1] - stepped.time[-1]) > 1 * NS:
        raise BenchError("the equal and the stepped window do not end together")
    return measure.duty_gain(window.difference[-1], stepped.difference[-1], GAIN_STEP_PCT)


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


def searched_code(decisions):
    return sum(decision << bit for bit, decision in zip(reversed(range(measure.BITS)), decisions))


def settle(decisions):
    """The code that the decisions at the held level keep by the tester's rule.

    decisions maps a code to DUTY_BIT read at the held level. The weight model's code is not
    used, because at a near tie it can sit one code away from what the comparator decides, and
    the tester keeps what the comparator decides.
    """
    try:
        return measure.tester_code(lambda trial: decisions[trial])
    except KeyError as error:
        raise BenchError(f"no decision at the held level at trial code {error.args[0]}") from None


def confirmation(code, decisions):
    """Decisions at the held level at code and one code above, which must read 1 and 0.

    At code 0 the level may lie below every trip and at code 31 there is no code above, so the
    missing side is the end itself there.
    """
    at = decisions.get(code, 1 if code == 0 else None)
    above = decisions.get(code + 1) if code < measure.TOP_CODE else 0
    if at is None or above is None:
        raise BenchError(f"no decision at the held level at code {code} or {code + 1}")
    if (at != 1 and code > 0) or above != 0:
        raise BenchError(f"the held level decided {at} at code {code} and {above} one code above")
    return at, above


def tester_at(header, env):
    """The tester's five decisions at 27 C on the level of one equal-duty window there."""
    window = window_run(header, env, "window_27c")
    search = Characterisation(header, env, window, search=True, calibration=SEARCH_CALIBRATION, name="probe_27c_")
    search.until_done()
    return searched_code(search.tester), search


def log_trips(work, model_code):
    """Every trip bracket and held decision of the sample, after the decisions in plan.log."""
    with open(Path(work.env["SIGNOFF_DIR"]) / "plan.log", "a") as log:
        log.write(f"equal {1e6 * work.equal:.1f} uV, model code {model_code}\n")
        for code, (level, decision) in sorted(work.held.items()):
            log.write(f"held {code} at {1e6 * level:.1f} uV, decided {decision}\n")
        for code, trip in sorted(work.trips.items()):
            log.write(f"trip {code} {'fine' if trip.fine else 'coarse'} from {1e6 * trip.low:.1f} "
                      f"to {1e6 * trip.high:.1f} uV, at {1e6 * trip.value:.1f} uV, width {1e6 * trip.width:.1f} uV\n")


def report(name, works, start, windows=()):
    """Time points, runs, decisions and CPU seconds of the sample, on stderr."""
    points = sum(work.points + work.window.points for work in works) + sum(run.points for run in windows)
    runs = sum(work.runs for work in works)
    decisions = sum(work.decisions for work in works)
    print(f"{name} bench: {points} time points, {runs} runs, {decisions} decisions, "
          f"{cpu_seconds() - start:.1f} s of CPU", file=sys.stderr)


def main():
    env = os.environ
    header = env["SIGNOFF_HEADER"]
    start = cpu_seconds()
    at_27c = float(env["SIGNOFF_TEMP"]) == 27

    # TESTER CODE AT 27 C
    extra = []
    stored = None
    if not at_27c:
        stored, search = tester_at(header_at(env, 27), env)
        extra = [search]

    # CHARACTERISATION AT THIS CORNER
    window = window_run(header, env, "window")
    gain, stepped = input_gain(header, env, window)
    work = Characterisation(header, env, window, search=True)
    for code in WEIGHT_CODES:
        work.add(code, fine=False)
    if stored is not None:
        work.add(stored, fine=False)
    found = {}

    def follow(work):
        if not work.searching() and "tester" not in found:
            found["tester"] = settle({code: decision for code, (_, decision) in work.held.items()})
            work.add(found["tester"], fine=True)
        if "model" not in found and all(work.trips[code].value is not None for code in WEIGHT_CODES):
            trips = {code: work.trips[code].value for code in WEIGHT_CODES}
            found["model"] = measure.tester_code(lambda trial: int(work.equal > model_trip(trial, trips)))

    work.until_done(follow)
    follow(work)
    work.until_done(follow)
    code = found["tester"]
    if stored is None:
        stored = code
    report("trim", [work] + extra, start, windows=[stepped])
    log_trips(work, found["model"])
    confirm, above = confirmation(code, {item: decision for item, (_, decision) in work.held.items()})

    # FIGURES IN DUTY AT THE BENCH'S OWN INPUT
    equal = work.equal
    trips = {item: trip.value for item, trip in work.trips.items()}
    single = steps({item: trips[item] for item in WEIGHT_CODES})
    offset = measure.offset_pct(equal, trips[code], gain)
    drift = measure.offset_pct(equal, trips[stored], gain)
    untrimmed = measure.offset_pct(equal, 0.5 * (trips[15] + trips[16]), gain)
    fine = [trip for trip in work.trips.values() if trip.fine]
    figure("gain_mv_per_pct", 1000 * gain)
    figure("pulse_gain_mv_per_pct", 1000 * work.gain)
    print(f"code = {code}")
    print(f"model_code = {found['model']}")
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
    figure("resolution_pct", max(trip.width for trip in fine) / gain)
    figure("model_error_pct", (model_trip(code, trips) - trips[code]) / gain)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.TrimError, KeyError, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
