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


def constant_shares(lift, follow):
    return {"lift": (lift,) * len(model.LIFT_NAMES), "follow": (follow,) * len(model.FOLLOW_NAMES)}


# IDEAL CONVERTER
def test_code_known_answers():
    assert model.code(0.0) == 33
    assert model.code(10.4, 0.3) == 43
    assert model.code(-0.5, 0.3) == 32
    assert model.code(-0.5, -0.3) == 32
    assert model.code(63.6, 0.08) == 96


def test_code_saturates_and_never_wraps():
    assert model.code(-32.0) == 1
    assert model.code(-33.0) == 0
    assert model.code(-40.0) == 0
    assert model.code(221.9) == 254
    assert model.code(222.0) == 255
    assert model.code(300.0) == 255


def test_code_matches_the_logic_bench():
    # expected_code of the logic bench: the first decision n with n - 32 above sample + COMP_OFFSET
    for sample in (-40.0, -32.3, -1.0, 0.0, 7.25, 64.0, 64.7, 221.7, 400.0):
        first = next((n for n in range(255) if n - 32 > sample + 0.3), 255)
        assert model.code(sample, 0.3) == first


# SIGNAL CHAIN
def test_convert_with_whole_lift_is_the_ideal_converter():
    case = figures()
    held = np.linspace(-45.1, 330.3, 301)
    codes = model.convert(case, held)
    expected = [model.code(level / case.lsb_mv, case.offset_low_mv / case.lsb_mv) for level in held]
    assert list(codes) == expected


def test_step_code_known_answer():
    assert model.held_mv(figures(), 4.0) == pytest.approx(79.7)
    assert model.step_codes(figures(), 4.0) == (32, 96, 64)


def test_doubled_gain_doubles_the_step_code():
    single = model.step_codes(figures(), 4.0)
    double = model.step_codes(figures(gain_diff=100.0), 4.0)
    assert single[2] == 64
    assert double[2] == 128
    assert double[0] == single[0]


def test_negative_step_reads_below_zero_code():
    assert model.step_codes(figures(), -1.0) == (32, 16, -16)


def test_saturation_at_both_ends():
    assert model.channel_code(figures(), 12.0) == 224
    assert model.channel_code(figures(), 14.5) == 255
    assert model.channel_code(figures(), 40.0) == 255
    assert model.channel_code(figures(), -2.5) == 0
    assert model.channel_code(figures(), -40.0) == 0


def test_compression_lowers_the_held_step():
    assert model.held_step_mv(figures(compression_4mv_pct=2.0), 4.0) == pytest.approx(78.4)


def test_compression_grows_with_the_square_of_the_step():
    # 0.2% at 4 mV and 1.0% at 12 mV: 0.1% + v^2 / 160 %
    case = figures(compression_4mv_pct=0.2, compression_12mv_pct=1.0)
    assert model.compression_pct(case, 12.0) == pytest.approx(1.0)
    assert model.compression_pct(case, 8.0) == pytest.approx(0.1 + 64 / 160)
    assert model.compression_pct(case, -12.0) == pytest.approx(1.0)
    assert model.held_step_mv(case, 12.0) == pytest.approx(12.0 * 50 * 0.99 * 0.4)
    # the two levels are not interchangeable
    swapped = figures(compression_4mv_pct=1.0, compression_12mv_pct=0.2)
    assert model.compression_pct(swapped, 12.0) == pytest.approx(0.2)


def test_shares_scale_the_discharge_and_the_steps_alike():
    # With HN taking 0.95 of the ramp and HP following 0.05 of HN, HN - HP moves 1.25 x 0.9025 mV a
    # step in the discharge and in the conversion, so the held 79.8 mV (offset included) needs
    # 70.7 steps beyond the 32 of the discharge instead of 63.8.
    case = figures(**constant_shares(0.95, 0.05))
    assert model.convert(case, 79.7) == 103
    assert model.convert(case, -0.3) == 32
    assert model.convert(figures(), 79.7) == 96
    assert model.code_mv(case) == pytest.approx(1.25 * 0.9025)


def test_short_discharge_lowers_every_code():
    assert model.convert(figures(discharge_steps=30.0), 79.7) == 94
    assert model.convert(figures(discharge_steps=34.0), 79.7) == 98


def test_share_table_is_read_in_order():
    # rows by level of HP (0, 50, 100, 150 mV), columns by distance of HN below HP (150 down to 0 mV)
    rows = [[0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.08],
            [0.02, 0.03, 0.04, 0.05, 0.06, 0.07, 0.09],
            [0.04, 0.05, 0.06, 0.07, 0.08, 0.09, 0.10],
            [0.08, 0.09, 0.10, 0.11, 0.12, 0.13, 0.14]]
    table = tuple(value for row in rows for value in row)
    assert model.share(table, 150.0, 0.0) == pytest.approx(0.01)
    assert model.share(table, 200.0, -30.0) == pytest.approx(0.01)
    assert model.share(table, 0.0, 0.0) == pytest.approx(0.08)
    assert model.share(table, 12.5, 0.0) == pytest.approx(0.07)
    assert model.share(table, -30.0, 0.0) == pytest.approx(0.08)
    assert model.share(table, 0.0, 150.0) == pytest.approx(0.14)
    assert model.share(table, 150.0, 300.0) == pytest.approx(0.08)
    assert model.share(table, 100.0, 25.0) == pytest.approx(0.035)
    assert model.share(table, 100.0, 125.0) == pytest.approx(0.08)
    shares = model.share(table, np.array([150.0, 0.0]), np.array([150.0, 50.0]))
    assert shares == pytest.approx([0.08, 0.09])


