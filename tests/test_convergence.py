import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import convergence  # noqa: E402

LOG = """macro: references at slow, seed 2, options method=trap reltol=1e-5
macro: oscillator 3 alone on both paths: count 57.794, duty 49.4918%
macro: oscillator 3 alone on path 1 (path 2 on 1): count 57.796, duty 49.3100%
macro: oscillator 1 alone on path 2 (path 1 on 3): count 62.079, duty 53.1433%
macro: references took 461 s
"""


def test_reference_rows_are_keyed_by_seed_ring_and_path():
    rows = convergence.reference_rows(LOG)
    assert rows == {(2, 3, "both paths"): (57.794, 49.4918), (2, 3, "path 1"): (57.796, 49.31),
                    (2, 1, "path 2"): (62.079, 53.1433)}


def test_a_log_without_references_fails():
    with pytest.raises(convergence.ConvergenceError):
        convergence.reference_rows("macro: error: ngspice stopped\n")
    with pytest.raises(convergence.ConvergenceError):
        convergence.reference_rows(LOG.replace("macro: references at", "macro: at"))


def test_response_row_takes_out1_less_out2():
    text = "macro: duty challenge 31 code 12: OUT 49.5171 48.5574%, ring nodes 49.7084 48.6863%\n"
    assert convergence.response_row(text) == ("31", pytest.approx(0.9597))
    swapped = "macro: duty challenge 13 code 12: OUT 48.5574 49.5171%, ring nodes 48.6863 49.7084%\n"
    assert convergence.response_row(swapped)[1] == pytest.approx(-0.9597)


def test_a_replay_without_one_response_fails():
    with pytest.raises(convergence.ConvergenceError):
        convergence.response_row("macro: ngspice took 246 s for 1.28 us simulated\n")
    line = "macro: duty challenge 31 code 12: OUT 49.5171 48.5574%, ring nodes 49.7084 48.6863%\n"
    with pytest.raises(convergence.ConvergenceError):
        convergence.response_row(line + line)
