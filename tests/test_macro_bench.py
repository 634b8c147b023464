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
