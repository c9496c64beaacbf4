import json

import pytest

from conftest import ROOT
from omegapole import chip as chips
from omegapole.ldo import model, passives, size

DIVIDER_W_UM, DIVIDER_L_UM = 0.5, 230.77
UNIT_SIDE_UM = 71.56


@pytest.fixture(scope="module")
def chip():
    return chips.load(ROOT / "chips" / "uc1.toml", ROOT)


@pytest.fixture(scope="module")
def sizing():
    return json.loads((ROOT / "sizing" / "ldo.json").read_text())


def _block(devices):
    return {"cells": [{"name": "ldo", "ports": ["VOUT", "VSS"], "devices": devices}]}


# KIT VALUES AGAINST THE MODEL CARDS

def _rppd_hand(sheet_ohm, temp):
    # rppd of the kit: the body on a width 6 nm wider in the subcircuit and 6 nm more in r3_cmc (xw),
    # with tc1 170 ppm/K and tc2 0.4 ppm/K², and a head of 35 ohm·um / w at each end with tc1rc -950 ppm/K
    step = temp - 27.0
    body = sheet_ohm * DIVIDER_L_UM / (DIVIDER_W_UM + 0.012) * (1 + 170e-6 * step + 0.4e-6 * step ** 2)
    return body + 2 * 35.0 / DIVIDER_W_UM * (1 - 950e-6 * step)


def _cmim_hand_pf(area_ff_um2, temp):
    step = temp - 27.0
    area, perimeter = UNIT_SIDE_UM ** 2, 4 * UNIT_SIDE_UM
    return (area_ff_um2 * area + 0.04 * perimeter) * (1 + 3.6e-6 * step + 2e-9 * step ** 2) * 1e-3


def test_passive_values_match_the_model_cards_at_three_sections(chip, tmp_path):
    report = _block([
        {"name": "R1", "model": "rppd", "pins": {"a": "VOUT", "b": "VSS", "bn": "VSS"},
         "w_um": DIVIDER_W_UM, "l_um": DIVIDER_L_UM, "ohm": 120e3},
        {"name": "CL", "model": "cap_cmim", "pins": {"plus": "VOUT", "minus": "VSS"},
         "w_um": UNIT_SIDE_UM, "l_um": UNIT_SIDE_UM, "pf": 7.69},
    ])
    values = passives.corner_values(report, chip, tmp_path)
    # rsh_rppd and cap_carea of cornerRES.lib and cornerCAP.lib at typ, wcs and bcs
    sections = {"tt": (260.0, 1.5), "ss_cold": (286.0, 1.65), "ff_hot": (234.0, 1.35)}
    for corner, (sheet, area) in sections.items():
        temp = chip.corner(corner).temp
        assert values[corner]["R1"] == pytest.approx(_rppd_hand(sheet, temp), rel=1e-3)
        assert values[corner]["CL"] == pytest.approx(_cmim_hand_pf(area, temp), rel=1e-3)


@pytest.mark.parametrize("log, message", [
    ("p0 = 1.2e5\n", "1 values for 2 passives"),
    ("p0 = 1.2e5\np0 = 1.2e5\np1 = 7.7\n", "printed twice"),
    ("p0 = 1.2e5\np1 = seven\n", "cannot read"),
    ("p0 = 1.2e5\np1 = -7.7\n", "not a positive value"),
    ("p0 = nan\np1 = 7.7\n", "not a positive value"),
    ("", "0 values for 2 passives"),
])
def test_a_missing_or_garbled_value_fails(log, message):
    with pytest.raises(passives.PassiveError, match=message):
        passives.read_values(log, 2, "case")


def test_the_values_come_back_in_device_order():
    assert passives.read_values("p1 = 7.7\nnoise\np0 = 1.2e5\n", 2) == [1.2e5, 7.7]


# CORNER PASSIVES IN THE LOOP MODEL

