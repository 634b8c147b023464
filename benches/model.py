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

# V1 - V2 is read this long before the comparator clock rises, while the pumps hold
READ_BEFORE_S = 2e-9

# The macro's own tester searches its code at typical, so typical has no stored code. V1 - V2 is
# read before the decision, so the code sets only the duty bit of the two responses.
TYPICAL_CODE = 16

FREQ_RANGE_MHZ = (50.0, 250.0)
MIN_GAIN_MV_PER_PCT = 8.0
REFERENCE_MHZ = 100.0        # the model's frequency term is zero here
OFFSET_MHZ = 50.0            # the offset benches' clock
GAIN_STEP = 0.005            # pump 1 up and pump 2 down by this duty in the gain window
INSTANCES = 40
TRIM_RING = 0                # the puf bench's instances trim on this ring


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


def drawn_params_text(spread, seed, coupling, pumps, comparator):
    """The model's parameter file for one instance drawn from a sample's spreads."""
    lines = [f"rings {_numbers(spread.freq_mean_mhz, spread.freq_sigma_mhz, spread.duty_mean_pct, spread.duty_sigma_pct, spread.correlation, spread.path_sigma_pct)}",
             f"seed {int(seed)}"]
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


def fit_pump(windows):
    """Offset, gain and frequency term of one pump from windows at two frequencies.

    The model takes V - VREF = offset + gain (D - 50) (T / 1 us) + F (f - 100) with no curvature,
    which the duty bench's linearity row shows small over a few percent of duty.
    """
    rows = [[1.0, (w.duty_pct - 50.0) * w.span_us, w.freq_mhz - REFERENCE_MHZ] for w in windows]
    levels = [w.level_mv for w in windows]
    if len(windows) < 3 or not all(math.isfinite(v) for row in rows for v in row) \
            or not all(math.isfinite(v) for v in levels):
        raise ModelError("a pump fit needs three finite windows")
    frequencies = [w.freq_mhz for w in windows]
    if max(frequencies) - min(frequencies) < 5.0:
        raise ModelError(f"windows at {min(frequencies):.1f} to {max(frequencies):.1f} MHz cannot give a frequency term")
    matrix = np.array(rows)
    if np.linalg.matrix_rank(matrix) < 3:
        raise ModelError("the windows do not separate offset, gain and frequency term")
    offset, gain, frequency = np.linalg.lstsq(matrix, np.array(levels), rcond=None)[0]
    return Pump(float(gain), 0.0, float(frequency), float(offset))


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

def pump_difference(time, v1, v2, clock, level, before_s=READ_BEFORE_S):
    """V1 - V2 before_s ahead of the one rising edge of the comparator clock."""
    if not (len(time) == len(v1) == len(v2) == len(clock)) or len(time) < 2:
        raise ModelError("time, V1, V2 and the clock must be arrays of one length, two points or more")
    rises = measure.crossings(np.asarray(time), np.asarray(clock), level, rising=True)
    if len(rises) != 1:
        raise ModelError(f"the comparator clock rose {len(rises)} times, once expected")
    at = rises[0] - before_s
    if at < time[0]:
        raise ModelError("the comparator clock rose before the pumps were saved")
    return float(np.interp(at, time, v1) - np.interp(at, time, v2))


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


# RINGS ON TRANSISTORS

def ring_deck(directory, name, sequencer, saves, stop_ns):
    quiet = ["CLK", "RST_N", "START"] + [f"CH{i}" for i in range(8)] + [f"TRIM{i}" for i in range(5)] + ["TEST"]
    pins = " ".join("0" if pin in quiet else pin for pin in macro.PINS.split())
    lines = [*macro.deck_head(f"* VIORA rings alone for the model"), "", *macro.SUPPLY,
             f"xdut VDD VSS IBIAS {pins} viora", *macro.BIAS_PIN, *macro.RSHUNT,
             f".option {macro.REFERENCE_OPTIONS}", "", *sequencer, "",
             ".save " + " ".join(f"v({node})" for node in saves),
             f".tran 1n {stop_ns:.0f}n", ".end"]
    deck = directory / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    try:
        log, _, _ = macro.simulate(directory, deck, tester=False)
    except measure.JudgeError as error:
        raise ModelError(str(error)) from error
    if re.search(r"timestep too small|simulation\(s\) aborted", log, re.I):
        raise ModelError(f"ngspice stopped in {deck.name}")
    return measure.read_raw(directory / f"{name}.raw")


