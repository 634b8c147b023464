#!/usr/bin/env python3

import math
import os
import subprocess
import sys
import time
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from challenge_plan import read_plan  # noqa: E402
from measure import (JudgeError, Reference, WaveformError, compare_faults, crossings, duty_split,  # noqa: E402
                     gate_faults, judge, parse_tester, read_raw, response_faults, reversal_places, square_wave,
                     time_reversals, trim_search, window_duty)

ROOT = Path(__file__).resolve().parents[1]
PLAN = ROOT / "tests" / "cases" / "macro_challenges.csv"
CLOCK_NS = 20.0
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# At slow_cold the first time point fails at IBIAS unless every node has a path to ground.
# 1e12 ohm draws 1 pA at the supply, far below any current of the macro.
RSHUNT = ["* leakage path for the first time point at slow_cold", ".option rshunt=1e12"]

PINS = ("CLK RST_N START CH0 CH1 CH2 CH3 CH4 CH5 CH6 CH7 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST "
        "FREQ_BIT DUTY_BIT DONE " + " ".join(f"COUNT1_{i}" for i in range(10)) + " "
        + " ".join(f"COUNT2_{i}" for i in range(10)))


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise JudgeError(f"{name} is not set; run the bench through signoff")
    return value


def sequence(first_line, challenges):
    return "\n".join([first_line] + [f"{a:x}{b:x}" for a, b in challenges]) + "\n"


def local_copy(source, directory):
    """A copy of a wrapper whose built files are linked into the run folder.

    Only signoff's own decks get $ROOT expanded, and ngspice lowercases the Icarus path, so the
    wrapper names the files in the run folder instead of the project's path.
    """
    for built in ("viora_logic.vvp", "viora_tester.so"):
        link = directory / built
        if not link.is_symlink() and not link.exists():
            link.symlink_to(ROOT / "build" / "logic" / built)
    target = directory / source.name
    target.write_text(source.read_text().replace("$ROOT/build/logic/", "./"))
    return target


def deck_head(title):
    """Title, models, cells and the top level, as every macro deck starts."""
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    return [title, f".include {setting('SIGNOFF_HEADER')}", f".include {setting('SIGNOFF_NETLIST')}",
            f".include {cells}", f".include {ROOT / 'spice' / 'viora.spice'}"]


SUPPLY = ["* SUPPLY AND BIAS", "vsupply VDD 0 {vdd}", "vground VSS 0 0",
          "vbias_rail BIAS_RAIL 0 {vdd}", "ibias BIAS_RAIL IBIAS 10u", "rbias BIAS_RAIL IBIAS 10meg"]

# The kit's cap_cmim takes a mismatch draw, so the pin's wiring comes after the macro, whose rings
# must keep the draws that the survey measured.
BIAS_PIN = ["xw_ibias IBIAS 0 cap_cmim w=8u l=8u"]


# CLK comes from a periodic source in the deck, never from a co-simulator, which cannot
# abandon a time step and so loses edges of a clock that it makes.
CLOCK = ["* CLOCK", f"vclk clk_source 0 PULSE(0 {{vdd}} {CLOCK_NS / 2:g}n 100p 100p {CLOCK_NS / 2 - 0.1:g}n {CLOCK_NS:g}n)",
         "rsource_clk clk_source CLK 1k"]

# ngspice drops trtol from 7 to 1 in any deck with XSPICE devices, which halves every step while
# the rings run, and xtrtol restores it. Every run takes reltol 1e-3 and the trapezoidal rule,
# which needs about 40% fewer Newton iterations than gear at typical and ran the tester's search
# at fast 3.7 times faster than gear at reltol 1e-4. reltol 1e-3 moves V1 - V2 by about 1 mV (0.09%
# duty) over a window and every ring alike by about 0.6%. Typical trims as the tester does in the
# same deck as its challenges; at the other corners the stored code comes from the tester's search
# under these same options (make codes), and its confirmation allows one code either way.
OPTIONS = os.environ.get("VIORA_MACRO_OPTIONS", "xtrtol=7 reltol=1e-3 method=trap")
# The search that stores a code and the run that confirms it. Gear at reltol 1e-4 and these options
# gave codes at most two apart on the same netlist (design notes); before the comparator's decisions
# were paced, gear at reltol 1e-3 had moved a searched code by up to nine at fast.
CONFIRM_OPTIONS = os.environ.get("VIORA_CONFIRM_OPTIONS", OPTIONS)


