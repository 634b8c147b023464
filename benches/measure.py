import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


# WAVEFORMS

class WaveformError(ValueError):
    pass


def read_raw(path):
    """Returns {vector name: numpy array} from a real (transient) ngspice binary raw file."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise WaveformError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        key, _, value = line.partition(":")
        if key.strip() == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise WaveformError(f"{path}: complex data, not a transient")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise WaveformError(f"{path}: header without variable or point count") from error
    if len(names) != count:
        raise WaveformError(f"{path}: {len(names)} variables listed, header says {count}")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size < count * points:
        raise WaveformError(f"{path}: {body.size} values, expected {count * points}")
    table = body[:count * points].reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def crossings(time, value, level, rising):
    """Times where value crosses level upward (rising) or downward, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def square_wave(time, value, level, start, stop):
    """Frequency (Hz) and duty (%) of a square wave between start and stop, over whole periods.

    Periods run from one rising crossing to the next, so the result does not depend on where
    the span cuts the wave. At least three whole periods must lie in the span.
    """
    if len(time) != len(value) or len(time) < 2:
        raise WaveformError("time and value must be arrays of one length, two points or more")
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 4:
        raise WaveformError(f"only {len(rises)} rising edges between {start:.4g} s and {stop:.4g} s")
    first, last = rises[0], rises[-1]
    falls = falls[(falls > first) & (falls < last)]
    if len(falls) != len(rises) - 1:
        raise WaveformError(f"{len(rises)} rising and {len(falls)} falling edges do not alternate")
    periods = len(rises) - 1
    high = np.sum(falls - rises[:-1])
    return periods / (last - first), 100.0 * high / (last - first)


# TRIM

BITS = 5
TOP_CODE = 2 ** BITS - 1


class TrimError(ValueError):
    pass


def _check_sweep(levels, decisions):
    if len(levels) != len(decisions) or len(levels) < 2:
        raise TrimError("a sweep needs levels and decisions of one length, two or more")
    for value in levels:
        if not math.isfinite(value):
            raise TrimError(f"level {value} is not a number")
    for value in decisions:
        if value not in (0, 1):
            raise TrimError(f"decision {value} is not 0 or 1")


def crossing(levels, decisions, rising):
    """Trip of one approach: midway between the last level before DOUT changes and the first after.

    A rising approach moves V1 - V2 upward and must read 0s and then 1s, a falling one the reverse.
    Any other pattern (no change, a change back, levels that do not move the stated way) is refused.
    """
    return bracket(levels, decisions, rising)[0]


def bracket(levels, decisions, rising):
    """Trip of one approach and the width of the step it was found in."""
    _check_sweep(levels, decisions)
    before, after = (0, 1) if rising else (1, 0)
    for index in range(1, len(levels)):
        step = levels[index] - levels[index - 1]
        if (step <= 0) if rising else (step >= 0):
            raise TrimError(f"levels do not {'rise' if rising else 'fall'} at decision {index}")
    if decisions[0] != before:
        raise TrimError("the approach starts on the wrong side of the trip")
    changes = [index for index in range(1, len(decisions)) if decisions[index] != decisions[index - 1]]
    if len(changes) != 1 or decisions[-1] != after:
        raise TrimError(f"{len(changes)} changes of decision where one is expected")
    index = changes[0]
    return 0.5 * (levels[index - 1] + levels[index]), abs(levels[index] - levels[index - 1])


def split(levels, decisions, rising):
    """Trip of one approach through a band of late decisions, and the width of its step.

    A decision that comes too late near the trip reads 0, so an approach can change more than
    once. The trip is put between the two levels where the fewest decisions disagree with a
    single change, and where several places tie, at the middle of them.
    """
    _check_sweep(levels, decisions)
    for index in range(1, len(levels)):
        step = levels[index] - levels[index - 1]
        if (step <= 0) if rising else (step >= 0):
            raise TrimError(f"levels do not {'rise' if rising else 'fall'} at decision {index}")
    before, after = (0, 1) if rising else (1, 0)
    if decisions[0] != before or decisions[-1] != after:
        raise TrimError("the approach does not start and end on the two sides of the trip")
    errors = [sum(decision != before for decision in decisions[:index]) +
              sum(decision != after for decision in decisions[index:]) for index in range(1, len(levels))]
    best = [index + 1 for index, count in enumerate(errors) if count == min(errors)]
    first, last = best[0], best[-1]
    middle = 0.25 * (levels[first - 1] + levels[first] + levels[last - 1] + levels[last])
    return middle, abs(levels[last] - levels[first - 1])


