import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches import trim_post
from trim import ModeError, RangeError, TrimError, TrimWords, apply, trim_words

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(trim_post.__file__)


def words_for(zero, gain):
    return trim_words((zero, 0b01), (gain, 0b10))


# KNOWN ANSWERS
def test_nominal_channel():
    words = words_for(32, 96)
    assert (words.offset, words.gain) == (0, 512)
    assert apply(96, words) == 64.0
    assert apply(32, words) == 0.0


def test_channel_reading_high_with_offset_above_32():
    words = words_for(40, 140)
    assert (words.offset, words.gain) == (8, 328)
    assert apply(140, words) == pytest.approx(64.0625)
    assert apply(104, words) == pytest.approx(41.0)
    assert apply(30, words) == pytest.approx(-6.40625)


def test_channel_reading_low_with_offset_below_32():
    words = words_for(20, 60)
    assert (words.offset, words.gain) == (-12, 819)
    assert apply(60, words) == pytest.approx(63.984375)
    assert apply(100, words) == pytest.approx(127.96875)


def test_rounding_of_gain_word_within_a_quarter_code():
    for step in range(32, 129):
        assert abs(apply(30 + step, words_for(30, 30 + step)) - 64) < 0.125


def test_range_ends():
    assert words_for(1, 20).offset == -31
    assert words_for(63, 80) == TrimWords(31, 1928)
    assert words_for(1, 254).gain == 130


def test_stored_fields():
    assert TrimWords(-1, 512).fields() == (63, 512)
    assert TrimWords(31, 2047).fields() == (31, 2047)
    assert TrimWords.from_fields(32, 300) == TrimWords(-32, 300)
    assert TrimWords.from_fields(63, 512) == TrimWords(-1, 512)
    with pytest.raises(RangeError, match="64 is outside 0 to 63"):
        TrimWords.from_fields(64, 512)


# CODE_MODE
@pytest.mark.parametrize("mode", [0b00, 0b10, 0b11])
def test_zero_test_refuses_other_modes(mode):
    with pytest.raises(ModeError, match=f"code_mode {mode:02b}, expected 01"):
        trim_words((32, mode), (96, 0b10))


@pytest.mark.parametrize("mode", [0b00, 0b01, 0b11])
def test_gain_test_refuses_other_modes(mode):
    with pytest.raises(ModeError, match=f"code_mode {mode:02b}, expected 10"):
        trim_words((32, 0b01), (96, mode))


def test_swapped_readings_are_refused():
    with pytest.raises(ModeError):
        trim_words((96, 0b10), (32, 0b01))


# RANGES AND SATURATION
def test_offset_word_out_of_range_is_reported():
    with pytest.raises(RangeError, match=r"offset word 32 \(zero code 64\) is outside -32 to 31"):
        words_for(64, 140)


def test_gain_word_out_of_range_is_reported():
    with pytest.raises(RangeError, match=r"gain word 2048 \(gain-test step of 16 codes\) is outside 1 to 2047"):
        words_for(30, 46)


@pytest.mark.parametrize("gain", [30, 25])
def test_gain_code_not_above_zero_is_reported(gain):
    with pytest.raises(RangeError, match="not above the zero code 30"):
        words_for(30, gain)


@pytest.mark.parametrize("zero, gain", [(0, 64), (32, 255)])
def test_saturated_test_codes_are_refused(zero, gain):
    with pytest.raises(RangeError, match="saturated"):
        words_for(zero, gain)


@pytest.mark.parametrize("code", [0, 255, 256, -1, 288])
def test_detector_code_out_of_range_is_not_wrapped(code):
    with pytest.raises(RangeError, match=f"detector code {code} is outside 1 to 254"):
        apply(code, TrimWords(0, 512))


