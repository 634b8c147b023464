#!/usr/bin/env python3
"""Runs responses of the whole macro on transistors and prints the bits and counts that the tester read."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--challenge", default="3a", help="two hex digits, path 1 then path 2")
    parser.add_argument("--code", type=int, default=16, help="trim code")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--repeat", type=int, default=1, help="identical responses in one run")
    parser.add_argument("--options", help="ngspice options of the macro deck, such as 'xtrtol=7 reltol=1e-4'")
    parser.add_argument("--out", default="build/response")
    parser.add_argument("--config", default="signoff/viora.toml")
    parser.add_argument("--nominal", action="store_true",
                        help="one run with no mismatch, for a configuration without the macro rows (the crossings)")
    args = parser.parse_args()
    if len(args.challenge) != 2 or not 0 <= args.code <= 31:
        parser.error("the challenge is two hex digits and the code 0 to 31")
    int(args.challenge, 16)

    challenges = "\\n".join([args.challenge] * args.repeat)
    environment = dict(os.environ, VIORA_SEQUENCE=f"fixed {args.code}\\n{challenges}")
    if args.options:
        environment["VIORA_MACRO_OPTIONS"] = args.options
    out = ROOT / args.out
    command = ["signoff", "sim", args.config, "macro", "--corner", args.corner, "--out", str(out)]
    if not args.nominal:
        command += ["--samples", "2", "--at", "challenges=0", "-j", "2"]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)

    # signoff finds no row figure in this run, so the tester's lines are read from each sample's log.
    logs = sorted(out.rglob("command.log"))
    answered = faults = 0
    for log in logs:
        lines = [line for line in log.read_text(errors="replace").splitlines()
                 if line.startswith(("tester: response", "macro:", "tester: error"))]
        answered += any(line.startswith("tester: response") for line in lines)
        faults += sum(line.startswith("macro: fault:") for line in lines)
        print(f"{log.parent.name}:")
        print("\n".join(f"  {line}" for line in lines))
    if not logs or answered < len(logs) or faults:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-2000:])
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
