#!/usr/bin/env python3

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import macro  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402
from challenge_plan import read_plan  # noqa: E402
from puf import PufError, phi_magnitude, uniqueness  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = ["model/viora_osc_model.sv", "model/viora_sel_model.sv", "model/viora_pump_model.sv",
                 "model/viora_cmp_model.sv", "model/viora_model.sv", "rtl/viora_logic.sv",
                 "model/viora_model_tb.sv"]

# Ring waveforms are read only at the macro references' settings, where a tenfold tighter reltol
# moves a ring by less than 0.03% duty and 0.1% frequency (design notes). The response also takes
# xtrtol=7, because ngspice drops trtol to 1 in a deck with XSPICE devices, and the references run
# at the default of 7.
RESPONSE_OPTIONS = os.environ.get("VIORA_MODEL_OPTIONS", f"xtrtol=7 {macro.REFERENCE_OPTIONS}")

# The macro's own tester searches its code at typical, so typical has no stored code. V1 - V2 is
# read before the decision, so the code sets only the duty bit of the two responses.
TYPICAL_CODE = 16

FREQ_RANGE_MHZ = (50.0, 250.0)
MIN_GAIN_MV_PER_PCT = 8.0
REFERENCE_MHZ = 100.0        # the model's frequency term is zero here
OFFSET_MHZ = 50.0            # the offset benches' clock
GAIN_STEP = 0.01             # each pump alone up by this duty in its gain window
PHASE = 0.37                 # pump 2 starts this part of pump 1's period later
INSTANCES = 40
TRIM_RING = 0                # the puf bench's instances trim on this ring
PUF_PAIR = (0, 1)            # the puf bench's duty path is measured behind these rings' selector inputs


class ModelError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; run the bench through signoff")
    return value


def cpu_seconds():
    return trim.cpu_seconds()


def report_cpu(part, start):
    now = cpu_seconds()
    print(f"model bench: {part} took {now - start:.1f} s of CPU", file=sys.stderr)
    return now


# FIGURES

@dataclass(frozen=True)
class Ring:
    freq_mhz: float
    duty1_pct: float       # at OUT1, selected on path 1 with path 2 parked on a stopped ring
    duty2_pct: float       # at OUT2, the same on path 2


@dataclass(frozen=True)
class Pump:
    gain_mv_per_pct: float          # over a 1 us window
    curvature_mv_per_pct2: float
    freq_mv_per_mhz: float
    offset_mv: float                # against VREF at 50% duty and 100 MHz


@dataclass(frozen=True)
class Comparator:
    trip16_mv: float
    weights_mv: tuple

    def trip(self, code):
        bits = measure.code_bits(code)
        return (self.trip16_mv - (1 - bits[4]) * self.weights_mv[4]
                + sum(weight for weight, bit in zip(self.weights_mv[:4], bits[:4]) if bit))


@dataclass(frozen=True)
class Spread:
    freq_mean_mhz: float
    freq_sigma_mhz: float
    duty_mean_pct: float
    duty_sigma_pct: float
    correlation: float
    path_sigma_pct: float


# PARAMETER FILE

def _numbers(*values):
    for value in values:
        if not math.isfinite(value):
            raise ModelError(f"parameter {value} is not a number")
    return " ".join(f"{value:.4f}" for value in values)


def _common_records(coupling, pumps, comparator):
    lines = [f"coupling {_numbers(*coupling)}"]
    for index in (1, 2):
        pump = pumps[index]
        lines.append(f"pump {index} " + _numbers(pump.gain_mv_per_pct, pump.curvature_mv_per_pct2,
                                                  pump.freq_mv_per_mhz, pump.offset_mv))
    if len(comparator.weights_mv) != 5:
        raise ModelError(f"{len(comparator.weights_mv)} trim weights, five expected")
    lines.append(f"cmp {_numbers(comparator.trip16_mv, *comparator.weights_mv)}")
    return lines


def params_text(rings, coupling, pumps, comparator):
    """The model's parameter file for one instance with every ring given."""
    if sorted(rings) != list(range(16)):
        raise ModelError(f"rings {sorted(rings)} given, 0 to 15 expected")
    lines = [f"ring {k} {_numbers(rings[k].freq_mhz, rings[k].duty1_pct, rings[k].duty2_pct)}" for k in range(16)]
    return "\n".join(lines + _common_records(coupling, pumps, comparator)) + "\n"


def drawn_params_text(spread, seed, coupling, pumps, comparator, drifts=None):
    """The model's parameter file for one instance drawn from a sample's spreads, with the rings'
    drift to each end of the temperature range if drifts is given."""
    lines = [f"rings {_numbers(spread.freq_mean_mhz, spread.freq_sigma_mhz, spread.duty_mean_pct, spread.duty_sigma_pct, spread.correlation, spread.path_sigma_pct)}",
             f"seed {int(seed)}"]
    if drifts is not None:
        lines += drifts.records()
    return "\n".join(lines + _common_records(coupling, pumps, comparator)) + "\n"


def pair_rings(measured, pair):
    """All sixteen rings for the model: the pair's as measured, the others at the pair's mean."""
    first, second = (measured[k] for k in pair)
    mean = Ring(*(0.5 * (a + b) for a, b in zip((first.freq_mhz, first.duty1_pct, first.duty2_pct),
                                                (second.freq_mhz, second.duty1_pct, second.duty2_pct))))
    return {k: measured[k] if k in pair else mean for k in range(16)}


# PUMP FIT

@dataclass(frozen=True)
class Window:
    duty_pct: float       # at the pump input, over the whole periods of the window
    freq_mhz: float
    span_us: float        # enable high
    level_mv: float       # pump output against VREF after the window


