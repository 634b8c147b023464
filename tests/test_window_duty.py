import math

import numpy as np
import pytest

from measure import JudgeError, WaveformError, compare_faults, duty_split, window_duty

STEP = 5e-12
LEVEL = 0.6


def wave(frequency, duty, span, delay=0.0):
    time = np.arange(0.0, span, STEP)
    return time, np.where(((time - delay) * frequency) % 1.0 < duty / 100.0, 1.2, 0.0)


def gate(time, opens, closes):
    return np.where((time > opens) & (time < closes), 1.2, 0.0)


# DUTY IN THE WINDOW

def test_duty_inside_the_window_known_answer():
    time, ring = wave(100e6, 43.0, 400e-9, delay=1e-9)
    duty = window_duty(time, ring, gate(time, 100.1e-9, 300.1e-9), LEVEL, 0.0, 400e-9)
    assert duty == pytest.approx(43.0, abs=0.06)


def test_duty_is_not_its_complement():
    time, ring = wave(100e6, 43.0, 400e-9, delay=1e-9)
    duty = window_duty(time, 1.2 - ring, gate(time, 100.1e-9, 300.1e-9), LEVEL, 0.0, 400e-9)
    assert duty == pytest.approx(57.0, abs=0.06)


def test_only_the_window_counts():
    # 30% before 150 ns and 60% after it; a window from 200 to 380 ns sees 60% alone.
    time, early = wave(100e6, 30.0, 400e-9, delay=1e-9)
    _, late = wave(100e6, 60.0, 400e-9, delay=1e-9)
    ring = np.where(time < 150e-9, early, late)
    duty = window_duty(time, ring, gate(time, 200.1e-9, 380.1e-9), LEVEL, 0.0, 400e-9)
    assert duty == pytest.approx(60.0, abs=0.06)


@pytest.mark.parametrize("opens, closes, span", [
    (100.1e-9, 1.0, (0.0, 400e-9)),              # never closes
    (-1.0, 300.1e-9, (0.0, 400e-9)),             # open from the start
    (100.1e-9, 300.1e-9, (150e-9, 400e-9)),      # opened before the span
])
def test_a_window_that_does_not_open_and_close_once_fails(opens, closes, span):
    time, ring = wave(100e6, 43.0, 400e-9)
    with pytest.raises(WaveformError):
        window_duty(time, ring, gate(time, opens, closes), LEVEL, *span)


def test_two_windows_in_one_span_fail():
    time, ring = wave(100e6, 43.0, 400e-9)
    held = np.maximum(gate(time, 50.1e-9, 150.1e-9), gate(time, 200.1e-9, 300.1e-9))
    with pytest.raises(WaveformError):
        window_duty(time, ring, held, LEVEL, 0.0, 400e-9)


def test_garbled_arrays_fail():
    time, ring = wave(100e6, 43.0, 400e-9)
    with pytest.raises(WaveformError):
        window_duty(time, ring[:-1], gate(time, 100.1e-9, 300.1e-9), LEVEL, 0.0, 400e-9)


# SPLIT OF A PAIR'S SHIFT

def test_split_known_answer_with_signs():
    # Path 1: the selector adds 0.2 and the neighbour 0.1; path 2: the selector takes 0.3 off.
    part = duty_split(outputs=(50.3, 44.7), nodes=(50.1, 45.0), alone=(50.0, 45.0))
    assert part.selector == pytest.approx(0.2 + 0.3)
    assert part.coupling == pytest.approx(0.1)
    assert part.shift == pytest.approx((50.3 - 44.7) - (50.0 - 45.0))


def test_split_swaps_sign_with_the_paths():
    forward = duty_split((50.3, 44.7), (50.1, 45.0), (50.0, 45.0))
    reverse = duty_split((44.7, 50.3), (45.0, 50.1), (45.0, 50.0))
    assert reverse.selector == pytest.approx(-forward.selector)
    assert reverse.coupling == pytest.approx(-forward.coupling)


@pytest.mark.parametrize("outputs, nodes, alone", [
    ((50.0,), (50.0, 45.0), (50.0, 45.0)),
    ((50.0, math.nan), (50.0, 45.0), (50.0, 45.0)),
])
def test_a_missing_or_garbled_duty_fails(outputs, nodes, alone):
    with pytest.raises(JudgeError):
        duty_split(outputs, nodes, alone)


# PACED COMPARATOR CLOCK

def clock(rises, span=400e-9, width=20e-9):
    time = np.arange(0.0, span, 10e-12)
    high = np.zeros_like(time, dtype=bool)
    for rise in rises:
        high |= (time > rise) & (time < rise + width)
    return time, np.where(high, 1.2, 0.0)


def test_clocks_at_their_paced_times_pass():
    time, value = clock([100.08e-9, 300.12e-9])
    assert compare_faults(time, value, LEVEL, [100e-9, 300e-9], 0.0, 0.2e-9) == []


@pytest.mark.parametrize("rises, due", [
    ([100.5e-9, 300.1e-9], 1),                   # late
    ([100.1e-9, 299.9e-9], 2),                   # early
])
def test_a_clock_off_its_paced_time_is_named(rises, due):
    time, value = clock(rises)
    faults = compare_faults(time, value, LEVEL, [100e-9, 300e-9], 0.0, 0.2e-9)
    assert len(faults) == 1 and f"comparator clock {due} rose" in faults[0]


def test_a_missing_or_extra_clock_fails():
    time, value = clock([100.1e-9])
    assert "rose 1 times, 2 were paced" in compare_faults(time, value, LEVEL, [100e-9, 300e-9], 0.0, 0.2e-9)[0]
    time, value = clock([100.1e-9, 200.1e-9, 300.1e-9])
    assert "rose 3 times" in compare_faults(time, value, LEVEL, [100e-9, 300e-9], 0.0, 0.2e-9)[0]


def test_a_garbled_clock_fails():
    time, value = clock([100.1e-9])
    with pytest.raises(WaveformError):
        compare_faults(time, value[:-1], LEVEL, [100e-9], 0.0, 0.2e-9)
