"""Choosing the macro bench's challenges from a survey of each seed's sixteen oscillators."""

import csv
import itertools
import statistics
from dataclasses import dataclass

from measure import COUNT_THRESHOLD, DUTY_THRESHOLD, JudgeError

SURVEY_FIELDS = ("corner", "seed", "oscillator", "count", "duty_pct")
PLAN_FIELDS = ("corner", "seed", "trim_oscillator", "challenges", "freq_bits", "duty_bits", "margin", "code")


@dataclass(frozen=True)
class Oscillator:
    index: int
    count: float       # cycles in the window, from the frequency
    duty_pct: float


@dataclass(frozen=True)
class Plan:
    corner: str
    seed: int
    trim_oscillator: int
    challenges: tuple    # (path-1 oscillator, path-2 oscillator) pairs
    freq_bits: tuple
    duty_bits: tuple
    margin: float
    code: int | None = None    # the tester's search at this corner, where the run confirms it


def margin(first, second):
    """How far the weaker of a pair's two differences lies past its threshold, in thresholds."""
    counts = abs(first.count - second.count) / COUNT_THRESHOLD
    duty = abs(first.duty_pct - second.duty_pct) / DUTY_THRESHOLD
    return min(counts, duty) - 1.0


def expected_bits(first, second):
    return int(first.count > second.count), int(first.duty_pct > second.duty_pct)


def read_survey(path):
    """{(corner, seed): [Oscillator] * 16} from the survey table."""
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(row for row in handle if not row.startswith("#"))
        if tuple(reader.fieldnames or ()) != SURVEY_FIELDS:
            raise JudgeError(f"{path}: columns {reader.fieldnames}, expected {SURVEY_FIELDS}")
        for row in reader:
            try:
                key = (row["corner"], int(row["seed"]))
                oscillator = Oscillator(int(row["oscillator"]), float(row["count"]), float(row["duty_pct"]))
            except (TypeError, ValueError) as error:
                raise JudgeError(f"{path}: garbled row {row}") from error
            table.setdefault(key, []).append(oscillator)
    for key, oscillators in table.items():
        if sorted(o.index for o in oscillators) != list(range(16)):
            raise JudgeError(f"{path}: {key} does not list oscillators 0 to 15 once each")
        oscillators.sort(key=lambda o: o.index)
    return table


def spread(oscillators):
    """Frequency sigma over mean (%) and duty sigma (% duty) of one seed's oscillators."""
    counts = [o.count for o in oscillators]
    duties = [o.duty_pct for o in oscillators]
    return 100.0 * statistics.stdev(counts) / statistics.mean(counts), statistics.stdev(duties)


def best_triple(oscillators):
    """Three oscillators taken round a cycle, (a, b), (b, c), (c, a), with the largest least margin.

    Round a cycle each bit takes both values, whatever the order of the three.
    """
    best = None
    for a, b, c in itertools.combinations(oscillators, 3):
        worst = min(margin(a, b), margin(b, c), margin(c, a))
        if best is None or worst > best[0]:
            best = (worst, (a, b, c))
    return best


def best_pair(oscillators, concordant):
    """The pair with the largest margin whose frequency and duty differences agree in sign (or not)."""
    best = None
    for a, b in itertools.combinations(oscillators, 2):
        freq, duty = expected_bits(a, b)
        if (freq == duty) != concordant:
            continue
        value = margin(a, b)
        if best is None or value > best[0]:
            best = (value, (a, b))
    return best


def plan_corner(corner, seeds, challenges):
    """Plans for the two seeds of one corner.

    With three challenges each seed runs a cycle of three oscillators. With one, the two seeds take
    pairs of the same kind (frequency and duty differences of equal or of opposite sign), ordered so
    that the second seed expects the opposite value of each bit from the first.
    """
    if len(seeds) != 2:
        raise JudgeError(f"{corner}: {len(seeds)} seeds surveyed, two are needed")
    plans = []
    if challenges == 3:
        for seed, oscillators in seeds:
            value, (a, b, c) = best_triple(oscillators)
            pairs = ((a, b), (b, c), (c, a))
            plans.append(_plan(corner, seed, pairs, value))
    elif challenges == 1:
        options = []
        for concordant in (True, False):
            picks = [best_pair(oscillators, concordant) for _, oscillators in seeds]
            if None not in picks:
                options.append((min(p[0] for p in picks), picks))
        if not options:
            raise JudgeError(f"{corner}: no pairs of one kind in both seeds")
        _, picks = max(options, key=lambda option: option[0])
        (first_value, first_pair), (second_value, second_pair) = picks
        first_bits = expected_bits(*first_pair)
        if expected_bits(*second_pair) == first_bits:
            second_pair = second_pair[::-1]
        plans.append(_plan(corner, seeds[0][0], (first_pair,), first_value))
        plans.append(_plan(corner, seeds[1][0], (second_pair,), second_value))
    else:
        raise JudgeError(f"{corner}: {challenges} challenges a run are not planned")
    return plans


def _plan(corner, seed, pairs, value):
    bits = [expected_bits(a, b) for a, b in pairs]
    return Plan(corner, seed, pairs[0][0].index, tuple((a.index, b.index) for a, b in pairs),
                tuple(f for f, _ in bits), tuple(d for _, d in bits), round(value, 3))


def write_plans(path, plans, generator):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {generator}; do not edit by hand.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(PLAN_FIELDS)
        for plan in plans:
            writer.writerow([plan.corner, plan.seed, plan.trim_oscillator,
                             " ".join(f"{a:x}{b:x}" for a, b in plan.challenges),
                             "".join(map(str, plan.freq_bits)), "".join(map(str, plan.duty_bits)), plan.margin,
                             "" if plan.code is None else plan.code])


def read_plan(path, corner, seed, challenges):
    """The plan of one run, cut to its first `challenges` challenges."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(row for row in handle if not row.startswith("#"))
        if tuple(reader.fieldnames or ()) != PLAN_FIELDS:
            raise JudgeError(f"{path}: columns {reader.fieldnames}, expected {PLAN_FIELDS}")
        for row in reader:
            if row["corner"] != corner or row["seed"] != str(seed):
                continue
            try:
                pairs = tuple((int(text[0], 16), int(text[1], 16)) for text in row["challenges"].split())
                if any(len(text) != 2 for text in row["challenges"].split()):
                    raise ValueError("challenge is not two hex digits")
                freq = tuple(_bits(row["freq_bits"]))
                duty = tuple(_bits(row["duty_bits"]))
                code = int(row["code"]) if row["code"] else None
                if code is not None and not 0 <= code <= 31:
                    raise ValueError(f"code {code} is not 0 to 31")
                plan = Plan(corner, seed, int(row["trim_oscillator"]), pairs, freq, duty, float(row["margin"]), code)
            except (TypeError, ValueError) as error:
                raise JudgeError(f"{path}: garbled row {row}") from error
            if not len(pairs) == len(freq) == len(duty) or len(pairs) < challenges:
                raise JudgeError(f"{path}: {corner} seed {seed} plans {len(pairs)} challenges, "
                                 f"the run needs {challenges}")
            return Plan(corner, seed, plan.trim_oscillator, pairs[:challenges], freq[:challenges],
                        duty[:challenges], plan.margin, plan.code)
    raise JudgeError(f"{path}: no plan for corner {corner} seed {seed}; run make survey")


def _bits(text):
    if not text or set(text) - {"0", "1"}:
        raise ValueError(f"{text!r} is not a bit string")
    return (int(bit) for bit in text)