# TESTER SCHEDULE
# The tester holds RST_N low for four falling CLK edges, waits four more, sets the challenge on the
# next and raises START on the one after, so the first START is sampled 10.5 cycles in. CMP_CLK
# rises 62 cycles after the edge that samples START and DONE one cycle later. The tester sees DONE
# at the next rising edge and needs three more cycles to start again, so responses are 67 apart.
FIRST_START_CYCLES = 10.5
RESPONSE_SPACING = 67
COMPARE_CYCLE = 62

# PSP103 has no voltage limiting, so a long step while the comparator and its latch regenerate
# throws them past the rails and ends in NaN. Corners of a breakpoint source keep the step short
# from 0.2 to 10 ns after each comparator clock. They are placed from the CLK edge that raises
# CMP_CLK, and run on by the bridges' and buffer's delay, which the bench checks.
PACE_FROM_NS, PACE_STEP_NS = 0.2, 0.125
COMPARE_LATE_NS = 1.0           # CMP_CLK crosses VDD/2 this soon after its CLK edge at most
PACE_TO_NS = 10.0 + COMPARE_LATE_NS


def compare_times_ns(responses):
    """The CLK edge that raises CMP_CLK in each response, as the tester's schedule fixes it."""
    return [CLOCK_NS * (FIRST_START_CYCLES + RESPONSE_SPACING * index + COMPARE_CYCLE) for index in range(responses)]


def pacing(responses):
    """A breakpoint source with its corners through every comparator decision of a deck."""
    corners = math.ceil((PACE_TO_NS - PACE_FROM_NS) / PACE_STEP_NS) + 1
    times = [due + PACE_FROM_NS + PACE_STEP_NS * step for due in compare_times_ns(responses) for step in range(corners)]
    points = [f"{time:.3f}n {0.1 * (index % 2):g}" for index, time in enumerate(times)]
    rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return ["* PACING", f"vpace PACE 0 PWL({rows[0]}", *[f"+ {row}" for row in rows[1:]], "+ )", "rpace PACE 0 1k"]


def idle_pumps():
    """Initial conditions of the pump capacitors as an idle macro holds them.

    The logic holds PUMP_RST high whenever it is idle, so V1 and V2 sit at VREF (VDD / 2) until a
    response starts. ngspice finds the operating point with every co-simulated output at 0, so
    without these the pump reset is open there, both capacitors float to about 0.98 V, and the
    reset shares that charge with VREF, which settles with about 220 ns. The first responses of a
    run then compared at a common mode up to 60 mV high (design notes).
    """
    level = float(setting("SIGNOFF_VDD")) / 2
    return ["* IDLE PUMPS", f".ic v(xdut.xduty.v1)={level:.4g} v(xdut.xduty.v2)={level:.4g}"]


def write_deck(directory, responses, options=OPTIONS, rings=()):
    stop_ns = CLOCK_NS * (16 + 70 * responses)
    includes = [local_copy(ROOT / "spice" / "viora_logic.spice", directory),
                local_copy(ROOT / "benches" / "viora_tester.spice", directory)]
    lines = [
        *deck_head("* VIORA whole macro under the production tester"),
        *[f".include {path}" for path in includes],
        "",
        f".option {options}",
        *RSHUNT,
        "",
        *SUPPLY,
        "",
        *CLOCK,
        "",
        "* MACRO AND TESTER",
        f"xdut VDD VSS IBIAS {PINS} viora",
        *BIAS_PIN,
        f"xtester {PINS} viora_tester",
        "",
        *idle_pumps(),
        "",
        *pacing(responses),
        "",
        ".save " + " ".join(f"v({node})" for node in ("DONE", COMPARE_CLOCK, *(node for path in GATE_PATHS for node in path),
                                                      *(f"xdut.osc{ring}" for ring in sorted(set(rings))))),
        f".tran 1n {stop_ns:.0f}n",
        ".end",
    ]
    deck = directory / "macro.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# The ring input and the gate of each path, as the pumps and the counters see them
GATE_PATHS = (("xdut.out1", "xdut.gate1"), ("xdut.out2", "xdut.gate2"))
COMPARE_CLOCK = "xdut.cmp_clk"


def deck_waves(directory, deck):
    try:
        return read_raw(directory / f"{deck.stem}.raw")
    except (OSError, WaveformError) as error:
        raise JudgeError(f"the raw file of {deck.name} cannot be read: {error}") from error


