import struct

import numpy as np
import pytest

from measure import WaveformError, crossings, read_raw, square_wave


def square(frequency, duty, span, step=1e-12, delay=0.0):
    time = np.arange(0.0, span, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty / 100.0, 1.2, 0.0)


def test_frequency_and_duty_known_answer():
    time, value = square(110e6, 47.0, 200e-9)
    frequency, duty = square_wave(time, value, 0.6, 10e-9, 190e-9)
    assert frequency == pytest.approx(110e6, rel=1e-3)
    assert duty == pytest.approx(47.0, abs=0.05)


def test_duty_not_swapped_with_its_complement():
    time, value = square(100e6, 30.0, 200e-9)
    _, duty = square_wave(time, value, 0.6, 0.0, 200e-9)
    assert duty == pytest.approx(30.0, abs=0.05)
    _, inverse = square_wave(time, 1.2 - value, 0.6, 0.0, 200e-9)
    assert inverse == pytest.approx(70.0, abs=0.05)


def test_crossings_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, value, 0.25, rising=True) == pytest.approx([0.25, 2.25])
    assert crossings(time, value, 0.25, rising=False) == pytest.approx([1.75])


def test_stopped_wave_fails():
    time = np.linspace(0, 100e-9, 1000)
    with pytest.raises(WaveformError):
        square_wave(time, np.full_like(time, 1.2), 0.6, 0.0, 100e-9)


def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_raw_round_trip(tmp_path):
    rows = [(0.0, 0.1, 1.1), (1e-9, 0.2, 1.0), (2e-9, 0.3, 0.9)]
    write_raw(tmp_path / "a.raw", ["time", "v(a)", "v(b)"], rows)
    data = read_raw(tmp_path / "a.raw")
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"] == pytest.approx([1.1, 1.0, 0.9])


def test_truncated_raw_fails(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], [(0.0, 1.0)], points=5)
    with pytest.raises(WaveformError):
        read_raw(tmp_path / "a.raw")


def test_text_without_binary_section_fails(tmp_path):
    (tmp_path / "a.raw").write_text("Title: x\nValues:\n 0 0\n")
    with pytest.raises(WaveformError):
        read_raw(tmp_path / "a.raw")