def fit_pumps(readings):
    """Offset, gain and frequency term of both pumps from the four windows of pump_plan.

    Each window gives both pumps' levels, read at one instant. The comparator sees V1 - V2 only,
    and a step of one pump also moves VREF and with it both levels alike, so each pump's gain is
    the step that its own duty makes in V1 - V2 (windows 3 and 4 against window 2). Offset and
    frequency term then come from the two windows at 50% (50 MHz and the rings' frequencies). The
    model takes V - VREF = offset + gain (D - 50) (T / 1 us) + F (f - 100), with no curvature, which
    the duty bench's linearity row shows small over a few percent of duty.
    """
    if len(readings) != 4 or not all(len(reading) == 2 for reading in readings):
        raise ModelError("a pump fit needs four windows of both pumps")
    values = [(w.duty_pct, w.freq_mhz, w.span_us, w.level_mv) for reading in readings for w in reading]
    if not all(math.isfinite(v) for row in values for v in row):
        raise ModelError("a pump fit needs finite windows")

    def drive(window):
        return (window.duty_pct - 50.0) * window.span_us

    # GAINS
    base = readings[1]
    rows, changes = [], []
    for stepped in readings[2:]:
        rows.append([drive(stepped[0]) - drive(base[0]), -(drive(stepped[1]) - drive(base[1]))])
        changes.append((stepped[0].level_mv - stepped[1].level_mv) - (base[0].level_mv - base[1].level_mv))
    matrix = np.array(rows)
    if abs(np.linalg.det(matrix)) < 0.25:
        raise ModelError("the step windows do not move each pump alone")
    gains = np.linalg.solve(matrix, np.array(changes))

    # OFFSETS AND FREQUENCY TERMS
    pumps = {}
    for index, gain in zip((1, 2), gains):
        low, high = readings[0][index - 1], readings[1][index - 1]
        if abs(high.freq_mhz - low.freq_mhz) < 5.0:
            raise ModelError(f"windows at {low.freq_mhz:.1f} and {high.freq_mhz:.1f} MHz cannot give a frequency term")
        levels = [w.level_mv - gain * drive(w) for w in (low, high)]
        frequency = (levels[1] - levels[0]) / (high.freq_mhz - low.freq_mhz)
        offset = levels[1] - frequency * (high.freq_mhz - REFERENCE_MHZ)
        pumps[index] = Pump(float(gain), 0.0, float(frequency), float(offset))
    return pumps


def pump_level(pump, duty_pct, freq_mhz, span_us=1.0):
    return (pump.offset_mv + pump.gain_mv_per_pct * (duty_pct - 50.0) * span_us
            + pump.curvature_mv_per_pct2 * (duty_pct - 50.0) ** 2 + pump.freq_mv_per_mhz * (freq_mhz - REFERENCE_MHZ))


# VALIDITY

def validity_faults(rings, pumps, comparator, freq_mhz):
    """Where a measured figure lies outside the model's range, one line each.

    rings maps a name to a frequency in MHz. The untrimmed level (V1 - V2 at equal duty at
    freq_mhz) must lie between the trips at codes 0 and 31, so that some code cancels it.
    """
    faults = []
    low, high = FREQ_RANGE_MHZ
    for name, frequency in rings.items():
        if not low <= frequency <= high:
            faults.append(f"{name} runs at {frequency:.3f} MHz, outside {low:g} to {high:g} MHz")
    for index, pump in pumps.items():
        if not pump.gain_mv_per_pct >= MIN_GAIN_MV_PER_PCT:
            faults.append(f"pump {index} gain {pump.gain_mv_per_pct:.3f} mV/% is below {MIN_GAIN_MV_PER_PCT:g}")
    level = untrimmed_level(pumps, freq_mhz)
    bottom, top = sorted((comparator.trip(0), comparator.trip(measure.TOP_CODE)))
    if not bottom <= level <= top:
        faults.append(f"untrimmed V1 - V2 {level:.3f} mV lies outside the trim range {bottom:.3f} to {top:.3f} mV")
    return faults


def untrimmed_level(pumps, freq_mhz):
    return pump_level(pumps[1], 50.0, freq_mhz) - pump_level(pumps[2], 50.0, freq_mhz)


# TRANSISTOR SIDE

def duty_difference(difference_mv, pumps):
    """A V1 - V2 difference in % duty, over the mean of the two pumps' gains."""
    gain = 0.5 * (pumps[1].gain_mv_per_pct + pumps[2].gain_mv_per_pct)
    if not gain > 0:
        raise ModelError(f"mean pump gain {gain} mV/% must be positive")
    return difference_mv / gain


def duty_error(transistor_pct, model_pct):
    return abs(transistor_pct - model_pct)


# MODEL RUNS

RESPONSE_FIELDS = ("kind", "ch", "trim", "cycles", "freq_bit", "duty_bit", "count1", "count2", "v1_mv", "v2_mv",
                   "trip_mv", "duty1_pct", "duty2_pct")
_FIELD = re.compile(r"(\w+)=(\S+)")


def parse_model_responses(text):
    """Every 'model: response' line of a model run, as dicts of numbers, after checking it finished."""
    if not any(line.strip() == "model: finished" for line in text.splitlines()):
        raise ModelError("the model did not finish")
    found = []
    for line in text.splitlines():
        if not line.startswith("model: response "):
            continue
        fields = dict(_FIELD.findall(line))
        missing = [key for key in RESPONSE_FIELDS if key not in fields]
        if missing:
            raise ModelError(f"model line without {', '.join(missing)}: {line}")
        try:
            parsed = {"kind": fields["kind"], "ch": int(fields["ch"], 16)}
            for key in ("trim", "cycles", "freq_bit", "duty_bit", "count1", "count2"):
                parsed[key] = int(fields[key])
            for key in ("v1_mv", "v2_mv", "trip_mv", "duty1_pct", "duty2_pct"):
                parsed[key] = float(fields[key])
        except ValueError as error:
            raise ModelError(f"garbled model line: {line}") from error
        if not all(math.isfinite(parsed[key]) for key in ("v1_mv", "v2_mv", "trip_mv", "duty1_pct", "duty2_pct")):
            raise ModelError(f"model line with a value that is not a number: {line}")
        found.append(parsed)
    return found


def parse_response_bits(text):
    """Trim code and the 240 bits of a whole-response run of the model."""
    if not any(line.strip() == "model: finished" for line in text.splitlines()):
        raise ModelError("the model did not finish")
    matches = re.findall(r"^model: response_bits code=(\d+) bits=(\S*)\s*$", text, re.M)
    if len(matches) != 1:
        raise ModelError(f"{len(matches)} response_bits lines, one expected")
    code, bits = matches[0]
    if len(bits) != 240 or set(bits) - {"0", "1"} or not 0 <= int(code) <= measure.TOP_CODE:
        raise ModelError(f"garbled response_bits line: code {code}, {len(bits)} characters")
    return int(code), [int(bit) for bit in bits]


def build_model(directory):
    target = directory.resolve() / "viora_model_tb.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-s", "viora_model_tb", "-o", str(target), *sources],
                            cwd=directory, capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise ModelError(f"iverilog failed on the model: {result.stderr.strip()[-2000:]}")
    return target


