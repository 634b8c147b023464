import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "flow"))

RING = re.compile(r"^model: ring (\d+) freq_mhz=(\S+) duty1_pct=(\S+) duty2_pct=(\S+)$", re.M)


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    """The model's testbench compiled once a test module."""
    from logic import MODEL
    vvp = tmp_path_factory.mktemp("model") / "viora_model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "viora_model_tb", "-o", str(vvp), *MODEL, "model/viora_model_tb.sv"],
                   cwd=ROOT, check=True)
    return vvp
