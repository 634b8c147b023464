import csv
import math
import subprocess

import pytest

import model
import puf
from conftest import RING, ROOT
from model import Comparator, ModelError, Pump
from puf import DUTY_BITS, FREQ_BITS, PufError, flip_percent

CASES = ROOT / "tests" / "cases"
DRIFT = (CASES / "model_drift.params").read_text()
HEADER = (CASES / "header_typ.spice").read_text()
SPREAD = math.sqrt(16 / 14)             # residual sigma over a pattern of +-1 on 16 rings, two terms fitted


def run(runner, params, *plusargs):
    """The model's rings after reset, with no response run."""
    return subprocess.run(["vvp", "-n", str(runner), f"+params={params}", f"+sequence={CASES / 'model_no_challenge.txt'}",
                           *plusargs], cwd=ROOT, capture_output=True, text=True)


def rings_at(runner, params, *plusargs):
    result = run(runner, params, *plusargs)
    assert result.returncode == 0 and "model: finished" in result.stdout, result.stdout + result.stderr
    return {int(k): tuple(map(float, values)) for k, *values in RING.findall(result.stdout)}


def variant(tmp_path, text):
    path = tmp_path / "variant.params"
    path.write_text(text)
    return path


def ring_table():
    with open(CASES / "ring_drift.csv") as file:
        rows = list(csv.DictReader(file))
    return {temp: [(float(row[f"freq_{name}_mhz"]), float(row[f"duty_{name}_pct"])) for row in rows]
            for temp, name in ((27.0, "27c"), (-40.0, "m40c"), (105.0, "105c"))}


# MODEL AT TEMPERATURE

def test_each_ring_moves_by_the_mean_change_at_either_end(runner):
    typical = rings_at(runner, CASES / "model_drift.params")
    for temp, freq_change, duty_change in ((-40, 5.0, -0.4), (105, -7.0, 0.6)):
        moved = rings_at(runner, CASES / "model_drift.params", f"+temp={temp}")
        for k in range(16):
            assert moved[k][0] == pytest.approx(typical[k][0] * (1 + freq_change / 100), abs=2e-4)
            assert moved[k][1] == pytest.approx(typical[k][1] + duty_change, abs=2e-4)
            assert moved[k][2] == pytest.approx(typical[k][2] + duty_change, abs=2e-4)


def test_27c_is_the_drawn_instance_with_or_without_drift_records(runner, tmp_path):
    plain = "\n".join(line for line in DRIFT.splitlines() if not line.startswith("drift")) + "\n"
    assert rings_at(runner, CASES / "model_drift.params", "+temp=27") == rings_at(runner, variant(tmp_path, plain))


def test_a_ring_follows_its_own_deviation_from_the_mean(runner, tmp_path):
    # Drawn mean 119 MHz and 50%: at 105 C a ring moves by -7% + 0.1 of its own deviation in %,
    # and its duty by +0.6% - 0.2 of its own duty deviation.
    text = DRIFT.replace("drift 105 -7.0 0.0 0.0 0.6 0.0 0.0", "drift 105 -7.0 0.1 0.0 0.6 -0.2 0.0")
    params = variant(tmp_path, text)
    typical = rings_at(runner, params)
    moved = rings_at(runner, params, "+temp=105")
    for k in range(16):
        frequency, duty, _ = typical[k]
        change_pct = -7.0 + 0.1 * 100 * (frequency / 119.0 - 1)
        assert moved[k][0] == pytest.approx(frequency * (1 + change_pct / 100), abs=2e-4)
        assert moved[k][1] == pytest.approx(duty + 0.6 - 0.2 * (duty - 50.0), abs=2e-4)


def test_the_path_shifts_do_not_move(runner, tmp_path):
    params = variant(tmp_path, DRIFT.replace("0.3 0.0\n", "0.3 0.15\n", 1))
    typical = rings_at(runner, params)
    moved = rings_at(runner, params, "+temp=-40")
    assert any(abs(d1 - d2) > 0.05 for _, d1, d2 in typical.values())
    for k in range(16):
        assert moved[k][1] - moved[k][2] == pytest.approx(typical[k][1] - typical[k][2], abs=2e-4)


@pytest.mark.parametrize("correlation", ["-1.0 1.0", "1.0 -1.0"])
def test_own_drifts_at_the_two_ends_keep_the_sign_of_their_correlation(runner, tmp_path, correlation):
    text = (DRIFT.replace("drift -40 5.0 0.0 0.0 -0.4 0.0 0.0", "drift -40 0.0 0.0 0.5 0.0 0.0 0.2")
                 .replace("drift 105 -7.0 0.0 0.0 0.6 0.0 0.0", "drift 105 0.0 0.0 0.5 0.0 0.0 0.2")
                 .replace("drift_correlation 0.0 0.0", f"drift_correlation {correlation}"))
    params = variant(tmp_path, text)
    typical, cold, hot = (rings_at(runner, params, f"+temp={temp}") for temp in (27, -40, 105))
    freq_sign, duty_sign = map(float, correlation.split())
    changes = [cold[k][0] / typical[k][0] - 1 for k in range(16)]
    assert 0.002 < math.sqrt(sum(c * c for c in changes) / 16) < 0.008                 # drawn with 0.5%
    for k in range(16):
        assert hot[k][0] / typical[k][0] - 1 == pytest.approx(freq_sign * changes[k], abs=1e-5)
        assert hot[k][1] - typical[k][1] == pytest.approx(duty_sign * (cold[k][1] - typical[k][1]), abs=2e-4)