def run_model(directory, compiled, params, *arguments):
    result = subprocess.run(["vvp", "-n", str(compiled), f"+params={params}", *arguments],
                            cwd=directory, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output.upper().replace("$FATAL", ""):
        raise ModelError(f"the model run stopped (exit {result.returncode}): {output.strip()[-1500:]}")
    return output


# THE PAIR INSTANCE
# The agreement row's instance is the pair alone: the bias and the duty path first, then both
# selectors and the pair's two rings, with the macro's wire loads on every net that it keeps and
# the stopped rings' selector inputs tied to VSS. A sample's draws follow the order of the devices,
# so the pump and comparator decks, which hold the bias and the duty path ahead of their drivers
# (duty_first), take the same draws as the ring and response decks, and none of them carries the
# fourteen idle rings that tripled the cost of the first attempt (design notes, Model bench).

FIRST = ("xbias", "xduty")


def macro_body():
    """The element lines of the viora subcircuit in spice/viora.spice, in their order."""
    lines, inside = [], False
    for line in (ROOT / "spice" / "viora.spice").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "viora"]:
            inside = True
        elif words[:2] == [".ends", "viora"]:
            inside = False
        elif inside and words and not line.startswith("*"):
            if line.startswith("+"):
                raise ModelError("spice/viora.spice continues an element line, which pair_netlist cannot read")
            lines.append(line)
    if not lines:
        raise ModelError("spice/viora.spice holds no viora subcircuit")
    return lines


def pair_netlist(pair, rings=True):
    """Bias, duty path, selectors and the two rings of the pair, with their wire loads, duty path
    first. Without rings, the ring outputs are left for the deck to drive."""
    first, second = pair
    if first == second or not all(0 <= k < 16 for k in pair):
        raise ModelError(f"pair {pair} is not two of the sixteen rings")
    with_rings, rings = rings, {f"OSC{k}" for k in pair}
    body = {line.split()[0].lower(): line for line in macro_body()}
    for name in (*FIRST, "xsel1", "xsel2", f"xosc{first}", f"xosc{second}"):
        if name not in body:
            raise ModelError(f"spice/viora.spice has no {name}")
    kept = [body["xbias"], body["xduty"]]
    for path in (1, 2):
        words = body[f"xsel{path}"].split()
        kept.append(" ".join(["VSS" if word.startswith("OSC") and word not in rings else word for word in words]))
    if with_rings:
        kept += [body[f"xosc{first}"], body[f"xosc{second}"]]
    nets = rings | {f"EN{k}" for k in pair} | {"OUT1", "OUT2", "GATE1", "GATE2", "PUMP_RST", "CMP_CLK", "CMP_CLR"}
    nets |= {f"SEL{path}_{k}" for path in (1, 2) for k in range(16)}
    kept += [line for name, line in body.items() if name.startswith("xw_") and line.split()[1] in nets]
    return kept


PAIR_FLOP = ".model pair_flop d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0"


def pair_drivers(pair, enables, windows=()):
    """The logic's part in a pair deck: enables and selects behind kit buffers, the counters' load,
    and, for each window (start, stop) in ns, PUMP_RST released 20 ns before it and each path's
    GATE from a two-flop synchroniser on its own ring input, as the logic's viora_logic_path
    clocks it, so that each pump integrates whole cycles. PUMP_RST is raised again RESET_AFTER_NS
    after a window, unless it is the last. enables maps each ring to the PWL of its EN line."""
    lines = [".model pair_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
             ".model pair_in2 adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p",
             ".model pair_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p",
             PAIR_FLOP]
    levels = {f"EN{k}": enables[k] for k in pair}
    levels |= {f"SEL{path}_{k}": ("{vdd}" if k == pair[path - 1] else "0") for path in (1, 2) for k in range(16)}
    levels |= {"CMP_CLK": "0", "CMP_CLR": "{vdd}"}
    if not windows:
        levels |= {"PUMP_RST": "{vdd}", "GATE1": "0", "GATE2": "0"}
    else:
        reset, window = ["0 {vdd}"], ["0 0"]
        for index, (start, stop) in enumerate(windows):
            reset += [f"{start - 20:.1f}n {{vdd}}", f"{start - 19.9:.1f}n 0"]
            if index < len(windows) - 1:
                reset += [f"{stop + RESET_AFTER_NS:.1f}n 0", f"{stop + RESET_AFTER_NS + 0.1:.1f}n {{vdd}}"]
            window += [f"{start:.1f}n 0", f"{start + 0.1:.1f}n {{vdd}}", f"{stop:.1f}n {{vdd}}", f"{stop + 0.1:.1f}n 0"]
        levels["PUMP_RST"] = f"pwl({' '.join(reset)})"
        lines += [f"vwindow WINDOW VSS pwl({' '.join(window)})",
                  "awindow [WINDOW OUT1] [d_window d_out1] pair_in", "aout2 [OUT2] [d_out2] pair_in2"]
        for path in (1, 2):
            lines += [f"ameta{path} d_window d_out{path} null null d_meta{path} null pair_flop",
                      f"agate{path} d_meta{path} d_out{path} null null d_gate{path} null pair_flop",
                      f"agate{path}_out [d_gate{path}] [GATE{path}] pair_out"]
    for net, level in levels.items():
        lines += [f"v{net.lower()} drive_{net.lower()} VSS {level}",
                  f"xbuf_{net.lower()} {net} drive_{net.lower()} VDD VSS sg13g2_buf_1"]
    lines += [f"vtrim{bit} TRIM{bit} VSS {'{vdd}' if level else 0}" for bit, level in enumerate(measure.code_bits(TYPICAL_CODE))]
    # Each path clocks four flops in the synthesised logic (about 11 fF), as in the logic's wrapper.
    lines += [f"xload_out{path} out{path}_load OUT{path} VDD VSS sg13g2_inv_4" for path in (1, 2)]
    lines.append("rcmp_out CMP_OUT VSS 1meg")
    return lines


def wrapped_pwl(name, node, points):
    """A PWL source over continuation lines, times in ns to the femtosecond."""
    pairs = [f"{time:.6f}n {level}" for time, level in points]
    rows = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return [f"{name} {node} VSS pwl({rows[0]}", *[f"+ {row}" for row in rows[1:]], "+ )"]


def run_deck(directory, name, lines):
    """Writes NAME.sp, runs it without a tester and returns its waves; a stopped run fails."""
    deck = directory / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    try:
        log, _, _ = macro.simulate(directory, deck, tester=False)
    except measure.JudgeError as error:
        raise ModelError(str(error)) from error
    if re.search(r"timestep too small|simulation\(s\) aborted", log, re.I):
        raise ModelError(f"ngspice stopped in {deck.name}")
    return measure.read_raw(directory / f"{name}.raw")


