import json

import pytest

from omegapole.emit import bench, spice

from conftest import ROOT


def _sizing(cell="ldo_essf"):
    return json.loads((ROOT / "sizing" / f"{cell}.json").read_text())


def test_cell_netlist_lists_every_device_once_without_m():
    sizing = _sizing()
    text = spice.cell_netlist(sizing, "sizing/ldo_essf.json")
    lines = text.splitlines()
    assert lines[1] == ".subckt ldo_essf " + " ".join(sizing["ports"])
    instances = [line for line in lines if line.startswith("X")]
    assert len(instances) == len(sizing["devices"])
    assert not any(" m=" in line for line in instances)
    assert "omegapole emit" in lines[0]
    assert (ROOT / "netlist" / "ldo_essf.spice").read_text() == text


def test_width_is_written_in_microns():
    device = {"name": "MA", "model": "sg13_hv_nmos", "pins": {"d": "A", "g": "B", "s": "C", "b": "C"},
              "w_um": 12.35, "l_um": 0.45, "ng": 3}
    text = spice.cell_netlist({"cell": "c", "ports": ["A"], "devices": [device]}, "x")
    assert "XMA A B C C sg13_hv_nmos w=12.35u l=0.45u ng=3" in text


@pytest.mark.parametrize("cell, name", [("ldo_essf", "essf"), ("ldo_ssf", "ssf")])
def test_bench_has_a_title_line_and_one_figure(cell, name):
    sizing = _sizing(cell)
    if "bench" not in sizing:
        pytest.fail(f"sizing/{cell}.json has no bench conditions: run 'make size'")
    deck = bench.rout_deck(sizing, f"sizing/{cell}.json")
    lines = deck.splitlines()
    assert lines[0].startswith("* ") and "output resistance" in lines[0]
    assert "VIN vin 0 {vdd}" in lines
    assert sum(line.startswith(".meas") for line in lines) == 1
    assert any(line.startswith("XDUT ") and line.endswith(cell) for line in lines)
    assert (ROOT / "benches" / f"{name}.sp").read_text() == deck


def test_garbled_sizing_file_fails(tmp_path):
    broken = tmp_path / "ldo_essf.json"
    broken.write_text('{"cell": "ldo_essf", "devices": [')
    with pytest.raises(json.JSONDecodeError):
        spice.write_cell(broken, tmp_path)


def test_sizing_file_without_devices_fails(tmp_path):
    broken = tmp_path / "ldo_essf.json"
    broken.write_text('{"cell": "ldo_essf", "ports": ["VIN"]}')
    with pytest.raises(KeyError):
        spice.write_cell(broken, tmp_path)
