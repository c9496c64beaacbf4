import json
import os
import shutil
import subprocess
import tempfile

import pytest

from conftest import ROOT

CELLS = ("ldo_essf", "ldo_ssf")
METAL_TEXT_LAYERS = {(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25), (134, 25)}

INSPECT = """
import json
layout = pya.Layout()
layout.read(gds)
top = layout.top_cells()
labels = []
for index in layout.layer_indexes():
    info = layout.get_info(index)
    metal = layout.find_layer(info.layer, 0)
    region = pya.Region(top[0].begin_shapes_rec(metal)) if metal is not None else pya.Region()
    for shape in top[0].shapes(index).each():
        if shape.is_text():
            spot = shape.text.trans.disp
            probe = pya.Region(pya.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1))
            labels.append({"text": shape.text.string, "layer": [info.layer, info.datatype],
                           "on_metal": not (probe & region).is_empty()})
print("INSPECT " + json.dumps({"tops": [cell.name for cell in top], "labels": labels}))
"""


def klayout():
    path = shutil.which("klayout")
    if path is None:
        pytest.fail("klayout is not on PATH; the layout generators need it")
    return path


def environment(folder):
    env = dict(os.environ)
    env.setdefault("KLAYOUT_PATH", os.path.join(env.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout"))

    # The kit's PCell library writes its preprocessed modules to the temporary folder under fixed
    # names, so every run gets a folder of its own, apart from other tests and from make.
    env["TMPDIR"] = tempfile.mkdtemp(prefix="klayout.", dir=folder)
    return env


def generate(cell, out, sizing=None):
    command = [klayout(), "-zz", "-rd", f"out={out}"]
    if sizing is not None:
        command += ["-rd", f"sizing={sizing}"]
    command += ["-r", f"layout/{cell}.py"]
    return subprocess.run(command, cwd=ROOT, env=environment(out), capture_output=True, text=True, timeout=300)


def inspect(gds, tmp_path):
    script = tmp_path / "inspect.py"
    script.write_text(INSPECT)
    result = subprocess.run([klayout(), "-zz", "-rd", f"gds={gds}", "-r", str(script)],
                            env=environment(tmp_path), capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("INSPECT "))
    return json.loads(line[len("INSPECT "):])


def sizing(cell):
    return json.loads((ROOT / "sizing" / f"{cell}.json").read_text())


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    results = {cell: generate(cell, out) for cell in CELLS}
    return out, results


# GENERATED CELLS
@pytest.mark.parametrize("cell", CELLS)
def test_gds_is_written(built, cell):
    out, results = built
    assert results[cell].returncode == 0, results[cell].stdout + results[cell].stderr
    assert (out / f"{cell}.gds").stat().st_size > 0


@pytest.mark.parametrize("cell", CELLS)
def test_top_cell_is_named_after_the_cell(built, cell, tmp_path):
    out, _ = built
    assert inspect(out / f"{cell}.gds", tmp_path)["tops"] == [cell]


@pytest.mark.parametrize("cell", CELLS)
def test_every_port_has_one_label_on_metal(built, cell, tmp_path):
    out, _ = built
    labels = inspect(out / f"{cell}.gds", tmp_path)["labels"]
    for port in sizing(cell)["ports"]:
        found = [label for label in labels if label["text"] == port]
        assert len(found) == 1, f"{port}: {found}"
        assert tuple(found[0]["layer"]) in METAL_TEXT_LAYERS, found
        assert found[0]["on_metal"], found


# BAD SIZING FILES
def test_missing_sizing_file_fails(tmp_path):
    result = generate("ldo_essf", tmp_path, sizing=tmp_path / "absent.json")
    assert result.returncode != 0
    assert "absent.json" in result.stdout + result.stderr
    assert not (tmp_path / "ldo_essf.gds").exists()


@pytest.mark.parametrize("text", [
    "{\"cell\": \"ldo_essf\", \"ports\": [",
    "{\"cell\": \"ldo_essf\", \"ports\": [\"VIN\"]}",
    "[1, 2, 3]",
])
def test_garbled_sizing_file_fails(tmp_path, text):
    path = tmp_path / "garbled.json"
    path.write_text(text)
    result = generate("ldo_essf", tmp_path, sizing=path)
    assert result.returncode != 0
    assert "LayoutError" in result.stdout + result.stderr
    assert not (tmp_path / "ldo_essf.gds").exists()


# MT has four fingers: 1.2 um is four of the kit's 0.3 um fingers, 1.16 um is not.
@pytest.mark.parametrize("change, drawn", [
    ({"ng": 0}, False),
    ({"w_um": "wide"}, False),
    ({"l_um": 0.39}, False),
    ({"l_um": 0.4}, True),
    ({"w_um": 1.16, "ng": 4}, False),
    ({"w_um": 1.2, "ng": 4}, True),
])
def test_device_limits(tmp_path, change, drawn):
    data = sizing("ldo_ssf")
    mt = next(device for device in data["devices"] if device["name"] == "MT")
    mt.update(change)
    path = tmp_path / "ldo_ssf.json"
    path.write_text(json.dumps(data))
    result = generate("ldo_ssf", tmp_path, sizing=path)
    assert (result.returncode == 0) == drawn, result.stdout + result.stderr
    if not drawn:
        assert "LayoutError" in result.stdout + result.stderr


# LATCH-UP REACH
# M6 with one 1 um finger sits between two VSS ties 1 um away, so its middle is 1 + W/2 from them.
# L = 37.0 um gives W = 37.68 um (19.84 um, drawn) and L = 37.2 um gives W = 37.88 um (19.94 um, refused).
@pytest.mark.parametrize("length, drawn", [(37.0, True), (37.2, False)])
def test_latchup_reach_limit(tmp_path, length, drawn):
    data = sizing("ldo_ssf")
    m6 = next(device for device in data["devices"] if device["name"] == "M6")
    m6.update(w_um=1, l_um=length, ng=1)
    path = tmp_path / "ldo_ssf.json"
    path.write_text(json.dumps(data))
    result = generate("ldo_ssf", tmp_path, sizing=path)
    assert (result.returncode == 0) == drawn, result.stdout + result.stderr
    if not drawn:
        assert "LU." in result.stdout + result.stderr


# FAULT PATCH
def test_fault_patch_applies(tmp_path):
    patch = ROOT / "tests" / "faults" / "metal_spacing.patch"
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    text = patch.read_text()
    assert "deliberate test bug" in text.splitlines()[0].lower()
    changed = [line for line in text.splitlines()
               if line.startswith(("+", "-")) and not line.startswith(("+++", "---"))]
    assert [line[0] for line in changed] == ["-", "+"]
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "ldo_essf.py", tmp_path / "layout" / "ldo_essf.py")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