def pair_deck(directory, name, pair, enables, saves, stop_ns, windows=(), drivers=(), options=None):
    """Runs one pair deck and returns its waves. Given drivers (deck lines that drive the ring
    outputs), the rings themselves are left out."""
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / macro.STDCELLS
    lines = [f"* VIORA pair {pair[0]:x}{pair[1]:x} for the model", f".include {setting('SIGNOFF_HEADER')}",
             f".include {setting('SIGNOFF_NETLIST')}", f".include {cells}", "", *macro.SUPPLY, "",
             "* PAIR INSTANCE", *pair_netlist(pair, rings=not drivers), *macro.BIAS_PIN, "", "* LOGIC STAND-IN",
             *pair_drivers(pair, enables, windows), *drivers, *macro.RSHUNT, f".option {options or RESPONSE_OPTIONS}", "",
             ".save " + " ".join(f"v({node})" for node in saves), f".tran 1n {stop_ns:.0f}n", ".end"]
    waves = run_deck(directory, name, lines)
    if waves["time"][-1] < (stop_ns - 1.0) * 1e-9:
        raise ModelError(f"{name}.sp stopped at {waves['time'][-1]:.4e} s")
    return waves


def slot_span(index):
    begin = (20.0 + macro.SLOT_NS * index) * 1e-9
    return begin + macro.SLOT_FROM_NS * 1e-9, begin + macro.SLOT_TO_NS * 1e-9


def slot_enable(index):
    on, off = 20.0 + macro.SLOT_NS * index, 20.0 + macro.SLOT_NS * (index + 1) - 10.0
    return f"pwl(0 0 {on}n 0 {on + 0.1:.1f}n {{vdd}} {off}n {{vdd}} {off + 0.1:.1f}n 0)"


def pair_on_paths(directory, pair):
    """Each ring of the pair alone at OUT of the path that it takes, the other selector parked on
    its stopped partner, in the pair instance.

    A ring's duty on the path that it does not take is not run, and the model file repeats the
    measured one there, because the model instance answers only this pair.
    """
    waves = pair_deck(directory, "rings", pair, {pair[0]: slot_enable(0), pair[1]: slot_enable(1)},
                      ["OUT1", "OUT2"], 20.0 + 2 * macro.SLOT_NS)
    level = float(setting("SIGNOFF_VDD")) / 2
    rings = {}
    for index, oscillator in enumerate(pair):
        path = index + 1
        frequency, duty = measure.square_wave(waves["time"], waves[f"v(out{path})"], level, *slot_span(index))
        rings[oscillator] = Ring(frequency * 1e-6, duty, duty)
        print(f"model: ring {oscillator} at OUT{path} {frequency * 1e-6:.3f} MHz {duty:.4f}% "
              f"(pair instance, path {3 - path} parked on {pair[1 - index]})")
    return rings


def ring_deck(directory, name, sequencer, saves, stop_ns):
    """A whole-macro deck with the sequencer in place of the logic, at the references' settings."""
    quiet = ["CLK", "RST_N", "START"] + [f"CH{i}" for i in range(8)] + [f"TRIM{i}" for i in range(5)] + ["TEST"]
    pins = " ".join("0" if pin in quiet else pin for pin in macro.PINS.split())
    lines = [*macro.deck_head("* VIORA rings alone for the model"), "", *macro.SUPPLY,
             f"xdut VDD VSS IBIAS {pins} viora", *macro.BIAS_PIN, *macro.RSHUNT,
             f".option {macro.REFERENCE_OPTIONS}", "", *sequencer, "",
             ".save " + " ".join(f"v({node})" for node in saves), f".tran 1n {stop_ns:.0f}n", ".end"]
    return run_deck(directory, name, lines)


def all_rings_sequencer():
    """Every ring enabled for one slot, no ring selected."""
    on, off = 20.0, 20.0 + macro.SLOT_NS - 10.0
    running = f"pwl(0 0 {on}n 0 {on + 0.1:.1f}n {{vdd}} {off}n {{vdd}} {off + 0.1:.1f}n 0)"
    return macro.source_sequencer(lambda net: running if net.startswith("EN") else "0")


def all_rings(directory):
    """Frequency (MHz) and duty (%) of all sixteen rings running at once, on their own nodes."""
    waves = ring_deck(directory, "rings", all_rings_sequencer(), [f"xdut.osc{k}" for k in range(16)],
                      20.0 + macro.SLOT_NS)
    level = float(setting("SIGNOFF_VDD")) / 2
    figures = []
    for k in range(16):
        frequency, duty = measure.square_wave(waves["time"], waves[f"v(xdut.osc{k})"], level, *slot_span(0))
        figures.append((frequency * 1e-6, duty))
    return figures


def spread(figures, path_sigma=0.0):
    """Means, sigmas and correlation of ring frequency and duty."""
    if len(figures) < 3:
        raise ModelError(f"{len(figures)} rings cannot give a spread")
    frequencies = np.array([f for f, _ in figures], dtype=float)
    duties = np.array([d for _, d in figures], dtype=float)
    if not np.all(np.isfinite(frequencies)) or not np.all(np.isfinite(duties)):
        raise ModelError("a ring figure is not a number")
    if np.std(frequencies) == 0 or np.std(duties) == 0:
        raise ModelError("identical rings give no correlation")
    return Spread(float(np.mean(frequencies)), float(np.std(frequencies, ddof=1)), float(np.mean(duties)),
                  float(np.std(duties, ddof=1)), float(np.corrcoef(frequencies, duties)[0, 1]), path_sigma)


# DUTY PATH ON TRANSISTORS

def duty_first(text):
    """A duty path deck whose bias and duty path come ahead of every other instance, as in the
    pair instance, so that both take the same draws."""
    lines = text.splitlines()
    names = [line.split()[0].lower() if line.strip() else "" for line in lines]
    if [names.count(name) for name in FIRST] != [1, 1] or names.index("xbias") > names.index("xduty"):
        raise ModelError("the duty path deck no longer places one xbias ahead of one xduty")
    instances = [index for index, name in enumerate(names) if name.startswith("x")]
    ordered = [lines[names.index(name)] for name in FIRST] + [lines[index] for index in instances
                                                              if names[index] not in FIRST]
    for index, line in zip(instances, ordered):
        lines[index] = line
    return "\n".join(lines) + "\n"




