import numpy as np
import pytest

import macro
from measure import JudgeError, Response


def wave(frequency, duty, stop_s, vdd=1.2, step=5e-12):
    time = np.arange(0.0, stop_s, step)
    phase = (time * frequency) % 1.0
    return time, np.where(phase < duty / 100.0, vdd, 0.0)


def alone(oscillator, done_ns, count1=110, count2=110):
    return Response("challenge", oscillator, oscillator, 16, done_ns, 0, 0, count1, count2)


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")


def test_reference_reads_duty_inside_the_window():
    # 52% duty in the window, 30% after it: a window cut at the wrong end would read far lower.
    time, high = wave(110e6, 52.0, 2.6e-6)
    _, late = wave(110e6, 30.0, 2.6e-6)
    value = np.where(time < 2.4e-6, high, late)
    ref = macro.reference(alone(5, 2500.0), {"time": time, "v(xdut.osc5)": value}, 5)
    assert ref.duty_pct == pytest.approx(52.0, abs=0.05) and ref.count == 110


def test_reference_refuses_pairs_and_disagreeing_counts():
    time, value = wave(110e6, 50.0, 2.6e-6)
    waves = {"time": time, "v(xdut.osc5)": value}
    with pytest.raises(JudgeError):
        macro.reference(Response("challenge", 5, 6, 16, 2500.0, 0, 0, 110, 110), waves, 5)
    with pytest.raises(JudgeError):
        macro.reference(alone(5, 2500.0, 110, 113), waves, 5)
    with pytest.raises(JudgeError):
        macro.reference(alone(6, 2500.0), waves, 6)


def test_sequence_text():
    assert macro.sequence("trim 3", [(3, 10), (10, 5)]) == "trim 3\n3a\na5\n"
