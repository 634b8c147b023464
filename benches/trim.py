import math
import os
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

# Trip at code c is about (c - 15.5) steps plus the comparator offset. The coarse sweeps cover
# steps of 1.3 to 3.3 mV and offsets up to 5 mV, wider than the corners and mismatch give.
STEP_RANGE = (1.3e-3, 3.3e-3)
COMPARATOR_OFFSET = 5e-3
NOMINAL_STEP = 2.2e-3
COARSE_STEP = 3e-3
MIDDLE_STEP = 1.5e-3
MEDIUM_STEP = 0.6e-3
FINE_STEP_PCT = 0.018
INTERPOLATED_SPAN = 2.5e-3
MEDIUM_MARGIN = 0.3e-3
FINE_MARGIN = 0.15e-3
ATTEMPTS = 3

# Slew of one pump at 2 uA into 3.6 pF, used until the first run calibrates the moves.
SLEW = 2e-6 / 3.6e-12


class BenchError(RuntimeError):
    pass


class Sequence:
    """Logic levels of every duty-path input over time, with the decisions to read back.

    Edges that can share a time do so, because every source corner costs the simulator a burst
    of short steps: a move starts on the falling comparator clock and its input levels are set
    on the rising one, while the pumps are still disabled.
    """

    def __init__(self, code=16, moves=None):
        self.changes = {name: [(0.0, 0)] for name in SIGNALS}
        self.changes["RST"] = [(0.0, 1)]
        self.changes["CLR"] = [(0.0, 1)]
        for bit, level in enumerate(measure.code_bits(code)):
            self.changes[f"TRIM{bit}"] = [(0.0, level)]
        self.now = 10 * NS
        self.moves = moves or Moves()
        self.level = 0.0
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

    def reset(self, level=0.0, length=100 * NS):
        self.set("RST", self.now, 1)
        self.set("RST", self.now + length, 0)
        self.now += length + 20 * NS
        self.level = level
        self.clock = None

    def window(self, duty1, duty2, level=0.0):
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
        self.level = level
        self.clock = None

    def compare(self, tag, next_code=None):
        rise = self.now
        self.set("CMP", rise, 1)
        self.set("CLR", rise, 0)
        self.set("CMP", rise + 20 * NS, 0)
        self.set("CLR", rise + 20 * NS, 1)
        if next_code is not None:
            self.code(next_code, rise + 20 * NS)
        self.decisions.append((tag, rise - 0.5 * NS, rise + 15 * NS))
        self.clock = (rise, rise + 20 * NS)
        self.now = rise + 25 * NS

    def move(self, volts, both, length=None):
        """Moves V1 - V2 by about volts, pump 1 alone or both pumps in opposite directions."""
        rising = volts > 0
        kind = ("both" if both else "one", rising)
        if length is None:
            length = self.moves.length(kind, volts)
        if self.clock is not None and self.clock[1] >= self.now - 5 * NS:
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
        self.now = start + length + SETTLE
        self.steps.append((kind, length, before, self.now - 0.5 * NS))
        self.level += math.copysign(self.moves.change(kind, length), volts)
        self.clock = None

    def move_to(self, target):
        volts = target - self.level
        if abs(volts) > 1e-6:
            self.move(volts, both=abs(volts) > 2 * MIDDLE_STEP)

    def finish(self):
        self.now += 20 * NS
        return self.now


class Moves:
    """Change of V1 - V2 against the enable length for each kind of move, from measured moves.

    Short pulses lose part of their length in the buffers, so the change is interpolated
    between measured lengths and not taken as proportional.
    """

    def __init__(self, measured=(), reset=0.0):
        self.reset = reset
        self.table = {}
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


def deck(sequence, header, netlist, stdcells, vdd, raw):
    # A 1 Tohm shunt on every node (1 pA) ends the timestep-too-small stops at the bias pin that
    # some slow_cold samples met near a decision.
    lines = [f"* duty path trim run\n.include {header}\n.option rshunt=1e12\n.include {netlist}\n.include {stdcells}\n"]
    # The bias pin carries its pad and wire, which also keeps the node off a bare current source.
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
    lines.append("xcount1 Q1 QN1 IN1 QN1 VDD VDD 0 sg13g2_dfrbp_1")
    lines.append("xcount2 Q2 QN2 IN2 QN2 VDD VDD 0 sg13g2_dfrbp_1")
    lines.append("xduty IN1 IN2 EN1 EN2 RST CMP CLR TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBP VBPC VBN VBNC VREF DOUT VDD 0 viora_duty")
    lines.append("xlogic_in DOUT_LOGIC DOUT VDD 0 sg13g2_buf_1")
    # Every change sits on a source corner, so a 5 ns largest step only thins the flat stretches.
    lines.append(".control\nset num_threads=1\nsave v(xduty.v1) v(xduty.v2) v(dout)")
    lines.append(f"tran 1n {sequence.finish():.5e} 0 5n\nwrite {raw} v(xduty.v1) v(xduty.v2) v(dout)\n.endc\n.end\n")
    text = "\n".join(lines)
    # long PWL lines are split into continuation lines
    wrapped = []
    for line in text.splitlines():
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


