import pytest

from sizing import common, drivers, ramp, sampler


@pytest.mark.parametrize("block, module", [("ramp", ramp), ("sampler", sampler), ("drivers", drivers)])
def test_netlist_carries_the_sizing(block, module):
    wrong = common.compare(module.sizes(), common.CIRCUITS / f"{block}.spice", block)
    assert wrong == []


def test_ramp_current_and_capacitor_give_the_step():
    values = ramp.sizes()
    side = values["xcr1"]["w"]
    capacitance = 2 * common.MIM_DENSITY * (side + common.MIM_GROW) ** 2 + ramp.C_PARASITIC
    step = ramp.RATIO * ramp.I_BIAS * ramp.CLOCK / capacitance
    assert step == pytest.approx(ramp.LSB, rel=0.005)
    sources = [name for name in values if name.startswith("xsrc") and not name.startswith("xsrcc")]
    references = [name for name in values if name.startswith("xref") and not name.startswith("xrefc")]
    assert len(sources) / len(references) == pytest.approx(ramp.RATIO)
    assert all("m" not in values[name] for name in sources + references)
