import math

import numpy as np
import pytest

from sizing import bias, common, input_mux, preamp


class ExponentialTable:
    """A device whose current is exactly I0 exp((VGS + 0.1 VDS - 0.2 VSB) / 0.04) a um at every length."""

    def __init__(self):
        self.data = {
            "L": np.array([1.0, 2.0]), "W": 5.0,
            "VGS": np.round(np.arange(0, 1.0001, 0.025), 4),
            "VDS": np.array([0.0, 0.5, 1.0]), "VSB": np.array([0.0, 0.2, 0.4]),
        }
        grid = np.meshgrid(self.data["L"], self.data["VGS"], self.data["VDS"], self.data["VSB"], indexing="ij")
        self.data["ID"] = 5e-12 * np.exp((grid[1] + 0.1 * grid[2] - 0.2 * grid[3]) / 0.04)

    def __getitem__(self, key):
        return self.data[key]


# NETLISTS
@pytest.mark.parametrize("block, module", [("bias", bias), ("input_mux", input_mux), ("preamp", preamp)])
def test_netlist_carries_the_sizing(block, module):
    assert common.compare(module.sizes(), common.CIRCUITS / f"{block}.spice", block) == []


def test_every_mosfet_has_junction_areas():
    for block in ("bias", "input_mux", "preamp"):
        for name, values in common.instances(common.CIRCUITS / f"{block}.spice", block).items():
            if "fet" in values["cell"]:
                assert all(key in values for key in ("ad", "as", "pd", "ps")), f"{block} {name}"


def test_preamplifier_is_not_inverting():
    # INP drives the first pair's drain that gates the OUTP device, two inversions in all
    found = common.instances(common.CIRCUITS / "preamp.spice", "preamp")
    first = next(values for values in found.values() if values["nodes"][1:2] == ["INP"])
    second = next(values for values in found.values() if values["nodes"][:1] == ["OUTP"] and "fet" in values["cell"])
    assert second["nodes"][1] == first["nodes"][0]


# POLY RESISTOR
def test_resistance_of_the_divider_unit():
    # heads 345.8312 / 3.0048, body 325 x 7.767 / 2.849 at 27 C against 30 C
    head = 345.8312 / (2.849 + 0.1558)
    body = 325 * 7.767 / 2.849 * (1 - 3 * 0.514e-3 + 9 * 1.22e-6)
    assert common.resistance(2.85, 7.52) == pytest.approx(head + body, rel=1e-6)
    assert common.resistance(2.85, 7.52) == pytest.approx(999.8, abs=0.1)


def test_resistance_moves_up_with_corner_and_temperature():
    # sheet 370 and 277 against 325, with the corners' poly width bias, all at 27 C
    nominal = common.resistance(2.85, 100)
    assert common.resistance(2.85, 100, "slow_cold", temp=27) / nominal == pytest.approx(1.134, abs=0.002)
    assert common.resistance(2.85, 100, "fast_hot", temp=27) / nominal == pytest.approx(0.856, abs=0.002)
    assert common.resistance(2.85, 100, temp=85) / nominal == pytest.approx(1.0333, abs=0.001)
    assert common.resistance(2.85, 100, "slow_cold") < common.resistance(2.85, 100, "slow_cold", temp=27)


def test_resistor_length_inverts_resistance():
    assert common.resistor_length(1e3) == pytest.approx(7.52, abs=0.01)
    length = common.resistor_length(30e3)
    assert common.resistance(2.85, length) == pytest.approx(30e3, rel=2e-4)
    with pytest.raises(ValueError):
        common.resistor_length(50)


# TABLE LOOKUPS
def test_gate_voltage_on_an_exponential_device():
    table = ExponentialTable()

    def exact(density, vds, vsb):
        return 0.04 * math.log(density / 1e-12) - 0.1 * vds + 0.2 * vsb

    for density, vds, vsb in [(1e-9, 0.5, 0.0), (3e-8, 0.3, 0.1), (2e-10, 0.8, 0.35)]:
        assert common.gate_voltage(table, density, 2.0, vds, vsb) == pytest.approx(exact(density, vds, vsb), abs=2e-4)
    # twice the current is 0.04 ln 2 more
    step = common.gate_voltage(table, 2e-9, 2.0, 0.5) - common.gate_voltage(table, 1e-9, 2.0, 0.5)
    assert step == pytest.approx(0.04 * math.log(2), abs=1e-4)


def test_gate_voltage_refuses_what_the_table_does_not_hold():
    table = ExponentialTable()
    with pytest.raises(ValueError):
        common.gate_voltage(table, 1e-9, 1.5, 0.5)
    with pytest.raises(ValueError):
        common.gate_voltage(table, 1e-9, 2.0, 0.5, 0.6)
    with pytest.raises(ValueError):
        common.gate_voltage(table, 1.0, 2.0, 0.5)


def test_gate_voltage_on_the_kit_table_hits_its_own_points():
    table = common.device("nfet_01v8")
    current = float(table.look_up("ID_W", VGS=0.55, VDS=0.3, VSB=0.2, L=2))
    assert common.gate_voltage(table, current, 2.0, 0.3, 0.2) == pytest.approx(0.55, abs=1e-6)
    # the body effect raises the gate voltage
    assert common.gate_voltage(table, current, 2.0, 0.3, 0.4) > 0.56


