#!/usr/bin/env python3
"""Runs responses of the whole macro on transistors and prints the bits and counts that the tester read,
after one whole 240-bit response of a real-number model instance."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


# MODEL INSTANCE
# The bits are the 120 frequency bits of the pairs (0, 1), (0, 2) ... (14, 15), then their 120 duty bits.
def model_response(params, ring):
    runner = ROOT / "build" / "model" / "viora_model_tb.vvp"
    if not runner.exists():
        sys.stderr.write(f"{runner} is missing; run make model\n")
        return False
    result = subprocess.run(["vvp", "-n", str(runner), f"+params={params}", "+response", f"+trim={ring}"],
                            cwd=ROOT, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith(("model: trim_code", "model: response_bits"))]
    print(f"model instance {params}, trim search on ring {ring}:")
    print("\n".join(f"  {line}" for line in lines))
    if result.returncode != 0 or len(lines) != 2 or len(lines[1].split("bits=")[-1]) != 240:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-2000:])
        return False
    return True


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
    parser.add_argument("--model-params", default="tests/cases/model_typ.params",
                        help="parameter file of the model instance")
    parser.add_argument("--model-trim-ring", type=int, default=1, help="ring of the model's trim search")
    parser.add_argument("--model-only", action="store_true", help="the model's response alone")
    args = parser.parse_args()
    if len(args.challenge) != 2 or not 0 <= args.code <= 31:
        parser.error("the challenge is two hex digits and the code 0 to 31")
    int(args.challenge, 16)

    if not model_response(args.model_params, args.model_trim_ring):
        return 1
    if args.model_only:
        return 0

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