def test_the_model_reports_the_temperature_it_ran_at(runner):
    result = run(runner, CASES / "model_drift.params", "+temp=105")
    model.parse_temperature(result.stdout, 105.0)
    with pytest.raises(ModelError):
        model.parse_temperature(result.stdout, -40.0)


@pytest.mark.parametrize("text", ["model: finished\n", "model: temp_c=1O5.000\n",
                                  "model: temp_c=105.000\nmodel: temp_c=105.000\n"])
def test_a_missing_or_garbled_temperature_line_fails(text):
    with pytest.raises(ModelError):
        model.parse_temperature(text, 105.0)


@pytest.mark.parametrize("plusargs, old, new", [
    (["+temp=50"], "", ""),
    (["+temp=-40"], "drift 105 -7.0 0.0 0.0 0.6 0.0 0.0\n", ""),
    (["+temp=-40"], "drift_correlation 0.0 0.0\n", ""),
    ([], "drift 105 -7.0", "drift 27 -7.0"),
    ([], "drift 105 -7.0", "drift -40 -7.0"),
    ([], "drift 105 -7.0 0.0 0.0 0.6 0.0 0.0", "drift 105 -7.0 0.0 0.0 0.6 0.0"),
    ([], "drift 105 -7.0 0.0 0.0", "drift 105 -7.0 0.0 -0.1"),
    ([], "drift 105 -7.0", "drift 105 -7.O"),
    ([], "drift_correlation 0.0 0.0", "drift_correlation 1.5 0.0"),
    ([], "drift_correlation 0.0 0.0", "drift_correlation 0.0 0.0\ndrift_correlation 0.0 0.0"),
    (["+temp=105"], "0.6 0.0 0.0", "60.0 0.0 0.0"),
])
def test_a_wrong_temperature_or_drift_record_stops_the_model(runner, tmp_path, plusargs, old, new):
    assert old in DRIFT
    result = run(runner, variant(tmp_path, DRIFT.replace(old, new)), *plusargs)
    assert result.returncode != 0
    assert "viora_model:" in result.stdout + result.stderr
    assert "model: finished" not in result.stdout


def test_measured_rings_take_no_drift(runner, tmp_path):
    text = (CASES / "model_typ.params").read_text() + "\n".join(DRIFT.splitlines()[3:6]) + "\n"
    assert run(runner, variant(tmp_path, text)).returncode != 0


# DRIFT FROM THE RINGS

def test_drift_of_known_rings():
    table = ring_table()
    found = model.drifts(table[27.0], {105.0: table[105.0], -40.0: table[-40.0]})
    cold, hot = found.ends
    assert (cold.temp_c, hot.temp_c) == (-40.0, 105.0)
    assert cold.freq_change_pct == pytest.approx(5.0, abs=1e-6)
    assert cold.freq_follow == pytest.approx(0.1, abs=1e-6)
    assert cold.freq_sigma_pct == pytest.approx(0.2 * SPREAD, abs=1e-6)
    assert cold.duty_change_pct == pytest.approx(-0.4, abs=1e-6)
    assert cold.duty_follow == pytest.approx(0.2, abs=1e-6)
    assert cold.duty_sigma_pct == pytest.approx(0.05 * SPREAD, abs=1e-6)
    assert hot.freq_change_pct == pytest.approx(-7.0, abs=1e-6)
    assert hot.freq_follow == pytest.approx(-0.05, abs=1e-6)
    assert hot.freq_sigma_pct == pytest.approx(0.3 * SPREAD, abs=1e-6)
    assert hot.duty_change_pct == pytest.approx(0.6, abs=1e-6)
    assert hot.duty_follow == pytest.approx(-0.1, abs=1e-6)
    assert hot.duty_sigma_pct == pytest.approx(0.1 * SPREAD, abs=1e-6)
    assert found.freq_correlation == pytest.approx(-1.0, abs=1e-9)
    assert found.duty_correlation == pytest.approx(1.0, abs=1e-9)


def test_drift_is_taken_from_27c_to_the_end():
    table = ring_table()
    back, _, _ = model.drift(table[105.0], table[27.0], 27.0)
    forward, _, _ = model.drift(table[27.0], table[105.0], 105.0)
    assert forward.freq_change_pct == pytest.approx(-7.0, abs=1e-6)
    assert back.freq_change_pct == pytest.approx(100 * (1 / 0.93 - 1), abs=0.02)
    assert back.duty_change_pct == pytest.approx(-0.6, abs=1e-6)