# PUMP WINDOWS
# Both pumps are measured in the pair instance itself, with a kit buffer driven by a source in
# place of each ring, so that the pumps take their inputs through the selectors, with their edges
# and loads, and their gates from the synchroniser, as in the response. Fed from sources directly
# and gated while their inputs were low, the first windows put the pump offsets of slow sample 2
# 3.7 mV from the transistors' (design notes, Model bench).
#
# Each window repeats the response's timing: the inputs start at 20 ns, PUMP_RST falls at 160 ns,
# the window is open from 180 to 1180 ns, and PUMP_RST rises again RESET_AFTER_NS after it. A reset
# shares the held levels with VREF, which then settles with about 220 ns (slow_cold), so the next
# window starts RESET_NS later, and VREF at each release must lie within START_LIMIT_MV of VREF at
# the first, which follows the operating point.
RESET_AFTER_NS = 120.0
RESET_NS = 2000.0
START_LIMIT_MV = 0.1
WINDOW_OPTIONS = os.environ.get("VIORA_WINDOW_OPTIONS", "xtrtol=7 method=trap reltol=1e-4")


def window_origins(count):
    span = RESPONSE_START_NS + RESPONSE_WINDOW_NS + RESET_AFTER_NS + RESET_NS
    return [index * span for index in range(count)]


def window_drive(plan, vdd):
    """Rising and falling source edges (ns) for each path over the windows of plan, each a pair
    ((period 1, duty 1), (period 2, duty 2)) with periods in ns. Path 2 starts PHASE of path 1's
    period later, so that the two inputs' edges do not fall together, as they never do for long
    between two rings at different frequencies."""
    points = {1: [(0.0, 0)], 2: [(0.0, 0)]}
    for origin, window in zip(window_origins(len(plan)), plan):
        end = origin + RESPONSE_START_NS + RESPONSE_WINDOW_NS + RESET_AFTER_NS
        for path, (period, duty) in enumerate(window, start=1):
            rise = origin + 20.0 + (path - 1) * PHASE * window[0][0]
            while rise + period < end:
                fall = rise + duty * period
                points[path] += [(rise, 0), (rise + 0.1, vdd), (fall, vdd), (fall + 0.1, 0)]
                rise += period
    return points


def pump_plan(freq1_mhz, freq2_mhz):
    """Four windows, each pump at its own ring's frequency: both at 50 MHz and 50%, both at their
    rings' frequencies and 50%, then pump 1 and pump 2 each stepped alone by GAIN_STEP. Each step
    window repeats the equal window for the other pump, which shows how far one pump's duty moves
    the other's level. Periods in ns."""
    periods = (1e3 / freq1_mhz, 1e3 / freq2_mhz)
    offset = 1e3 / OFFSET_MHZ
    return [((offset, 0.5), (offset, 0.5)),
            tuple((period, 0.5) for period in periods),
            ((periods[0], 0.5 + GAIN_STEP), (periods[1], 0.5)),
            ((periods[0], 0.5), (periods[1], 0.5 + GAIN_STEP))]


def pump_windows(directory, pair, plan, name="pumps"):
    """Both pumps' readings in each window of plan, from one run of the pair instance."""
    vdd = float(setting("SIGNOFF_VDD"))
    edges = window_drive(plan, vdd)
    drivers = []
    for path, oscillator in enumerate(pair, start=1):
        drivers += wrapped_pwl(f"vring{oscillator}", f"ring{oscillator}_source", edges[path])
        drivers.append(f"xring{oscillator} OSC{oscillator} ring{oscillator}_source VDD VSS sg13g2_buf_1")
    origins = window_origins(len(plan))
    windows = [(origin + RESPONSE_START_NS, origin + RESPONSE_START_NS + RESPONSE_WINDOW_NS) for origin in origins]
    enables = {k: "{vdd}" for k in pair}
    waves = pair_deck(directory, name, pair, enables, ["OUT1", "OUT2", "GATE1", "GATE2", "xduty.v1", "xduty.v2", "VREF"],
                      windows[-1][1] + 2 * RESET_AFTER_NS, windows, drivers, WINDOW_OPTIONS)
    time = waves["time"]
    level = 0.5 * vdd
    released = [np.interp((start - 21.0) * 1e-9, time, waves["v(vref)"]) for start, _ in windows]
    for index, value in enumerate(released):
        if abs(value - released[0]) > START_LIMIT_MV * 1e-3:
            raise ModelError(f"VREF at the release of window {index + 1} lay {1000 * (value - released[0]):+.3f} mV "
                             "from VREF at the first, so the reset before it was too short")
    readings = []
    for origin, (start, stop) in zip(origins, windows):
        inside = (time >= origin * 1e-9) & (time <= (stop + RESET_AFTER_NS) * 1e-9)
        part = {key: wave[inside] for key, wave in waves.items()}
        gates = [gated_window(part["time"], part[f"v(gate{path})"], level) for path in (1, 2)]
        at = max(fall for _, fall in gates) + HOLD_NS * 1e-9
        reference = np.interp(at, time, waves["v(vref)"])
        reading = []
        for path, (begin, end) in enumerate(gates, start=1):
            frequency, duty = measure.square_wave(time, waves[f"v(out{path})"], level, begin, end)
            held = np.interp(at, time, waves[f"v(xduty.v{path})"]) - reference
            reading.append(Window(duty, frequency * 1e-6, (end - begin) * 1e6, 1000.0 * float(held)))
        readings.append(reading)
    return readings


def duty_path(directory, pair, freq1_mhz, freq2_mhz):
    """Both pumps from the four windows of pump_plan, in the pair instance."""
    readings = pump_windows(directory, pair, pump_plan(freq1_mhz, freq2_mhz))
    for index in (1, 2):
        for window in (reading[index - 1] for reading in readings):
            print(f"model: pump {index} window {window.freq_mhz:.3f} MHz {window.duty_pct:.4f}% for "
                  f"{window.span_us:.4f} us: {window.level_mv:+.4f} mV against VREF")
        # The window in which the other pump stepped repeats the equal window for this one.
        moved = readings[4 - index][index - 1].level_mv - readings[1][index - 1].level_mv
        print(f"model: pump {index} level moved {moved:+.4f} mV while the other pump stepped by {100 * GAIN_STEP:+.2f}%")
    return fit_pumps(readings)


def comparator(directory):
    """Trip at code 16 and the five weights from the trim bench's characterisation of codes 15 to 24."""
    env = dict(os.environ)
    header = setting("SIGNOFF_HEADER")

    # The trim bench's runs write their decks through trim.deck, which is wrapped for these runs
    # only, so that the comparator takes the pair instance's draws.
    plain = trim.deck
    trim.deck = lambda *arguments, **keywords: duty_first(plain(*arguments, **keywords))
    try:
        window = trim.window_run(header, env, "window")
        work = trim.Characterisation(header, env, window, search=False)
        for code in trim.WEIGHT_CODES:
            work.add(code, fine=False)
        work.until_done()
    finally:
        trim.deck = plain
    trips = {code: work.trips[code].value for code in trim.WEIGHT_CODES}
    weights = trim.weights(trips)
    print(f"model: comparator from {work.runs} runs and {work.decisions} decisions, trips "
          + ", ".join(f"{code}: {1000 * value:+.4f} mV" for code, value in trips.items()))
    return Comparator(1000.0 * trips[16], tuple(1000.0 * weight for weight in weights))


