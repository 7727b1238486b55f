import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "xX"}


def test_three_fingers_become_one_device():
    text, before, after = merge_fingers.merge(CASE.read_text())
    assert (before, after) == (5, 3)
    found = devices(text)
    # on VSS: 0.145 + 0.145 (X1's drain side) + 0.3; on Y: 0.29 + 0.145 + 0.145
    assert found["X0"][1:6] == ["VSS", "A", "Y", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert found["X0"][6:] == ["ad=0.59", "pd=5.18", "as=0.58", "ps=5.16", "w=3", "l=0.15", "nf=3"]
    assert "X1" not in found and "X2" not in found


def test_other_width_or_gate_stays_apart():
    found = devices(merge_fingers.merge(CASE.read_text())[0])
    assert found["X3"][-3:] == ["w=1", "l=0.15", "nf=1"]
    assert found["X4"][-3:] == ["w=2", "l=0.15", "nf=1"]


def test_other_lines_kept_in_place():
    lines = merge_fingers.merge(CASE.read_text())[0].splitlines()
    assert lines[0] == "* merge_fingers case, in the form Magic extracts"
    assert "X5 Y A VSS sky130_fd_pr__res_high_po w=2.85 l=7.52" in lines
    assert lines[-2:] == ["C0 Y VSS 1.5f", ".ends"]


def test_garbled_parameter_fails():
    with pytest.raises(merge_fingers.NetlistError, match="not a number"):
        merge_fingers.merge(CASE.read_text().replace("as=0.145 ps=1.29 w=1", "as=0.1x ps=1.29 w=1", 1))


def test_missing_width_fails():
    with pytest.raises(merge_fingers.NetlistError, match="no w"):
        merge_fingers.merge(CASE.read_text().replace(" w=2 ", " "))


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode == 1 and "no such netlist" in done.stderr
    assert not (tmp_path / "out.spice").exists()
