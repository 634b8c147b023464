import pytest

import macro


def test_sequence_text():
    assert macro.sequence("trim 3", [(3, 10), (10, 5)]) == "trim 3\n3a\na5\n"
    assert macro.sequence("confirm 3 14", []) == "confirm 3 14\n"


def test_slot_sequencer_runs_each_listed_ring_in_its_own_slot():
    lines = macro.slot_sequencer([9, 2])
    sources = {line.split()[0]: line for line in lines if line.startswith("v")}
    # Ring 9 takes the first slot and ring 2 the second, on its enable and both selects.
    for net in ("ven9", "vsel1_9", "vsel2_9"):
        assert "pwl(0 0 20.0n 0 20.1n {vdd} 330.0n" in sources[net]
    for net in ("ven2", "vsel1_2", "vsel2_2"):
        assert "pwl(0 0 340.0n 0 340.1n {vdd} 650.0n" in sources[net]
    assert sources["ven5"].split()[-1] == "0"
    assert sources["vpump_rst"].split()[-1] == "{vdd}"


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
