import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("characteristics", ROOT / "doc" / "characteristics.py")
characteristics = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characteristics)


def run_folder(tmp_path, channel_rows):
    for name in characteristics.CONFIGURATIONS:
        folder = tmp_path / name / "spec"
        folder.mkdir(parents=True)
        rows = channel_rows if name == "channel" else []
        (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows))
    return tmp_path


def cells(text, about):
    lines = text.splitlines()
    start = lines.index(f"   * - {about}")
    return [line.split("- ", 1)[1].strip() if "- " in line else "" for line in lines[start + 3:start + 6]]


STEP = "4.0 mV detector step above the zero code, every corner (transistors)"
NOISE = "input-referred noise density at 40 kHz, detector noise excluded (schematic .noise)"


def test_one_value_a_corner(tmp_path):
    runs = run_folder(tmp_path, ["step_code,tt,64.0,codes,schematic", "step_code,slow_cold,69.0,codes,schematic",
                                 "step_code,fast_hot,59.0,codes,schematic"])
    assert cells(characteristics.table(ROOT, runs, "test run"), STEP) == ["64", "69", "59"]


@pytest.mark.parametrize("order", [(16.0, 20.32, 18.36), (20.32, 18.36, 16.0)])
def test_least_and_greatest_in_any_order(tmp_path, order):
    runs = run_folder(tmp_path, [f"input_noise,tt temp={temp},{value},nV/rtHz,schematic"
                                 for temp, value in zip((-40, 27, 85), order)])
    assert cells(characteristics.table(ROOT, runs, "test run"), NOISE)[0] == "16 to 20.32"


def test_row_not_run_is_said(tmp_path):
    runs = run_folder(tmp_path, [])
    assert cells(characteristics.table(ROOT, runs, "test run"), STEP) == ["not run", "not run", "not run"]


def test_garbled_value_fails(tmp_path):
    runs = run_folder(tmp_path, ["step_code,tt,sixty,codes,schematic"])
    with pytest.raises(SystemExit, match="not a number"):
        characteristics.table(ROOT, runs, "test run")


def test_missing_values_fail(tmp_path):
    with pytest.raises(SystemExit, match="no values"):
        characteristics.table(ROOT, tmp_path, "test run")
