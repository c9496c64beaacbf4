import json
import math
import re

import pytest

from omegapole import spice as simulator
from omegapole.emit import bench, spice
from omegapole.kit import Kit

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
def test_bench_has_a_title_line_and_one_line_per_figure(cell, name):
    sizing = _sizing(cell)
    if "bench" not in sizing:
        pytest.fail(f"sizing/{cell}.json has no bench conditions: run 'make size'")
    deck = bench.rout_deck(sizing, f"sizing/{cell}.json") + "\n" + bench.rout_runs(sizing)
    lines = deck.splitlines()
    assert lines[0].startswith("* ") and "output impedance" in lines[0]
    assert "VIN vin 0 {vdd}" in lines
    assert any(line.startswith("XDUT ") and line.endswith(cell) for line in lines)
    for figure in ("rout_ohm", "rout_heavy_ohm", "zout_fc_light_ohm", "zout_fc_heavy_ohm"):
        assert sum(line.startswith(f"meas ac {figure} ") for line in lines) == 1, figure
    # the runs live in the control section, where a dot card would not run
    assert not any(line.startswith((".ac", ".meas")) for line in lines)
    assert lines[-2:] == [".endc", ".end"]
    assert (ROOT / "benches" / f"{name}.sp").read_text() == deck


@pytest.mark.parametrize("cell", ["ldo_essf", "ldo_ssf"])
def test_full_load_run_scales_both_references_only(cell):
    sizing = _sizing(cell)
    regulator = sizing["bench"]["regulator"]
    runs = bench.rout_runs(sizing).splitlines()
    light, heavy = runs[:runs.index("* FULL-LOAD BIAS")], runs[runs.index("* FULL-LOAD BIAS"):]
    assert not any(line.startswith("alter") for line in light)
    assert [line for line in heavy if line.startswith("alter")] == \
        [f"alter irefn dc = {regulator['full_load_ibias_a']:.4g}", f"alter irefp dc = {regulator['full_load_ibias_a']:.4g}"]
    assert regulator["full_load_ibias_a"] == pytest.approx(sizing["bench"]["ibias_a"] * regulator["unit_ratio"], rel=1e-3)
    assert f"meas ac zout_fc_light_ohm find zout at={regulator['crossover_light_hz']:.9g}" in light
    assert f"meas ac zout_fc_heavy_ohm find zout at={regulator['crossover_heavy_hz']:.9g}" in heavy


def test_crossover_sweep_has_the_crossover_as_its_middle_point():
    sizing = {"bench": {"regulator": {"unit_ratio": 15.8, "full_load_ibias_a": 7.9e-05,
                                      "crossover_light_hz": 3604680.0, "crossover_heavy_hz": 25992400.0}}}
    runs = bench.rout_runs(sizing).splitlines()
    sweeps = [line.split() for line in runs if line.startswith("ac lin 3 ")]
    assert len(sweeps) == 2
    for sweep, frequency in zip(sweeps, (3604680.0, 25992400.0)):
        low, high = float(sweep[3]), float(sweep[4])
        assert (low + high) / 2 == pytest.approx(frequency, rel=1e-9)


def test_bench_without_the_regulator_figures_fails():
    sizing = _sizing("ldo_ssf")
    del sizing["bench"]["regulator"]
    with pytest.raises(KeyError):
        bench.rout_runs(sizing)


def test_magnitude_at_the_crossover_against_a_dump_of_real_and_imaginary_parts(tmp_path):
    # The emitted essf bench on the schematic at tt, with both crossover sweeps also written out.
    sizing = _sizing("ldo_essf")
    kit = Kit("ihp-sg13g2")
    deck = (ROOT / "benches" / "essf.sp").read_text().replace("{vdd}", "3.3").splitlines()
    dumps = {}
    body = []
    for line in deck[1:]:
        body.append(line)
        if line == ".control":
            body += ["set wr_vecnames", "set wr_singlescale"]
        if line.startswith("meas ac zout_fc_"):
            name = line.split()[2]
            dumps[name] = f"{name}.txt"
            body.append(f"wrdata {dumps[name]} real(v(out)) imag(v(out))")
    netlist = (ROOT / "netlist" / "ldo_essf.spice").read_text()
    text = "\n".join([deck[0], *kit.lib_lines("tt"), netlist, ".temp 27", *body])
    result = simulator.run(text, kit, tmp_path, outputs=tuple(dumps.values()))
    regulator = sizing["bench"]["regulator"]
    for name, frequency in (("zout_fc_light_ohm", regulator["crossover_light_hz"]),
                            ("zout_fc_heavy_ohm", regulator["crossover_heavy_hz"])):
        printed = [float(found) for found in re.findall(rf"^{name}\s*=\s*(\S+)", result.log, re.MULTILINE)]
        data = simulator.read_wrdata(result.outputs[dumps[name]])
        real, imaginary = (values for key, values in data.items() if key != "frequency")
        middle = list(data["frequency"]).index(min(data["frequency"], key=lambda f: abs(f - frequency)))
        assert data["frequency"][middle] == pytest.approx(frequency, rel=1e-6)
        by_hand = math.sqrt(real[middle] ** 2 + imaginary[middle] ** 2)
        assert printed == [pytest.approx(by_hand, rel=1e-5)], name
        # at the light crossover the impedance is mostly reactive, so a real part read as |Z| would show
        if name == "zout_fc_light_ohm":
            assert abs(real[middle]) < 0.1 * by_hand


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