def print_parameters(pumps, comparator_figures):
    for index in (1, 2):
        pump = pumps[index]
        print(f"model: pump {index} gain {pump.gain_mv_per_pct:.4f} mV/%, frequency term "
              f"{pump.freq_mv_per_mhz:+.5f} mV/MHz, offset {pump.offset_mv:+.4f} mV at 100 MHz (extracted duty path)")
        print(f"pump{index}_gain_mv_per_pct = {pump.gain_mv_per_pct:.4f}")
        print(f"pump{index}_offset_mv = {pump.offset_mv:.4f}")
        print(f"pump{index}_freq_mv_per_mhz = {pump.freq_mv_per_mhz:.5f}")
    print(f"trip16_mv = {comparator_figures.trip16_mv:.4f}")
    for bit, weight in enumerate(comparator_figures.weights_mv):
        print(f"weight{bit}_mv = {weight:.4f}")


def refuse(faults):
    if faults:
        raise ModelError("measured figures lie where the model is not valid: " + "; ".join(faults))


# MODEL AGAINST TRANSISTORS

# The pair's response: the rings start at 20 ns, the window opens eight CLK cycles later (SETTLE)
# and lasts fifty (WINDOW), and V1 - V2 is read HOLD_NS after the later gate falls, as the pump
# windows read each level.
RESPONSE_START_NS, RESPONSE_WINDOW_NS, HOLD_NS = 180.0, 1000.0, 50.0


def gated_window(time, gate, level):
    """The one rise and the one fall of a gate, in seconds."""
    rises = measure.crossings(np.asarray(time), np.asarray(gate), level, rising=True)
    falls = measure.crossings(np.asarray(time), np.asarray(gate), level, rising=False)
    if len(rises) != 1 or len(falls) != 1 or not falls[0] > rises[0]:
        raise ModelError(f"a gate rose {len(rises)} and fell {len(falls)} times, once each expected")
    return rises[0], falls[0]


def held_difference(time, v1, v2, gates, level, after_s=HOLD_NS * 1e-9):
    """V1 - V2 after_s after the later of the two gates has fallen."""
    if not all(len(wave) == len(time) for wave in (v1, v2, *gates)) or len(time) < 2:
        raise ModelError("time, V1, V2 and the gates must be arrays of one length, two points or more")
    at = max(gated_window(time, gate, level)[1] for gate in gates) + after_s
    if at > time[-1]:
        raise ModelError("the run ended before V1 - V2 could be read")
    return float(np.interp(at, time, v1) - np.interp(at, time, v2))


def transistor_response(directory, pair):
    """V1 - V2 (mV) of the pair's rings through the selectors into the drawn duty path, both rings
    running and each gate synchronised to its own ring, at the references' converged settings."""
    start, stop = RESPONSE_START_NS, RESPONSE_START_NS + RESPONSE_WINDOW_NS
    on = "pwl(0 0 20n 0 20.1n {vdd})"
    waves = pair_deck(directory, "response", pair, {k: on for k in pair},
                      ["OUT1", "OUT2", "GATE1", "GATE2", "xduty.v1", "xduty.v2"], stop + 100.0, windows=[(start, stop)])
    time = waves["time"]
    level = float(setting("SIGNOFF_VDD")) / 2
    gates = [waves[f"v(gate{path})"] for path in (1, 2)]
    figures = []
    for path, gate in zip((1, 2), gates):
        begin, end = gated_window(time, gate, level)
        rises = measure.crossings(time, waves[f"v(out{path})"], level, rising=True)
        cycles = int(np.sum((rises > begin) & (rises < end)))
        frequency, duty = measure.square_wave(time, waves[f"v(out{path})"], level, begin, end)
        figures.append((cycles, frequency * 1e-6, duty))
    difference = held_difference(time, waves["v(xduty.v1)"], waves["v(xduty.v2)"], gates, level)
    print(f"model: transistor response {pair[0]:x}{pair[1]:x}: gated cycles {figures[0][0]} {figures[1][0]}, "
          f"in the gates OUT {figures[0][1]:.3f} {figures[1][1]:.3f} MHz, {figures[0][2]:.4f} {figures[1][2]:.4f}%, "
          f"V1 - V2 {1000 * difference:+.4f} mV")
    return 1000.0 * difference


def model_response(directory, params, pair, code):
    compiled = build_model(directory)
    sequence = directory / "model_sequence.txt"
    sequence.write_text(macro.sequence(f"fixed {code}", [pair]))
    output = run_model(directory, compiled, params, f"+sequence={sequence.name}")
    (directory / "model.log").write_text(output)
    responses = [r for r in parse_model_responses(output) if r["kind"] == "challenge"]
    if len(responses) != 1:
        raise ModelError(f"{len(responses)} challenge responses from the model, one expected")
    response = responses[0]
    if response["ch"] != pair[0] * 16 + pair[1] or response["trim"] != code or response["cycles"] != measure.RESPONSE_CYCLES:
        raise ModelError(f"the model answered another challenge, code or length: {response}")
    print(f"model: model response {pair[0]:x}{pair[1]:x} at code {code}: counts {response['count1']} "
          f"{response['count2']}, bits {response['freq_bit']}{response['duty_bit']}, duties {response['duty1_pct']:.4f} "
          f"{response['duty2_pct']:.4f}%, V1 - V2 {response['v1_mv'] - response['v2_mv']:+.4f} mV")
    return response["v1_mv"] - response["v2_mv"]


