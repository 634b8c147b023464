import math
import shutil
from pathlib import Path

import numpy as np
import pytest

import model
from model import Comparator, ModelError, Pump, Ring, Window

CASES = Path(__file__).resolve().parent / "cases"

PUMPS = {1: Pump(10.0, 0.0, -0.05, 1.5), 2: Pump(12.0, 0.0, -0.04, -0.5)}
TRIPS = Comparator(0.2, (0.9, 1.8, 3.6, 7.2, 14.4))


def rings_for_test():
    rings = {k: Ring(100.0 + k, 50.0, 50.0) for k in range(16)}
    rings[0] = Ring(118.391, 50.478, 50.464)
    rings[1] = Ring(116.787, 49.953, 49.85)
    return rings


# PARAMETER FILE

def test_params_writer_gives_the_known_file():
    text = model.params_text(rings_for_test(), (0.0, 0.0), PUMPS, TRIPS)
    assert text == (CASES / "model_bench_params.txt").read_text()


def test_params_writer_refuses_a_missing_ring_and_a_nan():
    rings = rings_for_test()
    del rings[7]
    with pytest.raises(ModelError):
        model.params_text(rings, (0.0, 0.0), PUMPS, TRIPS)
    with pytest.raises(ModelError):
        model.params_text(rings_for_test(), (0.0, math.nan), PUMPS, TRIPS)


def test_other_rings_take_the_mean_of_the_pair():
    measured = {3: Ring(110.0, 50.0, 51.0), 9: Ring(120.0, 49.0, 48.0)}
    rings = model.pair_rings(measured, (3, 9))
    assert rings[3] == measured[3] and rings[9] == measured[9]
    assert rings[0] == Ring(115.0, 49.5, 49.5)


def test_the_model_reads_the_written_file_as_the_bench_means_it(tmp_path):
    # Ring 0 on path 1 and ring 1 on path 2: the model's V1 - V2 must be the two pump levels at
    # each ring's own duty on its path and its frequency, over the gated whole cycles.
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    params = tmp_path / "params.txt"
    params.write_text(model.params_text(rings_for_test(), (0.0, 0.0), PUMPS, TRIPS))
    compiled = model.build_model(tmp_path)
    (tmp_path / "sequence.txt").write_text("fixed 16\n01\n")
    output = model.run_model(tmp_path, compiled, params.name, "+sequence=sequence.txt")
    (response,) = [r for r in model.parse_model_responses(output) if r["kind"] == "challenge"]
    span1 = response["count1"] / 118.391
    span2 = response["count2"] / 116.787
    expected = (model.pump_level(PUMPS[1], 50.478, 118.391, span1) - model.pump_level(PUMPS[2], 49.85, 116.787, span2))
    assert response["duty1_pct"] == pytest.approx(50.478, abs=1e-3)
    assert response["duty2_pct"] == pytest.approx(49.85, abs=1e-3)
    assert response["v1_mv"] - response["v2_mv"] == pytest.approx(expected, abs=0.01)


def test_drawn_params_carry_the_spread_and_seed():
    spread = model.Spread(119.0, 2.4, 50.0, 1.0, 0.3, 0.0)
    text = model.drawn_params_text(spread, 7, (0.0, 0.0), PUMPS, TRIPS)
    assert text.splitlines()[:2] == ["rings 119.0000 2.4000 50.0000 1.0000 0.3000 0.0000", "seed 7"]


# PUMP FIT

def windows_of(pump, points):
    return [Window(duty, frequency, span, model.pump_level(pump, duty, frequency, span))
            for duty, frequency, span in points]


def test_pump_fit_recovers_offset_gain_and_frequency_term():
    pump = Pump(9.5, 0.0, -0.045, 1.1)
    points = [(50.02, 50.0, 1.0), (50.03, 118.0, 0.9996), (50.53, 118.0, 0.9996)]
    fitted = model.fit_pump(windows_of(pump, points))
    assert fitted.gain_mv_per_pct == pytest.approx(9.5, rel=1e-6)
    assert fitted.freq_mv_per_mhz == pytest.approx(-0.045, rel=1e-6)
    assert fitted.offset_mv == pytest.approx(1.1, abs=1e-6)


def test_pump_fit_refuses_windows_at_one_frequency():
    points = [(50.0, 118.0, 1.0), (50.0, 119.0, 1.0), (50.5, 118.0, 1.0)]
    with pytest.raises(ModelError):
        model.fit_pump(windows_of(PUMPS[1], points))


