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

def plan_readings(pumps, common_mv_per_pct=0.0, freqs=(118.0, 125.0), step=1.0):
    """Both pumps' levels in the four windows of pump_plan, each moved also by a common term
    (VREF) that follows the sum of both duty steps."""
    duties = [(50.0, 50.0), (50.0, 50.0), (50.0 + step, 50.0), (50.0, 50.0 + step)]
    frequencies = [(50.0, 50.0), freqs, freqs, freqs]
    readings = []
    for (duty1, duty2), (freq1, freq2) in zip(duties, frequencies):
        common = common_mv_per_pct * ((duty1 - 50.0) + (duty2 - 50.0))
        readings.append([Window(duty, freq, 1.0, model.pump_level(pumps[index], duty, freq) + common)
                         for index, duty, freq in ((1, duty1, freq1), (2, duty2, freq2))])
    return readings


@pytest.mark.parametrize("pumps", [PUMPS, {1: PUMPS[2], 2: PUMPS[1]}])
def test_pump_fit_recovers_each_pump_and_leaves_out_the_common_term(pumps):
    fitted = model.fit_pumps(plan_readings(pumps, common_mv_per_pct=-1.3))
    for index in (1, 2):
        assert fitted[index].gain_mv_per_pct == pytest.approx(pumps[index].gain_mv_per_pct, rel=1e-9)
        assert fitted[index].freq_mv_per_mhz == pytest.approx(pumps[index].freq_mv_per_mhz, rel=1e-9)
        assert fitted[index].offset_mv == pytest.approx(pumps[index].offset_mv, abs=1e-9)


def test_pump_fit_takes_a_gain_from_its_own_step_only():
    fitted = model.fit_pumps(plan_readings(PUMPS, step=2.0))
    assert fitted[1].gain_mv_per_pct == pytest.approx(10.0) and fitted[2].gain_mv_per_pct == pytest.approx(12.0)


def test_pump_fit_refuses_missing_garbled_or_unstepped_windows():
    readings = plan_readings(PUMPS)
    with pytest.raises(ModelError):
        model.fit_pumps(readings[:3])
    garbled = [list(reading) for reading in readings]
    garbled[2][0] = Window(math.nan, 118.0, 1.0, 20.0)
    with pytest.raises(ModelError):
        model.fit_pumps(garbled)
    with pytest.raises(ModelError):
        model.fit_pumps(plan_readings(PUMPS, step=0.0))
    with pytest.raises(ModelError):
        model.fit_pumps(plan_readings(PUMPS, freqs=(52.0, 52.0)))


def test_window_drive_gives_each_path_its_duty_over_whole_periods():
    plan = [((20.0, 0.5), (20.0, 0.5)), ((1e3 / 118.0, 0.51), (1e3 / 121.0, 0.495))]
    points = model.window_drive(plan, 1.2)
    origin = model.window_origins(2)[1]
    assert origin == 180.0 + 1000.0 + model.RESET_AFTER_NS + model.RESET_NS
    for path, (period, duty) in enumerate(plan[1], start=1):
        assert points[path][0] == (0.0, 0)
        pulses = np.array([time for time, _ in points[path][1:] if time >= origin]).reshape(-1, 4)
        levels = [level for time, level in points[path][1:] if time >= origin]
        assert levels[:4] == [0, 1.2, 1.2, 0]
        assert pulses[0, 0] == pytest.approx(origin + 20.0 + (path - 1) * model.PHASE * plan[1][0][0])
        assert np.diff(pulses[:, 0]) == pytest.approx(np.full(len(pulses) - 1, period))
        assert pulses[:, 2] - pulses[:, 0] == pytest.approx(np.full(len(pulses), duty * period))
        assert pulses[-1, 3] < origin + 180.0 + 1000.0 + model.RESET_AFTER_NS < pulses[-1, 0] + 2 * period


def test_window_drive_keeps_the_two_inputs_apart():
    points = model.window_drive([((20.0, 0.5), (20.0, 0.5))], 1.2)
    edges1 = np.array([time for time, _ in points[1][1:]])
    edges2 = np.array([time for time, _ in points[2][1:]])
    assert np.min(np.abs(edges1[:, None] - edges2[None, :])) > 2.0


def test_pump_plan_steps_each_pump_alone_at_its_own_frequency():
    plan = model.pump_plan(118.0, 125.0)
    assert plan[0] == ((20.0, 0.5), (20.0, 0.5))
    assert plan[1] == ((1e3 / 118.0, 0.5), (1e3 / 125.0, 0.5))
    assert plan[2] == ((1e3 / 118.0, 0.5 + model.GAIN_STEP), (1e3 / 125.0, 0.5))
    assert plan[3] == ((1e3 / 118.0, 0.5), (1e3 / 125.0, 0.5 + model.GAIN_STEP))


def test_wrapped_pwl_keeps_every_point_in_order():
    points = [(0.0, 0)] + [(1.5 * k + 0.0000004, k % 2) for k in range(1, 20)]
    lines = model.wrapped_pwl("vring3", "ring3_source", points)
    assert lines[0].startswith("vring3 ring3_source VSS pwl(0.000000n 0 1.500000n 1") and lines[-1] == "+ )"
    words = " ".join([lines[0].split("pwl(")[1]] + [line[2:] for line in lines[1:-1]]).split()
    assert words[::2] == [f"{time:.6f}n" for time, _ in points]
    assert words[1::2] == [str(level) for _, level in points]


# TRANSISTOR SIDE

