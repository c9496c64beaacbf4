import json
import math
from pathlib import Path

import pytest

from omegapole import chip as chips
from omegapole.emit import bench, spice as emit_spice
from omegapole.ldo import block, size
from omegapole.ldo.size import SizingError


@pytest.fixture(scope="module")
def chip():
    return chips.load("chips/uc1.toml")


@pytest.fixture(scope="module")
def report(chip):
    design = block.Block(chip, (3.25, 11.25), 1.0)
    return size.block_report(chip, "chips/uc1.toml", design)


def test_loads_are_log_spaced_with_the_middle():
    loads = block.LOADS_A
    assert loads[0] == pytest.approx(1e-4) and loads[-1] == pytest.approx(5e-3)
    assert loads[3] == pytest.approx(math.sqrt(1e-4 * 5e-3), rel=1e-6)
    ratios = [later / earlier for earlier, later in zip(loads, loads[1:])]
    assert max(ratios) == pytest.approx(min(ratios), rel=1e-4)  # loads are rounded to 1 nA


def test_load_capacitor_is_the_chips_in_units_of_at_most_8_pf(report):
    cap = next(cell for cell in report["cells"] if cell["name"] == "ldo_cap")
    units = cap["devices"]
    assert all(unit["pf"] <= block.MIM_MAX_PF for unit in units)
    assert sum(unit["pf"] for unit in units) == pytest.approx(100.0)
    side = units[0]["w_um"]
    area_pf = (1.5e-3 * side * side + 4 * 40e-6 * side) * len(units)
    assert area_pf == pytest.approx(100.0, rel=1e-3)


def test_one_unit_above_8_pf_is_refused():
    with pytest.raises(ValueError, match="above the 8.0 pF"):
        block.Cap("CBIG", "A", "B", 8.5).to_json()


def test_divider_resistor_length_follows_the_sheet_resistance():
    resistor = block.Res("R1", "VOUT", "FB", 120e3)
    assert resistor.l_um * block.RPPD_OHM_SQ / resistor.w_um == pytest.approx(120e3, rel=1e-4)


def test_no_multiplier_on_our_own_subcircuits(report):
    text = emit_spice.cell_netlist(report, "sizing/ldo.json")
    for line in text.splitlines():
        if line.startswith("X") and line.split()[-1].startswith("ldo"):
            assert " m=" not in line
    assert ".subckt ldo VIN VSS VOUT VREF IBIAS VG_DRV VG X_DRV X EA_DRV VMIR" in text


def _top(report):
    return {device["name"]: device for device in report["cells"][-1]["devices"]}


def test_vr_clamp_is_drawn_from_the_choices(report):
    choices = block.Choices()
    top = _top(report)
    pins = lambda name: tuple(top[name]["pins"][pin] for pin in "dgsb")
    assert pins("MRDR") == ("VRR", "VRR", "VIN", "VIN") and top["MRDR"]["ng"] == 5  # MRD's density on one unit
    assert pins("MNRDR") == ("VRR", "NSF", "VSS", "VSS")
    assert top["MNRDR"]["w_um"] == pytest.approx(3.25 * choices.clamp_replica_units)
    assert pins("MCA") == ("VR", "VR", "VRT", "VSS") and top["MCA"]["w_um"] == 5.0
    assert pins("MCB") == ("VIN", "VRR", "VRT", "VSS")
    assert top["MCB"]["ng"] == choices.clamp_pair_fingers and top["MCB"]["w_um"] == 5.0 * choices.clamp_pair_fingers
    assert pins("MCT") == ("VRT", "NSF", "VSS", "VSS")
    assert top["MCT"]["w_um"] == pytest.approx(3.25 * choices.clamp_tail_units)
    assert top["CC"]["pf"] == choices.ea_comp_pf == 8.0


def test_without_the_vr_clamp_only_ca2_mrd_and_mnrd_touch_vr(chip):
    import dataclasses
    choices = dataclasses.replace(block.Choices(), vr_clamp=False)
    design = block.Block(chip, (3.25, 11.25), 1.0, choices)
    top = _top(size.block_report(chip, "chips/uc1.toml", design))
    assert not {"MRDR", "MNRDR", "MCA", "MCB", "MCT"} & set(top)
    nets = lambda pins: pins.values() if isinstance(pins, dict) else pins
    on_vr = sorted(name for name, device in top.items() if "VR" in nets(device["pins"]))
    assert on_vr == ["CA20", "CA21", "MNRD", "MRD"]


def test_vg_boost_is_drawn_from_the_choices(report):
    choices = block.Choices()
    top = _top(report)
    pins = lambda name: tuple(top[name]["pins"][pin] for pin in "dgsb")
    assert pins("MB") == ("VG", "VBF", "VOUT", "VSS") and top["MB"]["ng"] == choices.boost_fingers
    assert pins("MBR") == ("VBD", "VBD", "VMIR", "VSS") and top["MBR"]["ng"] == 1
    assert top["MB"]["l_um"] == top["MBR"]["l_um"] == 1.0
    assert pins("MPBB") == ("VBD", "PB0", "VIN", "VIN") and top["MPBB"]["l_um"] == choices.boost_bias_l_um
    assert pins("MPBC") == ("VG", "PB0", "VIN", "VIN")
    assert top["MPBC"]["w_um"] == pytest.approx(11.25 * choices.boost_balance_share)
    assert top["RB"]["ohm"] == choices.boost_filter_ohm and top["CB"]["pf"] == choices.boost_filter_pf


