#!/usr/bin/env python3
"""Whole-macro bench: production trim, standalone references and challenges under the SystemVerilog tester."""

import os
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from challenge_plan import read_plan  # noqa: E402
from measure import JudgeError, Reference, WaveformError, judge, parse_tester, read_raw, square_wave, trim_search  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PLAN = ROOT / "tests" / "cases" / "macro_challenges.csv"
CLOCK_NS = 20.0
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# The window closes five CLK cycles before DONE rises (DRAIN and COMPARE) and opens 50 cycles
# earlier. The duty reference takes the middle of it, clear of the gates' few oscillator cycles.
REFERENCE_START_NS = -1080.0
REFERENCE_STOP_NS = -140.0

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
        if not link.exists():
            link.symlink_to(ROOT / "build" / "logic" / built)
    target = directory / source.name
    target.write_text(source.read_text().replace("$ROOT/build/logic/", "./"))
    return target


def deck_head(title):
    """Title, models, cells and the top level, as every macro deck starts."""
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    return [title, f".include {setting('SIGNOFF_HEADER')}", f".include {setting('SIGNOFF_NETLIST')}",
            f".include {cells}", f".include {ROOT / 'spice' / 'viora.spice'}"]


SUPPLY = ["* SUPPLY AND BIAS", "vsupply VDD 0 {vdd}", "vground VSS 0 0", "ibias VDD IBIAS 10u"]


def write_deck(directory, oscillators, responses):
    stop_ns = CLOCK_NS * (16 + 70 * responses)
    includes = [local_copy(ROOT / "spice" / "viora_logic.spice", directory),
                local_copy(ROOT / "benches" / "viora_tester.spice", directory)]
    lines = [
        *deck_head("* VIORA whole macro under the production tester"),
        *[f".include {path}" for path in includes],
        "",
        "* ngspice drops trtol from 7 to 1 in any deck with XSPICE devices, which halves every step",
        "* while the rings run. xtrtol restores it. The macro runs at reltol 1e-3, which moves V1 - V2",
        "* by about 1 mV (0.09% duty) over a window and every ring alike by about 0.6%.",
        ".option xtrtol=7 reltol=1e-3",
        *RSHUNT,
        "",
        *SUPPLY,
        "",
        "* MACRO AND TESTER",
        f"xdut VDD VSS IBIAS {PINS} viora",
        f"xtester {PINS} viora_tester",
        "",
        ".save " + " ".join(f"v(xdut.osc{k})" for k in sorted(oscillators)) if oscillators else ".save v(DONE)",
        f".tran 1n {stop_ns:.0f}n",
        ".end",
    ]
    deck = directory / "macro.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def simulate(directory, deck, tester=True):
    """Runs a deck into STEM.raw and STEM.log; a tester deck must also see the tester finish."""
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
    return log, seconds


def ring(waves, oscillator):
    node = waves.get(f"v(xdut.osc{oscillator})", waves.get(f"xdut.osc{oscillator}"))
    if node is None:
        raise JudgeError(f"oscillator {oscillator} was not saved")
    return node


def reference(response, waves, oscillator):
    """Count and duty of one oscillator in a response that ran it alone on both paths."""
    if (response.path1, response.path2) != (oscillator, oscillator):
        raise JudgeError(f"response {response.path1:x}{response.path2:x} is not oscillator {oscillator} alone")
    if abs(response.count1 - response.count2) > 1:
        raise JudgeError(f"oscillator {oscillator} alone counts {response.count1} and {response.count2}")
    time_s, node = waves["time"], ring(waves, oscillator)
    level = float(setting("SIGNOFF_VDD")) / 2
    start = (response.done_ns + REFERENCE_START_NS) * 1e-9
    stop = (response.done_ns + REFERENCE_STOP_NS) * 1e-9
    _, duty = square_wave(time_s, node, level, start, stop)
    return Reference(oscillator, response.count1, duty)


