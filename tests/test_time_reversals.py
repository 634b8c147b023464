import math

import pytest

from measure import JudgeError, Response, Reversal, reversal_places, time_reversals

LINE = "Error: time reversal ({logic}->{spice}) in Icarus Shim VPI!"


def response(done_ns):
    return Response("challenge", 1, 4, 17, done_ns, 64, 1, 0, 120, 118)


def test_reads_both_times_of_each_reversal_in_order():
    text = "\n".join(["ngspice progress 12%", LINE.format(logic="1.30021e-06", spice="1.30003e-06"),
                      "Reference value :  1.3e-06", LINE.format(logic="2.5e-06", spice="2.4999e-06")])
    assert time_reversals(text) == [Reversal(1.30021e-06, 1.30003e-06), Reversal(2.5e-06, 2.4999e-06)]


def test_a_run_without_reversals_has_none():
    assert time_reversals("tester: finished\n") == []
    assert time_reversals("") == []


@pytest.mark.parametrize("line", [
    "Error: time reversal (1.3e-06 -> ) in Icarus Shim VPI!",
    "Error: time reversal (abc->1e-6) in Icarus Shim VPI!",
    "Error: time reversal in Icarus",
    LINE.format(logic="1.2e-06", spice="1.3e-06"),                   # goes forward
])
def test_a_garbled_or_forward_reversal_fails(line):
    with pytest.raises(JudgeError):
        time_reversals(line)


def test_a_reversal_is_placed_in_its_response_with_its_distance_to_the_nearest_gate_edge():
    # Responses span 65 CLK cycles (1300 ns) before their DONE: 0 to 1300 ns and 1340 to 2640 ns.
    responses = [response(1300.0), response(2640.0)]
    edges = [160e-9, 1160e-9, 1500e-9, 2500e-9]
    reversals = [Reversal(1161.0e-9, 1160.5e-9),      # 0.5 ns after the gate's fall of response 1
                 Reversal(1510.0e-9, 1509.0e-9),      # 9 ns after the rise of response 2
                 Reversal(1320.0e-9, 1319.0e-9)]      # between the two responses
    first, second, between = reversal_places(reversals, responses, edges, 20e-9)
    assert (first.response, first.edge_s) == (0, pytest.approx(0.5e-9))
    assert first.at_edge(2e-9)
    assert (second.response, second.edge_s) == (1, pytest.approx(9e-9))
    assert not second.at_edge(2e-9)
    assert between.response is None and not between.at_edge(1.0)


def test_an_edge_inside_the_replayed_interval_is_at_distance_zero():
    places = reversal_places([Reversal(1165e-9, 1155e-9)], [response(1300.0)], [1160e-9], 20e-9)
    assert places[0].edge_s == 0.0


@pytest.mark.parametrize("edges", [[150e-9, 162e-9], [162e-9, 150e-9]])
def test_the_nearest_edge_wins_whatever_the_order(edges):
    places = reversal_places([Reversal(160.5e-9, 160.0e-9)], [response(1300.0)], edges, 20e-9)
    assert places[0].edge_s == pytest.approx(1.5e-9)


def test_a_response_without_gate_edges_has_no_near_edge():
    places = reversal_places([Reversal(500e-9, 499e-9)], [response(1300.0)], [], 20e-9)
    assert math.isinf(places[0].edge_s) and not places[0].at_edge(1e-9)
