from pathlib import Path

import numpy as np
import pytest

import macro


def test_sequence_text():
    assert macro.sequence("trim 3", [(3, 10), (10, 5)]) == "trim 3\n3a\na5\n"
    assert macro.sequence("confirm 3 14", []) == "confirm 3 14\n"


def test_slot_sequencer_runs_each_listed_ring_in_its_own_slot():
    lines = macro.slot_sequencer([macro.Slot(9), macro.Slot(2)])
    sources = {line.split()[0]: line for line in lines if line.startswith("v")}
    # Ring 9 takes the first slot and ring 2 the second, on its enable and both selects.
    for net in ("ven9", "vsel1_9", "vsel2_9"):
        assert "pwl(0 0 20.0n 0 20.1n {vdd} 145.0n" in sources[net]
    for net in ("ven2", "vsel1_2", "vsel2_2"):
        assert "pwl(0 0 155.0n 0 155.1n {vdd} 280.0n" in sources[net]
    assert sources["ven5"].split()[-1] == "0"
    assert sources["vpump_rst"].split()[-1] == "{vdd}"


def test_a_ring_on_one_path_parks_the_other_selector_on_its_stopped_partner():
    lines = macro.slot_sequencer([macro.Slot(9, 1, 2), macro.Slot(2, 2, 9)])
    sources = {line.split()[0]: line.split(maxsplit=3)[3] for line in lines if line.startswith("v")}
    first = "pwl(0 0 20.0n 0 20.1n {vdd} 145.0n {vdd} 145.1n 0)"
    second = "pwl(0 0 155.0n 0 155.1n {vdd} 280.0n {vdd} 280.1n 0)"
    both = "pwl(0 0 20.0n 0 20.1n {vdd} 145.0n {vdd} 145.1n 0 155.0n 0 155.1n {vdd} 280.0n {vdd} 280.1n 0)"
    # Ring 9 runs on path 1 in the first slot while selector 2 sits on ring 2, which is stopped,
    # and ring 2 runs on path 2 in the second while selector 1 sits on the stopped ring 9.
    assert (sources["ven9"], sources["ven2"]) == (first, second)
    assert (sources["vsel1_9"], sources["vsel2_2"]) == (both, both)
    assert (sources["vsel2_9"], sources["vsel1_2"]) == ("0", "0")


def test_reference_slots_put_each_challenge_ring_on_its_own_path():
    slots = macro.reference_slots(3, [(3, 10), (10, 5)])
    assert slots == [macro.Slot(3), macro.Slot(3, 1, 10), macro.Slot(10, 2, 3), macro.Slot(10, 1, 5),
                     macro.Slot(5, 2, 10)]
    # a slot asked twice runs once
    assert macro.reference_slots(1, [(1, 2), (1, 2)]) == [macro.Slot(1), macro.Slot(1, 1, 2), macro.Slot(2, 2, 1)]


@pytest.mark.parametrize("code, expected", [(14, {13: 1, 16: 0}), (0, {2: 0}), (1, {0: 1, 3: 0}),
                                            (29, {28: 1, 31: 0}), (30, {29: 1}), (31, {30: 1})])
def test_confirmations_keep_a_step_clear_of_both_trips(code, expected):
    assert macro.confirmations(code) == expected


def gate_raw(path, names):
    """A raw file of one 100 MHz ring on both paths, each gate open from 100.1 to 200.1 ns."""
    from test_waveform import write_raw
    rows = []
    for step in range(60000):
        time = step * 5e-12
        ring = 1.2 if (time * 100e6) % 1.0 < 0.5 else 0.0
        held = 1.2 if 100.1e-9 < time < 200.1e-9 else 0.0
        values = {"time": time, "v(done)": 0.0, "v(xdut.out1)": ring, "v(xdut.gate1)": held,
                  "v(xdut.out2)": ring, "v(xdut.gate2)": held}
        rows.append(tuple(values[name] for name in names))
    write_raw(path, names, rows)


def gate_response(count):
    from measure import Response
    return Response("trim", 5, 5, 16, 290.0, 13, 0, 0, count, count)


NAMES = ["time", "v(done)", "v(xdut.out1)", "v(xdut.gate1)", "v(xdut.out2)", "v(xdut.gate2)"]


def test_lost_edges_reads_the_gates_of_the_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    gate_raw(tmp_path / "macro.raw", NAMES)
    assert macro.lost_edges(tmp_path, tmp_path / "macro.sp", [gate_response(10)]) == []
    faults = macro.lost_edges(tmp_path, tmp_path / "macro.sp", [gate_response(20)])
    assert len(faults) == 2 and "the tester read 20" in faults[0]