def lost_edges(directory, deck, responses, waves=None):
    """What the co-simulation lost, from the analog gates and ring inputs saved in the deck's raw file.

    d_cosim cannot abandon a time step, and it has dropped a gate output whole (the pump then holds
    VREF through the window) while the counters inside the co-simulation counted right (design
    notes), so the counts alone do not show it.
    """
    try:
        waves = deck_waves(directory, deck) if waves is None else waves
        paths = [(waves[f"v({ring})"], waves[f"v({gate})"]) for ring, gate in GATE_PATHS]
        return gate_faults(responses, waves["time"], paths, float(setting("SIGNOFF_VDD")) / 2, CLOCK_NS * 1e-9)
    except (KeyError, WaveformError) as error:
        raise JudgeError(f"the gates of {deck.name} cannot be checked: {error}") from error


def unpaced(deck, responses, waves):
    """Comparator clocks that the deck's breakpoint source does not cover."""
    try:
        scheduled = [time * 1e-9 for time in compare_times_ns(responses)]
        return compare_faults(waves["time"], waves[f"v({COMPARE_CLOCK})"], float(setting("SIGNOFF_VDD")) / 2,
                              scheduled, 0.0, COMPARE_LATE_NS * 1e-9)
    except (KeyError, WaveformError) as error:
        raise JudgeError(f"the comparator clock of {deck.name} cannot be checked: {error}") from error


def tester_faults(directory, deck, responses, count):
    """Every check of a deck's responses: their length, one ring's counts, the gates and the pacing."""
    waves = deck_waves(directory, deck)
    return response_faults(responses) + lost_edges(directory, deck, responses, waves) + unpaced(deck, count, waves)


# TIME REVERSALS
# The logic cannot follow ngspice back after a rejected step, so near a gate edge it could open or
# close a gate up to one step off, or see a ring edge twice. Every response's gates and counts are
# checked against the ring nodes and gates saved in the deck (tester_faults), and any fault fails
# the run, so a response that holds a reversal has its counts proven by those checks.
REVERSAL_NEAR_S = 2e-9


def report_reversals(errors, responses, waves):
    """Lists each time reversal of a run with its response and its distance to a gate edge."""
    try:
        level = float(setting("SIGNOFF_VDD")) / 2
        edges = [edge for _, gate in GATE_PATHS for rising in (True, False)
                 for edge in crossings(waves["time"], waves[f"v({gate})"], level, rising)]
    except KeyError as error:
        raise JudgeError(f"the gates were not saved, so time reversals cannot be placed: {error}") from error
    places = reversal_places(time_reversals(errors), responses, edges, CLOCK_NS * 1e-9)
    for place in places:
        if place.response is None:
            where = "between responses"
        else:
            response = responses[place.response]
            distance = "at a gate edge" if place.at_edge(REVERSAL_NEAR_S) else f"{place.edge_s * 1e9:.1f} ns from a gate edge"
            where = f"in response {place.response + 1} ({response.kind} {response.path1:x}{response.path2:x}), {distance}"
        print(f"macro: time reversal from {place.reversal.logic_s * 1e9:.3f} ns back to "
              f"{place.reversal.spice_s * 1e9:.3f} ns {where}")
    return places


def simulate(directory, deck, tester=True):
    """Runs a deck into STEM.raw and STEM.log; a tester deck must also see the tester finish.

    Returns the log, the seconds taken and what the run wrote to stderr, where the Icarus shim
    reports its time reversals.
    """
    stem = deck.stem
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "-r", f"{stem}.raw", "-o", f"{stem}.log", deck.name],
                            cwd=directory, capture_output=True, text=True)
    seconds = time.monotonic() - started
    log_path = directory / f"{stem}.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if result.returncode != 0 or (tester and "tester: finished" not in log):
        sys.stdout.write(log[-4000:] + result.stderr[-2000:])
        raise JudgeError(f"ngspice stopped (exit {result.returncode}) in {deck.name}"
                         + (" before the tester finished" if tester else ""))
    return log, seconds, result.stderr


def ring(waves, oscillator):
    node = waves.get(f"v(xdut.osc{oscillator})", waves.get(f"xdut.osc{oscillator}"))
    if node is None:
        raise JudgeError(f"oscillator {oscillator} was not saved")
    return node


