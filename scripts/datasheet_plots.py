#!/usr/bin/env python3
"""Datasheet plots from the spec/values.csv of a signoff run."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from challenge_plan import read_survey  # noqa: E402
from measure import JudgeError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typ", "slow", "slow_cold", "fast")
COLUMNS = ("row", "where", "value", "unit", "netlist")
PLOTS = ("gain", "offset", "frequency")
PUF_ROWS = ("uniqueness", "phi")
SPREAD_PCT = 15.0                          # duty difference each way in the transfer plot

# A point is "corner", "corner name=value ...", either with " sample N", or a statistic of samples.
WHERE = re.compile(r"(?P<corner>\w+)(?P<changes>(?: [\w.]+=[^\s,]+)*)"
                   r"(?: sample (?P<sample>\d+)|, (?P<statistic>[\w/]+) of \d+ samples)?")


class DatasheetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    changes: tuple
    sample: int | None
    statistic: str | None
    value: float
    unit: str
    netlist: str


@dataclass(frozen=True)
class Limit:
    low: float | None
    high: float | None
    unit: str


# READING
def read_limits(path):
    """{row: Limit} from a limits file's [[spec]] rows."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    return {row["name"]: Limit(row.get("min"), row.get("max"), row.get("unit", "")) for row in rows}


def parse_where(text, corners):
    match = WHERE.fullmatch(text)
    if not match:
        raise DatasheetError(f"cannot read the point {text!r}")
    if match["corner"] not in corners:
        raise DatasheetError(f"the point {text!r} names no corner of {', '.join(corners)}")
    changes = tuple(match["changes"].split())
    sample = int(match["sample"]) if match["sample"] else None
    return match["corner"], changes, sample, match["statistic"]


def read_values(path, limits, corners=CORNERS):
    """Every line of a values.csv, each checked against its row's unit."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    if not lines:
        raise DatasheetError(f"{path} is empty")
    if tuple(lines[0]) != COLUMNS:
        raise DatasheetError(f"{path}: columns {lines[0]}, expected {list(COLUMNS)}")

    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(line)} fields, expected {len(COLUMNS)}")
        row, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {row} at {where} has no finite value ({text!r})")
        if row not in limits:
            raise DatasheetError(f"{path}:{number}: {row} is no row of the limits")
        if unit != limits[row].unit:
            raise DatasheetError(f"{path}:{number}: {row} is in {unit!r}, its row in {limits[row].unit!r}")
        corner, changes, sample, statistic = parse_where(where, corners)
        values.append(Value(row, corner, changes, sample, statistic, value, unit, netlist))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


# SELECTION
def at_corners(values, row):
    """{corner: value} of a row measured once at each corner's own conditions."""
    found = {}
    for item in values:
        if item.row != row or item.changes or item.sample is not None or item.statistic:
            continue
        if item.corner in found:
            raise DatasheetError(f"{row} has two values at {item.corner}")
        found[item.corner] = item.value
    return found


def by_sample(values, row):
    """{corner: {sample: value}} of a row with mismatch samples."""
    found = {}
    for item in values:
        if item.row != row or item.changes or item.sample is None:
            continue
        samples = found.setdefault(item.corner, {})
        if item.sample in samples:
            raise DatasheetError(f"{row} has two values for sample {item.sample} at {item.corner}")
        samples[item.sample] = item.value
    return found


def worst(samples, limit):
    """The sample farthest past the row's bound: the largest under a max, the smallest under a lone min."""
    if not samples:
        raise DatasheetError("no samples to pick a worst from")
    pick = min if limit.high is None and limit.low is not None else max
    return pick(samples.items(), key=lambda item: item[1])


def transfer(gain, spread=SPREAD_PCT):
    """Duty difference (%) and V1 - V2 (mV) at both ends of the plotted span."""
    return [-spread, spread], [-spread * gain, spread * gain]


def need(found, row):
    if not found:
        raise DatasheetError(f"values.csv holds no value of {row} at any corner")


# PLOTS
def no_value(axes, place):
    axes.text(place, 0.5, "no value", transform=axes.get_xaxis_transform(), ha="center", va="center", fontsize=8,
              color="tab:red", bbox={"facecolor": "white", "edgecolor": "tab:red"})


def gain_figure(values, limits, corners=CORNERS):
    gains = at_corners(values, "duty_gain")
    need(gains, "duty_gain")
    bound = limits["duty_gain"].low
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4))

    for corner in corners:
        if corner in gains:
            left.plot(*transfer(gains[corner]), marker="o", label=f"{corner} ({gains[corner]:.2f} mV/%)")
    left.plot(*transfer(bound), color="black", linestyle="--", label=f"limit ({bound:g} mV/%)")
    left.set_xlabel("D1 - D2 (% duty)")
    left.set_ylabel("V1 - V2 (mV)")
    left.set_title("Duty-path transfer")
    left.grid(True, alpha=0.3)
    left.legend(fontsize=7)

    places = range(len(corners))
    for place, corner in zip(places, corners):
        if corner in gains:
            right.plot(place, gains[corner], marker="o", color="tab:blue")
        else:
            no_value(right, place)
    right.axhline(bound, color="black", linestyle="--")
    right.set_xticks(list(places), corners)
    right.set_xlim(-0.5, len(corners) - 0.5)
    right.set_ylabel("gain (mV per % duty)")
    right.set_title("Duty-path gain")
    right.grid(True, alpha=0.3)
    figure.tight_layout()
    return figure


OFFSET_ROWS = (("duty_offset_untrimmed", "before trim", "o", "none"),
               ("duty_offset_drift", "at the 27 C code", "s", "none"),
               ("duty_offset_trimmed", "after trim", "o", "full"))


