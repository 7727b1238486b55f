import math

import pytest

from sizing import common, sense_amp


def test_netlist_carries_the_sizing():
    assert common.compare(sense_amp.sizes(), common.CIRCUITS / "sense_amp.spice", "sense_amp") == []


def test_every_transistor_has_junctions_and_no_copies():
    for name, values in common.instances(common.CIRCUITS / "sense_amp.spice", "sense_amp").items():
        if "fet" in values["cell"]:
            assert {"ad", "as", "pd", "ps"} <= set(values), name
            assert "m" not in values and "mult" not in values, name


# OFFSET
def test_pair_sigma_counts_both_devices():
    assert sense_amp.pair_sigma(5e-3, 4, 1) == pytest.approx(3.5355e-3, rel=1e-4)


def test_pair_area_inverts_pair_sigma():
    assert sense_amp.pair_area(5e-3, 1e-3) == pytest.approx(50)
    assert sense_amp.pair_area(5.456e-3, sense_amp.pair_sigma(5.456e-3, 80.6, 0.35)) == pytest.approx(80.6 * 0.35)


def test_total_sigma_divides_the_latch_by_the_gain():
    assert sense_amp.total_sigma(1.5e-3, 4e-3, 4) == pytest.approx(1.8028e-3, rel=1e-4)
    assert sense_amp.total_sigma(1.5e-3, 4e-3, 2) == pytest.approx(2.5e-3, rel=1e-4)


def test_load_sigma_is_both_resistors_times_id_over_gm():
    assert sense_amp.load_sigma(0.01, 20) == pytest.approx(7.071e-4, rel=1e-4)


def test_integration_gain():
    assert sense_amp.integration_gain(2.0, 0.62) == pytest.approx(1.24)


# RES_HIGH_PO
# ngspice gave these for w=0.69 l=72.12 with the kit's model at each corner's sheet, poly CD and temperature.
@pytest.mark.parametrize("corner, ohms", [("tt", 34492.48), ("slow_cold", 37558.13), ("fast_hot", 30873.73)])
def test_resistance_matches_the_kit(corner, ohms):
    assert common.resistance(0.69, 72.12, corner) == pytest.approx(ohms, rel=1e-4)


def test_resistor_length_inverts_resistance():
    assert common.resistor_length(common.resistance(0.69, 50.0, "slow_cold"), 0.69, "slow_cold") == pytest.approx(50.0)


def test_resistor_sigma_body_and_head():
    assert common.resistor_sigma(0.69, 72.12) == pytest.approx(3.03e-3, rel=0.01)


# OUTPUT CAPACITOR
def test_output_capacitor_leaves_the_settling_time_constants():
    latch = {"width": 5.82, "length": 1.0}
    side = sense_amp.output_capacitor(72.62, latch)
    parasitic = sense_amp.COX * 5.82 + sense_amp.POLY_CAP * sense_amp.RES_W * 72.62 / 2 + sense_amp.WIRE
    total = common.MIM_DENSITY * (side + common.MIM_GROW) ** 2 + parasitic
    assert total * common.resistance(sense_amp.RES_W, 72.62, "slow_cold") == pytest.approx(5e-9, rel=0.005)


def test_output_capacitor_refuses_a_load_too_slow_alone():
    with pytest.raises(ValueError):
        sense_amp.output_capacitor(400.0, {"width": 5.82, "length": 1.0})


# KIT AND TABLES
def test_pelgrom_reads_the_kit():
    assert sense_amp.pelgrom("nfet_01v8_lvt") == pytest.approx(5.456e-3)
    assert sense_amp.pelgrom("nfet_01v8") == pytest.approx(3.356e-3)


def test_pelgrom_without_the_kit_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        sense_amp.pelgrom("nfet_01v8_lvt")


def test_pelgrom_of_a_garbled_kit_raises(monkeypatch, tmp_path):
    path = tmp_path / sense_amp.KIT_GLOBALS
    path.parent.mkdir(parents=True)
    path.write_text(".param\n+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ValueError):
        sense_amp.pelgrom("nfet_01v8_lvt")


def test_a_missing_table_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(common, "TABLES", tmp_path)
    with pytest.raises(FileNotFoundError):
        sense_amp.sizes()


def test_tail_stays_saturated_at_slow_cold():
    stage = sense_amp.input_stage()
    assert stage["point"]["tail"] - stage["point"]["vdsat"] >= sense_amp.TAIL_MARGIN
    assert math.isclose(stage["gain"], sense_amp.STAGE_GAIN, rel_tol=0.01)
