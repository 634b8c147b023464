import subprocess
import sys
from pathlib import Path

import pytest

import datasheet_plots as plots
from datasheet_plots import DatasheetError, Limit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VALUES = CASES / "datasheet_values.csv"
SURVEY = CASES / "oscillator_survey.csv"
LIMITS = ROOT / "signoff" / "viora.limits.toml"
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"


@pytest.fixture(scope="module")
def limits():
    return plots.read_limits(LIMITS)


@pytest.fixture(scope="module")
def values(limits):
    return plots.read_values(VALUES, limits)


def edited(tmp_path, old, new):
    path = tmp_path / "values.csv"
    text = VALUES.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


def line_data(axes):
    return {line.get_label(): (list(line.get_xdata()), list(line.get_ydata())) for line in axes.lines}


# READING
def test_the_gain_of_each_corner_is_read_without_the_bias_sweep(values):
    assert plots.at_corners(values, "duty_gain") == {"typ": 9.0, "slow": 8.5, "slow_cold": 7.5, "fast": 10.0}


def test_samples_are_kept_apart_by_corner_and_number(values):
    trimmed = plots.by_sample(values, "duty_offset_trimmed")
    assert trimmed == {"typ": {1: 0.1, 2: 0.2, 3: 0.05}, "slow": {1: 0.3, 2: 0.12}, "slow_cold": {1: 0.08}}


def test_points_with_changes_samples_and_statistics_are_parsed():
    assert plots.parse_where("slow challenges=1 sample 2", plots.CORNERS) == ("slow", ("challenges=1",), 2, None)
    assert plots.parse_where("slow_cold, mean of 40 samples", plots.CORNERS) == ("slow_cold", (), None, "mean")
    assert plots.parse_where("slow_cold", plots.CORNERS) == ("slow_cold", (), None, None)


def test_the_limits_come_from_the_locked_rows(limits):
    assert limits["duty_gain"] == Limit(8, None, "mV/%")
    assert limits["duty_offset_trimmed"] == Limit(None, 0.25, "%")
    assert limits["osc_frequency"] == Limit(50, 250, "MHz")


# KNOWN ANSWERS
def test_the_transfer_line_has_the_gain_as_its_slope():
    assert plots.transfer(9.0) == ([-15.0, 15.0], [-135.0, 135.0])


@pytest.mark.parametrize("samples", [{1: 0.1, 2: 0.2, 3: 0.05}, {3: 0.05, 2: 0.2, 1: 0.1}])
def test_the_worst_under_a_max_is_the_largest_in_either_order(samples):
    assert plots.worst(samples, Limit(None, 0.25, "%")) == (2, 0.2)


@pytest.mark.parametrize("samples", [{1: 9.0, 2: 8.2}, {2: 8.2, 1: 9.0}])
def test_the_worst_under_a_lone_min_is_the_smallest_in_either_order(samples):
    assert plots.worst(samples, Limit(8, None, "mV/%")) == (2, 8.2)


def test_the_gain_plot_draws_each_corner_with_its_own_slope(values, limits):
    figure = plots.gain_figure(values, limits)
    transfer, gain = figure.axes
    lines = line_data(transfer)
    assert lines["slow (8.50 mV/%)"] == ([-15.0, 15.0], [-127.5, 127.5])
    assert lines["fast (10.00 mV/%)"][1] == [-150.0, 150.0]
    assert lines["limit (8 mV/%)"][1] == [-120.0, 120.0]
    points = [(line.get_xdata()[0], line.get_ydata()[0]) for line in gain.lines if len(line.get_xdata()) == 1]
    assert points == [(0, 9.0), (1, 8.5), (2, 7.5), (3, 10.0)]


def test_the_offset_plot_marks_the_worst_sample_and_a_corner_with_no_value(values, limits):
    figure = plots.offset_figure(values, limits)
    texts = [text.get_text() for text in figure.axes[0].texts]
    assert "0.200 (sample 2)" in texts
    assert "0.300 (sample 1)" in texts
    assert "no value" in texts
    after = [line for line in figure.axes[0].lines if line.get_label() == "after trim"]
    assert list(after[0].get_ydata()) == [0.1, 0.2, 0.05]