class Run:
    """Levels and decisions read back from one simulated sequence."""

    def __init__(self, sequence, name, header, env):
        folder = Path(env["SIGNOFF_DIR"])
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
        stdcells = kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        spice_init(folder, kit)
        raw = folder / f"{name}.raw"
        path = folder / f"{name}.sp"
        path.write_text(deck(sequence, header, env["SIGNOFF_NETLIST"], stdcells, float(env["SIGNOFF_VDD"]), raw))
        if raw.exists():
            raw.unlink()
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
        (folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not raw.exists():
            raise BenchError(f"ngspice failed on {path} (exit {result.returncode})")
        if "rror" in result.stdout or "timestep too small" in result.stdout + result.stderr:
            raise BenchError(f"ngspice reported an error on {path}")
        waves = read_raw(raw)
        self.time = waves["time"]
        self.difference = waves["v(xduty.v1)"] - waves["v(xduty.v2)"]
        self.points = len(self.time)
        half = 0.5 * float(env["SIGNOFF_VDD"])
        self.readings = []
        for tag, level_time, dout_time in sequence.decisions:
            if dout_time > self.time[-1]:
                raise BenchError(f"{name} stopped before its decision at {dout_time:.4e} s")
            decision = int(np.interp(dout_time, self.time, waves["v(dout)"]) > half)
            self.readings.append((tag, self.level(level_time), decision))
        self.steps = [(kind, length, self.level(after) - self.level(before))
                      for kind, length, before, after in sequence.steps]

    def level(self, time):
        if time > self.time[-1]:
            raise BenchError(f"no level at {time:.4e} s")
        return float(np.interp(time, self.time, self.difference))

    def sweep(self, tag):
        chosen = [(level, decision) for item, level, decision in self.readings if item == tag]
        if not chosen:
            raise BenchError(f"no decisions tagged {tag}")
        return [level for level, _ in chosen], [decision for _, decision in chosen]

    def single(self, tag):
        levels, decisions = self.sweep(tag)
        if len(levels) != 1:
            raise BenchError(f"{len(levels)} decisions tagged {tag}, one expected")
        return levels[0], decisions[0]


# SWEEPS
# Every sweep starts from a reset, so an error in the planned moves does not carry from code to code.

def start_sweep(sequence, code, level):
    sequence.reset(sequence.moves.reset)
    sequence.code(code)
    sequence.move_to(level)


def one_way(sequence, code, start, stop, step, tag):
    """Levels from start to stop in steps, with a decision at each."""
    count = max(math.ceil(abs(stop - start) / step), 1)
    start_sweep(sequence, code, start)
    sequence.compare(tag)
    for index in range(1, count + 1):
        sequence.move_to(start + (stop - start) * index / count)
        sequence.compare(tag)


def two_way(sequence, code, centre, span, step, tag):
    """Pump 1 alone steps up through the trip and back down, a decision after each pulse."""
    rises = sequence.moves.length(("one", True), step)
    falls = sequence.moves.length(("one", False), step)
    up_count = math.ceil(2 * span / sequence.moves.change(("one", True), rises))
    down_count = math.ceil(2 * span / sequence.moves.change(("one", False), falls))
    start_sweep(sequence, code, centre - span)
    sequence.compare(("up", tag))
    for _ in range(up_count):
        sequence.move(1, both=False, length=rises)
        sequence.compare(("up", tag))
    for _ in range(down_count):
        sequence.move(-1, both=False, length=falls)
        sequence.compare(("down", tag))


def two_way_trip(run, tag):
    up_levels, up_decisions = run.sweep(("up", tag))
    down_levels, down_decisions = run.sweep(("down", tag))
    down_levels = [up_levels[-1]] + down_levels
    down_decisions = [up_decisions[-1]] + down_decisions
    up, up_width = measure.bracket(up_levels, up_decisions, rising=True)
    down, down_width = measure.bracket(down_levels, down_decisions, rising=False)
    return 0.5 * (up + down), 0.5 * (up - down), max(up_width, down_width)


def medium_run(header, env, estimates, spans, moves, before=None):
    """One-way sweeps at each code, repeated with twice the span where no crossing was found."""
    found = {}
    runs = []
    pending = dict(spans)
    for attempt in range(ATTEMPTS):
        sequence = Sequence(moves=moves)
        if before is not None and attempt == 0:
            before(sequence)
        for code in pending:
            centre, span = estimates[code], pending[code]
            one_way(sequence, code, centre - span, centre + span, MEDIUM_STEP, ("medium", code))
        run = Run(sequence, f"medium{attempt or ''}", header, env)
        runs.append(run)
        failed = {}
        for code in pending:
            try:
                found[code] = measure.crossing(*run.sweep(("medium", code)), rising=True)
            except measure.TrimError:
                failed[code] = 2 * pending[code]
        if not failed:
            return found, runs
        pending = failed
    raise BenchError(f"medium sweeps: no trip found at codes {sorted(pending)}")


def fine_run(header, env, estimates, gain, moves):
    """Two-way fine sweeps: trip, lag and resolution at each code."""
    trips, lags, widths = {}, {}, {}
    points = 0
    pending = {code: 0.5 * MEDIUM_STEP + FINE_MARGIN for code in estimates}
    for attempt in range(ATTEMPTS):
        sequence = Sequence(moves=moves)
        for code in pending:
            two_way(sequence, code, estimates[code], pending[code], FINE_STEP_PCT * gain, code)
        run = Run(sequence, f"fine{attempt or ''}", header, env)
        points += run.points
        failed = {}
        for code in pending:
            try:
                trips[code], lags[code], widths[code] = two_way_trip(run, code)
            except measure.TrimError:
                failed[code] = 2 * pending[code]
        if not failed:
            return trips, lags, widths, points
        pending = failed
    raise BenchError(f"fine sweeps: no trip found at codes {sorted(pending)}")


# CHARACTERISATION

def search(sequence):
    """The tester's search on the held equal difference: every trial code decided, level by level."""
    order = measure.search_order()
    sequence.code(order[0])
    for index, code in enumerate(order):
        following = order[index + 1] if index + 1 < len(order) else None
        sequence.compare(("search", code), following)


def search_code(run):
    decisions = {code: run.single(("search", code)) for code in measure.search_order()}
    return measure.tester_code(lambda code: decisions[code][1]), decisions[16][0]


def coarse_trip(levels, decisions, step):
    """Trip of a one-way coarse sweep, and whether it lay outside the sweep.

    A trip outside is placed two steps past the end where it must lie, to be looked for there
    with a wide span.
    """
    rising = levels[-1] > levels[0]
    try:
        return measure.crossing(levels, decisions, rising), False
    except measure.TrimError:
        if len(set(decisions)) != 1 or len(levels) < 2:
            raise
    direction = math.copysign(2 * step, levels[-1] - levels[0])
    if (decisions[0] == 0) == rising:
        return levels[-1] + direction, True
    return levels[0] - direction, True


def first_run(header, env, tester):
    """Equal and unequal integrations, then coarse trips at codes 0, 15, 16 and 31."""
    sequence = Sequence()
    sequence.reset()
    sequence.window(0.5, 0.5)
    if tester:
        search(sequence)
    else:
        sequence.compare("equal")

    sequence.reset()
    sequence.window(0.55, 0.5)
    sequence.compare("gain")
    sequence.reset()
    sequence.compare("reset")

    # SHORT PULSES
    for rising in (True, False):
        sequence.move(1 if rising else -1, both=False, length=SHORTEST)
        sequence.compare("pulse")
        sequence.move(1 if rising else -1, both=False, length=2 * SHORTEST)
        sequence.compare("pulse")

    # COARSE SWEEPS
    # The middle codes are swept by pump 1 alone and the end codes by both pumps, so that
    # every kind of move is calibrated for the later runs.
    edge = STEP_RANGE[1] * 15.5 + COMPARATOR_OFFSET
    inner = STEP_RANGE[0] * 15.5 - COMPARATOR_OFFSET
    middle = NOMINAL_STEP / 2 + COMPARATOR_OFFSET
    plan = {15: (-middle, middle, MIDDLE_STEP), 16: (middle, -middle, MIDDLE_STEP),
            0: (-edge, -inner, COARSE_STEP), 31: (edge, inner, COARSE_STEP)}
    for code, (start, stop, step) in plan.items():
        one_way(sequence, code, start, stop, step, ("coarse", code))
    run = Run(sequence, "coarse", header, env)

    if tester:
        code, equal = search_code(run)
    else:
        code, (equal, _) = None, run.single("equal")
    unequal, _ = run.single("gain")
    gain = (unequal - equal) / 5.0
    if not gain > 0:
        raise BenchError(f"gain {gain} is not positive")
    trips, beyond = {}, set()
    for item, (start, stop, step) in plan.items():
        trips[item], outside = coarse_trip(*run.sweep(("coarse", item)), step)
        if outside:
            beyond.add(item)
    moves = Moves(run.steps, reset=run.single("reset")[0])
    return {"equal": equal, "gain": gain, "trips": trips, "beyond": beyond, "moves": moves, "code": code,
            "steps": run.steps, "points": run.points}


def characterise(header, env, first, codes, confirm_code=None):
    """Medium and fine trips at the listed codes, after a confirming integration where a code is given."""
    coarse = first["trips"]
    estimates = {code: measure.interpolate_trip(code, coarse) for code in codes}
    spans = {}
    for code in codes:
        if code in first["beyond"]:
            spans[code] = 3 * COARSE_STEP
        elif code in (0, 31):
            spans[code] = 0.5 * COARSE_STEP + MEDIUM_MARGIN
        elif code in coarse:
            spans[code] = 0.5 * MIDDLE_STEP + MEDIUM_MARGIN
        else:
            spans[code] = INTERPOLATED_SPAN + MEDIUM_MARGIN
    confirmed = {}

    def confirm(sequence):
        sequence.reset(sequence.moves.reset)
        sequence.code(confirm_code)
        sequence.window(0.5, 0.5, level=first["equal"])
        following = confirm_code + 1 if confirm_code < measure.TOP_CODE else None
        sequence.compare("confirm", following)
        if following is not None:
            sequence.compare("above")

    medium, runs = medium_run(header, env, estimates, spans, first["moves"],
                              before=None if confirm_code is None else confirm)
    if confirm_code is not None:
        confirmed["equal"], confirmed["decision"] = runs[0].single("confirm")
        confirmed["above"] = runs[0].single("above")[1] if confirm_code < measure.TOP_CODE else 0
    steps = first["steps"] + [step for run in runs for step in run.steps]
    moves = Moves(steps, reset=first["moves"].reset)
    trips, lags, widths, points = fine_run(header, env, medium, first["gain"], moves)
    points += first["points"] + sum(run.points for run in runs)
    return trips, lags, widths, confirmed, points


def search_at(header, env):
    """The tester's search at 27 C on one equal-duty integration."""
    sequence = Sequence()
    sequence.reset()
    sequence.window(0.5, 0.5)
    search(sequence)
    run = Run(sequence, "search_27c", header, env)
    return search_code(run)[0], run.points


def header_at(env, temp):
    source = Path(env["SIGNOFF_HEADER"]).read_text()
    lines = [f".temp {temp}" if line.strip().lower().startswith(".temp") else line for line in source.splitlines()]
    if not any(line.startswith(".temp") for line in lines):
        raise BenchError("the header has no .temp line")
    path = Path(env["SIGNOFF_DIR"]) / "header_27c.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)



def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}")