# The survey runs each oscillator alone for one slot, with the sequencer replaced by sources
# behind the same kit buffers. The rings come first in the top level, so the seed draws the
# same mismatch for them as in a macro run.
SLOT_NS = 320.0
SURVEY_FROM_NS, SURVEY_TO_NS = 100.0, 300.0      # measured part of each slot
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


def survey_sequencer():
    """A stand-in for viora_logic that enables oscillator k alone on both paths in slot k."""
    lines = [f".subckt viora_logic {' '.join(logic_ports())}"]
    for k in range(16):
        on, off = 20.0 + SLOT_NS * k, 20.0 + SLOT_NS * k + SLOT_NS - 10.0
        level = f"pwl(0 0 {on}n 0 {on + 0.1:.1f}n {{vdd}} {off}n {{vdd}} {off + 0.1:.1f}n 0)"
        for net in (f"EN{k}", f"SEL1_{k}", f"SEL2_{k}"):
            lines += [f"v{net.lower()} drive_{net.lower()} VSS {level}",
                      f"xbuf_{net.lower()} {net} drive_{net.lower()} VDD VSS sg13g2_buf_1"]
    for net, level in (("GATE1", "0"), ("GATE2", "0"), ("PUMP_RST", "{vdd}"), ("CMP_CLK", "0"), ("CMP_CLR", "{vdd}")):
        lines += [f"v{net.lower()} drive_{net.lower()} VSS {level}",
                  f"xbuf_{net.lower()} {net} drive_{net.lower()} VDD VSS sg13g2_buf_1"]
    outputs = ["FREQ_BIT", "DUTY_BIT", "DONE"] + [f"COUNT{p}_{i}" for p in (1, 2) for i in range(10)]
    lines += [f"r{net.lower()} {net} VSS 1meg" for net in outputs]
    lines.append(".ends viora_logic")
    return lines


def survey(directory, corner, seed):
    quiet = ["CLK", "RST_N", "START"] + [f"CH{i}" for i in range(8)] + [f"TRIM{i}" for i in range(5)] + ["TEST"]
    pins = " ".join("0" if pin in quiet else pin for pin in PINS.split())
    stop_ns = 20.0 + SLOT_NS * 16
    lines = [*deck_head("* VIORA oscillator survey, each ring alone"), "", *SUPPLY,
             f"xdut VDD VSS IBIAS {pins} viora", *RSHUNT, "",
             *survey_sequencer(), "",
             ".save " + " ".join(f"v(xdut.osc{k})" for k in range(16)),
             f".tran 1n {stop_ns:.0f}n", ".end"]
    deck = directory / "survey.sp"
    deck.write_text("\n".join(lines) + "\n")
    _, seconds = simulate(directory, deck, tester=False)
    waves = read_raw(directory / "survey.raw")
    level = float(setting("SIGNOFF_VDD")) / 2
    for k in range(16):
        begin = (20.0 + SLOT_NS * k) * 1e-9
        frequency, duty = square_wave(waves["time"], ring(waves, k), level,
                                      begin + SURVEY_FROM_NS * 1e-9, begin + SURVEY_TO_NS * 1e-9)
        print(f"survey: corner={corner} seed={seed} oscillator={k} count={frequency * WINDOW_US * 1e-6:.2f} "
              f"duty_pct={duty:.4f} freq_mhz={frequency / 1e6:.3f}")
    print(f"macro: survey took {seconds:.0f} s")


def replay(directory, text):
    """Runs a sequence given in full, for make response, and prints what the tester printed."""
    (directory / "sequence.txt").write_text(text.replace("\\n", "\n").strip() + "\n")
    lines = (directory / "sequence.txt").read_text().splitlines()
    responses_run = len(lines) - 1 + (5 if lines[0].startswith("trim") else 0)
    log, seconds = simulate(directory, write_deck(directory, [], responses_run))
    parse_tester(log)
    for line in log.splitlines():
        if line.startswith("tester:"):
            print(line)
    print(f"macro: ngspice took {seconds:.0f} s for {responses_run * 1.28:.2f} us simulated")


