import math
from pathlib import Path

import pytest

from sizing import common
from sizing.drivers import edge_ns, strength
from sizing.common import mim_side
from sizing.sampler import sampling_ratio

CASES = Path(__file__).parent / "cases"


def test_junctions_single_finger():
    assert common.junctions(2) == {"ad": 0.58, "as": 0.58, "pd": 4.58, "ps": 4.58}


def test_junctions_two_fingers_share_the_drain():
    values = common.junctions(4, fingers=2)
    assert values["ad"] == 0.58 and values["as"] == 1.16
    assert values["pd"] == 4.58 and values["ps"] == 9.16


def test_number_scales():
    assert common.number("4.7k") == pytest.approx(4700)
    assert common.number("10f") == pytest.approx(1e-14)
    assert common.number("2meg") == pytest.approx(2e6)


@pytest.mark.parametrize("word", ["", "abc", "1.2.3", "5q"])
def test_number_refuses_garbage(word):
    with pytest.raises(ValueError):
        common.number(word)


def test_instances_reads_continuations_and_subcircuits():
    found = common.instances(CASES / "sizes.spice", "pair")
    assert set(found) == {"xm1", "xm2", "xr1", "cw_y"}
    assert found["xm1"]["cell"] == "sky130_fd_pr__nfet_01v8"
    assert found["xm1"]["ps"] == pytest.approx(4.58)
    assert found["xm2"]["m"] == 3
    assert found["cw_y"]["nodes"][:2] == ["Y", "VSS"]
    assert common.instances(CASES / "sizes.spice", "other")["xm1"]["w"] == 9


def test_instances_of_a_missing_subcircuit_raise():
    with pytest.raises(ValueError):
        common.instances(CASES / "sizes.spice", "nothere")


def test_compare_finds_either_direction_and_a_missing_device():
    path = CASES / "sizes.spice"
    assert common.compare({"xm1": {"w": 2, "l": 0.5}, "xr1": {"l": 7.5}}, path, "pair") == []
    assert len(common.compare({"xm1": {"w": 4}}, path, "pair")) == 1
    assert len(common.compare({"xm1": {"w": 1}}, path, "pair")) == 1
    assert len(common.compare({"xm9": {"w": 2}}, path, "pair")) == 1
    assert len(common.compare({"xm2": {"m": 2}}, path, "pair")) == 1


def test_missing_table_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(common, "TABLES", tmp_path)
    with pytest.raises(FileNotFoundError):
        common.device("nfet_01v8")
    with pytest.raises(FileNotFoundError):
        common.delay()


def test_mim_side_gives_the_capacitance():
    side = mim_side(2e-12)
    assert side == pytest.approx(math.sqrt(1000) - 0.15, abs=0.01)
    assert mim_side(2e-12, 2) == pytest.approx(math.sqrt(500) - 0.15, abs=0.01)


def test_sampling_ratio():
    assert sampling_ratio(0) == pytest.approx(0.4)
    assert sampling_ratio(1e-12) == pytest.approx(2 / 6)


def test_driver_edges_scale_with_strength():
    assert edge_ns(200, 2) == pytest.approx(edge_ns(100, 1))
    assert edge_ns(400, 1) > edge_ns(100, 1)
    assert strength(1000) > strength(50)
