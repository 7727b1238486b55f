import dataclasses
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import model
from benches.model import histogram, measure, run

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def figures(**changes):
    return dataclasses.replace(model.Figures.from_text((CASES / "model_figures.log").read_text()), **changes)


def constant_follow(share):
    return {"follow": (share,) * len(model.FOLLOW_NAMES)}


# IDEAL CONVERTER
def test_code_known_answers():
    assert model.code(0.0) == 32
    assert model.code(10.4, 0.3) == 42
    assert model.code(-0.5, 0.3) == 31
    assert model.code(-0.5, -0.3) == 31
    assert model.code(63.6, 0.08) == 95


def test_code_saturates_and_never_wraps():
    assert model.code(-32.0) == 0
    assert model.code(-40.0) == 0
    assert model.code(222.9) == 254
    assert model.code(223.0) == 255
    assert model.code(300.0) == 255


def test_code_matches_the_logic_bench():
    # expected_code of the logic bench: floor(sample + COMP_OFFSET) + 32, clamped
    for sample in (-40.0, -32.3, -1.0, 0.0, 7.25, 64.0, 64.7, 222.7, 400.0):
        steps = math.floor(sample + 0.3) + 32
        assert model.code(sample, 0.3) == min(max(steps, 0), 255)


# SIGNAL CHAIN
def test_convert_without_follow_is_the_ideal_converter():
    case = figures()
    held = np.linspace(-45.1, 330.3, 301)
    codes = model.convert(case, held)
    expected = [model.code(level / case.lsb_mv, case.offset_mv / case.lsb_mv) for level in held]
    assert list(codes) == expected


def test_step_code_known_answer():
    assert model.held_mv(figures(), 4.0) == pytest.approx(79.5)
    assert model.step_codes(figures(), 4.0) == (31, 95, 64)


def test_doubled_gain_doubles_the_step_code():
    single = model.step_codes(figures(), 4.0)
    double = model.step_codes(figures(gain_se=50.0), 4.0)
    assert single[2] == 64
    assert double[2] == 128
    assert double[0] == single[0]


def test_negative_step_reads_below_zero_code():
    zero, step, codes = model.step_codes(figures(), -1.0)
    assert (zero, step, codes) == (31, 15, -16)


def test_saturation_at_both_ends():
    assert model.channel_code(figures(), 12.0) == 223
    assert model.channel_code(figures(), 14.5) == 255
    assert model.channel_code(figures(), 40.0) == 255
    assert model.channel_code(figures(), -2.5) == 0
    assert model.channel_code(figures(), -40.0) == 0


def test_compression_lowers_the_held_step():
    assert model.held_step_mv(figures(compression_pct=2.0), 4.0) == pytest.approx(78.4)


def test_follow_stretches_the_ramp_travel():
    # With a constant share f the ramp must travel the distance over (1 - f): 39.5 mV and 119.5 mV
    # over 1.25 mV x 0.95 are 33.3 and 100.6 steps, against 31.6 and 95.6 without.
    case = figures(offset_mv=0.0, **constant_follow(0.05))
    assert model.convert(case, -0.5) == 33
    assert model.convert(case, 79.5) == 100
    assert model.convert(figures(offset_mv=0.0), 79.5) == 95


def test_follow_table_is_read_in_order():
    # rows by level of H (0, 80, 160, 240 mV), columns by distance (150 down to 0 mV)
    rows = [[0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.08],
            [0.02, 0.03, 0.04, 0.05, 0.06, 0.07, 0.09],
            [0.04, 0.05, 0.06, 0.07, 0.08, 0.09, 0.10],
            [0.08, 0.09, 0.10, 0.11, 0.12, 0.13, 0.14]]
    case = figures(follow=tuple(share for row in rows for share in row))
    assert model.follow_share(case, -150.0, 0.0) == pytest.approx(0.01)
    assert model.follow_share(case, -200.0, -30.0) == pytest.approx(0.01)
    assert model.follow_share(case, 0.0, 0.0) == pytest.approx(0.08)
    assert model.follow_share(case, -12.5, 0.0) == pytest.approx(0.07)
    assert model.follow_share(case, 30.0, 0.0) == pytest.approx(0.08)
    assert model.follow_share(case, 0.0, 240.0) == pytest.approx(0.14)
    assert model.follow_share(case, -150.0, 300.0) == pytest.approx(0.08)
    assert model.follow_share(case, -100.0, 40.0) == pytest.approx(0.035)
    assert model.follow_share(case, -100.0, 200.0) == pytest.approx(0.08)
    shares = model.follow_share(case, np.array([-150.0, 0.0]), np.array([240.0, 80.0]))
    assert shares == pytest.approx([0.08, 0.09])


