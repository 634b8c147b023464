import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

from drop_dummies import NetlistError, drop_dummies  # noqa: E402

CASES = Path(__file__).parent / "cases"


def element_names(text):
    return [line.split()[0] for line in text.splitlines() if line[:1] in "XC"]


def test_shorted_devices_go_and_the_rest_stay():
    text, dropped = drop_dummies((CASES / "extracted_small.spice").read_text())
    assert dropped == 3
    assert element_names(text) == ["X0", "X3", "X4", "C0"]
    assert text.splitlines()[1].startswith(".subckt cell")
    assert text.rstrip().endswith(".ends cell")


def test_a_device_with_one_other_net_is_kept():
    text, dropped = drop_dummies(".subckt c A VSS\nX0 VSS VSS A VSS sg13_lv_nmos w=1u l=1u\n.ends c\n")
    assert dropped == 0 and "X0" in text


@pytest.mark.parametrize("text", [
    "",
    ".subckt c A VSS\nX0 A VSS sg13_lv_nmos w=1u\n",
    "X0 A A A A sg13_lv_nmos w=1u\n.ends c\n",
    ".subckt c A VSS\nV0 A VSS 1\n.ends c\n",
    "+ A A\n.subckt c A\n.ends c\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(NetlistError):
        drop_dummies(text)
