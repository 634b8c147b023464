#!/usr/bin/env python3

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from challenge_plan import read_plan  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PLAN = ROOT / "tests" / "cases" / "macro_challenges.csv"
CORNERS = ("typ", "slow", "slow_cold", "fast")
SEEDS = (1, 2)

# used, tightened
REFERENCE_SETTINGS = ("method=trap reltol=1e-5", "method=trap reltol=1e-6")
RESPONSE_SETTINGS = ("xtrtol=7 reltol=1e-3 method=trap", "xtrtol=7 reltol=1e-5 method=trap")

HEAD = re.compile(r"macro: references at (\w+), seed (\d+),")
ALONE = re.compile(r"macro: oscillator (\d+) alone on (both paths|path \d)[^:]*: count ([\d.]+), duty ([\d.]+)%")
DUTY = re.compile(r"macro: duty challenge ([0-9a-f]{2}) code \d+: OUT ([\d.]+) ([\d.]+)%")
SAMPLE = re.compile(r"sample_(\d+)")


class ConvergenceError(RuntimeError):
    pass


def signoff(corner, out, environment):
    challenges = 3 if corner == "typ" else 1
    command = ["signoff", "sim", "signoff/viora.toml", "macro", "--corner", corner, "--samples", "2",
               "--at", f"challenges={challenges}", "-j", "2", "--out", str(out)]
    subprocess.run(command, cwd=ROOT, env=dict(os.environ, **environment), capture_output=True, text=True)
    logs = sorted(out.rglob("command.log"))
    if len(logs) != len(SEEDS):
        raise ConvergenceError(f"{len(logs)} logs in {out}, {len(SEEDS)} expected")
    return logs


def reference_rows(text):
    """{(seed, oscillator, where): (count, duty)} from one references log."""
    head = HEAD.search(text)
    rows = {(int(head[2]), int(m[1]), m[2]): (float(m[3]), float(m[4])) for m in ALONE.finditer(text)} if head else {}
    if not rows:
        raise ConvergenceError("a references log holds no reference")
    return rows


def response_row(text):
    """(challenge, OUT1 - OUT2 in %) from the one response of a replay log."""
    matches = DUTY.findall(text)
    if len(matches) != 1:
        raise ConvergenceError(f"{len(matches)} in-window duties in a replay of one response")
    challenge, first, second = matches[0]
    return challenge, float(first) - float(second)


def references(corner, out, options):
    environment = {"VIORA_SURVEY": "references", "VIORA_REFERENCE_OPTIONS": options}
    rows = {}
    for log in signoff(corner, out, environment):
        rows.update(reference_rows(log.read_text(errors="replace")))
    return rows


def responses(corner, out, options):
    """{seed: (challenge, OUT1 - OUT2)} of one response of each seed's first challenge."""
    environment = {"VIORA_MACRO_OPTIONS": options}
    for seed in SEEDS:
        plan = read_plan(PLAN, corner, seed, 1)
        first, second = plan.challenges[0]
        code = 16 if plan.code is None else plan.code
        environment[f"VIORA_SEQUENCE_{seed}"] = f"fixed {code}\\n{first:x}{second:x}"
    rows = {}
    for log in signoff(corner, out, environment):
        sample = SAMPLE.search(log.parent.name)
        if sample is None:
            raise ConvergenceError(f"{log} is not in a sample's folder")
        rows[int(sample[1])] = response_row(log.read_text(errors="replace"))
    if set(rows) != set(SEEDS):
        raise ConvergenceError(f"responses at {corner}: seeds {sorted(rows)} answered")
    return rows


def main():
    parser = argparse.ArgumentParser(description="Ring references and in-window duties of the macro at the used and at tighter settings")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", default="build/convergence")
    parser.add_argument("--skip-responses", action="store_true")
    args = parser.parse_args()
    out = ROOT / args.out

    print("corner, seed, ring, path, count used, count tight, duty used, duty tight, d duty %, d freq %")
    for corner in args.corners.split(","):
        used, tight = (references(corner, out / corner / f"references_{index}", options)
                       for index, options in enumerate(REFERENCE_SETTINGS))
        for key in sorted(used):
            if key not in tight:
                raise ConvergenceError(f"{corner}: {key} has no tightened reference")
            (count, duty), (count_tight, duty_tight) = used[key], tight[key]
            print(f"{corner}, {key[0]}, {key[1]}, {key[2]}, {count:.3f}, {count_tight:.3f}, {duty:.4f}, "
                  f"{duty_tight:.4f}, {duty - duty_tight:+.4f}, {100 * (count / count_tight - 1):+.4f}", flush=True)
    if args.skip_responses:
        return 0

    print("corner, seed, challenge, OUT1 - OUT2 used, OUT1 - OUT2 converged, difference %")
    for corner in args.corners.split(","):
        used, tight = (responses(corner, out / corner / f"responses_{index}", options)
                       for index, options in enumerate(RESPONSE_SETTINGS))
        for seed in SEEDS:
            print(f"{corner}, {seed}, {used[seed][0]}, {used[seed][1]:+.4f}, {tight[seed][1]:+.4f}, "
                  f"{used[seed][1] - tight[seed][1]:+.4f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ConvergenceError as error:
        print(f"convergence: error: {error}", file=sys.stderr)
        sys.exit(1)