@pytest.mark.parametrize("offset, gain", [(32, 512), (-33, 512), (0, 0), (0, 2048)])
def test_words_out_of_range_are_reported(offset, gain):
    with pytest.raises(RangeError, match="is outside"):
        TrimWords(offset, gain)


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("reading", [None, (32,), (32, 1, 0), 32, (32.0, 1), ("32", 1), (True, 1), (32, None), (32, 4)])
def test_garbled_zero_reading_fails(reading):
    with pytest.raises(TrimError):
        trim_words(reading, (96, 0b10))


@pytest.mark.parametrize("words", [None, (0, 512)])
def test_apply_needs_trim_words(words):
    with pytest.raises(TrimError):
        apply(96, words)


def test_words_must_be_integers():
    with pytest.raises(TrimError):
        TrimWords(0.0, 512)


# BENCH POST SCRIPT
def run_post(folder, log=None, *more):
    if log is not None:
        shutil.copy(CASES / log, folder / "run.log")
    logs = [str(folder / "run.log"), *map(str, more)]
    return subprocess.run([sys.executable, str(SCRIPT), *logs], capture_output=True, text=True)


def test_post_known_answer(tmp_path):
    done = run_post(tmp_path, "trim_known.log")
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n")[:3] == ["offset_word = -4", "gain_word = 410", "reading = 62.4609"]


def test_post_reads_each_measure():
    values = trim_post.read_measures(CASES / "trim_known.log")
    assert values == {"zero_code": 28, "zero_mode": 1, "gain_code": 108, "gain_mode": 2, "step_code": 106, "step_mode": 0}


def test_post_reads_measures_over_two_logs(tmp_path):
    lines = (CASES / "trim_known.log").read_text().splitlines()
    gain = [line for line in lines if line.startswith("gain_")]
    (tmp_path / "gain.log").write_text("\n".join(gain) + "\n")
    (tmp_path / "rest.log").write_text("\n".join(line for line in lines if line not in gain) + "\n")
    for order in (("rest.log", "gain.log"), ("gain.log", "rest.log")):
        values = trim_post.read_measures(*(tmp_path / name for name in order))
        assert values == trim_post.read_measures(CASES / "trim_known.log")
    (tmp_path / "run.log").write_text((tmp_path / "rest.log").read_text())
    done = run_post(tmp_path, None, tmp_path / "gain.log")
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n")[:3] == ["offset_word = -4", "gain_word = 410", "reading = 62.4609"]
    assert "no value of gain_code" in run_post(tmp_path).stderr


def test_post_fails_on_a_missing_measure(tmp_path):
    done = run_post(tmp_path, "trim_missing.log")
    assert done.returncode != 0
    assert "no value of step_code" in done.stderr


def test_post_fails_on_a_garbled_number(tmp_path):
    done = run_post(tmp_path, "trim_garbled.log")
    assert done.returncode != 0
    assert "gain_code" in done.stderr and "not a number" in done.stderr


@pytest.mark.parametrize("old, new", [("1.060000e+02", "1.065000e+02"), ("=  1.080000e+02", "=  nan")])
def test_post_fails_on_a_fractional_or_nan_code(tmp_path, old, new):
    (tmp_path / "run.log").write_text((CASES / "trim_known.log").read_text().replace(old, new))
    assert run_post(tmp_path).returncode != 0


def test_post_fails_when_the_procedure_refuses(tmp_path):
    text = (CASES / "trim_known.log").read_text()
    text = text.replace("zero_mode           =  1.0", "zero_mode           =  0.0")
    (tmp_path / "run.log").write_text(text)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "code_mode 00, expected 01" in done.stderr


def test_post_fails_on_a_repeated_measure(tmp_path):
    text = (CASES / "trim_known.log").read_text()
    (tmp_path / "run.log").write_text(text + text)
    assert "printed 2 times" in run_post(tmp_path).stderr
    (tmp_path / "run.log").write_text(text)
    (tmp_path / "again.log").write_text(text)
    assert "printed 2 times" in run_post(tmp_path, None, tmp_path / "again.log").stderr


def test_post_fails_without_a_log(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "run.log" in done.stderr
    assert subprocess.run([sys.executable, str(SCRIPT)], capture_output=True).returncode != 0