# REFERENCES
# Each ring of a run is measured alone for one slot, with the sequencer replaced by sources behind
# the same kit buffers. The rings come first in the top level, so the seed draws the same mismatch
# for them as in the macro deck.
# A ring settles within 40 ns of EN, so a slot measures 80 ns after 40 (40 to 120 ns and 70 to
# 160 ns agreed within 0.003% duty and 0.005% frequency at slow and fast, design notes).
SLOT_NS = 135.0
SLOT_FROM_NS, SLOT_TO_NS = 40.0, 120.0           # measured part of each slot
WINDOW_US = 1.0


def logic_ports():
    """The ports of viora_logic, from the .subckt line of its wrapper."""
    words = []
    for line in (ROOT / "spice" / "viora_logic.spice").read_text().splitlines():
        if words and not line.startswith("+"):
            break
        if line.lower().startswith(".subckt") or words:
            words += line.lstrip("+").split()
    if len(words) < 3:
        raise JudgeError("spice/viora_logic.spice does not start with its .subckt line")
    return words[2:]


class Slot(NamedTuple):
    """One ring running alone: selected on path 1, path 2 or both (BOTH), the other selector parked
    on a stopped ring."""
    oscillator: int
    path: int = 0
    parked: int | None = None


BOTH = 0


def reference_slots(trim_oscillator, challenges):
    """The trimmed ring on both paths, as the tester's trim responses run it, and each ring of a
    challenge on the path that it takes, the other selector on its stopped partner."""
    slots = [Slot(trim_oscillator)]
    for first, second in challenges:
        slots += [Slot(first, 1, second), Slot(second, 2, first)]
    return list(dict.fromkeys(slots))


def slot_levels(slots, net):
    """The PWL level of one enable or select line that is high during the listed slots."""
    high = []
    for index, slot in enumerate(slots):
        kind, _, ring_text = net.partition("_") if net.startswith("SEL") else ("EN", "", net[2:])
        k = int(ring_text)
        if kind == "EN":
            on = slot.oscillator == k
        else:
            path = int(kind[3])
            on = (slot.oscillator == k and slot.path in (BOTH, path)) or (slot.parked == k and slot.path not in (BOTH, path))
        if on:
            high.append(index)
    if not high:
        return "0"
    points = ["0 0"]
    for index in high:
        on, off = 20.0 + SLOT_NS * index, 20.0 + SLOT_NS * index + SLOT_NS - 10.0
        points += [f"{on}n 0", f"{on + 0.1:.1f}n {{vdd}}", f"{off}n {{vdd}}", f"{off + 0.1:.1f}n 0"]
    return f"pwl({' '.join(points)})"


def slot_sequencer(slots):
    """A stand-in for viora_logic that runs the ring of each slot alone, one slot after another."""
    return source_sequencer(lambda net: slot_levels(slots, net))


def source_sequencer(level):
    """A stand-in for viora_logic whose enable and select lines follow level(net) behind kit buffers."""
    lines = [f".subckt viora_logic {' '.join(logic_ports())}"]
    for k in range(16):
        for net in (f"EN{k}", f"SEL1_{k}", f"SEL2_{k}"):
            lines += [f"v{net.lower()} drive_{net.lower()} VSS {level(net)}",
                      f"xbuf_{net.lower()} {net} drive_{net.lower()} VDD VSS sg13g2_buf_1"]
    for net, level in (("GATE1", "0"), ("GATE2", "0"), ("PUMP_RST", "{vdd}"), ("CMP_CLK", "0"), ("CMP_CLR", "{vdd}")):
        lines += [f"v{net.lower()} drive_{net.lower()} VSS {level}",
                  f"xbuf_{net.lower()} {net} drive_{net.lower()} VDD VSS sg13g2_buf_1"]
    outputs = ["FREQ_BIT", "DUTY_BIT", "DONE"] + [f"COUNT{p}_{i}" for p in (1, 2) for i in range(10)]
    lines += [f"r{net.lower()} {net} VSS 1meg" for net in outputs]
    lines.append(".ends viora_logic")
    return lines