def test_corner_values_of_the_block_cover_every_passive(sizing):
    names = {device["name"] for device in passives.leaves(sizing)}
    for corner, values in sizing["passives"].items():
        assert set(values) == names, corner


@pytest.mark.parametrize("corner, ratio", [("ss_cold", 1 / 1.1), ("ff_cold", 1 / 0.9)])
def test_output_pole_moves_with_the_corner_cap(sizing, chip, table_root, corner, ratio):
    # The same operating point and tables, with the corner's cap_cmim against the typical ones: the
    # output pole gmP / (2 pi CL) and so the dominant-pole crossover scale by the MIM density.
    tables = size.corner_tables(chip.corner(corner), table_root)
    point = sizing["operating_points"][corner][0]
    typical = model.ugf_dominant(sizing, point, tables, sizing["passives"]["tt"])
    at_corner = model.ugf_dominant(sizing, point, tables, sizing["passives"][corner])
    assert at_corner / typical == pytest.approx(ratio, rel=0.01)
    cl = [model.load_capacitance(sizing, sizing["passives"][name]) for name in ("tt", corner)]
    assert cl[0] / cl[1] == pytest.approx(ratio, rel=0.003)


def test_a_passive_without_a_corner_value_fails(sizing):
    values = dict(sizing["passives"]["tt"])
    del values["XCAP.CL3"]
    with pytest.raises(model.ModelError, match="XCAP.CL3: no value at the corner's passive sections"):
        model.load_capacitance(sizing, values)
    with pytest.raises(model.ModelError, match="no passive values for corner nokit_corner"):
        model.corner_passives(sizing, "nokit_corner")


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), "7.7", None])
def test_a_garbled_corner_value_fails(sizing, value):
    values = dict(sizing["passives"]["tt"], R1=value)
    device = next(device for device in passives.leaves(sizing) if device["name"] == "R1")
    with pytest.raises(model.ModelError, match="R1: rppd without a positive ohm value"):
        model.passive_value(device, values)


# WIRING IN THE LOOP MODEL

def test_wiring_adds_each_net_to_vss(sizing, chip, table_root):
    tables = size.corner_tables(chip.corner("tt"), table_root)
    point = sizing["operating_points"]["tt"][0]
    bare = model.network({key: value for key, value in sizing.items() if key != "wiring"}, point, tables)
    wired = model.network(sizing, point, tables)
    added = wired.capacitance - bare.capacitance
    for net, femto in sizing["wiring"]["nets_ff"].items():
        position = wired.index(net)
        assert added[position, position] == pytest.approx(femto * 1e-15, rel=1e-9)
    assert abs(added).sum() == pytest.approx(sum(sizing["wiring"]["nets_ff"].values()) * 1e-15, rel=1e-9)
    with_wire = model.load_capacitance(sizing)
    without = model.load_capacitance({key: value for key, value in sizing.items() if key != "wiring"})
    assert with_wire - without == pytest.approx(sizing["wiring"]["nets_ff"]["VOUT"] * 1e-15, rel=1e-9)


def test_a_wiring_table_without_a_net_that_the_model_reads_fails(sizing, chip, table_root):
    nets = dict(sizing["wiring"]["nets_ff"])
    del nets["VA2"]
    report = dict(sizing, wiring={"source": "case", "nets_ff": nets})
    with pytest.raises(model.ModelError, match="no entry for VA2"):
        model.network(report, sizing["operating_points"]["tt"][0], size.corner_tables(chip.corner("tt"), table_root))


def test_a_wiring_net_outside_the_block_fails(sizing, chip, table_root):
    report = dict(sizing, wiring={"source": "case", "nets_ff": dict(sizing["wiring"]["nets_ff"], NOWHERE=3.0)})
    with pytest.raises(model.ModelError, match="NOWHERE is not a net of the block"):
        model.network(report, sizing["operating_points"]["tt"][0], size.corner_tables(chip.corner("tt"), table_root))
