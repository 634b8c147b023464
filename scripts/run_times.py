#!/usr/bin/env python3
"""Minutes that each bench took at each corner in a signoff run, from its run folders.

Every run of a bench has its own folder under build/signoff/NAME/spec/BENCH/, named after its
corner (typ_sample_3, slow_cold_challenges_0.0_sample_1, fast). signoff writes the run's deck or
command line there when the run starts (run.sp, or command.log.cmd) and the log last (run.log, or
command.log), so the time between the two is the run's wall time. Each run is one ngspice thread,
so on a machine whose cores are all busy with runs it is close to the run's CPU time.
"""

import argparse
import statistics
import sys
from pathlib import Path

STARTS = ("run.sp", "command.log.cmd")
ENDS = ("run.log", "command.log")


class TimesError(RuntimeError):
    pass


def corner_of(folder_name, corners):
    """The corner that a run folder's name starts with, the longest where two match."""
    matches = [corner for corner in corners if folder_name == corner or folder_name.startswith(corner + "_")]
    if not matches:
        raise TimesError(f"run folder {folder_name} names none of the corners {', '.join(corners)}")
    return max(matches, key=len)


def run_minutes(folder):
    """Minutes between the start and the end file of one run folder."""
    for start_name, end_name in zip(STARTS, ENDS):
        start, end = folder / start_name, folder / end_name
        if start.exists() and end.exists():
            minutes = (end.stat().st_mtime - start.stat().st_mtime) / 60
            if minutes < 0:
                raise TimesError(f"{folder}: {end_name} is older than {start_name}")
            return minutes
    raise TimesError(f"{folder} holds neither run.sp and run.log nor command.log.cmd and command.log")


def bench_times(spec, corners):
    """{(bench, corner): [minutes of each run]} for every run folder below spec/."""
    if not spec.is_dir():
        raise TimesError(f"no run folders: {spec} is missing")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            key = (bench.name, corner_of(run.name, corners))
            times.setdefault(key, []).append(run_minutes(run))
    if not times:
        raise TimesError(f"no run folders below {spec}")
    return times


def table(times, corners):
    lines = ["| Bench | Corner | Runs | Minutes in all | Median | Longest |", "|---|---|---|---|---|---|"]
    order = {corner: index for index, corner in enumerate(corners)}
    for (bench, corner), minutes in sorted(times.items(), key=lambda item: (item[0][0], order[item[0][1]])):
        lines.append(f"| {bench} | {corner} | {len(minutes)} | {sum(minutes):.1f} | "
                     f"{statistics.median(minutes):.1f} | {max(minutes):.1f} |")
    total = sum(sum(minutes) for minutes in times.values())
    lines.append(f"| all | | {sum(len(minutes) for minutes in times.values())} | {total:.1f} | | |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path, help="a run's spec folder, such as build/signoff/viora/spec")
    parser.add_argument("--corners", default="typ,slow,slow_cold,fast")
    args = parser.parse_args()
    corners = args.corners.split(",")
    try:
        print(table(bench_times(args.spec, corners), corners))
    except TimesError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