def test_window_sequence_integrates_the_set_duty_over_whole_periods():
    sequence, spans = model.pump_sequence([(20e-9, 0.5, 0.5), (1e-6 / 118.0, 0.505, 0.495)])
    (start, stop) = spans[1]
    assert round((stop - start) * 118.0e6) == 118
    for name, duty in (("IN1", 0.505), ("IN2", 0.495)):
        changes = sequence.changes[name]
        high = 0.0
        for (time, level), (following, _) in zip(changes, changes[1:] + [(math.inf, 0)]):
            if level and start <= time < stop:
                high += min(following, stop) - time
        assert high / (stop - start) == pytest.approx(duty, rel=1e-9)
    assert sequence.changes["EN1"][-2:] == [(start, 1), (stop, 0)]


# TRANSISTOR SIDE

def clocked_pumps(rise_s=100e-9):
    time = np.linspace(0.0, 200e-9, 2001)
    v1 = 0.60 + 0.01 * time / 200e-9
    v2 = np.full_like(time, 0.601)
    clock = np.clip(0.6 + 1.2 * (time - rise_s) / 1e-9, 0.0, 1.2)     # crosses 0.6 V at rise_s
    return time, v1, v2, clock


def test_pump_difference_is_read_before_the_comparator_clock():
    time, v1, v2, clock = clocked_pumps()
    # 98 ns: V1 = 0.6049, V2 = 0.601
    assert model.pump_difference(time, v1, v2, clock, 0.6) == pytest.approx(3.9e-3, abs=1e-6)
    assert model.pump_difference(time, v2, v1, clock, 0.6) == pytest.approx(-3.9e-3, abs=1e-6)


@pytest.mark.parametrize("clock", [np.zeros(2001), np.tile([0.0] * 100 + [1.2] * 100, 11)[:2001]])
def test_pump_difference_needs_one_clock_edge(clock):
    time, v1, v2, _ = clocked_pumps()
    with pytest.raises(ModelError):
        model.pump_difference(time, v1, v2, clock, 0.6)


def test_pump_difference_refuses_arrays_of_other_lengths():
    time, v1, v2, clock = clocked_pumps()
    with pytest.raises(ModelError):
        model.pump_difference(time, v1[:-1], v2, clock, 0.6)


def test_duty_difference_divides_by_the_mean_gain_and_keeps_the_sign():
    assert model.duty_difference(11.0, PUMPS) == pytest.approx(1.0)
    assert model.duty_difference(-5.5, PUMPS) == pytest.approx(-0.5)
    with pytest.raises(ModelError):
        model.duty_difference(1.0, {1: Pump(-1.0, 0, 0, 0), 2: Pump(1.0, 0, 0, 0)})


def test_duty_error_is_the_magnitude_in_either_order():
    assert model.duty_error(1.25, 1.10) == pytest.approx(0.15)
    assert model.duty_error(1.10, 1.25) == pytest.approx(0.15)
    assert model.duty_error(-0.1, 0.1) == pytest.approx(0.2)


# MODEL OUTPUT

LINE = ("model: response kind=challenge ch=01 trim=16 cycles=64 freq_bit=1 duty_bit=1 count1=118 count2=116 "
        "v1_mv=604.8433 v2_mv=597.1173 trip_mv=0.3100 duty1_pct=50.50800 duty2_pct=49.83000")


def test_model_line_is_parsed():
    (response,) = model.parse_model_responses(f"model: trim_code = 16\n{LINE}\nmodel: finished\n")
    assert response["ch"] == 0x01 and response["trim"] == 16 and response["count2"] == 116
    assert response["v1_mv"] - response["v2_mv"] == pytest.approx(7.726)


@pytest.mark.parametrize("text", [
    f"{LINE}\n",
    f"{LINE.replace(' v2_mv=597.1173', '')}\nmodel: finished\n",
    f"{LINE.replace('v1_mv=604.8433', 'v1_mv=604.8x33')}\nmodel: finished\n",
    f"{LINE.replace('count1=118', 'count1=11.8')}\nmodel: finished\n",
    f"{LINE.replace('v2_mv=597.1173', 'v2_mv=nan')}\nmodel: finished\n",
])
def test_a_missing_or_garbled_model_line_fails(text):
    with pytest.raises(ModelError):
        model.parse_model_responses(text)


def test_response_bits_are_parsed_in_order():
    bits = "10" * 120
    code, parsed = model.parse_response_bits(f"model: response_bits code=18 bits={bits}\nmodel: finished\n")
    assert code == 18 and parsed[:3] == [1, 0, 1] and len(parsed) == 240