def agreement(directory, corner, seed):
    start = cpu_seconds()
    plan = read_plan(macro.PLAN, corner, seed, 1)
    pair = plan.challenges[0]
    # The pair instance draws its own mismatch, so the macro's stored code does not apply to it.
    # V1 - V2 is read before any decision, so the code sets only the model's duty bit.
    code = TYPICAL_CODE
    print(f"model: corner {corner} seed {seed} pair {pair[0]:x}{pair[1]:x} (the macro plan's first) code {code}")

    # RINGS
    measured = pair_on_paths(directory, pair)
    start = report_cpu("rings of the pair on each path", start)

    # DUTY PATH
    frequencies = [measured[k].freq_mhz for k in pair]
    pumps = duty_path(directory, pair, *frequencies)
    start = report_cpu("pump windows", start)
    trips = comparator(directory)
    start = report_cpu("comparator", start)
    print_parameters(pumps, trips)

    # PARAMETERS
    refuse(validity_faults({f"ring {k}": measured[k].freq_mhz for k in pair}, pumps, trips, sum(frequencies) / 2))
    params = directory / "params.txt"
    params.write_text(params_text(pair_rings(measured, pair), (0.0, 0.0), pumps, trips))

    # TRANSISTORS
    transistor_mv = transistor_response(directory, pair)
    start = report_cpu("transistor response", start)

    # MODEL
    model_mv = model_response(directory, params, pair, code)
    report_cpu("model", start)

    transistor_pct = duty_difference(transistor_mv, pumps)
    model_pct = duty_difference(model_mv, pumps)
    print(f"transistor_difference_pct = {transistor_pct:.4f}")
    print(f"model_difference_pct = {model_pct:.4f}")
    print(f"duty_error_pct = {duty_error(transistor_pct, model_pct):.4f}")


# PUF STATISTICS
# The rings are run again at each end of the temperature range with the same deck and seed, so
# with the same mismatch, and the model moves each drawn ring by what the sixteen rings did. The
# pumps and the comparator keep their 27 C fit at both ends.

from puf import DUTY_BITS, FREQ_BITS, flip_percent  # noqa: E402

BASE_TEMP_C = 27.0
END_TEMPS_C = (-40.0, 105.0)
_TEMP_LINE = re.compile(r"^[ \t]*\.temp[ \t]+(\S*)[ \t]*$", re.M | re.I)


@dataclass(frozen=True)
class Drift:
    temp_c: float
    freq_change_pct: float          # mean relative change from 27 C
    freq_follow: float              # per % of a ring's own deviation from the mean at 27 C
    freq_sigma_pct: float           # of a ring's own change about the two terms above
    duty_change_pct: float
    duty_follow: float
    duty_sigma_pct: float


@dataclass(frozen=True)
class Drifts:
    ends: tuple
    freq_correlation: float         # of a ring's own change at the two ends
    duty_correlation: float

    def records(self):
        if len(self.ends) != 2 or self.ends[0].temp_c == self.ends[1].temp_c:
            raise ModelError("the model takes a drift at each of two temperatures")
        lines = [f"drift {end.temp_c:g} " + _numbers(end.freq_change_pct, end.freq_follow, end.freq_sigma_pct,
                                                     end.duty_change_pct, end.duty_follow, end.duty_sigma_pct)
                 for end in self.ends]
        return lines + [f"drift_correlation {_numbers(self.freq_correlation, self.duty_correlation)}"]


def header_temperature(text):
    found = _TEMP_LINE.findall(text)
    if len(found) != 1:
        raise ModelError(f"the header has {len(found)} .temp lines, one expected")
    if re.search(r"^[ \t]*\.options?\b.*\btemp\s*=", text, re.M | re.I):
        raise ModelError("the header also sets the temperature in an .option line")
    try:
        value = float(found[0])
    except ValueError:
        raise ModelError(f"the header's .temp '{found[0]}' is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"the header's .temp '{found[0]}' is not a number")
    return value


def header_at_temperature(text, temp_c):
    """The same header, so the same models and seed, with its one .temp line set to temp_c."""
    header_temperature(text)
    return _TEMP_LINE.sub(f".temp {temp_c:g}", text)


def temp_name(temp_c):
    return f"{'m' if temp_c < 0 else ''}{abs(temp_c):g}c"


def rings_at(directory, temp_c):
    """all_rings at another temperature, in a folder of its own."""
    folder = directory / f"rings_{temp_name(temp_c)}"
    folder.mkdir(exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_at_temperature(Path(setting("SIGNOFF_HEADER")).read_text(), temp_c))

    # macro.deck_head takes the header from the environment, so it is swapped for this run only.
    plain = os.environ["SIGNOFF_HEADER"]
    os.environ["SIGNOFF_HEADER"] = str(header)
    try:
        return all_rings(folder)
    finally:
        os.environ["SIGNOFF_HEADER"] = plain


def _ring_arrays(figures, what):
    frequencies = np.array([f for f, _ in figures], dtype=float)
    duties = np.array([d for _, d in figures], dtype=float)
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(duties)) and np.all(frequencies > 0)):
        raise ModelError(f"a ring figure {what} is not a positive number")
    return frequencies, duties


def fit_change(deviation, change):
    """Mean, slope on the deviation and residual sigma of each ring's change, and the residuals.

    The deviation has zero mean, so the mean and the slope do not mix.
    """
    spread_squared = float(np.dot(deviation, deviation))
    if not spread_squared > 0:
        raise ModelError("identical rings give no slope")
    mean = float(np.mean(change))
    slope = float(np.dot(deviation, change - mean) / spread_squared)
    residuals = change - mean - slope * deviation
    return mean, slope, float(np.sqrt(np.sum(residuals ** 2) / (len(change) - 2))), residuals


def drift(base, end, temp_c):
    """Drift of the rings from base (27 C) to end (temp_c), both as (MHz, %) a ring, in ring order;
    returned with the frequency and duty residuals."""
    if len(base) != len(end) or len(base) < 4:
        raise ModelError(f"{len(base)} rings at 27 C and {len(end)} at {temp_c:g} C, the same four or more expected")
    base_freq, base_duty = _ring_arrays(base, "at 27 C")
    end_freq, end_duty = _ring_arrays(end, f"at {temp_c:g} C")
    freq = fit_change(100.0 * (base_freq / np.mean(base_freq) - 1.0), 100.0 * (end_freq / base_freq - 1.0))
    duty = fit_change(base_duty - np.mean(base_duty), end_duty - base_duty)
    return Drift(float(temp_c), *freq[:3], *duty[:3]), freq[3], duty[3]


def _correlation(first, second, what):
    if not (np.std(first) > 0 and np.std(second) > 0):
        raise ModelError(f"the rings' own {what} change has no spread at one end, so it has no correlation")
    return float(np.corrcoef(first, second)[0, 1])


def drifts(base, ends):
    """The model's drift records from the rings at 27 C and at each of two ends (a dict by temperature)."""
    if len(ends) != 2:
        raise ModelError(f"rings at {len(ends)} ends, two expected")
    fitted = [drift(base, ends[temp], temp) for temp in sorted(ends)]
    return Drifts(tuple(found for found, _, _ in fitted),
                  _correlation(fitted[0][1], fitted[1][1], "frequency"),
                  _correlation(fitted[0][2], fitted[1][2], "duty"))


