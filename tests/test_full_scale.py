import shutil
from pathlib import Path

import pytest

import model
from benches.model import full_scale

CASES = Path(__file__).resolve().parent / "cases"


def runs(tmp_path, step_text=None, corner_folder="tt_rv_2940.0"):
    step = tmp_path / "step" / "spec" / "step" / corner_folder
    step.mkdir(parents=True)
    if step_text is None:
        shutil.copy(CASES / "full_scale_step.log", step / "run.log")
    else:
        (step / "run.log").write_text(step_text)
    bench = tmp_path / "model" / "spec" / "model" / "tt"
    bench.mkdir(parents=True)
    shutil.copy(CASES / "model_figures.log", bench / "command.log")
    return tmp_path / "step" / "spec", tmp_path / "model" / "spec"


def test_known_answer_at_12_mv(tmp_path):
    # the model figures read 32 and 224 at 12.0 mV, the transistors 33 and 221
    step_runs, model_runs = runs(tmp_path)
    found = full_scale.compare(full_scale.run_log(step_runs / "step", "tt", "run.log"),
                               full_scale.run_log(model_runs / "model", "tt", "command.log"))
    assert found["detector_mv"] == 12.0
    assert found["model_code"] == 192
    assert found["transistor_code"] == 188
    assert found["code_error"] == 4
    assert found["model_held_mv"] == pytest.approx(12.0 * 50 * 0.4)
    assert found["transistor_held_mv"] == 231.0


def test_plain_corner_folder_is_read(tmp_path):
    step_runs, _ = runs(tmp_path, corner_folder="tt")
    assert full_scale.run_log(step_runs / "step", "tt", "run.log").is_file()


def test_missing_figure_fails(tmp_path):
    text = (CASES / "full_scale_step.log").read_text().replace("held_mv", "helt_mv")
    step_runs, model_runs = runs(tmp_path, text)
    with pytest.raises(model.FigureError, match="held_mv"):
        full_scale.compare(full_scale.run_log(step_runs / "step", "tt", "run.log"),
                           full_scale.run_log(model_runs / "model", "tt", "command.log"))


def test_garbled_figure_fails(tmp_path):
    text = (CASES / "full_scale_step.log").read_text().replace("2.210000e+02", "2.21e+02x")
    step_runs, model_runs = runs(tmp_path, text)
    with pytest.raises(model.FigureError):
        full_scale.compare(full_scale.run_log(step_runs / "step", "tt", "run.log"),
                           full_scale.run_log(model_runs / "model", "tt", "command.log"))


def test_missing_run_fails(tmp_path):
    step_runs, model_runs = runs(tmp_path)
    with pytest.raises(model.FigureError, match="0 run folders"):
        full_scale.run_log(step_runs / "step", "fast_hot", "run.log")