def measure_alone(directory, slots, name, options=None):
    """Count in the window and duty of the ring of each slot, keyed by (oscillator, path)."""
    quiet = ["CLK", "RST_N", "START"] + [f"CH{i}" for i in range(8)] + [f"TRIM{i}" for i in range(5)] + ["TEST"]
    pins = " ".join("0" if pin in quiet else pin for pin in PINS.split())
    stop_ns = 20.0 + SLOT_NS * len(slots)
    rings = sorted({slot.oscillator for slot in slots})
    lines = [*deck_head(f"* VIORA rings alone: {' '.join(map(str, rings))}"), "", *SUPPLY,
             f"xdut VDD VSS IBIAS {pins} viora", *BIAS_PIN, *RSHUNT, *([f".option {options}"] if options else []), "",
             *slot_sequencer(slots), "",
             ".save " + " ".join(f"v(xdut.osc{k})" for k in rings),
             f".tran 1n {stop_ns:.0f}n", ".end"]
    deck = directory / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    _, seconds, _ = simulate(directory, deck, tester=False)
    waves = read_raw(directory / f"{name}.raw")
    level = float(setting("SIGNOFF_VDD")) / 2
    table = {}
    for index, slot in enumerate(slots):
        begin = (20.0 + SLOT_NS * index) * 1e-9
        frequency, duty = square_wave(waves["time"], ring(waves, slot.oscillator), level,
                                      begin + SLOT_FROM_NS * 1e-9, begin + SLOT_TO_NS * 1e-9)
        table[slot.oscillator, slot.path] = Reference(slot.oscillator, frequency * WINDOW_US * 1e-6, duty)
    return table, seconds


def survey(directory, corner, seed):
    table, seconds = measure_alone(directory, [Slot(k) for k in range(16)], "survey")
    for (k, _), ref in table.items():
        print(f"survey: corner={corner} seed={seed} oscillator={k} count={ref.count:.2f} "
              f"duty_pct={ref.duty_pct:.4f} freq_mhz={ref.count / WINDOW_US:.3f}")
    print(f"macro: survey took {seconds:.0f} s")


def search(directory, corner, seed):
    """The tester's own search at this corner, on the planned trim oscillator, for make survey."""
    plan = read_plan(PLAN, corner, seed, 0)
    (directory / "sequence.txt").write_text(sequence(f"trim {plan.trim_oscillator}", []))
    deck = write_deck(directory, 5, CONFIRM_OPTIONS)
    log, seconds, _ = simulate(directory, deck)
    responses, code = parse_tester(log)
    faults = tester_faults(directory, deck, responses, 5)
    if faults:
        raise JudgeError("; ".join(faults))
    if trim_search({r.trim: r.duty_bit for r in responses}) != code:
        raise JudgeError(f"the tester kept code {code}, its decisions give another")
    print(f"survey: corner={corner} seed={seed} trim_oscillator={plan.trim_oscillator} trim_code={code}")
    print(f"macro: search took {seconds:.0f} s")


def replay(directory, text):
    """Runs a sequence given in full, for make response, and prints what the tester printed."""
    (directory / "sequence.txt").write_text(text.replace("\\n", "\n").strip() + "\n")
    lines = (directory / "sequence.txt").read_text().splitlines()
    first = lines[0].split()
    trims = {"trim": 5, "fixed": 0}.get(first[0]) if first[0] != "confirm" else len(confirmations(int(first[-1])))
    responses_run = len(lines) - 1 + trims
    rings = [int(first[1])] if first[0] != "fixed" else []
    rings += [int(digit, 16) for line in lines[1:] for digit in line.strip()[:2]]
    deck = write_deck(directory, responses_run, rings=rings)
    log, seconds, errors = simulate(directory, deck)
    responses, _ = parse_tester(log)
    for line in log.splitlines():
        index = line.find("tester:")
        if index >= 0:
            print(line[index:])
    for fault in tester_faults(directory, deck, responses, responses_run):
        print(f"macro: fault: {fault}")
    waves = deck_waves(directory, deck)
    report_reversals(errors, responses, waves)
    for response, (outputs, nodes) in zip(responses, window_duties(waves, responses)):
        print(f"macro: duty {response.kind} {response.path1:x}{response.path2:x} code {response.trim}: "
              f"OUT {outputs[0]:.4f} {outputs[1]:.4f}%, ring nodes {nodes[0]:.4f} {nodes[1]:.4f}%")
    print(f"macro: ngspice took {seconds:.0f} s for {responses_run * 1.28:.2f} us simulated")


def confirmations(code):
    """DUTY_BIT that confirms a stored code: 1 one code below it and 0 two codes above it."""
    expected = {}
    if code >= 1:
        expected[code - 1] = 1
    if code <= 29:
        expected[code + 2] = 0
    return expected