def print_drifts(found):
    for end in found.ends:
        name = temp_name(end.temp_c)
        print(f"model: rings at {end.temp_c:g} C against 27 C: frequency {end.freq_change_pct:+.3f}% "
              f"{end.freq_follow:+.4f} of the own deviation, sigma {end.freq_sigma_pct:.4f}%; duty "
              f"{end.duty_change_pct:+.4f}% {end.duty_follow:+.4f} of the own deviation, sigma {end.duty_sigma_pct:.4f}% (schematic)")
        for quantity in ("freq", "duty"):
            for term, unit in (("change", "_pct"), ("follow", ""), ("sigma", "_pct")):
                print(f"ring_{quantity}_{term}_{name}{unit} = {getattr(end, f'{quantity}_{term}{unit}'):.4f}")
    print(f"model: correlation of a ring's own change at the two ends: frequency {found.freq_correlation:+.3f}, "
          f"duty {found.duty_correlation:+.3f} (schematic)")


def parse_temperature(text, temp_c):
    """Checks that a model run ran at temp_c."""
    found = re.findall(r"^model: temp_c=(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ModelError(f"{len(found)} temp_c lines from the model, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise ModelError(f"garbled temp_c line from the model: {found[0]}") from None
    if not abs(value - temp_c) < 1e-6:
        raise ModelError(f"the model ran at {value:g} C, not {temp_c:g} C")


def instance_responses(directory, compiled, params):
    """Trim code and the whole responses at 27 C and at each end with the 27 C code."""
    output = run_model(directory, compiled, params, "+response", f"+trim={TRIM_RING}")
    parse_temperature(output, BASE_TEMP_C)
    code, bits = parse_response_bits(output)
    responses = {BASE_TEMP_C: bits}
    for temp in END_TEMPS_C:
        output = run_model(directory, compiled, params, "+response", f"+code={code}", f"+temp={temp:g}")
        parse_temperature(output, temp)
        found, responses[temp] = parse_response_bits(output)
        if found != code:
            raise ModelError(f"the model ran at code {found} at {temp:g} C, not the 27 C code {code}")
    return code, responses


def statistics(directory, seed):
    start = cpu_seconds()
    base_temp = header_temperature(Path(setting("SIGNOFF_HEADER")).read_text())
    if base_temp != BASE_TEMP_C:
        raise ModelError(f"the header runs at {base_temp:g} C, and the instances trim at {BASE_TEMP_C:g} C")
    figures = all_rings(directory)
    for k, (frequency, duty) in enumerate(figures):
        print(f"model: ring {k} alone with all sixteen running: {frequency:.3f} MHz, {duty:.4f}% on its node (schematic)")
    rings = spread(figures)
    start = report_cpu("sixteen rings", start)

    # RINGS AT THE ENDS
    ends = {}
    for temp in END_TEMPS_C:
        ends[temp] = rings_at(directory, temp)
        for k, (frequency, duty) in enumerate(ends[temp]):
            print(f"model: ring {k} at {temp:g} C: {frequency:.3f} MHz, {duty:.4f}% on its node (schematic)")
        start = report_cpu(f"sixteen rings at {temp:g} C", start)
    ring_drifts = drifts(figures, ends)
    print_drifts(ring_drifts)

    # Every drawn instance takes the same duty path, so its draws need not be the macro's.
    pumps = duty_path(directory, PUF_PAIR, rings.freq_mean_mhz, rings.freq_mean_mhz)
    start = report_cpu("pump windows", start)
    trips = comparator(directory)
    start = report_cpu("comparator", start)
    print_parameters(pumps, trips)
    frequencies = {f"ring {k}": f for k, (f, _) in enumerate(figures)}
    for temp in END_TEMPS_C:
        frequencies.update({f"ring {k} at {temp:g} C": f for k, (f, _) in enumerate(ends[temp])})
    refuse(validity_faults(frequencies, pumps, trips, rings.freq_mean_mhz))

    print(f"freq_mean_mhz = {rings.freq_mean_mhz:.4f}")
    print(f"freq_sigma_mhz = {rings.freq_sigma_mhz:.4f}")
    print(f"duty_mean_pct = {rings.duty_mean_pct:.4f}")
    print(f"duty_sigma_pct = {rings.duty_sigma_pct:.4f}")
    print(f"correlation = {rings.correlation:.4f}")

    compiled = build_model(directory)
    responses = {temp: [] for temp in (BASE_TEMP_C, *END_TEMPS_C)}
    codes = []
    for instance in range(1, INSTANCES + 1):
        params = directory / f"params_{instance}.txt"
        params.write_text(drawn_params_text(rings, instance, (0.0, 0.0), pumps, trips, ring_drifts))
        code, found = instance_responses(directory, compiled, params.name)
        codes.append(code)
        for temp, bits in found.items():
            responses[temp].append(bits)
    report_cpu(f"{INSTANCES} model instances at three temperatures", start)
    typical = responses[BASE_TEMP_C]
    freq_bits = [bit for bits in typical for bit in bits[:120]]
    duty_bits = [bit for bits in typical for bit in bits[120:]]
    print(f"model: trim codes of the instances {' '.join(map(str, codes))}")
    print(f"uniqueness_pct = {uniqueness(typical):.4f}")
    print(f"phi_abs = {phi_magnitude(freq_bits, duty_bits):.4f}")

    # FLIPS AT THE 27 C CODE
    cold, hot = (responses[temp] for temp in END_TEMPS_C)
    ends_text = ", ".join(f"{temp:g} C against 27 C {flip_percent(responses[temp], typical):.4f}% "
                          f"(frequency {flip_percent(responses[temp], typical, FREQ_BITS):.4f}%, "
                          f"duty {flip_percent(responses[temp], typical, DUTY_BITS):.4f}%)" for temp in END_TEMPS_C)
    print(f"model: bits that flip between -40 C and 105 C at the 27 C code, over {INSTANCES} instances: "
          f"{flip_percent(cold, hot):.4f}% (frequency {flip_percent(cold, hot, FREQ_BITS):.4f}%, duty "
          f"{flip_percent(cold, hot, DUTY_BITS):.4f}%); {ends_text}; pumps and comparator at their 27 C fit")
    print(f"flips_pct = {flip_percent(cold, hot):.4f}")


def main():
    try:
        directory = Path(setting("SIGNOFF_DIR"))
        seed = int(setting("SIGNOFF_SEED"))
        if sys.argv[1:] == ["puf"]:
            statistics(directory, seed)
        else:
            agreement(directory, setting("SIGNOFF_CORNER"), seed)
    except (ModelError, PufError, measure.JudgeError, measure.WaveformError, measure.TrimError, trim.BenchError,
            KeyError, ValueError, OSError) as error:
        print(f"model bench failed: {error}")
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