def trip(rising_levels, rising_decisions, falling_levels, falling_decisions):
    """Comparator trip from two approaches, and the lag, which is half their difference.

    The lag is positive when each approach overshoots in its own direction.
    """
    up = crossing(rising_levels, rising_decisions, rising=True)
    down = crossing(falling_levels, falling_decisions, rising=False)
    return 0.5 * (up + down), 0.5 * (up - down)


def offset_pct(pump_difference, trip_volts, gain_v_per_pct):
    """Duty-path offset in % duty: pump difference less the trip, over the gain.

    Positive means DOUT = 1 at equal duty.
    """
    if not gain_v_per_pct > 0:
        raise TrimError(f"gain {gain_v_per_pct} must be positive")
    return (pump_difference - trip_volts) / gain_v_per_pct


def duty_gain(equal, stepped, step_pct):
    """Gain (V per % duty) from V1 - V2 held after an equal-duty window and after one in which
    pump 1 runs step_pct (% duty) above pump 2.

    V1 - V2 must rise with pump 1's duty, so a gain that is not positive is refused.
    """
    try:
        equal, stepped, step_pct = (float(value) for value in (equal, stepped, step_pct))
    except (TypeError, ValueError):
        raise TrimError(f"levels {equal!r} and {stepped!r} or step {step_pct!r} are not numbers") from None
    if not all(math.isfinite(value) for value in (equal, stepped, step_pct)):
        raise TrimError("a level or the duty step is not a number")
    if not step_pct > 0:
        raise TrimError(f"duty step {step_pct} must be positive")
    gain = (stepped - equal) / step_pct
    if not gain > 0:
        raise TrimError(f"V1 - V2 moved by {stepped - equal:.4g} V as pump 1's duty rose")
    return gain


def code_bits(code):
    if not 0 <= code <= TOP_CODE or int(code) != code:
        raise TrimError(f"code {code} outside 0 to {TOP_CODE}")
    return [(int(code) >> bit) & 1 for bit in range(BITS)]


def search_order():
    """Every trial code of the MSB-first search, level by level (16, then 8 and 24, ...)."""
    order = []
    for bit in reversed(range(BITS)):
        order += [high | (1 << bit) for high in range(0, TOP_CODE + 1, 2 << bit)]
    return order


def tester_code(decide):
    """The code the production tester keeps: five decisions MSB first, each bit kept while DOUT = 1.

    decide(code) gives DUTY_BIT (0 or 1) with the trim set to code.
    """
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        decision = decide(trial)
        if decision not in (0, 1):
            raise TrimError(f"decision {decision} at code {trial} is not 0 or 1")
        if decision:
            code = trial
    return code


def interpolate_trip(code, trips_by_code):
    """Trip at any code, straight between the nearest codes with a known trip on either side."""
    known = sorted(trips_by_code)
    if not known:
        raise TrimError("no trips to interpolate")
    code_bits(code)
    if code in trips_by_code:
        return trips_by_code[code]
    lower = [item for item in known if item < code]
    upper = [item for item in known if item > code]
    if not lower or not upper:
        raise TrimError(f"code {code} lies outside the codes {known}")
    low, high = lower[-1], upper[0]
    share = (code - low) / (high - low)
    return trips_by_code[low] + share * (trips_by_code[high] - trips_by_code[low])


def step_pct(trip_at_zero, trip_at_top, gain_v_per_pct):
    """Mean trim step in % duty over the whole code range."""
    if not gain_v_per_pct > 0:
        raise TrimError(f"gain {gain_v_per_pct} must be positive")
    return (trip_at_top - trip_at_zero) / TOP_CODE / gain_v_per_pct


def in_range(untrimmed, offset_at_zero, offset_at_top, share=0.9):
    """1 when the untrimmed offset lies in the middle share of the offsets the codes can cancel, else 0.

    Code c adds offset(c) - untrimmed to the path, so it cancels an untrimmed offset of
    untrimmed - offset(c). The test therefore comes down to zero lying in the middle share of
    the offsets at codes 0 and 31.
    """
    if not all(math.isfinite(value) for value in (untrimmed, offset_at_zero, offset_at_top)):
        raise TrimError("an offset is not a number")
    low, high = sorted((untrimmed - offset_at_zero, untrimmed - offset_at_top))
    if high - low <= 0:
        raise TrimError("the trim range is empty")
    centre = 0.5 * (low + high)
    return int(abs(untrimmed - centre) <= 0.5 * share * (high - low))


