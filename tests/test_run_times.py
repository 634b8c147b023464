import os

import pytest

import run_times
from run_times import TimesError

CORNERS = ["typ", "slow", "slow_cold", "fast"]


def make_run(spec, bench, name, start, end, files=("run.sp", "run.log")):
    folder = spec / bench / name
    folder.mkdir(parents=True)
    for path, stamp in zip(files, (start, end)):
        (folder / path).write_text("x")
        os.utime(folder / path, (stamp, stamp))
    return folder


def test_a_run_takes_the_time_from_its_deck_to_its_log(tmp_path):
    make_run(tmp_path, "duty", "fast", 1000, 1000 + 30 * 60)
    assert run_times.bench_times(tmp_path, CORNERS) == {("duty", "fast"): [pytest.approx(30)]}


def test_a_command_run_takes_its_command_line_and_log(tmp_path):
    make_run(tmp_path, "trim", "slow_sample_2", 0, 90, files=("command.log.cmd", "command.log"))
    assert run_times.bench_times(tmp_path, CORNERS)[("trim", "slow")] == [pytest.approx(1.5)]


def test_slow_cold_is_not_taken_for_slow_in_either_order():
    assert run_times.corner_of("slow_cold_sample_4", CORNERS) == "slow_cold"
    assert run_times.corner_of("slow_cold_sample_4", list(reversed(CORNERS))) == "slow_cold"
    assert run_times.corner_of("slow_challenges_0.0_sample_1", CORNERS) == "slow"


def test_the_table_sums_and_picks_the_longest_run_of_each_corner(tmp_path):
    make_run(tmp_path, "trim", "typ_sample_1", 0, 60)
    make_run(tmp_path, "trim", "typ_sample_2", 0, 180)
    make_run(tmp_path, "trim", "typ_sample_3", 0, 120)
    text = run_times.table(run_times.bench_times(tmp_path, CORNERS), CORNERS)
    assert "| trim | typ | 3 | 6.0 | 2.0 | 3.0 |" in text
    assert "| all | | 3 | 6.0 | | |" in text


def test_a_log_older_than_its_deck_fails(tmp_path):
    make_run(tmp_path, "osc", "typ", 600, 0)
    with pytest.raises(TimesError):
        run_times.bench_times(tmp_path, CORNERS)


def test_a_run_without_its_log_fails(tmp_path):
    folder = tmp_path / "osc" / "typ"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("x")
    with pytest.raises(TimesError):
        run_times.bench_times(tmp_path, CORNERS)


def test_a_folder_of_no_corner_fails(tmp_path):
    make_run(tmp_path, "osc", "nominal", 0, 60)
    with pytest.raises(TimesError):
        run_times.bench_times(tmp_path, CORNERS)


def test_a_missing_or_empty_spec_folder_fails(tmp_path):
    with pytest.raises(TimesError):
        run_times.bench_times(tmp_path / "absent", CORNERS)
    with pytest.raises(TimesError):
        run_times.bench_times(tmp_path, CORNERS)
