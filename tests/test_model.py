import re
import statistics
import subprocess

import pytest

from conftest import RING, ROOT

CASES = ROOT / "tests" / "cases"
RESPONSE = re.compile(r"^model: response kind=(\w+) ch=(\w+) trim=(\d+) cycles=(\d+) freq_bit=(\d) duty_bit=(\d) "
                      r"count1=(\d+) count2=(\d+) v1_mv=(\S+) v2_mv=(\S+) trip_mv=(\S+) duty1_pct=(\S+) duty2_pct=(\S+)$",
                      re.M)


def run(runner, params, *plusargs):
    return subprocess.run(["vvp", "-n", str(runner), f"+params={params}", *plusargs], cwd=ROOT,
                          capture_output=True, text=True)


def rings(text):
    return {int(k): tuple(map(float, values)) for k, *values in RING.findall(text)}


def variant(tmp_path, text):
    path = tmp_path / "variant.params"
    path.write_text(text)
    return path


TYPICAL = (CASES / "model_typ.params").read_text()
DRAWN = (CASES / "model_drawn.params").read_text()


def test_measured_rings_are_taken_as_written(runner):
    result = run(runner, CASES / "model_typ.params", "+response", "+code=16")
    assert result.returncode == 0
    assert rings(result.stdout)[6] == (119.735, 50.295, 50.62)


def test_a_pump_integrates_its_duty_over_the_gated_cycles(runner, tmp_path):
    # Ring 1 at 55% on path 1 and 50% on path 2, 10 mV/% and no other term: V1 - V2 = 50 mV
    # for each microsecond counted, so DUTY_BIT is 1 at code 16 (trip 0) and the levels sit
    # either side of VREF as the sign of the duty says.
    lines = [f"ring {k} 100.0 50.0 50.0" for k in range(16)]
    lines[1] = "ring 1 100.0 55.0 50.0"
    lines += ["coupling 0 0", "pump 1 10 0 0 0", "pump 2 10 0 0 0", "cmp 0 1 2 4 8 16"]
    params = variant(tmp_path, "\n".join(lines) + "\n")
    sequence = tmp_path / "sequence.txt"
    sequence.write_text("fixed 16\n11\n")
    result = run(runner, params, f"+sequence={sequence}")
    assert result.returncode == 0, result.stdout
    (response,) = RESPONSE.findall(result.stdout)
    count1, v1, v2, duty1 = int(response[6]), float(response[8]), float(response[9]), float(response[11])
    assert response[5] == "1"
    assert v1 - 600.0 == pytest.approx(50.0 * count1 / 100.0, abs=0.01)
    assert v2 == pytest.approx(600.0, abs=0.01)
    assert duty1 == pytest.approx(55.0, abs=0.001)


def one_ring(duty1, freq=100.0, pump1="10 0 0 0", cmp="0 1 2 4 8 16"):
    # Every ring at 50% on both paths but ring 1, and pump 2 with gain alone
    lines = [f"ring {k} {freq} 50.0 50.0" for k in range(16)]
    lines[1] = f"ring 1 {freq} {duty1} 50.0"
    lines += ["coupling 0 0", f"pump 1 {pump1}", "pump 2 10 0 0 0", f"cmp {cmp}"]
    return "\n".join(lines) + "\n"


def respond_once(runner, tmp_path, params, sequence):
    path = tmp_path / "sequence.txt"
    path.write_text(sequence)
    result = run(runner, variant(tmp_path, params), f"+sequence={path}")
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_the_linearity_frequency_and_offset_terms_add_to_the_level(runner, tmp_path):
    # Ring 1 on both paths at 120 MHz, 55% on path 1: V1 - VREF = 3 + 10 x 5 x T + 0.5 x 5^2 + 0.2 x 20
    text = respond_once(runner, tmp_path, one_ring(55.0, freq=120.0, pump1="10 0.5 0.2 3"), "fixed 16\n11\n")
    (response,) = RESPONSE.findall(text)
    count1, v1, v2 = int(response[6]), float(response[8]), float(response[9])
    assert count1 == 120
    assert v1 - 600.0 == pytest.approx(3.0 + 50.0 * count1 / 120.0 + 12.5 + 4.0, abs=0.01)
    assert v2 == pytest.approx(600.0, abs=0.01)


@pytest.mark.parametrize("supply, bias, vref, scale", [("", "", 600.0, 1.0), ("+vdd=1.08", "", 540.0, 1.0),
                                                         ("", "+ibias=5", 600.0, 0.5)])
def test_vref_follows_vdd_and_the_level_follows_ibias(runner, tmp_path, supply, bias, vref, scale):
    sequence = tmp_path / "sequence.txt"
    sequence.write_text("fixed 16\n11\n")
    result = run(runner, variant(tmp_path, one_ring(55.0, pump1="10 0 0 2")), f"+sequence={sequence}",
                 *[arg for arg in (supply, bias) if arg])
    assert result.returncode == 0, result.stdout + result.stderr
    (response,) = RESPONSE.findall(result.stdout)
    count1, v1, v2 = int(response[6]), float(response[8]), float(response[9])
    assert v2 == pytest.approx(vref, abs=0.01)
    assert v1 - vref == pytest.approx(scale * (2.0 + 50.0 * count1 / 100.0), abs=0.01)