def test_density_for_inverts_gm_id():
    table = common.device("nfet_01v8")
    density = common.density_for(table, 20.0, 2.0, 0.3)
    vgs = common.gate_voltage(table, density, 2.0, 0.3)
    assert float(table.look_up("GM_ID", VGS=vgs, VDS=0.3, VSB=0, L=2)) == pytest.approx(20.0, abs=0.2)
    with pytest.raises(ValueError):
        common.density_for(table, 60.0, 2.0, 0.3)


# BIAS CORE
def test_core_resistor_drops_the_gate_difference():
    found = bias.core()
    assert found["ohms"] * common.UNIT_CURRENT == pytest.approx(found["vgs1"] - found["vgs2"], rel=1e-3)
    # about n UT ln 8 in weak inversion
    assert 0.06 < found["vgs1"] - found["vgs2"] < 0.09


def test_missing_table_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(common, "TABLES", tmp_path)
    for sizing in (bias.sizes, input_mux.sizes, preamp.sizes):
        with pytest.raises(FileNotFoundError):
            sizing()


# INPUT NETWORK
def test_divider_ratio_sigma():
    # per unit: body 966.1 Ohm at 2.06% over sqrt(10 x 29.52), heads 34.05 Ohm at 6.3% over sqrt(10)
    unit = math.hypot(966.07 * 0.0206 / math.sqrt(10 * 29.52), 34.05 * 0.063 / math.sqrt(10)) / 1000.12
    assert input_mux.unit_sigma() == pytest.approx(unit, rel=1e-3)
    assert input_mux.ratio_sigma() == pytest.approx(unit * math.sqrt(1 / 99 + 1 / 16), rel=1e-3)
    assert input_mux.ratio_sigma() == pytest.approx(0.00036, abs=0.00001)
    # the 2.85 um unit of the same resistance, for comparison
    assert input_mux.ratio_sigma(2.85, 7.52) == pytest.approx(0.00157, abs=0.00002)


def test_switch_width_from_the_delay_table(monkeypatch):
    monkeypatch.setattr(input_mux, "delay", lambda corner="tt": {"pass_v": [0.5, 0.9], "tg_ohm_um": [1000.0, 20000.0]})
    assert input_mux.switch_ohm(10, 0.7) == pytest.approx(1050)
    assert input_mux.switch_width(100, 0.7) == 105
    assert input_mux.switch_width(100, 0.5) == 10


def test_switches_stay_under_their_share_at_slow_cold():
    limit = input_mux.SWITCH_SHARE * input_mux.TOP_UNITS * input_mux.UNIT_OHM
    widths = input_mux.widths()
    assert input_mux.switch_ohm(widths["vcmi"], 0.9) < limit / input_mux.SWITCH_MARGIN
    assert input_mux.switch_ohm(widths["test"], 0.5) < limit / input_mux.SWITCH_MARGIN


# PREAMPLIFIER
def test_thermal_density():
    assert preamp.thermal(1e-4) == pytest.approx(4 * 1.380649e-23 * 300.15 * preamp.GAMMA / 1e-4, rel=1e-9)
    assert preamp.thermal(2e-4) == pytest.approx(preamp.thermal(1e-4) / 2)


def test_degenerated_gain_and_load_agree():
    # 216 uS, 39.5 uS body, 1.495 uS output, 9.31 kOhm a side and 62.68 kOhm give 3.884
    assert preamp.degenerated_gain(216e-6, 39.5e-6, 1.495e-6, 9310, 62680) == pytest.approx(3.884, abs=0.002)
    load = preamp.degenerated_load(4.0, 216e-6, 39.5e-6, 1.495e-6, 9310)
    assert preamp.degenerated_gain(216e-6, 39.5e-6, 1.495e-6, 9310, load) == pytest.approx(4.0, rel=1e-9)
    # without degeneration or output conductance it is gm RL
    assert preamp.degenerated_gain(1e-4, 0, 0, 0, 5e4) == pytest.approx(5.0)


def test_first_pole_puts_the_cascade_at_the_bandwidth():
    assert preamp.first_pole(250e3, 1e12) == pytest.approx(250e3, rel=1e-6)
    first = preamp.first_pole(250e3, 450e3)
    assert (1 + (250 / (first / 1e3)) ** 2) * (1 + (250 / 450) ** 2) == pytest.approx(2, rel=1e-9)
    assert first > 250e3
    with pytest.raises(ValueError):
        preamp.first_pole(250e3, 200e3)


def test_tail_current_of_eight_units_at_the_diode_voltage():
    assert preamp.tail_current(common.unit_gate()) == pytest.approx(20e-6, rel=1e-6)
    assert preamp.tail_current(0.3) < preamp.tail_current(0.6)


def test_preamplifier_meets_its_targets_on_the_tables():
    first = preamp.first_stage()
    second = preamp.second_stage(first)
    gain1 = first["gm"] / (1 / first["load"] + first["gds"])
    # the bleed's output conductance loads each output beside RL2
    load = 1 / (1 / second["load"] + preamp.bleed_conductance(second["bleed"]))
    gain2 = preamp.degenerated_gain(second["gm"], second["gmb"], second["gds"], second["degeneration"] / 2, load)
    assert gain1 * gain2 == pytest.approx(preamp.GAIN, rel=2e-3)
    # the bleed leaves OUTPUT_DROP across RL2
    assert (second["current"] - second["bleed"]) * second["load"] == pytest.approx(preamp.OUTPUT_DROP, rel=1e-6)
    assert first["noise"] <= preamp.PAIR_NOISE
    assert first["width"] % common.FINGER == 0 and second["width"] % common.FINGER == 0