def test_without_the_vg_boost_nothing_but_the_e_ssf_and_mp_touch_vg(chip):
    import dataclasses
    choices = dataclasses.replace(block.Choices(), vg_boost=False)
    design = block.Block(chip, (3.25, 11.25), 1.0, choices)
    top = _top(size.block_report(chip, "chips/uc1.toml", design))
    assert not {"MB", "MBR", "MPBB", "MPBC", "RB", "CB"} & set(top)
    nets = lambda pins: pins.values() if isinstance(pins, dict) else pins
    assert not [name for name, device in top.items() if "VG" in nets(device["pins"]) and "cell" not in device]


def test_every_mos_has_a_path_into_the_bench(report):
    paths = dict((name, path) for name, path, _ in size.mos_paths(report))
    assert paths["xpass/MP"] == "n.xdut.xpass.xmp.nsg13_hv_pmos"
    assert paths["xessf/M5"] == "n.xdut.xessf.xm5.nsg13_hv_nmos"
    assert paths["M1"] == "n.xdut.xm1.nsg13_hv_pmos"


def _points(margins):
    """Synthetic operating points: one device a load, VDS - VDSsat as given."""
    return {corner: [{"load_a": load, "devices": {name: {"vds": 0.2 + margin, "vdss": 0.2, "diode": False}}}
                     for load, name, margin in entries] for corner, entries in margins.items()}


def test_a_device_just_under_the_margin_is_refused_with_device_corner_and_load():
    points = _points({"ss_cold": [(1e-4, "M5", 0.051), (5e-3, "MN1R", 0.049)]})
    with pytest.raises(SizingError, match=r"ss_cold, 5 mA: MN1R has VDS 49 mV"):
        size.block_saturation(points)


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_margin_is_reported_in_either_order(order):
    entries = [(1e-4, "M5", 0.08), (5e-3, "MN3", 0.06)][::order]
    worst = size.block_saturation(_points({"tt": entries}))
    assert worst["tt"] == {"device": "MN3", "load_a": 5e-3, "margin_v": 0.06}


def test_diodes_are_left_out_of_the_check():
    points = {"tt": [{"load_a": 1e-4, "devices": {"M1R": {"vds": 0.6, "vdss": 0.7, "diode": True},
                                                   "M1": {"vds": 0.5, "vdss": 0.2, "diode": False}}}]}
    assert size.block_saturation(points)["tt"]["device"] == "M1"


def test_nodesets_name_inner_nodes_through_the_instance(report):
    line = size.nodeset_line(report, 3.3)
    assert "v(vout)=1.2" in line and "v(xdut.va2)=2.8" in line


@pytest.mark.parametrize("name", list(bench.LDO_TITLES))
def test_ldo_benches_feed_the_block_and_join_the_breaks_outside_the_loop_bench(report, name):
    # the loop sweeps start below the poles that the model predicts
    poles = {"main": 2e3, "essf": 8e3, "ea": 4e3}
    # the nodesets come from the operating points of a simulated sizing, which this report has not run
    points = json.loads((Path(__file__).parent.parent / "sizing" / "ldo.json").read_text())["operating_points"]
    report = dict(report, predictions={"tt": {"pole_lowest_hz": poles}}, operating_points={"tt": points["tt"]})
    text = bench.ldo_deck(report, "sizing/ldo.json", name)
    assert text.startswith("* ")
    assert bench.DUT in text
    assert ("VJMAIN vg vg_drv 0" in text) == (name != "loop")
    if name == "loop":
        assert "VPRB_MAIN vg_drv vg dc 0 ac 0" in text
        assert text.count("wrdata loop_") == 3 * len(block.LOADS_A)


def test_without_the_level_shift_the_block_is_refused_at_ff_hot_light_load(chip, tmp_path):
    # T3 of the plan's second review: VIN - VA2 = VSG(MP) + VSG(M4) - VGS(M3) leaves MP2 no room at ff_hot, 0.1 mA
    import dataclasses
    choices = dataclasses.replace(block.Choices(), level_shift=False)
    with pytest.raises(SizingError, match=r"ldo at ff_hot, 0.1 mA: MP2 has VDS -?\d+ mV above VDSsat"):
        size.size_block(chip, "chips/uc1.toml", work=tmp_path, log=lambda text: None, choices=choices, write=False)


@pytest.mark.parametrize("light, heavy, refused", [(0.89, 1.2, "light"), (1.2, 1.81, "heavy"), (0.91, 1.79, None)])
def test_gain_outside_its_band_is_refused(light, heavy, refused):
    predictions = {"tt": {"gain_hf_light": 1.2, "gain_hf_heavy": 1.2},
                   "ss_hot": {"gain_hf_light": light, "gain_hf_heavy": heavy}}
    if refused:
        with pytest.raises(SizingError, match=f"ss_hot: .* at the {refused} end"):
            size.check_gain_band(predictions)
    else:
        size.check_gain_band(predictions)


def test_committed_gain_lies_in_the_band_at_both_load_ends():
    # T2 of the plan's second review: A holds over load because MRD's current follows it
    import json
    from conftest import ROOT
    report = json.loads((ROOT / "sizing" / "ldo.json").read_text())
    low, high = report["gain_band"]
    for figures in report["predictions"].values():
        assert low <= figures["gain_hf_light"] <= high and low <= figures["gain_hf_heavy"] <= high