# FIGURES
def test_figures_read_from_a_log():
    case = figures()
    assert case.gain_se == 25.0
    assert case.ratio == 0.8
    assert case.lsb_mv == 1.25
    assert case.temp_c == 27.0


def test_missing_figure_is_named():
    with pytest.raises(model.FigureError, match="follow_h80_d75"):
        model.Figures.from_text((CASES / "model_figures_missing.log").read_text())


def test_garbled_figure_is_named():
    with pytest.raises(model.FigureError, match="ratio"):
        model.Figures.from_text((CASES / "model_figures_garbled.log").read_text())


@pytest.mark.parametrize("name, value", [("ratio", 1.5), ("lsb_mv", -1.25), ("gain_se", math.nan),
                                         ("ch_pf", 6.0), ("temp_c", "27")])
def test_figure_out_of_range_is_named(name, value):
    with pytest.raises(model.FigureError, match=name):
        figures(**{name: value})


def test_follow_share_out_of_range_is_named():
    shares = [0.05] * len(model.FOLLOW_NAMES)
    shares[model.FOLLOW_NAMES.index("follow_h160_d25")] = 0.9
    with pytest.raises(model.FigureError, match="follow_h160_d25"):
        figures(follow=tuple(shares))
    with pytest.raises(model.FigureError, match="follow table"):
        figures(follow=(0.05,) * 7)


# NOISE
def test_cds_of_white_noise():
    # 1 uV/rtHz to 1 MHz: the difference of two samples 12.52 us apart has twice the power
    frequency = np.linspace(0.0, 1e6, 11)
    found = model.cds_rms(frequency, np.full(11, 1e-6), 313 * 40e-9)
    delay = 313 * 40e-9
    exact = math.sqrt(2e-12 * (1e6 - math.sin(2 * math.pi * 1e6 * delay) / (2 * math.pi * delay)))
    assert found == pytest.approx(exact, rel=1e-9)
    assert found == pytest.approx(math.sqrt(2.0) * 1e-3, rel=0.01)


def test_cds_cancels_slow_noise():
    frequency = np.array([0.0, 100.0, 101.0, 1e6])
    density = np.array([1e-4, 1e-4, 0.0, 0.0])
    assert model.cds_rms(frequency, density, 313 * 40e-9) < 0.01 * 1e-4 * math.sqrt(100)


@pytest.mark.parametrize("frequency, density", [([1e3], [1e-6]), ([1e3, 1e2], [1e-6, 1e-6]),
                                                ([1e2, 1e3], [1e-6, math.nan]), ([1e2, 1e3], [1e-6])])
def test_cds_rejects_a_bad_spectrum(frequency, density):
    with pytest.raises(ValueError):
        model.cds_rms(frequency, density, 1e-5)


def test_switch_and_ramp_noise_known_answers():
    case = figures()
    assert model.ramp_pf(case) == pytest.approx(9.6)
    sources = model.sampled_noise_uv(case, 95)
    kt = 1.380649e-23 * 300.15
    assert sources["clamp"] == pytest.approx(1e6 * math.sqrt(kt / 5e-12))
    assert sources["hold"] == pytest.approx(1e6 * math.sqrt(kt * 3.8e-12 / (1.2e-12 * 5e-12)))
    assert sources["preamp"] == pytest.approx(320.0)
    integrating = (32 + 96) * 40e-9
    ramp = math.sqrt(kt / 9.6e-12 + (0.25e-12) ** 2 * integrating / 2 / 9.6e-12**2)
    assert sources["ramp"] == pytest.approx(1e6 * ramp)


