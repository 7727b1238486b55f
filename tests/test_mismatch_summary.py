import math
import subprocess
import sys
from pathlib import Path

import pytest

from benches import mismatch_summary

SCRIPT = Path(mismatch_summary.__file__)


def write_samples(folder, values, corner="slow_cold"):
    for index, value in enumerate(values, start=1):
        run = folder / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"Note: no compatibility mode selected!\n\nheld_mv             =  -5.1e+00\ncode                =  {value}\n")


def test_summary_known_answer():
    found = mismatch_summary.summary([20.0, 30.0, 40.0], 16, 48)
    assert found["mean"] == pytest.approx(30.0)
    assert found["sigma"] == pytest.approx(10.0)
    assert found["margin_low"] == pytest.approx(4.0)
    assert found["margin_high"] == pytest.approx(8.0)
    assert found["sigmas_low"] == pytest.approx(1.4)
    assert found["sigmas_high"] == pytest.approx(1.8)


def test_summary_picks_the_worst_in_either_order():
    for values in ([25.0, 31.0, 44.0], [44.0, 31.0, 25.0]):
        found = mismatch_summary.summary(values, 16, 48)
        assert (found["least"], found["greatest"]) == (25.0, 44.0)


def test_reads_every_sample_in_order(tmp_path):
    write_samples(tmp_path, ["2.90000e+01", "3.10000e+01"] + ["3.00000e+01"] * 9)
    logs = mismatch_summary.sample_logs(tmp_path)
    assert [log.parent.name for log in logs][:3] == ["slow_cold_sample_1", "slow_cold_sample_2", "slow_cold_sample_3"]
    assert logs[-1].parent.name == "slow_cold_sample_11"
    assert mismatch_summary.read_figure(logs[1], "code") == 31.0


def test_missing_figure_fails(tmp_path):
    write_samples(tmp_path, ["3.0e+01"])
    with pytest.raises(ValueError):
        mismatch_summary.read_figure(tmp_path / "slow_cold_sample_1" / "run.log", "offset")


@pytest.mark.parametrize("text", ["failed", "nan"])
def test_garbled_figure_fails(tmp_path, text):
    write_samples(tmp_path, [text])
    with pytest.raises(ValueError):
        mismatch_summary.read_figure(tmp_path / "slow_cold_sample_1" / "run.log", "code")


def test_command_fails_without_samples_and_on_a_short_run(tmp_path):
    command = [sys.executable, str(SCRIPT), str(tmp_path), "code", "--low", "16", "--high", "48"]
    assert subprocess.run(command, capture_output=True).returncode != 0
    write_samples(tmp_path, ["3.0e+01", "3.2e+01"])
    assert subprocess.run(command + ["--expect", "3"], capture_output=True).returncode != 0
    done = subprocess.run(command + ["--expect", "2"], capture_output=True, text=True)
    assert done.returncode == 0
    assert "least 30, greatest 32, mean 31.000" in done.stdout
    assert not math.isnan(float(done.stdout.split("sigma ")[1].split()[0]))
