import numpy as np
import pytest

from measure import Response, WaveformError, gate_faults, gated_edges

STEP = 5e-12
LEVEL = 0.6
CLOCK = 20e-9


def ring(frequency, duty, span):
    time = np.arange(0.0, span, STEP)
    return time, np.where((time * frequency) % 1.0 < duty, 1.2, 0.0)


def gate(time, opens, closes):
    return np.where((time > opens) & (time < closes), 1.2, 0.0)


def test_counts_the_edges_that_the_gate_holds_high():
    # 100 MHz rises at 0, 10, 20 ... ns; the gate opens just after 100 ns and closes at 195 ns,
    # so the rising edges at 110 to 190 ns count (9), and the falling edges inside it would be 10.
    time, wave = ring(100e6, 0.3, 300e-9)
    counted, rises, falls = gated_edges(time, wave, gate(time, 100.1e-9, 195e-9), LEVEL, 0.0, 300e-9)
    assert (counted, rises, falls) == (9, 1, 1)


def test_a_ring_twice_as_fast_counts_twice():
    time, wave = ring(200e6, 0.5, 300e-9)
    counted, _, _ = gated_edges(time, wave, gate(time, 100.1e-9, 200.1e-9), LEVEL, 0.0, 300e-9)
    assert counted == 20


def test_edges_outside_the_span_are_left_out():
    time, wave = ring(100e6, 0.5, 300e-9)
    counted, rises, falls = gated_edges(time, wave, gate(time, 100.1e-9, 200.1e-9), LEVEL, 150e-9, 300e-9)
    assert (counted, rises, falls) == (5, 0, 1)


@pytest.mark.parametrize("bad", ["length", "short", "span"])
def test_garbled_input_fails(bad):
    time, wave = ring(100e6, 0.5, 300e-9)
    held = gate(time, 100.1e-9, 200.1e-9)
    with pytest.raises(WaveformError):
        if bad == "length":
            gated_edges(time, wave[:-1], held, LEVEL, 0.0, 300e-9)
        elif bad == "short":
            gated_edges(time[:1], wave[:1], held[:1], LEVEL, 0.0, 300e-9)
        else:
            gated_edges(time, wave, held, LEVEL, 200e-9, 100e-9)


def response(count1, count2, done_ns=290.0, cycles=13):
    return Response("trim", 5, 5, 16, done_ns, cycles, 0, 0, count1, count2)


def paths(first, second):
    wave = ring(100e6, 0.5, 300e-9)[1]
    return [(wave, first), (wave, second)]


def test_whole_gates_and_matching_counts_pass():
    time, _ = ring(100e6, 0.5, 300e-9)
    held = gate(time, 100.1e-9, 200.1e-9)
    assert gate_faults([response(10, 10)], time, paths(held, held), LEVEL, CLOCK) == []


@pytest.mark.parametrize("lost", [1, 2])
def test_a_gate_that_never_opens_is_named_on_its_path(lost):
    time, _ = ring(100e6, 0.5, 300e-9)
    held, flat = gate(time, 100.1e-9, 200.1e-9), np.zeros_like(time)
    waves = paths(flat, held) if lost == 1 else paths(held, flat)
    faults = gate_faults([response(10, 10)], time, waves, LEVEL, CLOCK)
    assert len(faults) == 1 and f"GATE{lost} rose 0 and fell 0 times" in faults[0]


@pytest.mark.parametrize("counts", [(11, 10), (10, 9)])
def test_a_count_that_the_gate_does_not_give_fails(counts):
    time, _ = ring(100e6, 0.5, 300e-9)
    held = gate(time, 100.1e-9, 200.1e-9)
    faults = gate_faults([response(*counts)], time, paths(held, held), LEVEL, CLOCK)
    path = 1 if counts[0] != 10 else 2
    assert len(faults) == 1 and f"while GATE{path} was high, the tester read {counts[path - 1]}" in faults[0]


def test_a_gate_that_stays_open_fails():
    time, _ = ring(100e6, 0.5, 300e-9)
    faults = gate_faults([response(10, 10)], time, paths(gate(time, 100.1e-9, 1.0), gate(time, 100.1e-9, 200.1e-9)),
                         LEVEL, CLOCK)
    assert len(faults) == 1 and "GATE1 rose 1 and fell 0 times" in faults[0]