def test_nep_is_noise_over_responsivity():
    summary = model.noise_summary(figures(), 4.0)
    assert summary["nep_pw"] == pytest.approx(18.0)
    assert summary["input_uv"] == pytest.approx(summary["total_uv"] / 20.0)
    assert summary["sampled_nep_nw"] == pytest.approx(summary["input_uv"])


def test_noise_record_repeats_and_spreads():
    case = figures()
    first = model.noise_record(case, 4.0, 2000, 7)
    assert np.array_equal(first, model.noise_record(case, 4.0, 2000, 7))
    quiet = dataclasses.replace(case, preamp_cds_uv=1.0, sense_uv=0.0, ramp_noise_pa=0.001, cxh_pf=50.0, ch_pf=20.0)
    assert set(model.noise_record(quiet, 4.0, 2000, 7)) == {95}
    loud = dataclasses.replace(case, preamp_cds_uv=2500.0)
    assert model.noise_record(loud, 4.0, 2000, 7).std() > 1.0


def test_histogram_record(tmp_path):
    case, detector_mv = histogram.read_run(CASES / "model_figures.log")
    text, dark, step = histogram.record(case, detector_mv, 1000, 1, "case")
    assert dark.sum() == step.sum() == 1000
    assert "estimate from .noise" in text
    assert "18.00 pW/rtHz" in text
    histogram.plot(dark, step, detector_mv, tmp_path / "histogram.png")
    assert (tmp_path / "histogram.png").stat().st_size > 1000


def test_histogram_fails_on_missing_figures(tmp_path):
    command = [sys.executable, str(ROOT / "benches/model/histogram.py"), str(CASES / "model_figures_missing.log")]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert "follow_h80_d75" in result.stderr
    result = subprocess.run(command[:2] + [str(tmp_path / "none.log")], capture_output=True, text=True)
    assert result.returncode != 0


# NGSPICE OUTPUT
def test_read_table():
    table = measure.read_table(CASES / "model_table.txt", ["time", "v(h)"])
    assert list(table["v(h)"]) == [0.75, 0.75001, 0.75002]
    with pytest.raises(measure.MeasureError, match="v\\(x\\)"):
        measure.read_table(CASES / "model_table.txt", ["v(x)"])


def test_read_table_rejects_garbled_and_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "model_table_garbled.txt", ["time"])
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "none.txt", ["time"])


def test_check_log():
    measure.check_log((CASES / "model_ngspice_clean.log").read_text(), "clean")
    with pytest.raises(measure.MeasureError, match="out of interval"):
        measure.check_log((CASES / "model_ngspice_error.log").read_text(), "broken")


# DECKS
def test_compose_inlines_and_drops_the_supply():
    text = run.compose(CASES / "model_deck.sp", Path("/corner/header.spice"), Path("/corner/cells.spice"))
    lines = text.splitlines()
    assert lines[:3] == ["model bench composition case", ".include /corner/header.spice",
                         ".include /corner/cells.spice"]
    assert "rload VDD out 1k" in lines and "cload out 0 1p" in lines
    assert ".param vdd=1.8" not in lines and ".param level=0.5" in lines
    assert lines[-1] == ".end" and "print level" in lines


def test_compose_replaces_the_control():
    text = run.compose(CASES / "model_deck.sp", Path("h"), Path("c"), ".control\nprint other\n.endc\n")
    assert "print other" in text and "print level" not in text


def test_compose_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nowhere.inc\n.end\n")
    with pytest.raises(run.SimulationError, match="nowhere.inc"):
        run.compose(deck, Path("h"), Path("c"))


def test_bench_fails_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, str(ROOT / "benches/model/run.py")], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert "code_error" not in result.stdout