def respond(directory, first, challenges, count, options, rings):
    """One deck of responses under the tester: its responses, the tester's code and the seconds."""
    (directory / "sequence.txt").write_text(sequence(first, challenges))
    deck = write_deck(directory, count, options, rings)
    log, seconds, errors = simulate(directory, deck)
    responses, code = parse_tester(log)
    if len(responses) != count:
        raise JudgeError(f"{len(responses)} responses, {count} expected")
    for response in responses:
        print(f"macro: {response.kind} {response.path1:x}{response.path2:x} code {response.trim}: "
              f"{response.cycles} cycles, counts {response.count1} {response.count2}, "
              f"bits {response.freq_bit}{response.duty_bit}")
    faults = tester_faults(directory, deck, responses, count)
    if faults:
        raise JudgeError("; ".join(faults))
    reversals = report_reversals(errors, responses, deck_waves(directory, deck))
    return responses, code, seconds, reversals


def window_duties(waves, responses):
    """Duty (%) at OUT1 and OUT2 and on the two selected rings' own nodes, in each path's window."""
    level = float(setting("SIGNOFF_VDD")) / 2
    time = waves["time"]
    duties = []
    for response in responses:
        stop = response.done_ns * 1e-9
        start = stop - (response.cycles + 1) * CLOCK_NS * 1e-9
        outputs, nodes = [], []
        for (output, gate), oscillator in zip(GATE_PATHS, (response.path1, response.path2)):
            held = waves[f"v({gate})"]
            outputs.append(window_duty(time, waves[f"v({output})"], held, level, start, stop))
            nodes.append(window_duty(time, ring(waves, oscillator), held, level, start, stop))
        duties.append((outputs, nodes))
    return duties


# The references give each ring's standalone figures, which judge the bits, at settings whose
# figures converge (design notes). Gear and trap at reltol 1e-4 both read a ring 0.15 to 0.3% slow.
REFERENCE_OPTIONS = os.environ.get("VIORA_REFERENCE_OPTIONS", "method=trap reltol=1e-5")


def references(directory, plan):
    """The standalone references of a run's rings, each on the path that it takes."""
    slots = reference_slots(plan.trim_oscillator, plan.challenges)
    table, seconds = measure_alone(directory, slots, "alone", REFERENCE_OPTIONS)
    for slot in slots:
        ref = table[slot.oscillator, slot.path]
        where = "both paths" if slot.path == BOTH else f"path {slot.path} (path {3 - slot.path} on {slot.parked})"
        print(f"macro: oscillator {slot.oscillator} alone on {where}: count {ref.count:.3f}, "
              f"duty {ref.duty_pct:.4f}%")
    return table, seconds