def main():
    env = os.environ
    header = env["SIGNOFF_HEADER"]
    first = first_run(header, env, tester=True)
    gain, code, equal = first["gain"], first["code"], first["equal"]

    # TESTER CODE AT 27 C
    if float(env["SIGNOFF_TEMP"]) == 27:
        stored, extra = code, 0
    else:
        stored, extra = search_at(header_at(env, 27), env)

    # TRIPS AND CONFIRMATION
    codes = sorted({0, 15, 16, 31, code, stored})
    trips, lags, widths, confirmed, points = characterise(header, env, first, codes, confirm_code=code)
    print(f"trim bench: {points + extra} time points", file=sys.stderr)

    offset = measure.offset_pct(confirmed["equal"], trips[code], gain)
    drift = measure.offset_pct(confirmed["equal"], trips[stored], gain)
    untrimmed = measure.offset_pct(equal, 0.5 * (trips[15] + trips[16]), gain)
    figure("gain_mv_per_pct", 1000 * gain)
    print(f"code = {code}")
    print(f"code_27c = {stored}")
    print(f"confirm_decision = {confirmed['decision']}")
    print(f"confirm_above_decision = {confirmed['above']}")
    figure("offset_signed_pct", offset)
    figure("offset_pct", abs(offset))
    figure("untrimmed_signed_pct", untrimmed)
    figure("untrimmed_pct", abs(untrimmed))
    figure("drift_signed_pct", drift)
    figure("drift_pct", abs(drift))
    figure("step_pct", measure.step_pct(trips[0], trips[31], gain))
    figure("range_lo_pct", measure.offset_pct(equal, trips[0], gain))
    figure("range_hi_pct", measure.offset_pct(equal, trips[31], gain))
    figure("lag_pct", measure.worst(lags.values()) / gain)
    figure("resolution_pct", max(widths.values()) / gain)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.TrimError, KeyError, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
