import json
import subprocess

import pytest

from conftest import ROOT
from test_layout import METAL_TEXT_LAYERS, environment, generate, inspect, klayout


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


# MIXED MIM ARRAY
MIMS = """
import json
layout = pya.Layout()
layout.read(gds)
top = layout.top_cells()[0]
mim = layout.find_layer(36, 0)
found = {"mims": [], "instances": {}, "labels": []}
for polygon in pya.Region(top.begin_shapes_rec(mim)).merged().each():
    box = polygon.bbox().to_dtype(layout.dbu)
    found["mims"].append([box.left, box.bottom, box.right, box.top])
for instance in top.each_inst():
    box = instance.dbbox()
    found["instances"][instance.cell.name] = [box.left, box.bottom, box.right, box.top]
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each():
        if shape.is_text():
            spot = shape.dtext.trans.disp
            found["labels"].append({"text": shape.dtext.string, "layer": [info.layer, info.datatype],
                                    "x": spot.x, "y": spot.y})
print("MIMS " + json.dumps(found))
"""


def mims(gds, tmp_path):
    script = tmp_path / "mims.py"
    script.write_text(MIMS)
    command = [klayout(), "-zz", "-rd", f"gds={gds}", "-r", str(script)]
    result = subprocess.run(command, env=environment(tmp_path), capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("MIMS "))
    return json.loads(line[len("MIMS "):])


def side(box):
    return round(box[2] - box[0], 3)


def spread(values):
    """Values closer than 1 um taken as one."""
    found = []
    for value in sorted(values):
        if not found or value - found[-1] > 1.0:
            found.append(value)
    return found


@pytest.fixture(scope="module")
def built_ldo(tmp_path_factory):
    out = tmp_path_factory.mktemp("ldo")
    result = generate("ldo", out)
    assert result.returncode == 0, result.stdout + result.stderr
    return out, result.stdout


def test_grid_is_four_by_four_with_the_internal_units(built_ldo, tmp_path):
    out, _ = built_ldo
    found = mims(out / "ldo.gds", tmp_path)
    grid = [box for box in found["mims"] if side(box) > 70.0]
    assert sorted(side(box) for box in grid) == [71.56] * 13 + [72.975] * 3
    columns, rows = spread(box[0] for box in grid), spread(box[1] for box in grid)
    assert len(columns) == 4 and len(rows) == 4
    width = max(box[2] for box in grid) - min(box[0] for box in grid)
    height = max(box[3] for box in grid) - min(box[1] for box in grid)
    assert abs(width - height) < 1.0, (width, height)

    # CA20 and CA21 stacked in the first column, CC beside CA20 on the bottom row
    large = sorted((box[1], box[0]) for box in grid if side(box) == 72.975)
    assert [(rows.index(y), columns.index(x)) for y, x in large] == [(0, 0), (0, 1), (1, 0)]


def test_small_units_line_the_bottom_edge(built_ldo, tmp_path):
    out, _ = built_ldo
    found = mims(out / "ldo.gds", tmp_path)
    grid = [box for box in found["mims"] if side(box) > 70.0]
    small = [box for box in found["mims"] if side(box) < 70.0]
    sizes = [round(size, 3) for size in (57.68, 36.46, 36.46, 36.46, 28.23, 25.765)]
    assert sorted(side(box) for box in small) == sorted(sizes)
    bottom = min(box[1] for box in grid)
    assert all(box[3] < bottom for box in small)
    assert max(box[3] for box in small) - min(box[1] for box in small) < 70.0
    below = found["instances"]["ldo_pass"][3]
    assert all(box[1] > below for box in small)


def test_cap_cell_leaves_the_notch_empty(tmp_path):
    result = generate("ldo_cap", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    found = mims(tmp_path / "ldo_cap.gds", tmp_path)
    assert len(found["mims"]) == 13
    columns, rows = spread(box[0] for box in found["mims"]), spread(box[1] for box in found["mims"])
    assert len(columns) == 4 and len(rows) == 4
    taken = set((rows.index(box[1]), columns.index(box[0])) for box in found["mims"])
    assert taken == set((row, column) for row in range(4) for column in range(4)) - {(0, 0), (0, 1), (1, 0)}


def test_supply_labels_sit_on_the_pass_pins(built_ldo, tmp_path):
    out, _ = built_ldo
    found = mims(out / "ldo.gds", tmp_path)
    x0, _, x1, top = found["instances"]["ldo_pass"]
    for port in ("VIN", "VOUT"):
        label = next(label for label in found["labels"] if label["text"] == port)
        assert label["layer"] == [30, 25]
        assert x0 < label["x"] < x1 and top - 1.0 < label["y"] < top, label
    x0, _, x1, top = found["instances"]["ldo_core"]
    label = next(label for label in found["labels"] if label["text"] == "VSS")
    assert x0 < label["x"] < x1 and top - 1.0 < label["y"] < top, label
    others = [label for label in found["labels"] if label["text"] not in ("VIN", "VOUT", "VSS")]
    assert others and all(label["x"] < 1.0 for label in others)


@pytest.mark.parametrize("net", ["VOUT", "VSS"])
def test_sense_track_is_at_least_one_micron(built_ldo, net):
    _, stdout = built_ldo
    line = next(line for line in stdout.splitlines() if f"{net} sense track" in line)
    assert float(line.split("track")[1].split()[0]) >= 1.0


# A unit of the top cell takes a grid place from 0.9 of the CL side (64.404 um) on. CB at 64.405 um
# turns the grid into five columns, at 64.4 um it stays in the bottom row.
@pytest.mark.parametrize("cb_side, columns", [(64.405, 5), (64.4, 4)])
def test_guest_share_limit(tmp_path, cb_side, columns):
    data = ldo_sizing()
    top = next(cell for cell in data["cells"] if cell["name"] == "ldo")
    next(device for device in top["devices"] if device["name"] == "CB").update(w_um=cb_side, l_um=cb_side)
    path = tmp_path / "ldo.json"
    path.write_text(json.dumps(data))
    result = generate("ldo_cap", tmp_path, sizing=path)
    assert result.returncode == 0, result.stdout + result.stderr
    found = mims(tmp_path / "ldo_cap.gds", tmp_path)
    assert len(spread(box[0] for box in found["mims"])) == columns


@pytest.mark.parametrize("cell, sides, message", [
    ("ldo_cap", {"CB": 70.0, "CF": 70.0, "CF2": 70.0, "C1": 70.0}, "leave no place on the bottom row"),
    ("ldo", {"CF": 60.0, "CF2": 60.0, "C1": 60.0}, "do not fit under a grid"),
], ids=["too-many-guest-groups", "bottom-row-too-long"])
def test_array_that_does_not_fit_is_refused(tmp_path, cell, sides, message):
    data = ldo_sizing()
    top = next(entry for entry in data["cells"] if entry["name"] == "ldo")
    for device in top["devices"]:
        if device["name"] in sides:
            device.update(w_um=sides[device["name"]], l_um=sides[device["name"]])
    path = tmp_path / "ldo.json"
    path.write_text(json.dumps(data))
    result = generate(cell, tmp_path, sizing=path)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not (tmp_path / f"{cell}.gds").exists()