@pytest.mark.parametrize("text", [
    "model: response_bits code=18 bits=" + "1" * 239 + "\nmodel: finished\n",
    "model: response_bits code=18 bits=" + "1" * 239 + "2\nmodel: finished\n",
    "model: response_bits code=40 bits=" + "1" * 240 + "\nmodel: finished\n",
    "model: response_bits code=18 bits=" + "1" * 240 + "\n",
    "model: finished\n",
])
def test_garbled_response_bits_fail(text):
    with pytest.raises(ModelError):
        model.parse_response_bits(text)


# VALIDITY

def test_valid_figures_pass():
    assert model.validity_faults({"ring 0": 50.0, "ring 1": 250.0}, PUMPS, TRIPS, 118.0) == []


@pytest.mark.parametrize("frequency", [49.99, 250.01])
def test_a_ring_outside_the_frequency_range_is_refused(frequency):
    faults = model.validity_faults({"ring 0": 118.0, "ring 1": frequency}, PUMPS, TRIPS, 118.0)
    assert len(faults) == 1 and "ring 1" in faults[0]


def test_a_pump_gain_below_8_is_refused_on_either_pump():
    for index in (1, 2):
        pumps = dict(PUMPS)
        pumps[index] = Pump(7.99, 0.0, 0.0, 0.0)
        faults = model.validity_faults({}, pumps, TRIPS, 118.0)
        assert len(faults) == 1 and f"pump {index}" in faults[0]
    pumps = {1: Pump(8.0, 0.0, 0.0, 0.0), 2: Pump(8.0, 0.0, 0.0, 0.0)}
    assert model.validity_faults({}, pumps, TRIPS, 118.0) == []


@pytest.mark.parametrize("weights", [(0.9, 1.8, 3.6, 7.2, 14.4), (-0.9, -1.8, -3.6, -7.2, -14.4)])
def test_an_untrimmed_level_outside_the_trim_range_is_refused(weights):
    # Code 0 trips at 0.2 - W4 and code 31 at 0.2 + W0 + W1 + W2 + W3, in either order
    trips = Comparator(0.2, weights)
    bottom, top = sorted((trips.trip(0), trips.trip(31)))
    assert (bottom, top) == pytest.approx((-14.2, 13.7) if weights[4] > 0 else (-13.3, 14.6))
    for offset, faults in ((top - 0.01, 0), (top + 0.01, 1), (bottom + 0.01, 0), (bottom - 0.01, 1)):
        pumps = {1: Pump(10.0, 0.0, 0.0, offset), 2: Pump(10.0, 0.0, 0.0, 0.0)}
        assert len(model.validity_faults({}, pumps, trips, 118.0)) == faults


def test_comparator_trip_follows_the_offset_binary_weights():
    assert TRIPS.trip(16) == pytest.approx(0.2)
    assert TRIPS.trip(15) == pytest.approx(0.2 - 14.4 + 0.9 + 1.8 + 3.6 + 7.2)
    assert TRIPS.trip(17) == pytest.approx(1.1)


# SPREAD

def test_spread_of_known_rings():
    figures = [(100.0, 50.0), (102.0, 50.5), (104.0, 51.0), (106.0, 51.5)]
    result = model.spread(figures)
    assert result.freq_mean_mhz == pytest.approx(103.0)
    assert result.freq_sigma_mhz == pytest.approx(math.sqrt(20 / 3))
    assert result.duty_sigma_pct == pytest.approx(math.sqrt(1.25 / 3))
    assert result.correlation == pytest.approx(1.0)
    assert model.spread([(f, -d) for f, d in figures]).correlation == pytest.approx(-1.0)


def test_spread_refuses_identical_rings():
    with pytest.raises(ModelError):
        model.spread([(100.0, 50.0)] * 4)


# DRAW ORDER

def test_duty_path_deck_takes_the_macro_order():
    import trim
    sequence, _ = model.pump_sequence([(20e-9, 0.5, 0.5)])
    text = model.in_macro_order(trim.deck(sequence, "header.spice", "cells.spice", "cells_std.spice", 1.2, "run.raw"))
    devices = [line.split()[0] for line in text.splitlines() if line[:1] == "x"]
    assert devices[:19] == [f"xosc{k}" for k in range(16)] + ["xsel1", "xsel2", "xbias"]
    assert devices[19] == "xduty" and len(devices) > 20
    assert "xw_ibias" in devices[20:] and "xcount1_n" in devices[20:]


def test_duty_path_deck_without_its_bias_is_refused():
    import trim
    sequence, _ = model.pump_sequence([(20e-9, 0.5, 0.5)])
    text = trim.deck(sequence, "header.spice", "cells.spice", "cells_std.spice", 1.2, "run.raw")
    with pytest.raises(ModelError):
        model.in_macro_order(text.replace("\nxbias ", "\n* xbias "))
    with pytest.raises(ModelError):
        model.in_macro_order(text + "xduty A B viora_duty\n")