def test_move_lifts_hn_and_hp_follows():
    case = figures(**constant_shares(0.9, 0.1))
    positive, negative = model.move(case, 10.0, -20.0, 2.0)
    assert negative == pytest.approx(-20.0 + 1.8)
    assert positive == pytest.approx(10.0 + 0.18)
    positive, negative = model.move(case, 10.0, -20.0, -2.0)
    assert negative == pytest.approx(-21.8)
    assert positive == pytest.approx(9.82)


@pytest.mark.parametrize("low, high", [(0.2, 1.0), (1.0, 0.2)])
def test_offset_follows_the_crossing_level(low, high):
    case = figures(offset_low_mv=low, offset_high_mv=high)
    assert model.offset_mv(case, -70.0) == pytest.approx(low)
    assert model.offset_mv(case, 190.0) == pytest.approx(high)
    assert model.offset_mv(case, 60.0) == pytest.approx((low + high) / 2)
    assert model.offset_mv(case, -200.0) == pytest.approx(low)
    assert model.offset_mv(case, 400.0) == pytest.approx(high)


# FIGURES
def test_figures_read_from_a_log():
    case = figures()
    assert case.gain_diff == 50.0
    assert case.ratio == 0.4
    assert case.lsb_mv == 1.25
    assert case.discharge_steps == 32.0
    assert case.temp_c == 27.0


def test_values_printed_from_another_plot():
    text = "gain = 1\nconst.gain_diff = 5.0e+01\nnoise2.input_nv = 1.8e+01\nac1.gain_diffs = 7\n"
    assert model.read_values(text, ["gain_diff", "input_nv", "ratio"]) == {"gain_diff": 50.0, "input_nv": 18.0}
    assert model.read_values("xgain_diff = 3\n", ["gain_diff"]) == {}


def test_missing_figure_is_named():
    with pytest.raises(model.FigureError, match="follow_h50_d75"):
        model.Figures.from_text((CASES / "model_figures_missing.log").read_text())


def test_garbled_figure_is_named():
    with pytest.raises(model.FigureError, match="ratio"):
        model.Figures.from_text((CASES / "model_figures_garbled.log").read_text())


@pytest.mark.parametrize("name, value", [("ratio", 1.5), ("lsb_mv", -1.25), ("gain_diff", math.nan),
                                         ("ch_pf", 6.0), ("temp_c", "27"), ("discharge_steps", 70.0)])
def test_figure_out_of_range_is_named(name, value):
    with pytest.raises(model.FigureError, match=name):
        figures(**{name: value})


def test_share_out_of_range_is_named():
    shares = [0.05] * len(model.FOLLOW_NAMES)
    shares[model.FOLLOW_NAMES.index("follow_h100_d25")] = 0.9
    with pytest.raises(model.FigureError, match="follow_h100_d25"):
        figures(follow=tuple(shares))
    lifts = [0.95] * len(model.LIFT_NAMES)
    lifts[model.LIFT_NAMES.index("lift_h0_d150")] = 0.3
    with pytest.raises(model.FigureError, match="lift_h0_d150"):
        figures(lift=tuple(lifts))
    with pytest.raises(model.FigureError, match="follow table"):
        figures(follow=(0.05,) * 7)
    with pytest.raises(model.FigureError, match="lift table"):
        figures(lift=(0.95,) * 7)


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
    sources = model.sampled_noise_uv(case, 96)
    kt = 1.380649e-23 * 300.15
    assert sources["clamp"] == pytest.approx(1e6 * math.sqrt(2 * kt / 5e-12))
    assert sources["hold"] == pytest.approx(1e6 * math.sqrt(2 * kt * 1.8e-12 / (3.2e-12 * 5e-12)))
    assert sources["preamp"] == pytest.approx(160.0)
    integrating = (32 + 97) * 40e-9
    ramp = math.sqrt(2 * kt / 9.6e-12 + (0.25e-12) ** 2 * integrating / 2 / 9.6e-12**2)
    assert sources["ramp"] == pytest.approx(1e6 * ramp)
    assert model.sampled_noise_uv(figures(**constant_shares(0.5, 0.0)), 96)["ramp"] == pytest.approx(0.5e6 * ramp)


def test_nep_is_noise_over_responsivity():
    summary = model.noise_summary(figures(), 4.0)
    assert summary["nep_pw"] == pytest.approx(18.0)
    assert summary["input_uv"] == pytest.approx(summary["total_uv"] / 20.0)
    assert summary["sampled_nep_nw"] == pytest.approx(summary["input_uv"])
    assert summary["codes_rms_estimate"] == pytest.approx(summary["total_uv"] / 1250.0)


def test_noise_record_repeats_and_spreads():
    case = figures()
    first = model.noise_record(case, 4.0, 2000, 7)
    assert np.array_equal(first, model.noise_record(case, 4.0, 2000, 7))
    quiet = dataclasses.replace(case, preamp_cds_uv=1.0, sense_uv=0.0, ramp_noise_pa=0.001, cxh_pf=50.0, ch_pf=20.0)
    assert set(model.noise_record(quiet, 4.0, 2000, 7)) == {96}
    loud = dataclasses.replace(case, preamp_cds_uv=5000.0)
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
    assert "follow_h50_d75" in result.stderr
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
