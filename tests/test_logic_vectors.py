import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("vectors", ROOT / "benches" / "logic" / "vectors.py")
vectors = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vectors)


def expected(text):
    table = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "code":
            table[(fields[1], float(fields[2]))] = int(fields[3])
    return table


def test_committed_vectors_are_the_generators():
    assert (CASES / "control_vectors.txt").read_text() == "\n".join(vectors.lines()) + "\n"


def test_held_level_of_each_mode():
    assert vectors.held_level("00", 95.0) == 95.0
    assert vectors.held_level("11", -31.0) == -31.0
    assert vectors.held_level("01", 95.0) == 0.0
    assert vectors.held_level("10", 20.0) == 84.0


def test_known_codes():
    table = expected("\n".join(vectors.lines()))
    assert table[("00", 0.0)] == 33
    assert table[("00", 94.0)] == 127
    assert table[("00", 95.0)] == 128
    assert table[("01", 1000.0)] == 33
    assert table[("10", 0.0)] == 97
    assert table[("10", 20.0)] == 117
    assert table[("11", 20.0)] == 53


def test_negative_and_saturated_levels():
    table = expected("\n".join(vectors.lines()))
    assert table[("00", -32.0)] == 1
    assert table[("00", -33.0)] == 0
    assert table[("00", -1000.0)] == 0
    assert table[("00", 221.0)] == 254
    assert table[("00", 222.0)] == 255
    assert table[("00", 1000.0)] == 255


def test_every_code_the_bench_must_cover_is_in_the_vectors():
    codes = set(expected("\n".join(vectors.lines())).values())
    assert {0, 1, 33, 53, 117, 127, 128, 254, 255} <= codes


def test_unknown_mode_fails():
    with pytest.raises(KeyError):
        vectors.held_level("2", 0.0)