def test_drift_records_are_written_for_the_model():
    table = ring_table()
    found = model.drifts(table[27.0], {-40.0: table[-40.0], 105.0: table[105.0]})
    spread = model.Spread(119.0, 2.4, 50.0, 1.0, 0.3, 0.0)
    pumps = {1: Pump(10.0, 0.0, -0.05, 1.5), 2: Pump(12.0, 0.0, -0.04, -0.5)}
    text = model.drawn_params_text(spread, 7, (0.0, 0.0), pumps, Comparator(0.2, (0.9, 1.8, 3.6, 7.2, 14.4)), found)
    assert text.splitlines()[2:5] == ["drift -40 5.0000 0.1000 0.2138 -0.4000 0.2000 0.0535",
                                      "drift 105 -7.0000 -0.0500 0.3207 0.6000 -0.1000 0.1069",
                                      "drift_correlation -1.0000 1.0000"]


def test_missing_or_garbled_rings_fail():
    table = ring_table()
    with pytest.raises(ModelError):
        model.drifts(table[27.0], {-40.0: table[-40.0]})
    with pytest.raises(ModelError):
        model.drift(table[27.0], table[105.0][:15], 105.0)
    with pytest.raises(ModelError):
        model.drift(table[27.0], [(math.nan, 50.0)] + table[105.0][1:], 105.0)
    with pytest.raises(ModelError):
        model.drift(table[27.0], [(0.0, 50.0)] + table[105.0][1:], 105.0)
    with pytest.raises(ModelError):
        model.drift([(100.0, 50.0)] * 16, table[105.0], 105.0)
    uniform = [(f * 0.93, d + 0.6) for f, d in table[27.0]]
    with pytest.raises(ModelError):
        model.drifts(table[27.0], {-40.0: table[-40.0], 105.0: uniform})
    with pytest.raises(ModelError):
        model.Drifts(model.drifts(table[27.0], {-40.0: table[-40.0], 105.0: table[105.0]}).ends[:1], 0.0, 0.0).records()


# HEADER

def test_the_header_is_remade_at_another_temperature():
    assert model.header_temperature(HEADER) == 27.0
    cold = model.header_at_temperature(HEADER, -40.0)
    assert model.header_temperature(cold) == -40.0
    changed = [(a, b) for a, b in zip(HEADER.splitlines(), cold.splitlines()) if a != b]
    assert changed == [(".temp 27", ".temp -40")]
    assert len(cold.splitlines()) == len(HEADER.splitlines())


@pytest.mark.parametrize("old, new", [
    (".temp 27\n", ""),
    (".temp 27\n", ".temp 27\n.temp 105\n"),
    (".temp 27", ".temp 2x7"),
    (".temp 27", ".temp"),
    (".option seed=1", ".option temp=27 seed=1"),
])
def test_a_header_without_one_readable_temperature_fails(old, new):
    assert old in HEADER
    with pytest.raises(ModelError):
        model.header_temperature(HEADER.replace(old, new))
    with pytest.raises(ModelError):
        model.header_at_temperature(HEADER.replace(old, new), 105.0)


# FLIPS

def test_flips_count_the_differing_bits_of_every_instance():
    first = [[0] * 240, [1] * 240]
    second = [[0] * 200 + [1] * 40, [1] * 60 + [0] * 180]
    assert flip_percent(first, second) == pytest.approx(100 * 220 / 480)
    assert flip_percent(second, first) == pytest.approx(100 * 220 / 480)
    assert flip_percent(first, first) == 0.0


def test_flips_split_into_frequency_and_duty_bits():
    first = [[0] * 240]
    second = [[1] * 120 + [0] * 120]
    assert flip_percent(first, second, FREQ_BITS) == 100.0
    assert flip_percent(first, second, DUTY_BITS) == 0.0
    assert flip_percent(second, first, DUTY_BITS) == 0.0


@pytest.mark.parametrize("first, second", [
    ([], []),
    ([[0, 1]], [[0, 1], [1, 0]]),
    ([[0, 1]], [[0, 1, 1]]),
    ([[0, 1]], [[0, 2]]),
    ([[0, 1]], [[0, None]]),
    ([[]], [[]]),
])
def test_flips_of_missing_or_garbled_responses_fail(first, second):
    with pytest.raises(PufError):
        flip_percent(first, second)


# INSTANCE AT THREE TEMPERATURES

def test_an_instance_answers_at_each_end_with_its_27c_code(tmp_path):
    compiled = model.build_model(tmp_path)
    (tmp_path / "drift.params").write_text(DRIFT)
    code, responses = model.instance_responses(tmp_path, compiled, "drift.params")
    assert sorted(responses) == [-40.0, 27.0, 105.0]
    assert all(len(bits) == 240 for bits in responses.values())
    still = DRIFT.replace("5.0 0.0 0.0 -0.4", "0.0 0.0 0.0 0.0").replace("-7.0 0.0 0.0 0.6", "0.0 0.0 0.0 0.0")
    (tmp_path / "still.params").write_text(still)
    still_code, still_responses = model.instance_responses(tmp_path, compiled, "still.params")
    assert still_code == code
    assert still_responses[-40.0] == still_responses[27.0] == still_responses[105.0] == responses[27.0]
    assert puf.flip_percent([responses[-40.0]], [responses[105.0]]) > 0