def _range_weights(share):
    if not 0 < share < 1:
        raise TrimError(f"share {share} must lie between 0 and 1")
    return 0.5 * (1 + share), 0.5 * (1 - share)


def range_margin(equal, zero, top, share=0.9):
    """Distance of the level at equal duty inside the middle share of the end trips, negative outside."""
    near, far = _range_weights(share)
    return min(equal - (near * zero + far * top), (near * top + far * zero) - equal)


def range_verdict(equal, zero, top, share=0.9):
    """in_range from brackets (low, high) of the trips at codes 0 and 31, or None while they leave it open.

    The untrimmed offset cancels out of in_range, which holds exactly when the level at equal duty
    lies between (1 + share) / 2 of the way from either end trip towards the other.
    """
    near, far = _range_weights(share)
    for low, high in (zero, top):
        if not all(math.isfinite(value) for value in (equal, low, high)) or high < low:
            raise TrimError(f"bracket ({low}, {high}) or level {equal} is not usable")
    if near * zero[1] + far * top[1] <= equal <= near * top[0] + far * zero[0]:
        return 1
    if equal < near * zero[0] + far * top[0] or equal > near * top[1] + far * zero[1]:
        return 0
    return None


def largest(values):
    """The largest value, sign kept, so that a negative step is never taken for a large one."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise TrimError("no values, or a value that is not a number")
    return max(values)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise TrimError("no values, or a value that is not a number")
    return max(values, key=abs)


# MACRO RESPONSES

COUNT_THRESHOLD = 2      # counts; a frequency bit is judged above this
DUTY_THRESHOLD = 0.5     # % duty; a duty bit is judged above this

RESPONSE_CYCLES = 64     # CLK cycles from the edge that samples START to DONE
SAME_RING_COUNTS = 1     # counts that one ring may differ by between the two paths

RESPONSE_KEYS = ("kind", "ch", "trim", "done_ns", "cycles", "freq_bit", "duty_bit", "count1", "count2")
_PAIR = re.compile(r"(\w+)=(\S+)")


class JudgeError(ValueError):
    pass


@dataclass(frozen=True)
class Response:
    kind: str
    path1: int
    path2: int
    trim: int
    done_ns: float
    cycles: int
    freq_bit: int
    duty_bit: int
    count1: int
    count2: int


@dataclass(frozen=True)
class Reference:
    oscillator: int
    count: float         # cycles in the window, from the ring's own frequency
    duty_pct: float


@dataclass(frozen=True)
class Verdict:
    bit: str
    difference: float
    expected: int
    got: int
    checked: bool

    @property
    def wrong(self):
        return self.checked and self.got != self.expected


def _bit(text, name):
    if text not in ("0", "1"):
        raise JudgeError(f"{name}={text} is not a bit")
    return int(text)


def parse_tester(log):
    """Responses, in order, and the trim code from the tester's lines of an ngspice log."""
    responses = []
    code = None
    finished = False
    for line in log.splitlines():
        # ngspice's progress report has no line end, so a tester line can follow it on one line
        index = line.find("tester:")
        if index < 0:
            continue
        line = line[index:].strip()
        body = line[len("tester:"):].strip()
        if body == "finished":
            finished = True
        elif body.startswith("trim "):
            match = re.fullmatch(r"trim code=(\d+)", body)
            if not match or int(match[1]) > 31:
                raise JudgeError(f"garbled trim line: {line}")
            code = int(match[1])
        elif body.startswith("response "):
            fields = dict(_PAIR.findall(body))
            missing = [key for key in RESPONSE_KEYS if key not in fields]
            if missing:
                raise JudgeError(f"response line without {', '.join(missing)}: {line}")
            try:
                challenge = int(fields["ch"], 16)
                response = Response(fields["kind"], challenge >> 4, challenge & 15, int(fields["trim"]),
                                    float(fields["done_ns"]), int(fields["cycles"]), _bit(fields["freq_bit"], "freq_bit"),
                                    _bit(fields["duty_bit"], "duty_bit"), int(fields["count1"]), int(fields["count2"]))
            except ValueError as error:
                raise JudgeError(f"garbled response line: {line}") from error
            if challenge > 255 or not 0 <= response.trim <= 31:
                raise JudgeError(f"out-of-range field: {line}")
            responses.append(response)
        else:
            raise JudgeError(f"unknown tester line: {line}")
    if not finished:
        raise JudgeError("the tester did not finish")
    if code is None:
        raise JudgeError("the tester printed no trim code")
    return responses, code


