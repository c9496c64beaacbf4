import dataclasses
import json
import math

import numpy as np
import pytest

from conftest import ROOT
from omegapole import chip as chips
from omegapole import report
from omegapole.ldo import size


# ROUNDING

@pytest.mark.parametrize("value, expected", [
    (0.0012345649999, 0.00123456),
    (0.0012345650001, 0.00123457),
    (-2.3347219860529838, -2.33472),
    (14179.869799276183, 14179.9),
    (1e-4, 1e-4),
    (0.0, 0.0),
])
def test_floats_take_six_significant_digits_on_either_side_of_a_step(value, expected):
    assert report.rounded(value) == expected


def test_rounding_reaches_nested_floats_and_leaves_other_types():
    value = {"a": [1.23456789, {"b": np.float64(9.87654321)}], "n": 3, "s": "x", "t": True, "none": None}
    assert report.rounded(value) == {"a": [1.23457, {"b": 9.87654}], "n": 3, "s": "x", "t": True, "none": None}


@pytest.mark.parametrize("value", [math.nan, math.inf, {"a": [-math.inf]}])
def test_a_non_finite_float_is_refused(value):
    with pytest.raises(report.ReportError, match="not a finite number"):
        report.rounded(value)


def test_an_unknown_type_is_refused():
    with pytest.raises(report.ReportError, match="cannot write set"):
        report.rounded({"a": {1.0, 2.0}})


# HOST INDEPENDENCE

def _perturbed(value, factor):
    if isinstance(value, float):
        return value * factor
    if isinstance(value, dict):
        return {key: _perturbed(item, factor) for key, item in value.items()}
    if isinstance(value, list):
        return [_perturbed(item, factor) for item in value]
    return value


def test_buffer_sizing_is_unchanged_by_a_relative_perturbation_of_its_inputs(table_root, tmp_path):
    # The last bits that differ between hosts must not reach the committed files.
    uc1 = chips.load(ROOT / "chips" / "uc1.toml", ROOT)
    block = json.loads((ROOT / "sizing" / "ldo.json").read_text())
    written = {}
    for label, factor in (("plain", 1.0), ("up", 1 + 1e-12), ("down", 1 - 1e-12)):
        folder = tmp_path / label
        folder.mkdir()
        block_path = folder / "ldo.json"
        block_path.write_text(json.dumps(_perturbed(block, factor)))
        chip = dataclasses.replace(uc1, ibias=uc1.ibias * factor,
                                   corners=tuple(dataclasses.replace(corner, vin=corner.vin * factor)
                                                 for corner in uc1.corners))
        paths = size.size_buffers(chip, "chips/uc1.toml", table_root, folder, block_path=block_path,
                                  log=lambda text: None)
        written[label] = {path.name: path.read_text().replace(str(folder), "") for path in paths}
    assert written["up"] == written["plain"]
    assert written["down"] == written["plain"]