def run(directory, corner, seed, challenges):
    plan = read_plan(PLAN, corner, seed, challenges)
    references = sorted({o for pair in plan.challenges for o in pair} - {plan.trim_oscillator})
    alone_pairs = [(k, k) for k in references]
    text = sequence(f"trim {plan.trim_oscillator}", alone_pairs + list(plan.challenges))
    (directory / "sequence.txt").write_text(text)
    responses_run = 5 + len(alone_pairs) + len(plan.challenges)
    log, seconds = simulate(directory, write_deck(directory, {plan.trim_oscillator, *references}, responses_run))
    responses, code = parse_tester(log)
    if len(responses) != responses_run:
        raise JudgeError(f"{len(responses)} responses, {responses_run} expected")

    # TRIM
    trims, alone, asked = responses[:5], responses[5:5 + len(references)], responses[5 + len(references):]
    if any(r.kind != "trim" for r in trims) or any(r.kind != "challenge" for r in alone + asked):
        raise JudgeError("responses are not five trims followed by the challenges")
    if trim_search({r.trim: r.duty_bit for r in trims}) != code:
        raise JudgeError(f"the tester kept code {code}, its decisions give another")
    if any(r.trim != code for r in alone + asked):
        raise JudgeError("a challenge ran at another code than the trimmed one")
    print(f"macro: corner {corner} seed {seed} trim code {code} on oscillator {plan.trim_oscillator}")

    # STANDALONE REFERENCES
    waves = read_raw(directory / "macro.raw")
    table = {plan.trim_oscillator: reference(trims[-1], waves, plan.trim_oscillator)}
    for response, oscillator in zip(alone, references):
        table[oscillator] = reference(response, waves, oscillator)
    for oscillator, ref in sorted(table.items()):
        print(f"macro: oscillator {oscillator} alone: count {ref.count}, duty {ref.duty_pct:.3f}%")

    # BITS
    wrong = checked = 0
    off_plan = []
    for response, first, second, freq, duty in zip(asked, *zip(*plan.challenges), plan.freq_bits, plan.duty_bits):
        verdicts = judge(response, table[first], table[second])
        for verdict, planned in zip(verdicts, (freq, duty)):
            checked += verdict.checked
            wrong += verdict.wrong
            status = "wrong" if verdict.wrong else ("right" if verdict.checked else "not judged")
            print(f"macro: challenge {first:x}{second:x} {verdict.bit} bit {verdict.got}, difference "
                  f"{verdict.difference:+.3f}, expected {verdict.expected}: {status}")
            if not verdict.checked or verdict.expected != planned:
                off_plan.append(f"{first:x}{second:x} {verdict.bit}")
        print(f"macro: challenge {first:x}{second:x} counts {response.count1} {response.count2}")
    simulated_us = responses_run * 1.28
    print(f"macro: ngspice took {seconds:.0f} s for {simulated_us:.1f} us simulated "
          f"({seconds / simulated_us:.0f} s per us)")
    # Counts can agree between seeds, so the trimmed ring's own figures show that mismatch acts.
    trimmed = table[plan.trim_oscillator]
    print(f"trim_code = {code}")
    print(f"trim_ring_duty_pct = {trimmed.duty_pct:.4f}")
    print(f"wrong_bits = {wrong}")
    print(f"checked_bits = {checked}")
    if off_plan:
        raise JudgeError("bits below their threshold or against the survey's plan: " + ", ".join(off_plan)
                         + "; the challenges no longer test both bits both ways, so run make survey")


def main():
    directory = Path(setting("SIGNOFF_DIR"))
    corner, seed = setting("SIGNOFF_CORNER"), int(setting("SIGNOFF_SEED"))
    try:
        if os.environ.get("VIORA_SEQUENCE"):
            replay(directory, os.environ["VIORA_SEQUENCE"])
        elif os.environ.get("VIORA_SURVEY"):
            survey(directory, corner, seed)
        else:
            run(directory, corner, seed, int(float(setting("SIGNOFF_CHALLENGES"))))
    except (JudgeError, WaveformError) as error:
        print(f"macro: error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
