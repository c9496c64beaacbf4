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


# GENERATORS OF THE REGULATOR'S BLOCKS
GENERATORS = ("ldo_cap", "ldo_pass", "ldo")


@pytest.mark.parametrize("cell", GENERATORS)
def test_ports_have_one_label_on_metal(tmp_path, cell):
    result = generate(cell, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    found = inspect(tmp_path / f"{cell}.gds", tmp_path)
    assert found["tops"] == [cell]
    ports = next(entry for entry in ldo_sizing()["cells"] if entry["name"] == cell)["ports"]
    assert ports
    for port in ports:
        labels = [label for label in found["labels"] if label["text"] == port]
        assert len(labels) == 1, f"{port}: {labels}"
        assert tuple(labels[0]["layer"]) in METAL_TEXT_LAYERS and labels[0]["on_metal"], labels


@pytest.mark.parametrize("cell", GENERATORS)
def test_missing_sizing_file_fails(tmp_path, cell):
    result = generate(cell, tmp_path, sizing=tmp_path / "absent.json")
    assert result.returncode != 0
    assert "absent.json" in result.stdout + result.stderr
    assert not (tmp_path / f"{cell}.gds").exists()


@pytest.mark.parametrize("cell", GENERATORS)
def test_garbled_sizing_file_fails(tmp_path, cell):
    path = tmp_path / "ldo.json"
    path.write_text('{"cells": [')
    result = generate(cell, tmp_path, sizing=path)
    assert result.returncode != 0
    assert "LayoutError" in result.stdout + result.stderr
    assert not (tmp_path / f"{cell}.gds").exists()


# MIM ARRAY
# 8 pF of cmim at 1.5 fF/um2 is a square of 73.03 um.
@pytest.mark.parametrize("side, drawn", [(73.0, True), (73.1, False)])
def test_unit_capacitance_limit(tmp_path, side, drawn):
    path = tmp_path / "ldo.json"
    path.write_text(json.dumps(with_unit(ldo_sizing(), side)))
    result = generate("ldo_cap", tmp_path, sizing=path)
    assert (result.returncode == 0) == drawn, result.stdout + result.stderr
    if not drawn:
        assert "at most" in result.stdout + result.stderr