def test_the_frequency_plot_puts_each_corner_in_its_place(values, limits):
    figure = plots.frequency_figure(values, limits, plots.read_survey(SURVEY))
    rings = [(line.get_xdata()[0], line.get_ydata()[0]) for line in figure.axes[0].lines if line.get_color() == "C0"]
    assert rings == [(0, 120.0), (1, 60.0), (2, 64.0), (3, 200.0)]
    surveyed = [line for line in figure.axes[0].lines if line.get_label().startswith("survey, seed 1")]
    assert len(surveyed[0].get_ydata()) == 16


def test_the_puf_table_lists_each_sample_in_order(values):
    table = plots.puf_table(values)
    assert table.index("     - 49.5") < table.index("     - 50.25")
    assert table.index("     - 0.05") < table.index("     - 0.12")


def test_a_run_without_puf_rows_gives_no_table(limits, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("".join(line for line in VALUES.read_text().splitlines(True) if not line.startswith(("phi", "uniq"))))
    assert plots.puf_table(plots.read_values(path, limits)) is None


def test_every_file_carries_the_run_name(tmp_path):
    written = plots.make(VALUES, tmp_path, "ci-test", LIMITS, SURVEY)
    assert sorted(path.name for path in written) == ["ci-test_frequency.png", "ci-test_gain.png",
                                                     "ci-test_offset.png", "ci-test_puf.rst"]
    for path in written:
        if path.suffix == ".png":
            assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# BAD INPUT
def test_a_missing_file_fails(limits, tmp_path):
    with pytest.raises(DatasheetError, match="No such file"):
        plots.read_values(tmp_path / "values.csv", limits)


def test_an_empty_file_fails(limits, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("")
    with pytest.raises(DatasheetError, match="empty"):
        plots.read_values(path, limits)


def test_a_header_alone_fails(limits, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(DatasheetError, match="no values"):
        plots.read_values(path, limits)


def test_a_missing_column_fails(limits):
    with pytest.raises(DatasheetError, match="columns"):
        plots.read_values(CASES / "datasheet_values_no_unit.csv", limits)


def test_a_garbled_number_fails(limits):
    with pytest.raises(DatasheetError, match="slow_cold has no finite value"):
        plots.read_values(CASES / "datasheet_values_garbled.csv", limits)


@pytest.mark.parametrize("old, new, message", [
    ("osc_frequency,fast,200.0,MHz", "osc_frequency,fast,nan,MHz", "no finite value"),
    ("osc_frequency,fast,200.0,MHz", "osc_frequency,fast,200000.0,kHz", "is in 'kHz'"),
    ("osc_frequency,fast,200.0,MHz,schematic", "osc_frequency,fast,200.0,MHz", "4 fields"),
    ("osc_frequency,fast,", "osc_frequency,hot,", "names no corner"),
    ("osc_frequency,fast,", "osc_frequency,fast sample x,", "cannot read the point"),
    ("osc_frequency,fast,", "osc_speed,fast,", "no row of the limits"),
])
def test_a_garbled_line_fails(limits, tmp_path, old, new, message):
    with pytest.raises(DatasheetError, match=message):
        plots.read_values(edited(tmp_path, old, new), limits)


def test_two_values_at_one_corner_fail(limits, tmp_path):
    path = edited(tmp_path, "duty_gain,fast,10.0", "duty_gain,slow,10.0")
    with pytest.raises(DatasheetError, match="two values at slow"):
        plots.gain_figure(plots.read_values(path, limits), limits)


def test_a_plot_whose_row_is_missing_fails_and_writes_nothing(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("".join(line for line in VALUES.read_text().splitlines(True) if not line.startswith("duty_gain")))
    out = tmp_path / "plots"
    with pytest.raises(DatasheetError, match="no value of duty_gain"):
        plots.make(path, out, "ci-test", LIMITS)
    assert not out.exists()


def test_a_run_name_with_a_slash_fails():
    with pytest.raises(DatasheetError):
        plots.run_name("../doc")


def test_the_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "values.csv"), str(tmp_path), "--run", "x"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "datasheet_plots:" in result.stderr
    assert not list(tmp_path.glob("*.png"))
