import json

import pytest

from conftest import ROOT
from test_layout import METAL_TEXT_LAYERS, generate, inspect


def ldo_sizing():
    return json.loads((ROOT / "sizing" / "ldo.json").read_text())


def with_unit(data, side_um):
    cap = next(cell for cell in data["cells"] if cell["name"] == "ldo_cap")
    cap["devices"][0].update(w_um=side_um, l_um=side_um)
    return data


# MIM ARRAY
def test_ldo_cap_has_its_ports_on_metal(tmp_path):
    result = generate("ldo_cap", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    found = inspect(tmp_path / "ldo_cap.gds", tmp_path)
    assert found["tops"] == ["ldo_cap"]
    for port in ("PLUS", "MINUS"):
        labels = [label for label in found["labels"] if label["text"] == port]
        assert len(labels) == 1, labels
        assert tuple(labels[0]["layer"]) in METAL_TEXT_LAYERS and labels[0]["on_metal"], labels


# 8 pF of cmim at 1.5 fF/um2 is a square of 73.03 um.
@pytest.mark.parametrize("side, drawn", [(73.0, True), (73.1, False)])
def test_unit_capacitance_limit(tmp_path, side, drawn):
    path = tmp_path / "ldo.json"
    path.write_text(json.dumps(with_unit(ldo_sizing(), side)))
    result = generate("ldo_cap", tmp_path, sizing=path)
    assert (result.returncode == 0) == drawn, result.stdout + result.stderr
    if not drawn:
        assert "at most" in result.stdout + result.stderr


def test_missing_sizing_file_fails(tmp_path):
    result = generate("ldo_cap", tmp_path, sizing=tmp_path / "absent.json")
    assert result.returncode != 0
    assert not (tmp_path / "ldo_cap.gds").exists()


def test_garbled_sizing_file_fails(tmp_path):
    path = tmp_path / "ldo.json"
    path.write_text('{"cells": [')
    result = generate("ldo_cap", tmp_path, sizing=path)
    assert result.returncode != 0
    assert "LayoutError" in result.stdout + result.stderr
    assert not (tmp_path / "ldo_cap.gds").exists()


# WIDE ARRAY
def test_ldo_pass_has_its_ports_on_metal(tmp_path):
    result = generate("ldo_pass", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    found = inspect(tmp_path / "ldo_pass.gds", tmp_path)
    assert found["tops"] == ["ldo_pass"]
    for port in ("VIN", "VG", "VOUT", "SNS", "SNS2"):
        labels = [label for label in found["labels"] if label["text"] == port]
        assert len(labels) == 1, labels
        assert tuple(labels[0]["layer"]) in METAL_TEXT_LAYERS and labels[0]["on_metal"], labels


def test_ldo_pass_missing_sizing_file_fails(tmp_path):
    result = generate("ldo_pass", tmp_path, sizing=tmp_path / "absent.json")
    assert result.returncode != 0
    assert not (tmp_path / "ldo_pass.gds").exists()