def slot_span(index):
    begin = (20.0 + macro.SLOT_NS * index) * 1e-9
    return begin + macro.SLOT_FROM_NS * 1e-9, begin + macro.SLOT_TO_NS * 1e-9


def pair_on_paths(directory, pair):
    """Each ring of the pair at OUT of the path that it takes, the other selector parked on its partner.

    A ring's duty on the path that it does not take is not run, and the model file repeats the
    measured one there, because the model instance answers only this pair.
    """
    first, second = pair
    slots = [macro.Slot(first, 1, second), macro.Slot(second, 2, first)]
    waves = ring_deck(directory, "rings", macro.slot_sequencer(slots), ["xdut.out1", "xdut.out2"],
                      20.0 + macro.SLOT_NS * len(slots))
    level = float(setting("SIGNOFF_VDD")) / 2
    rings = {}
    for index, slot in enumerate(slots):
        frequency, duty = measure.square_wave(waves["time"], waves[f"v(xdut.out{slot.path})"], level, *slot_span(index))
        rings[slot.oscillator] = Ring(frequency * 1e-6, duty, duty)
        print(f"model: ring {slot.oscillator} at OUT{slot.path} {frequency * 1e-6:.3f} MHz {duty:.4f}% "
              f"(schematic ring, path {3 - slot.path} parked on {slot.parked})")
    return rings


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

def in_macro_order(text):
    """A duty path deck whose devices take the mismatch draws that they take in the macro.

    A sample's draws follow the order of the devices, and the macro places sixteen rings and two
    selectors ahead of the bias and the duty path. The same cells are placed ahead here, stopped
    and deselected, and every other device of the deck after the duty path.
    """
    lines = text.splitlines()
    names = [line.split()[0].lower() if line.strip() else "" for line in lines]
    if names.count("xbias") != 1 or names.count("xduty") != 1 or names.index("xbias") > names.index("xduty"):
        raise ModelError("the duty path deck no longer places one xbias ahead of one xduty")
    others = [line for line, name in zip(lines, names) if name.startswith("x") and name not in ("xbias", "xduty")]
    kept = [line for line, name in zip(lines, names) if not name.startswith("x") or name in ("xbias", "xduty")]
    rings = [f"xosc{k} 0 PARKED_OSC{k} VDD 0 viora_osc" for k in range(16)]
    outputs = " ".join(f"PARKED_OSC{k}" for k in range(16))
    selectors = [f"xsel{path} {outputs} {' '.join(['0'] * 16)} PARKED_OUT{path} VDD 0 viora_sel" for path in (1, 2)]
    parked = [f"rparked_out{path} PARKED_OUT{path} 0 1g" for path in (1, 2)]
    bias = next(index for index, line in enumerate(kept) if line.lower().startswith("xbias "))
    kept[bias:bias] = ["* rings and selectors ahead of the duty path, as in the macro", *rings, *selectors, *parked]
    duty = next(index for index, line in enumerate(kept) if line.lower().startswith("xduty "))
    kept[duty + 1:duty + 1] = others
    return "\n".join(kept) + "\n"



PROBES = "v(xduty.v1) v(xduty.v2) v(dout)"
EXTRA_PROBES = "v(in1) v(in2) v(vref)"


def pump_sequence(windows):
    """Reset and one window for each (period, duty 1, duty 2), the inputs driven by sources.

    Each window enables the pumps for a whole number of input periods, so the duty that they
    integrate is the one that the sources set.
    """
    sequence = trim.Sequence()
    spans = []
    for period, duty1, duty2 in windows:
        sequence.reset()
        start = sequence.now
        cycles = round(trim.WINDOW / period)
        stop = start + cycles * period
        for name in ("EN1", "EN2"):
            sequence.set(name, start, 1)
        for index in range(cycles):
            rise = start + (index + 0.2) * period
            for name, duty in (("IN1", duty1), ("IN2", duty2)):
                sequence.set(name, rise, 1)
                sequence.set(name, rise + duty * period, 0)
        for name in ("EN1", "EN2"):
            sequence.set(name, stop, 0)
        sequence.now = stop + 80 * trim.NS
        spans.append((start, stop))
    return sequence, spans