@pytest.mark.parametrize("missing", ["v(xdut.gate2)", "raw"])
def test_lost_edges_without_a_gate_or_a_raw_file_fails(tmp_path, monkeypatch, missing):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    if missing != "raw":
        gate_raw(tmp_path / "macro.raw", [name for name in NAMES if name != missing])
    with pytest.raises(macro.JudgeError):
        macro.lost_edges(tmp_path, tmp_path / "macro.sp", [gate_response(10)])


def test_comparator_clocks_follow_the_tester_schedule():
    # START is first sampled at 210 ns and each response lasts 67 CLK cycles from there.
    assert macro.compare_times_ns(3) == [1450.0, 2790.0, 4130.0]


def pace_corners(lines):
    words = " ".join(line.lstrip("+") for line in lines if line.startswith(("vpace", "+"))).split()
    words = [word.replace("PWL(", "") for word in words[3:] if word != ")"]
    return [float(word.rstrip("n")) for word in words[0::2]], [float(word) for word in words[1::2]]


def test_pacing_covers_each_decision_every_125_ps():
    lines = macro.pacing(2)
    times, values = pace_corners(lines)
    # 0.2 to 10 ns after a CMP_CLK that comes up to 1 ns after its CLK edge
    assert len(times) == 2 * 88
    assert times[0] == pytest.approx(1450.2) and times[87] == pytest.approx(1461.075)
    assert times[88] == pytest.approx(2790.2)
    assert max(b - a for a, b in zip(times[:87], times[1:88])) == pytest.approx(0.125)
    assert all(b > a for a, b in zip(times, times[1:]))
    assert values[:3] == [0.0, 0.1, 0.0]
    assert "rpace PACE 0 1k" in lines


def test_every_macro_deck_has_the_real_bias_source():
    assert {"ibias BIAS_RAIL IBIAS 10u", "rbias BIAS_RAIL IBIAS 10meg"} <= set(macro.SUPPLY)
    assert macro.BIAS_PIN == ["xw_ibias IBIAS 0 cap_cmim w=8u l=8u"]


def test_the_bias_pin_cap_follows_the_macro_so_the_rings_keep_their_draws(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / f"{name.lower()}.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    lines = macro.write_deck(tmp_path, 2, rings=(1, 4)).read_text().splitlines()
    macro_line = next(index for index, line in enumerate(lines) if line.startswith("xdut "))
    kit_devices = [index for index, line in enumerate(lines) if line.lower().startswith("x") and "cap_cmim" in line]
    assert kit_devices and min(kit_devices) > macro_line


def compare_waves(delay_ns):
    """CMP_CLK of two responses, each high for one CLK cycle from its paced edge plus delay_ns."""
    time = np.arange(0.0, 3000e-9, 20e-12)
    high = np.zeros_like(time, dtype=bool)
    for due in macro.compare_times_ns(2):
        rise = (due + delay_ns) * 1e-9
        high |= (time > rise) & (time < rise + 20e-9)
    return {"time": time, f"v({macro.COMPARE_CLOCK})": np.where(high, 1.2, 0.0)}


@pytest.mark.parametrize("delay_ns, faults", [(0.23, 0), (1.5, 2), (-20.0, 2)])
def test_unpaced_comparator_clocks_are_named(monkeypatch, delay_ns, faults):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert len(macro.unpaced(Path("macro.sp"), 2, compare_waves(delay_ns))) == faults


def test_a_deck_without_its_comparator_clock_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    waves = compare_waves(0.23)
    del waves[f"v({macro.COMPARE_CLOCK})"]
    with pytest.raises(macro.JudgeError):
        macro.unpaced(Path("macro.sp"), 2, waves)


def test_window_duties_read_each_path_and_the_ring_node(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    from measure import Response
    time = np.arange(0.0, 300e-9, 5e-12)

    def square(duty):
        return np.where((time * 100e6 - 0.05) % 1.0 < duty / 100.0, 1.2, 0.0)

    held = np.where((time > 100.1e-9) & (time < 200.1e-9), 1.2, 0.0)
    waves = {"time": time, "v(xdut.out1)": square(42.0), "v(xdut.out2)": square(38.0),
             "v(xdut.gate1)": held, "v(xdut.gate2)": held, "v(xdut.osc5)": square(40.0)}
    response = Response("trim", 5, 5, 16, 290.0, 13, 0, 0, 10, 10)
    (outputs, nodes), = macro.window_duties(waves, [response])
    assert outputs == pytest.approx([42.0, 38.0], abs=0.06)
    assert nodes == pytest.approx([40.0, 40.0], abs=0.06)
    del waves["v(xdut.osc5)"]
    with pytest.raises(macro.JudgeError):
        macro.window_duties(waves, [response])
