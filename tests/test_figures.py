import ast
import copy
import json
import math
import sys

import pytest

from omegapole import figures

from conftest import ROOT

LETTER = {"capacitance_f": 120e-12, "droop_v": 26e-3, "max_load_a": 10e-3, "quiescent_a": 100e-6}
BAD = [0, 0.0, -1e-3, math.nan, math.inf, -math.inf, "26e-3", None, True, [26e-3]]


def _side_um(pf):
    """Side of a square cap_cmim of pf by the kit's area and perimeter figures."""
    area, perimeter = figures.MIM_PF_UM2, 4 * figures.MIM_PF_UM
    return (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * pf)) / (2 * area)


def _cap(name, pf, plus="PLUS", minus="MINUS"):
    side = _side_um(pf)
    return {"name": name, "model": "cap_cmim", "pins": {"plus": plus, "minus": minus},
            "w_um": side, "l_um": side, "pf": pf}


def _sizing():
    """Top cell with two capacitors of its own and a 24 pF array placed twice."""
    array = {"name": "array", "ports": ["PLUS", "MINUS"], "devices": [_cap(f"C{index}", 8.0) for index in range(3)]}
    mos = {"name": "M1", "model": "sg13_hv_nmos", "pins": {"d": "A", "g": "B", "s": "C", "b": "C"},
           "w_um": 10.0, "l_um": 0.45, "ng": 1}
    top = {"name": "top", "ports": ["A", "B"], "devices": [
        _cap("CA", 2.0, "A", "B"), _cap("CB", 1.5, "B", "A"), mos,
        {"name": "XONE", "cell": "array", "pins": ["A", "B"]},
        {"name": "XTWO", "cell": "array", "pins": ["B", "A"]}]}
    return {"cell": "top", "cells": [array, top]}


# RESPONSE TIME AND FIGURE OF MERIT
def test_module_uses_the_standard_library_only():
    tree = ast.parse((ROOT / "omegapole" / "figures.py").read_text())
    imported = {alias.name.split(".")[0] for node in ast.walk(tree) if isinstance(node, ast.Import)
                for alias in node.names}
    imported |= {node.module.split(".")[0] for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)}
    assert imported <= set(sys.stdlib_module_names)


def test_letter_figures():
    # Table 1 of the letter: 120 pF, 26 mV, 10 mA and 100 uA give 312 ps and 3.12 ps
    response = figures.response_time(LETTER["capacitance_f"], LETTER["droop_v"], LETTER["max_load_a"])
    merit = figures.figure_of_merit(*LETTER.values())
    assert response == pytest.approx(312e-12, rel=1e-12)
    assert merit == pytest.approx(3.12e-12, rel=1e-12)


def test_figures_scale_as_the_equation():
    response = figures.response_time(100e-12, 60e-3, 5e-3)
    assert response == pytest.approx(1.2e-9, rel=1e-12)
    assert figures.figure_of_merit(100e-12, 60e-3, 5e-3, 150e-6) == pytest.approx(response * 0.03, rel=1e-12)
    # twice the load halves T_R and quarters the FOM
    assert figures.figure_of_merit(100e-12, 60e-3, 10e-3, 150e-6) == pytest.approx(response * 0.03 / 4, rel=1e-12)


@pytest.mark.parametrize("argument", list(LETTER))
@pytest.mark.parametrize("value", BAD)
def test_bad_input_is_refused(argument, value):
    inputs = dict(LETTER, **{argument: value})
    with pytest.raises(figures.FigureError):
        figures.figure_of_merit(*inputs.values())
    if argument != "quiescent_a":
        inputs.pop("quiescent_a")
        with pytest.raises(figures.FigureError):
            figures.response_time(*inputs.values())


def test_tiny_positive_input_is_a_number():
    assert figures.response_time(1e-15, 1e-6, 1e-3) == pytest.approx(1e-18, rel=1e-12)


# ON-CHIP CAPACITANCE
def test_capacitance_counts_every_placement():
    assert figures.block_capacitance(_sizing()) == pytest.approx((2.0 + 1.5 + 2 * 24.0) * 1e-12, rel=1e-12)


def test_capacitance_of_the_regulator_is_cl_and_its_own_capacitors():
    sizing = json.loads((ROOT / "sizing" / "ldo.json").read_text())
    top = next(cell for cell in sizing["cells"] if cell["name"] == "ldo")
    own_pf = sum(device["pf"] for device in top["devices"] if device.get("model") == "cap_cmim")
    assert own_pf > 0
    assert figures.block_capacitance(sizing) == pytest.approx(sizing["bench"]["cl_f"] + own_pf * 1e-12, rel=1e-6)


def test_capacitance_of_a_flat_report():
    flat = {"cell": "flat", "devices": [_cap("C0", 3.0), _cap("C1", 4.0)]}
    assert figures.block_capacitance(flat) == pytest.approx(7e-12, rel=1e-12)


@pytest.mark.parametrize("share, refused", [(0.0095, False), (0.0105, True), (-0.0105, True)])
def test_recorded_value_against_the_drawn_size(share, refused):
    sizing = _sizing()
    sizing["cells"][1]["devices"][0]["pf"] *= 1 + share
    if refused:
        with pytest.raises(figures.FigureError, match="top/CA"):
            figures.block_capacitance(sizing)
    else:
        figures.block_capacitance(sizing)


@pytest.mark.parametrize("key, value", [("pf", None), ("pf", "2.0"), ("pf", 0), ("pf", -2.0), ("pf", math.nan),
                                        ("w_um", None), ("l_um", math.inf), ("pf", True)])
def test_garbled_capacitor_is_refused(key, value):
    sizing = _sizing()
    device = sizing["cells"][0]["devices"][1]
    if value is None:
        del device[key]
    else:
        device[key] = value
    with pytest.raises(figures.FigureError, match="array/C1"):
        figures.block_capacitance(sizing)


def test_broken_hierarchy_is_refused():
    sizing = _sizing()
    missing = copy.deepcopy(sizing)
    missing["cells"][1]["devices"][3]["cell"] = "nowhere"
    with pytest.raises(figures.FigureError, match="nowhere"):
        figures.block_capacitance(missing)

    loop = copy.deepcopy(sizing)
    loop["cells"][0]["devices"].append({"name": "XBACK", "cell": "top", "pins": ["A", "B"]})
    with pytest.raises(figures.FigureError, match="places itself"):
        figures.block_capacitance(loop)


def test_other_capacitor_models_are_refused():
    sizing = _sizing()
    sizing["cells"][0]["devices"][2]["model"] = "cap_rfcmim"
    with pytest.raises(figures.FigureError, match="cap_rfcmim"):
        figures.block_capacitance(sizing)


@pytest.mark.parametrize("report", [{}, {"cell": "top"}, {"cell": "top", "cells": [{"devices": []}]}, [],
                                    {"cell": "top", "cells": [{"name": "top", "ports": [], "devices": []}]}])
def test_report_without_capacitors_is_refused(report):
    with pytest.raises(figures.FigureError):
        figures.block_capacitance(report)


def test_devices_that_are_not_a_list_are_refused():
    sizing = _sizing()
    sizing["cells"][0]["devices"] = {"C0": 8.0}
    with pytest.raises(figures.FigureError, match="cell array: devices must be a list"):
        figures.block_capacitance(sizing)