def pump_windows(directory, windows, name="pumps", macro_draws=True):
    """Readings of both pumps in each window, from one trapezoidal run driven by sources."""
    env = os.environ
    sequence, spans = pump_sequence(windows)
    kit = Path(env.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    trim.spice_init(directory, kit)
    raw = directory / f"{name}.raw"
    vdd = float(setting("SIGNOFF_VDD"))
    text = trim.deck(sequence, setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"),
                     kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice", vdd, raw)
    if text.count(PROBES) != 2:
        raise ModelError("the duty path deck no longer saves its probes as expected")
    path = directory / f"{name}.sp"
    text = text.replace(PROBES, f"{PROBES} {EXTRA_PROBES}")
    path.write_text(in_macro_order(text) if macro_draws else text)
    if raw.exists():
        raw.unlink()
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=directory, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    if result.returncode != 0 or not raw.exists() \
            or re.search(r"(?im)^\s*error\b|timestep too small|simulation\(s\) aborted", log):
        raise ModelError(f"ngspice failed on {path} (exit {result.returncode})")
    waves = measure.read_raw(raw)
    time = waves["time"]
    if time[-1] < sequence.now - 1e-9:
        raise ModelError(f"{name} stopped at {time[-1]:.4e} s")
    readings = []
    for start, stop in spans:
        at = stop + 50 * trim.NS
        pair = []
        for index in (1, 2):
            frequency, duty = measure.square_wave(time, waves[f"v(in{index})"], 0.5 * vdd, start, stop)
            level = np.interp(at, time, waves[f"v(xduty.v{index})"]) - np.interp(at, time, waves["v(vref)"])
            pair.append(Window(duty, frequency * 1e-6, (stop - start) * 1e6, 1000.0 * float(level)))
        readings.append(pair)
    return readings


def duty_path(directory, freq_mhz, macro_draws=True):
    """Both pumps from three windows: 50 MHz at 50%, freq_mhz at 50%, and freq_mhz with a duty step."""
    period = 1e-6 / freq_mhz
    plan = [(1e-6 / OFFSET_MHZ, 0.5, 0.5), (period, 0.5, 0.5), (period, 0.5 + GAIN_STEP, 0.5 - GAIN_STEP)]
    readings = pump_windows(directory, plan, macro_draws=macro_draws)
    pumps = {}
    for index in (1, 2):
        windows = [reading[index - 1] for reading in readings]
        for window in windows:
            print(f"model: pump {index} window {window.freq_mhz:.3f} MHz {window.duty_pct:.4f}% for "
                  f"{window.span_us:.4f} us: {window.level_mv:+.4f} mV against VREF")
        pumps[index] = fit_pump(windows)
    return pumps


def comparator(directory, macro_draws=True):
    """Trip at code 16 and the five weights from the trim bench's characterisation of codes 15 to 24."""
    env = dict(os.environ)
    header = setting("SIGNOFF_HEADER")

    # The trim bench's runs write their decks through trim.deck, which is wrapped for these runs
    # only, so that the comparator takes the macro's draws.
    plain = trim.deck
    if macro_draws:
        trim.deck = lambda *arguments, **keywords: in_macro_order(plain(*arguments, **keywords))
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

def transistor_response(directory, pair, code):
    """V1 - V2 (mV) of one response of the pair under the tester and logic, before the decision."""
    (directory / "sequence.txt").write_text(macro.sequence(f"fixed {code}", [pair]))
    deck = macro.write_deck(directory, 1, RESPONSE_OPTIONS, rings=list(pair))
    text = deck.read_text()
    if text.count("\n.save ") != 1:
        raise ModelError("the macro deck no longer has one .save line")
    deck.write_text(text.replace("\n.save ", "\n.save v(xdut.xduty.v1) v(xdut.xduty.v2) ", 1))
    try:
        log, seconds, errors = macro.simulate(directory, deck)
        responses, tester_code = measure.parse_tester(log)
        if len(responses) != 1 or tester_code != code:
            raise ModelError(f"{len(responses)} responses at code {tester_code}, one at code {code} expected")
        faults = macro.tester_faults(directory, deck, responses, 1)
        if faults:
            raise ModelError("; ".join(faults))
        waves = macro.deck_waves(directory, deck)
        macro.report_reversals(errors, responses, waves)
        (outputs, nodes), = macro.window_duties(waves, responses)
    except measure.JudgeError as error:
        raise ModelError(str(error)) from error
    response = responses[0]
    difference = pump_difference(waves["time"], waves["v(xdut.xduty.v1)"], waves["v(xdut.xduty.v2)"],
                                 waves[f"v({macro.COMPARE_CLOCK})"], float(setting("SIGNOFF_VDD")) / 2)
    print(f"model: transistor response {pair[0]:x}{pair[1]:x} at code {code}: counts {response.count1} "
          f"{response.count2}, bits {response.freq_bit}{response.duty_bit}, in the window OUT {outputs[0]:.4f} "
          f"{outputs[1]:.4f}%, ring nodes {nodes[0]:.4f} {nodes[1]:.4f}%, V1 - V2 {1000 * difference:+.4f} mV "
          f"({seconds:.0f} s)")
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
    code = plan.code if plan.code is not None else TYPICAL_CODE
    print(f"model: corner {corner} seed {seed} pair {pair[0]:x}{pair[1]:x} code {code}")

    # RINGS
    measured = pair_on_paths(directory, pair)
    start = report_cpu("rings of the pair on each path", start)

    # DUTY PATH
    freq_mhz = 0.5 * (measured[pair[0]].freq_mhz + measured[pair[1]].freq_mhz)
    pumps = duty_path(directory, freq_mhz)
    start = report_cpu("pump windows", start)
    trips = comparator(directory)
    start = report_cpu("comparator", start)
    print_parameters(pumps, trips)

    # PARAMETERS
    refuse(validity_faults({f"ring {k}": measured[k].freq_mhz for k in pair}, pumps, trips, freq_mhz))
    params = directory / "params.txt"
    params.write_text(params_text(pair_rings(measured, pair), (0.0, 0.0), pumps, trips))

    # TRANSISTORS
    transistor_mv = transistor_response(directory, pair, code)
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

def statistics(directory, seed):
    start = cpu_seconds()
    figures = all_rings(directory)
    for k, (frequency, duty) in enumerate(figures):
        print(f"model: ring {k} alone with all sixteen running: {frequency:.3f} MHz, {duty:.4f}% on its node (schematic)")
    rings = spread(figures)
    start = report_cpu("sixteen rings", start)

    # Every drawn instance takes the same duty path, so its draws need not be the macro's, and the
    # stopped rings that would give those draws triple the cost of the duty path decks.
    pumps = duty_path(directory, rings.freq_mean_mhz, macro_draws=False)
    start = report_cpu("pump windows", start)
    trips = comparator(directory, macro_draws=False)
    start = report_cpu("comparator", start)
    print_parameters(pumps, trips)
    refuse(validity_faults({f"ring {k}": f for k, (f, _) in enumerate(figures)}, pumps, trips, rings.freq_mean_mhz))

    print(f"freq_mean_mhz = {rings.freq_mean_mhz:.4f}")
    print(f"freq_sigma_mhz = {rings.freq_sigma_mhz:.4f}")
    print(f"duty_mean_pct = {rings.duty_mean_pct:.4f}")
    print(f"duty_sigma_pct = {rings.duty_sigma_pct:.4f}")
    print(f"correlation = {rings.correlation:.4f}")

    compiled = build_model(directory)
    responses = []
    codes = []
    for instance in range(1, INSTANCES + 1):
        params = directory / f"params_{instance}.txt"
        params.write_text(drawn_params_text(rings, instance, (0.0, 0.0), pumps, trips))
        output = run_model(directory, compiled, params.name, "+response", f"+trim={TRIM_RING}")
        code, bits = parse_response_bits(output)
        codes.append(code)
        responses.append(bits)
    report_cpu(f"{INSTANCES} model instances", start)
    freq_bits = [bit for bits in responses for bit in bits[:120]]
    duty_bits = [bit for bits in responses for bit in bits[120:]]
    print(f"model: trim codes of the instances {' '.join(map(str, codes))}")
    print(f"uniqueness_pct = {uniqueness(responses):.4f}")
    print(f"phi_abs = {phi_magnitude(freq_bits, duty_bits):.4f}")

    # TEMPERATURE
    print("model: the model has no temperature input, so the bits that flip between -40 C and 105 C "
          "at the 27 C code are not run")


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