def response_faults(responses):
    """What is wrong with the length of each response and with the counts of a ring on both paths."""
    faults = []
    for index, response in enumerate(responses):
        name = f"response {index + 1} ({response.kind} {response.path1:x}{response.path2:x})"
        if response.cycles != RESPONSE_CYCLES:
            faults.append(f"{name} lasted {response.cycles} CLK cycles, not {RESPONSE_CYCLES}")
        if response.path1 == response.path2 and abs(response.count1 - response.count2) > SAME_RING_COUNTS:
            faults.append(f"{name} counted {response.count1} and {response.count2} on one ring")
    return faults


def gated_edges(time, ring, gate, level, start, stop):
    """Rising ring edges while the gate is high, and the gate's rises and falls, in (start, stop].

    A ring edge counts when the gate is high at its crossing, as the logic counts an edge when the
    gate flop already holds 1 before it, so the edge that opens the gate is not counted and the
    edge that closes it is.
    """
    if not (len(time) == len(ring) == len(gate)) or len(time) < 2:
        raise WaveformError("time, ring and gate must be arrays of one length, two points or more")
    if not stop > start:
        raise WaveformError(f"empty span {start:.4g} to {stop:.4g} s")
    inside = lambda edges: edges[(edges > start) & (edges <= stop)]
    edges = inside(crossings(time, ring, level, rising=True))
    counted = int(np.count_nonzero(np.interp(edges, time, gate) > level))
    rises = len(inside(crossings(time, gate, level, rising=True)))
    falls = len(inside(crossings(time, gate, level, rising=False)))
    return counted, rises, falls


def gate_faults(responses, time, paths, level, clock_s):
    """What the co-simulation lost in each response, read from the analog gates and ring inputs.

    paths holds (ring, gate) waveforms of path 1 and path 2. Each response must open and close
    each gate once, and the ring edges counted on its node while the gate is high must equal the
    count that the tester read. A response spans the CLK cycles before its DONE, and one cycle
    more for the edge that samples START.
    """
    faults = []
    for index, response in enumerate(responses):
        name = f"response {index + 1} ({response.kind} {response.path1:x}{response.path2:x})"
        stop = response.done_ns * 1e-9
        start = stop - (response.cycles + 1) * clock_s
        for path, (ring, gate), count in zip((1, 2), paths, (response.count1, response.count2)):
            counted, rises, falls = gated_edges(time, ring, gate, level, start, stop)
            if (rises, falls) != (1, 1):
                faults.append(f"{name}: GATE{path} rose {rises} and fell {falls} times, not once each")
            elif counted != count:
                faults.append(f"{name}: {counted} ring edges while GATE{path} was high, the tester read {count}")
    return faults


def judge(response, first, second):
    """Verdicts on the two bits of a challenge, from the standalone references of its oscillators."""
    if (first.oscillator, second.oscillator) != (response.path1, response.path2):
        raise JudgeError(f"references {first.oscillator}, {second.oscillator} do not belong to challenge "
                         f"{response.path1}, {response.path2}")
    count_difference = first.count - second.count
    duty_difference = first.duty_pct - second.duty_pct
    return [
        Verdict("freq", count_difference, int(count_difference > 0), response.freq_bit,
                abs(count_difference) > COUNT_THRESHOLD),
        Verdict("duty", duty_difference, int(duty_difference > 0), response.duty_bit,
                abs(duty_difference) > DUTY_THRESHOLD),
    ]


def trim_search(decisions):
    """The code that the tester's rule keeps, from the DUTY_BIT seen at each trial code, MSB first."""
    code = 0
    for bit in range(4, -1, -1):
        trial = code | (1 << bit)
        if trial not in decisions:
            raise JudgeError(f"no decision at trial code {trial}")
        if decisions[trial]:
            code = trial
    return code


def compare_faults(time, clock, level, scheduled, early, late):
    """What is wrong with the comparator clock against the times the deck paces.

    Each rising crossing of the clock must come within early to late seconds after its scheduled
    time, and there must be exactly one for each scheduled time.
    """
    if len(time) != len(clock) or len(time) < 2:
        raise WaveformError("time and clock must be arrays of one length, two points or more")
    rises = crossings(time, clock, level, rising=True)
    if len(rises) != len(scheduled):
        return [f"the comparator clock rose {len(rises)} times, {len(scheduled)} were paced"]
    return [f"comparator clock {index + 1} rose {1e9 * (rise - due):+.3f} ns from its paced time"
            for index, (rise, due) in enumerate(zip(rises, scheduled))
            if not early <= rise - due <= late]