def offset_figure(values, limits, corners=CORNERS):
    trimmed = by_sample(values, "duty_offset_trimmed")
    need(trimmed, "duty_offset_trimmed")
    bound = limits["duty_offset_trimmed"].high
    figure, axes = plt.subplots(figsize=(6, 3.6))

    for index, (row, label, marker, fill) in enumerate(OFFSET_ROWS):
        found = by_sample(values, row)
        first = True
        for place, corner in enumerate(corners):
            samples = found.get(corner, {})
            if not samples:
                continue
            numbers = [samples[sample] for sample in sorted(samples)]
            axes.plot([place + 0.2 * (index - 1)] * len(numbers), numbers, linestyle="none", marker=marker,
                      fillstyle=fill, color=f"C{index}", label=label if first else None)
            first = False

    # Worst sample after trim
    for place, corner in enumerate(corners):
        if corner in trimmed:
            sample, value = worst(trimmed[corner], limits["duty_offset_trimmed"])
            axes.annotate(f"{value:.3f} (sample {sample})", (place + 0.2, value), xytext=(4, 0),
                          textcoords="offset points", fontsize=7, va="center")
        else:
            no_value(axes, place + 0.2)
    axes.axhline(bound, color="black", linestyle="--", label=f"limit after trim ({bound:g}%)")
    axes.set_xticks(range(len(corners)), corners)
    axes.set_xlim(-0.5, len(corners) - 0.5)
    axes.set_ylabel("offset, magnitude (% duty)")
    axes.set_title("Duty-path offset of each mismatch sample")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    return figure


def frequency_figure(values, limits, survey=None, corners=CORNERS):
    frequencies = at_corners(values, "osc_frequency")
    need(frequencies, "osc_frequency")
    bounds = limits["osc_frequency"]
    figure, axes = plt.subplots(figsize=(6, 3.6))

    if survey:
        seeds = sorted({seed for _, seed in survey})
        for index, seed in enumerate(seeds):
            shift = 0.12 * (index - (len(seeds) - 1) / 2)
            for place, corner in enumerate(corners):
                counts = [oscillator.count for oscillator in survey.get((corner, seed), [])]
                axes.plot([place + shift] * len(counts), counts, linestyle="none", marker="_", markersize=10,
                          color=f"C{index + 1}", label=f"survey, seed {seed} (cycles in 1 us)" if place == 0 else None)
    first = True
    for place, corner in enumerate(corners):
        if corner in frequencies:
            axes.plot(place, frequencies[corner], linestyle="none", marker="o", color="C0",
                      label="ring without mismatch (MHz)" if first else None)
            first = False
        else:
            no_value(axes, place)
    for bound in (bounds.low, bounds.high):
        axes.axhline(bound, color="black", linestyle="--")
    axes.set_xticks(range(len(corners)), corners)
    axes.set_xlim(-0.5, len(corners) - 0.5)
    axes.set_ylim(0, 1.4 * bounds.high)
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title("Ring frequency at each corner")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    return figure


# PUF FIGURES
def puf_table(values):
    """An RST table of the uniqueness and phi samples, or None when the run has neither row."""
    lines = []
    for row in PUF_ROWS:
        for corner, samples in by_sample(values, row).items():
            for sample in sorted(samples):
                lines += [f"   * - {row}", f"     - {corner}", f"     - {sample}", f"     - {samples[sample]:.4g}"]
    if not lines:
        return None
    return "\n".join([".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Corner", "     - Sample",
                      "     - Value", *lines]) + "\n"


# COMMAND LINE
def run_name(text):
    if not re.fullmatch(r"[\w.-]+", text):
        raise DatasheetError(f"run name {text!r} may hold only letters, digits, '.', '_' and '-'")
    return text


def make(values_path, out, run, limits_path, survey_path=None, plots=PLOTS):
    limits = read_limits(limits_path)
    values = read_values(values_path, limits)
    survey = None
    if survey_path:
        try:
            survey = read_survey(survey_path)
        except (OSError, JudgeError) as error:
            raise DatasheetError(f"survey: {error}") from error

    # Every figure is drawn before any file is written, so a failed plot leaves no partial set.
    makers = {"gain": lambda: gain_figure(values, limits), "offset": lambda: offset_figure(values, limits),
              "frequency": lambda: frequency_figure(values, limits, survey)}
    unknown = [name for name in plots if name not in makers]
    if unknown:
        raise DatasheetError(f"no plot {', '.join(unknown)}; there are {', '.join(PLOTS)}")
    figures = {name: makers[name]() for name in plots}
    table = puf_table(values)

    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, figure in figures.items():
        path = out / f"{run}_{name}.png"
        figure.savefig(path, dpi=110)
        plt.close(figure)
        written.append(path)
    if table:
        path = out / f"{run}_puf.rst"
        path.write_text(table)
        written.append(path)
    return written


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", type=Path, help="a run's spec/values.csv")
    parser.add_argument("out", type=Path, help="folder for the plots")
    parser.add_argument("--run", required=True, help="name of the signoff run, put in every file name")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff/viora.limits.toml")
    parser.add_argument("--survey", type=Path, help="oscillator survey table, drawn beside the ring frequency")
    parser.add_argument("--plots", default=",".join(PLOTS), help=f"some of {','.join(PLOTS)}")
    args = parser.parse_args()
    try:
        written = make(args.values, args.out, run_name(args.run), args.limits, args.survey, args.plots.split(","))
    except DatasheetError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    if not any(path.suffix == ".rst" for path in written):
        print(f"datasheet_plots: {args.values} holds no {' or '.join(PUF_ROWS)} value", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
