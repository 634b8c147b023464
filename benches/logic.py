import os
import re
import subprocess
import sys
from pathlib import Path

MODEL = [
    "model/viora_osc_model.sv",
    "model/viora_sel_model.sv",
    "model/viora_pump_model.sv",
    "model/viora_cmp_model.sv",
    "model/viora_model.sv",
    "rtl/viora_logic.sv",
]

# top module, bench, plusargs, figure
RUNS = [
    ("viora_logic_tb", "benches/viora_logic_tb.sv",
     ["+params=tests/cases/model_typ.params", "+tie_params=tests/cases/model_tie.params"], "failures"),
    ("viora_reset_tb", "benches/viora_reset_tb.sv", ["+params=tests/cases/model_typ.params"], "unknown_outputs"),
]


class BenchError(Exception):
    pass


def figure(text, name):
    """The value of the one line 'name = N' that a testbench prints, N a count."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.M)
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines of '{name} = N' where one was expected")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def simulate(out, top, bench, plusargs, sources=MODEL):
    """Compiles one testbench with Icarus and runs it, and returns what it printed."""
    vvp = out / f"{top}.vvp"
    steps = [
        ("compile", ["iverilog", "-g2012", "-s", top, "-o", str(vvp), *sources, bench]),
        ("run", ["vvp", "-n", str(vvp), *plusargs]),
    ]
    for step, command in steps:
        result = subprocess.run(command, capture_output=True, text=True)
        (out / f"{top}.{step}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{top} failed to {step} (exit {result.returncode}):\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    # Icarus reports some run-time faults on a line of its own and carries on
    if re.search(r"^VVP error", result.stdout + result.stderr, re.I | re.M):
        raise BenchError(f"{top} reported a simulator error, see {top}.run.log")
    return result.stdout


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", "build/logic_bench")).resolve()
    out.mkdir(parents=True, exist_ok=True)
    broken = False
    for top, bench, plusargs, name in RUNS:
        try:
            text = simulate(out, top, bench, plusargs)
            value = figure(text, name)
        except BenchError as error:
            print(f"logic: {error}", file=sys.stderr)
            broken = True
            continue
        for line in text.splitlines():
            if line.startswith(("logic_bench:", "reset_test:")):
                print(line)
        print(f"{name} = {value}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