def window_duty(time, node, gate, level, start, stop):
    """Duty (%) of a node over its whole periods while the gate is high, in the span (start, stop].

    The gate must rise and fall exactly once in the span.
    """
    if not (len(time) == len(node) == len(gate)) or len(time) < 2:
        raise WaveformError("time, node and gate must be arrays of one length, two points or more")
    inside = lambda edges: edges[(edges > start) & (edges <= stop)]
    rises = inside(crossings(time, gate, level, rising=True))
    falls = inside(crossings(time, gate, level, rising=False))
    if len(rises) != 1 or len(falls) != 1 or not falls[0] > rises[0]:
        raise WaveformError(f"the gate rose {len(rises)} and fell {len(falls)} times in the span, not once each")
    return square_wave(time, node, level, rises[0], falls[0])[1]


@dataclass(frozen=True)
class Split:
    shift: float          # in-window duty difference less the standalone one, % duty
    selector: float       # OUT against the ring's own node in the window, path 1 less path 2
    coupling: float       # ring node in the window against the ring alone, path 1 less path 2


def duty_split(outputs, nodes, alone):
    """Split of a pair's in-window duty shift into its selector and ring-coupling parts.

    Each argument holds the duties (%) of path 1 and path 2: at OUT1 and OUT2 in their windows,
    on the two rings' own nodes in the same windows, and of the two rings alone.
    """
    values = [*outputs, *nodes, *alone]
    if len(values) != 6 or not all(math.isfinite(value) for value in values):
        raise JudgeError("a split needs two finite duties each at OUT, on the ring nodes and alone")
    selector = (outputs[0] - nodes[0]) - (outputs[1] - nodes[1])
    coupling = (nodes[0] - alone[0]) - (nodes[1] - alone[1])
    return Split(selector + coupling, selector, coupling)


# TIME REVERSALS
# When ngspice rejects a step and backs up, the Icarus shim has already run the logic to the
# rejected time and cannot follow it back. It says so on stderr with both times in seconds.

_REVERSAL = re.compile(r"Error: time reversal \(([^>]*)->([^)]*)\) in Icarus Shim VPI")


@dataclass(frozen=True)
class Reversal:
    logic_s: float       # where the logic had run to
    spice_s: float       # where ngspice went back to


def time_reversals(text):
    """Every time reversal that the Icarus shim reported in a run's output, in order."""
    found = []
    for line in text.splitlines():
        if "time reversal" not in line:
            continue
        match = _REVERSAL.search(line)
        if not match:
            raise JudgeError(f"garbled time reversal line: {line.strip()}")
        try:
            reversal = Reversal(float(match[1]), float(match[2]))
        except ValueError as error:
            raise JudgeError(f"garbled time reversal line: {line.strip()}") from error
        if not (math.isfinite(reversal.logic_s) and math.isfinite(reversal.spice_s)) or reversal.spice_s > reversal.logic_s:
            raise JudgeError(f"a time reversal that goes forward: {line.strip()}")
        found.append(reversal)
    return found


@dataclass(frozen=True)
class ReversalPlace:
    reversal: Reversal
    response: int | None        # index of the response whose span holds it, None between responses
    edge_s: float               # distance to the nearest gate edge of that response (inf if none)

    def at_edge(self, near_s):
        return self.response is not None and self.edge_s <= near_s


def reversal_places(reversals, responses, edges, clock_s):
    """Where each reversal falls: its response and its distance to the nearest gate edge there.

    A response spans the CLK cycles before its DONE and one more, as in gate_faults. edges holds
    the times of every rise and fall of GATE1 and GATE2 in the run, in seconds.
    """
    spans = [(r.done_ns * 1e-9 - (r.cycles + 1) * clock_s, r.done_ns * 1e-9) for r in responses]
    edges = np.asarray(edges, dtype=float)
    places = []
    for reversal in reversals:
        index = next((k for k, (start, stop) in enumerate(spans)
                      if start <= reversal.spice_s <= stop or start <= reversal.logic_s <= stop), None)
        distance = math.inf
        if index is not None:
            start, stop = spans[index]
            inside = edges[(edges >= start) & (edges <= stop)]
            if inside.size:
                # the logic ran over the whole interval from spice_s to logic_s twice
                low, high = reversal.spice_s, reversal.logic_s
                distance = float(np.min(np.where(inside < low, low - inside, np.where(inside > high, inside - high, 0.0))))
        places.append(ReversalPlace(reversal, index, distance))
    return places