TRIM_WEIGHTS = "0.25 1.1 2.2 4.3 8.4 16.5"


@pytest.mark.parametrize("code, trip", [(0, -16.25), (5, -10.85), (16, 0.25), (20, 4.55), (31, 16.25)])
def test_the_trip_follows_the_code_bit_by_bit(runner, tmp_path, code, trip):
    text = respond_once(runner, tmp_path, one_ring(50.0, cmp=TRIM_WEIGHTS), f"fixed {code}\n11\n")
    (response,) = RESPONSE.findall(text)
    assert float(response[10]) == pytest.approx(trip, abs=1e-6)


def test_the_trim_search_keeps_the_largest_code_under_the_difference(runner, tmp_path):
    # V1 - V2 = 10 mV/% x 0.55% x 1 us = 5.5 mV, between the trips of codes 20 (4.55) and 21 (5.65)
    text = respond_once(runner, tmp_path, one_ring(50.55, cmp=TRIM_WEIGHTS), "trim 1\n")
    searched = RESPONSE.findall(text)
    assert [int(r[2]) for r in searched] == [16, 24, 20, 22, 21]
    assert [r[5] for r in searched] == ["1", "0", "1", "0", "0"]
    assert re.search(r"^model: trim_code = 20$", text, re.M)


def test_a_drawn_instance_repeats_with_its_seed(runner, tmp_path):
    first = rings(run(runner, CASES / "model_drawn.params", "+response", "+code=16").stdout)
    again = rings(run(runner, CASES / "model_drawn.params", "+response", "+code=16").stdout)
    other = rings(run(runner, variant(tmp_path, DRAWN.replace("seed 7", "seed 8")), "+response", "+code=16").stdout)
    assert len(first) == 16 and first == again
    assert other != first


def test_a_drawn_instance_follows_its_spreads(runner):
    drawn = rings(run(runner, CASES / "model_drawn.params", "+response", "+code=16").stdout).values()
    frequencies = [f for f, _, _ in drawn]
    assert statistics.mean(frequencies) == pytest.approx(119.0, abs=1.8)
    assert 1.2 < statistics.stdev(frequencies) < 3.6          # drawn with 2.4 MHz
    assert 0.5 < statistics.stdev([d for _, d, _ in drawn]) < 1.5
    assert 0.05 < statistics.stdev([d1 - d2 for _, d1, d2 in drawn]) < 0.4     # two paths of 0.15%


@pytest.mark.parametrize("correlation", [0.9, -0.9])
def test_a_drawn_duty_follows_its_correlation(runner, tmp_path, correlation):
    params = variant(tmp_path, DRAWN.replace("rings 119.0 2.4 50.0 1.0 0.3 0.15",
                                             f"rings 119.0 2.4 50.0 1.0 {correlation} 0"))
    drawn = rings(run(runner, params, "+response", "+code=16").stdout).values()
    measured = statistics.correlation([f for f, _, _ in drawn], [d for _, d, _ in drawn])
    assert measured * correlation > 0.5


@pytest.mark.parametrize("old, new", [
    ("ring 6 119.735 50.295 50.620\n", ""),
    ("ring 6 119.735 50.295 50.620", "ring 6 119.735 50.295"),
    ("ring 6 119.735 50.295 50.620", "ring 6 119.735 50.295 50.620 7"),
    ("ring 6 119.735", "ring 6 1x9.735"),
    ("ring 6 119.735", "ring 5 119.735"),
    ("ring 6 119.735", "ring 16 119.735"),
    ("ring 6 119.735 50.295", "ring 6 119.735 150.295"),
    ("pump 2 8.95", "pump 1 8.95"),
    ("cmp 0.31 0.91", "cmp 0.31"),
    ("coupling", "coupled"),
    ("coupling 0.030 -0.020\n", "coupling 0.030 -0.020\nrings 119.0 2.4 50.0 1.0 0.3 0.15\nseed 3\n"),
])
def test_a_malformed_record_stops_the_model(runner, tmp_path, old, new):
    assert old in TYPICAL
    result = run(runner, variant(tmp_path, TYPICAL.replace(old, new)), "+response", "+code=16")
    assert result.returncode != 0
    assert "viora_model:" in result.stdout + result.stderr
    assert "model: response_bits" not in result.stdout


@pytest.mark.parametrize("old, new", [("seed 7\n", ""), ("seed 7", "seed 7.5"), ("0.3 0.15", "1.3 0.15")])
def test_a_malformed_drawn_instance_stops_the_model(runner, tmp_path, old, new):
    result = run(runner, variant(tmp_path, DRAWN.replace(old, new)), "+response", "+code=16")
    assert result.returncode != 0


def test_a_missing_parameter_file_stops_the_model(runner, tmp_path):
    assert run(runner, tmp_path / "absent.params", "+response", "+code=16").returncode != 0