def gated_pumps(fall1_s=150e-9, fall2_s=160e-9):
    time = np.linspace(0.0, 300e-9, 3001)
    v1 = 0.60 + 0.01 * time / 300e-9
    v2 = np.full_like(time, 0.601)
    gates = [1.2 * ((time > 20e-9) & (time < fall)) for fall in (fall1_s, fall2_s)]
    return time, v1, v2, gates


def test_held_difference_is_read_after_the_later_gate_falls():
    time, v1, v2, gates = gated_pumps()
    # 210 ns: V1 = 0.607, V2 = 0.601
    assert model.held_difference(time, v1, v2, gates, 0.6) == pytest.approx(6.0e-3, abs=2e-6)
    assert model.held_difference(time, v2, v1, gates[::-1], 0.6) == pytest.approx(-6.0e-3, abs=2e-6)
    time, v1, v2, gates = gated_pumps(160e-9, 150e-9)
    assert model.held_difference(time, v1, v2, gates, 0.6) == pytest.approx(6.0e-3, abs=2e-6)


def test_held_difference_needs_one_gate_window_each():
    time, v1, v2, gates = gated_pumps()
    with pytest.raises(ModelError):
        model.held_difference(time, v1, v2, [gates[0], np.zeros_like(time)], 0.6)
    twice = 1.2 * (((time > 20e-9) & (time < 60e-9)) | ((time > 80e-9) & (time < 120e-9)))
    with pytest.raises(ModelError):
        model.held_difference(time, v1, v2, [gates[0], twice], 0.6)


def test_held_difference_refuses_arrays_of_other_lengths_and_a_short_run():
    time, v1, v2, gates = gated_pumps()
    with pytest.raises(ModelError):
        model.held_difference(time, v1[:-1], v2, gates, 0.6)
    time, v1, v2, gates = gated_pumps(150e-9, 280e-9)
    with pytest.raises(ModelError):
        model.held_difference(time, v1, v2, gates, 0.6)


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

def test_duty_path_deck_puts_bias_and_duty_path_first():
    import trim
    sequence = trim.Sequence()
    plain = trim.deck(sequence, "header.spice", "cells.spice", "cells_std.spice", 1.2, "run.raw")
    text = model.duty_first(plain)
    devices = [line.split()[0] for line in text.splitlines() if line[:1] == "x"]
    assert devices[:2] == ["xbias", "xduty"] and "xw_ibias" in devices[2:] and "xcount1_n" in devices[2:]
    assert sorted(text.splitlines()) == sorted(plain.splitlines())


def test_duty_path_deck_without_its_bias_is_refused():
    import trim
    sequence = trim.Sequence()
    text = trim.deck(sequence, "header.spice", "cells.spice", "cells_std.spice", 1.2, "run.raw")
    with pytest.raises(ModelError):
        model.duty_first(text.replace("\nxbias ", "\n* xbias "))
    with pytest.raises(ModelError):
        model.duty_first(text + "xduty A B viora_duty\n")


def test_pair_netlist_keeps_the_pair_with_the_duty_path_first():
    lines = model.pair_netlist((3, 9))
    names = [line.split()[0] for line in lines]
    assert names[:6] == ["xbias", "xduty", "xsel1", "xsel2", "xosc3", "xosc9"]
    sel1 = lines[2].split()
    assert sel1[1:17] == ["VSS"] * 3 + ["OSC3"] + ["VSS"] * 5 + ["OSC9"] + ["VSS"] * 6
    assert {"xw_osc3", "xw_osc9", "xw_out1", "xw_out2", "xw_gate1", "xw_en9", "xw_sel2_15"} <= set(names)
    assert not {"xw_osc4", "xw_en4", "xosc4"} & set(names)
    assert not any(word in ("OSC4", "EN4") for line in lines for word in line.split())


@pytest.mark.parametrize("pair", [(3, 3), (3, 16), (-1, 2)])
def test_pair_netlist_refuses_a_pair_that_is_not_two_rings(pair):
    with pytest.raises(ModelError):
        model.pair_netlist(pair)


def test_pair_stand_in_gates_each_path_on_its_own_ring():
    lines = model.pair_drivers((3, 9), {3: "pwl(0 0 1n 1)", 9: "pwl(0 0 2n 1)"}, windows=[(180.0, 1180.0)])
    text = "\n".join(lines)
    assert "ameta1 d_window d_out1 null null d_meta1 null pair_flop" in text
    assert "agate2 d_meta2 d_out2 null null d_gate2 null pair_flop" in text
    assert "vsel1_3 drive_sel1_3 VSS {vdd}" in text and "vsel1_9 drive_sel1_9 VSS 0" in text
    assert "vsel2_9 drive_sel2_9 VSS {vdd}" in text and "ven9 drive_en9 VSS pwl(0 0 2n 1)" in text
    assert "PUMP_RST" in text and "pwl(0 {vdd} 160.0n {vdd} 160.1n 0)" in text
    several = "\n".join(model.pair_drivers((3, 9), {3: "0", 9: "0"}, windows=[(180.0, 1180.0), (3480.0, 4480.0)]))
    assert "pwl(0 {vdd} 160.0n {vdd} 160.1n 0 1300.0n 0 1300.1n {vdd} 3460.0n {vdd} 3460.1n 0)" in several
    assert "pwl(0 0 180.0n 0 180.1n {vdd} 1180.0n {vdd} 1180.1n 0 3480.0n 0 3480.1n {vdd} 4480.0n {vdd} 4480.1n 0)" in several
    idle = "\n".join(model.pair_drivers((3, 9), {3: "0", 9: "0"}))
    assert "vgate1 drive_gate1 VSS 0" in idle and "d_dff" in idle and "ameta1" not in idle