def run(directory, corner, seed, challenges):
    plan = read_plan(PLAN, corner, seed, challenges)
    rings = sorted({plan.trim_oscillator, *(o for pair in plan.challenges for o in pair)})

    # Typical trims as the tester does at 27 C, in the same deck as its challenges, so the numerical
    # offset of reltol 1e-3 is trimmed out with the circuit's own. The other corners confirm the
    # surveyed code and ask their challenge under the options of the search that stored it.
    options = OPTIONS if plan.code is None else CONFIRM_OPTIONS
    print(f"macro: options {options}")

    # STANDALONE REFERENCES
    table, reference_seconds = references(directory, plan)

    # RESPONSES
    if plan.code is None:
        first, expected = f"trim {plan.trim_oscillator}", {}
    else:
        first, expected = f"confirm {plan.trim_oscillator} {plan.code}", confirmations(plan.code)
    trims = 5 if plan.code is None else len(expected)
    responses_run = trims + len(plan.challenges)
    responses, code, seconds, reversals = respond(directory, first, list(plan.challenges), responses_run, options, rings)

    # TRIM
    trimming, asked = responses[:trims], responses[trims:]
    if plan.code is None:
        if any(r.kind != "trim" for r in trimming) or trim_search({r.trim: r.duty_bit for r in trimming}) != code:
            raise JudgeError(f"the tester kept code {code}, its decisions give another")
    else:
        decisions = {r.trim: r.duty_bit for r in trimming}
        if code != plan.code or decisions != expected:
            raise JudgeError(f"code {plan.code} from the survey gave DUTY_BIT {decisions}, not {expected}, "
                             "so the code is stale; run make survey")
    if any(r.kind != "challenge" or r.trim != code for r in asked):
        raise JudgeError("a challenge ran at another code than the trimmed one")
    print(f"macro: corner {corner} seed {seed} trim code {code} on oscillator {plan.trim_oscillator}")

    # BITS
    wrong = checked = 0
    off_plan = []
    for response, first, second, freq, duty in zip(asked, *zip(*plan.challenges), plan.freq_bits, plan.duty_bits):
        verdicts = judge(response, table[first, 1], table[second, 2])
        for verdict, planned in zip(verdicts, (freq, duty)):
            checked += verdict.checked
            wrong += verdict.wrong
            status = "wrong" if verdict.wrong else ("right" if verdict.checked else "not judged")
            print(f"macro: challenge {first:x}{second:x} {verdict.bit} bit {verdict.got}, difference "
                  f"{verdict.difference:+.3f}, expected {verdict.expected}: {status}")
            if not verdict.checked or verdict.expected != planned:
                off_plan.append(f"{first:x}{second:x} {verdict.bit}")

    # DUTY IN THE WINDOW
    # The shift of a response is its in-window duty difference at OUT less the rings' standalone
    # difference, split into the selectors' part and what each ring's neighbour does to it. The
    # responses run at the looser options, so the split holds their numerical error as well.
    waves = deck_waves(directory, directory / "macro.sp")
    for response, (outputs, nodes) in zip(responses, window_duties(waves, responses)):
        paths = (BOTH, BOTH) if response.path1 == response.path2 else (1, 2)
        alone = [table[response.path1, paths[0]].duty_pct, table[response.path2, paths[1]].duty_pct]
        part = duty_split(outputs, nodes, alone)
        print(f"macro: duty {response.kind} {response.path1:x}{response.path2:x} code {response.trim}: "
              f"OUT {outputs[0]:.3f} {outputs[1]:.3f}%, ring nodes {nodes[0]:.3f} {nodes[1]:.3f}%, "
              f"alone {alone[0]:.3f} {alone[1]:.3f}%; shift {part.shift:+.3f}% = selector "
              f"{part.selector:+.3f}% + coupling {part.coupling:+.3f}%")

    simulated_us = responses_run * 1.28
    print(f"macro: references took {reference_seconds:.0f} s, responses {seconds:.0f} s for "
          f"{simulated_us:.2f} us ({seconds / simulated_us:.0f} s per us)")
    # Counts can agree between seeds, so the trimmed ring's own figures show that mismatch acts.
    trimmed = table[plan.trim_oscillator, BOTH]
    print(f"trim_code = {code}")
    print(f"time_reversals = {len(reversals)}")
    print(f"trim_ring_duty_pct = {trimmed.duty_pct:.4f}")
    print(f"wrong_bits = {wrong}")
    print(f"checked_bits = {checked}")
    if off_plan:
        raise JudgeError("bits below their threshold or against the survey's plan: " + ", ".join(off_plan)
                         + "; the challenges no longer test both bits both ways, so run make survey")


def main():
    try:
        directory = Path(setting("SIGNOFF_DIR"))
        corner = setting("SIGNOFF_CORNER")
        seeded = os.environ.get(f"VIORA_SEQUENCE_{os.environ.get('SIGNOFF_SEED')}")
        if seeded or os.environ.get("VIORA_SEQUENCE"):
            replay(directory, seeded or os.environ["VIORA_SEQUENCE"])
        elif os.environ.get("VIORA_SURVEY") == "references":
            seed = int(setting("SIGNOFF_SEED"))
            print(f"macro: references at {corner}, seed {seed}, options {REFERENCE_OPTIONS or 'of the configuration'}")
            _, seconds = references(directory, read_plan(PLAN, corner, seed, int(float(setting("SIGNOFF_CHALLENGES")))))
            print(f"macro: references took {seconds:.0f} s")
        elif os.environ.get("VIORA_SURVEY") == "search":
            search(directory, corner, int(setting("SIGNOFF_SEED")))
        elif os.environ.get("VIORA_SURVEY"):
            survey(directory, corner, int(setting("SIGNOFF_SEED")))
        else:
            run(directory, corner, int(setting("SIGNOFF_SEED")), int(float(setting("SIGNOFF_CHALLENGES"))))
    except (JudgeError, WaveformError) as error:
        print(f"macro: error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
