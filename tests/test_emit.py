import json
import math
import re
import subprocess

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


# REGULATOR TRANSIENT BENCHES
SCALE = {"n": 1e-9, "u": 1e-6}
BENCH_LINES = ("VSS vss 0 0", "VREF vref 0 0.6", "IBIAS vin ibias 5e-06", bench.DUT,
               "VJMAIN vg vg_drv 0", "VJESSF x x_drv 0", "VJEA vmir ea_drv 0")
FIGURES = {"load_step": ["iq_ua", "undershoot_mv", "overshoot_mv", "vmir_dev_mv"],
           "line_step": ["dev_mv"],
           "startup": ["vout_settled_v", "vout_peak_v", "vout_settled_v", "vout_peak_v"]}


def _seconds(word):
    return float(word[:-1]) * SCALE[word[-1]] if word[-1] in SCALE else float(word)


def _pwl(line):
    words = line[line.index("pwl(") + 4:line.index(")")].split()
    return [_seconds(word) for word in words[::2]], words[1::2]


def _trans(lines):
    """(TSTEP, TSTOP, TSTART, TMAX) of every tran line."""
    return [tuple(_seconds(word) for word in line.split()[1:]) for line in lines if line.startswith("tran ")]


def _ldo_deck(name):
    return bench.ldo_deck(_sizing("ldo"), "sizing/ldo.json", name)


@pytest.mark.parametrize("name", ["load_step", "line_step", "startup"])
def test_transient_bench_has_a_title_line_and_the_regulator_bench_lines(name):
    deck = _ldo_deck(name)
    lines = deck.splitlines()
    assert lines[0] == f"* {bench.LDO_TITLES[name]}"
    for line in BENCH_LINES:
        assert lines.count(line) == 1, line
    assert ".options method=gear" in lines
    assert any(line.startswith(".nodeset ") for line in lines) is (name != "startup")
    assert not any(line.startswith((".tran", ".meas")) for line in lines)
    assert lines[-2:] == [".endc", ".end"]
    assert (ROOT / "benches" / f"{name}.sp").read_text() == deck


@pytest.mark.parametrize("name", ["load_step", "line_step", "startup"])
def test_transient_bench_prints_exactly_its_figures(name):
    lines = _ldo_deck(name).splitlines()
    printed = [line.split()[1] for line in lines if line.startswith("print ")]
    printed += [line.split()[2] for line in lines if line.startswith("meas ")]
    assert sorted(printed) == sorted(FIGURES[name])
    # helper vectors are only let, so they reach the log under no name
    assert not any(line.startswith(("echo", "wrdata")) for line in lines)


def test_load_step_edges_and_time_budget():
    lines = _ldo_deck("load_step").splitlines()
    times, loads = _pwl(next(line for line in lines if line.startswith("ILOAD ")))
    assert [float(load) for load in loads] == [1e-4, 1e-4, 5e-3, 5e-3, 1e-4, 1e-4]
    assert times == pytest.approx([0, 2e-6, 2.1e-6, 12.1e-6, 12.2e-6, 22.2e-6], abs=1e-15)
    (step, stop, start, largest), = _trans(lines)
    assert stop == pytest.approx(times[-1]) and start == 0
    assert largest == pytest.approx(1e-9)
    assert "let rise = vecmax(point * (time le 2u))" in lines
    assert "let fall = vecmax(point * (time le 12.1u))" in lines


def test_line_step_edges_and_time_budget():
    sizing = _sizing("ldo")
    light, heavy = sizing["bench"]["loads_a"][0], sizing["bench"]["loads_a"][-1]
    lines = _ldo_deck("line_step").splitlines()
    supply = next(line for line in lines if line.startswith("VIN "))
    assert "{vdd}" not in supply
    times, volts = _pwl(supply)
    assert [float(volt) for volt in volts] == [3.0, 3.0, 3.6, 3.6, 3.0, 3.0]
    assert times == pytest.approx([0, 2e-6, 3e-6, 13e-6, 14e-6, 24e-6], abs=1e-15)
    runs = _trans(lines)
    assert len(runs) == 2
    for step, stop, start, largest in runs:
        assert stop == pytest.approx(times[-1]) and largest == pytest.approx(10e-9)
    assert [line for line in lines if line.startswith("alter ")] == \
        [f"alter iload dc = {light:g}", f"alter iload dc = {heavy:g}"]


def test_startup_ramp_loads_and_time_budget():
    lines = _ldo_deck("startup").splitlines()
    assert "VIN vin 0 pwl(0 0 10u {vdd})" in lines
    assert not any(line.startswith("ILOAD") for line in lines)
    assert [line for line in lines if line.startswith("alter ")] == ["alter rload = 12000", "alter rload = 240"]
    runs = _trans(lines)
    assert len(runs) == 2
    for step, stop, start, largest in runs:
        assert stop > 50e-6 and largest == pytest.approx(10e-9)
    assert lines.count("meas tran vout_settled_v find v(vout) at=50u") == 2


# NODESETS
def _points(*loads_and_vg):
    """A sizing with typical operating points of VIN 3.3 V at the given (load, VG, VBUF) triples."""
    sizing = _sizing("ldo")
    sizing["bench"]["loads_a"] = [load for load, _, _ in loads_and_vg]
    sizing["operating_points"] = {"tt": [{"load_a": load, "nodes_v": {"VIN": 3.3, "VSS": 0.0, "VG": vg,
                                                                       "VBUF": vbuf, "XESSF.Y": 0.5}}
                                         for load, vg, vbuf in loads_and_vg]}
    return sizing


@pytest.mark.parametrize("order", [1, -1])
def test_nodesets_between_two_loads_are_interpolated_in_log_load(order):
    sizing = _points(*[(1e-4, 2.7, 1.7), (1e-2, 2.5, 1.6)][::order])
    # 1 mA lies halfway between 0.1 and 10 mA in log(load)
    assert bench._nodeset_values(sizing, 1e-3) == {"ns_vbuf": pytest.approx(1.65), "ns_vg": pytest.approx(0.7)}
    # VBUF, above VIN/2 at the lightest load, stays an offset below VIN: 3.3 - 1.6 V
    assert bench._nodeset_values(sizing, 1e-2) == {"ns_vbuf": pytest.approx(1.7), "ns_vg": pytest.approx(0.8)}


def test_a_node_keeps_its_rail_at_every_load():
    # VBUF lies above VIN/2 at the light load and below it at the heavy one, and stays an offset below VIN
    sizing = _points((1e-4, 2.7, 1.7), (1e-2, 2.5, 1.6))
    param, nodeset = bench._nodesets(sizing, 1e-4)
    assert nodeset == ".nodeset v(xdut.vbuf)={vdd-ns_vbuf} v(vg)={vdd-ns_vg}"
    assert param == ".param ns_vbuf=1.6 ns_vg=0.6"
    assert bench._nodesets_at(sizing, 1e-2) == ["alterparam ns_vbuf = 1.7", "alterparam ns_vg = 0.8"]


@pytest.mark.parametrize("load", [0.9e-4, 1.1e-2])
def test_a_load_outside_the_sized_ones_fails(load):
    with pytest.raises(bench.BenchError, match="no operating point .* reaches"):
        bench._nodeset_values(_points((1e-4, 2.7, 1.7), (1e-2, 2.5, 1.6)), load)


def test_a_sizing_without_operating_points_fails():
    sizing = _sizing("ldo")
    del sizing["operating_points"]
    with pytest.raises(bench.BenchError, match="no operating points at tt"):
        bench.ldo_deck(sizing, "sizing/ldo.json", "dc")


def test_a_node_missing_at_one_load_fails():
    sizing = _points((1e-4, 2.7, 1.7), (1e-2, 2.5, 1.6))
    del sizing["operating_points"]["tt"][1]["nodes_v"]["VG"]
    with pytest.raises(bench.BenchError, match="has no node VG"):
        bench._nodeset_values(sizing, 1e-2)


@pytest.mark.parametrize("name", ["dc", "iq", "psr", "noise", "loop", "line_step"])
def test_every_analysis_runs_after_the_nodesets_of_its_load_and_a_reset(name):
    lines = _ldo_deck(name).splitlines()
    parameters = {word.split("=")[0] for word in next(line for line in lines if line.startswith(".param ns_")).split()[1:]}
    for index, line in enumerate(lines):
        if line.split()[:1] and line.split()[0] in ("op", "ac", "noise", "tran", "dc"):
            reset = max(number for number in range(index) if lines[number] == "reset")
            assert lines[reset + 1].startswith("alter iload dc = ")
            load = float(lines[reset + 1].split()[-1])
            moved = [line for line in lines[:reset] if line.startswith("alterparam ")][-len(parameters):]
            assert {line.split()[1] for line in moved} == parameters
            assert moved == bench._nodesets_at(_sizing("ldo"), load)


# A stand-in whose VOUT is a third of VIN behind 1 kOhm, so that the line figure is 200 mV at every vdd
LINE_STAND_IN = """.subckt ldo vin vss vout vref ibias vg_drv vg x_drv x ea_drv vmir
RTOP vin vout 2k
RBOT vout vss 1k
RB ibias vss 100k
{nodesets}
.ends"""


@pytest.mark.parametrize("vdd", [3.0, 3.3, 3.6])
def test_dc_bench_line_figure_on_a_stand_in_at_every_corner_supply(tmp_path, vdd):
    lines = _ldo_deck("dc").splitlines()
    nodes = re.findall(r"v\(xdut\.(\w+)\)", "".join(line for line in lines if line.startswith(".nodeset")))
    cell = LINE_STAND_IN.format(nodesets="\n".join(f"RN{node} {node} vss 1k" for node in nodes))
    (tmp_path / "deck.sp").write_text("\n".join([lines[0], f".param vdd={vdd:g}", cell, *lines[1:]]))
    done = subprocess.run([simulator.ngspice(), "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"(?im)^\s*error", done.stdout + done.stderr)
    found = re.findall(r"(?m)^line_reg_mv\s*=\s*(\S+)", done.stdout)
    # (3.6 - 3.0) / 3, with the 0.1 mA load the same at both ends
    assert len(found) == 1 and float(found[0]) == pytest.approx(200.0, rel=1e-6)


# REGULATOR LOOP BENCH
def _with_poles(poles):
    """The regulator's sizing with pole_lowest_hz of each corner, {corner: {loop: Hz}}, in its predictions."""
    sizing = _sizing("ldo")
    sizing["predictions"] = {corner: {"pole_lowest_hz": dict(loops)} for corner, loops in poles.items()}
    return sizing


def _loop_sweeps(sizing):
    """The two sweep lines ahead of each wrdata line of the loop deck, by loop."""
    found, sweeps = {}, []
    for line in bench.ldo_deck(sizing, "sizing/ldo.json", "loop").splitlines():
        if line.startswith("ac "):
            sweeps.append(line)
        if line.startswith("wrdata "):
            found.setdefault(line.split()[1].split("_")[1], []).append(sweeps)
            sweeps = []
    return found


LOW_CORNER = {"main": 0.13, "essf": 4.2e3, "ea": 10.0}
HIGH_CORNER = {"main": 2.5, "essf": 1.1e3, "ea": 9.99}


@pytest.mark.parametrize("order", [1, -1])
def test_loop_sweeps_start_a_decade_below_the_lowest_pole(order):
    corners = list({"ss_cold": LOW_CORNER, "ff_hot": HIGH_CORNER}.items())[::order]
    found = _loop_sweeps(_with_poles(dict(corners)))
    loads = len(_sizing("ldo")["bench"]["loads_a"])
    # 10 Hz against 9.99 Hz at the other corner: the lesser sets the start, 0.1 Hz and not 1 Hz
    for loop, start in (("main", "0.01"), ("essf", "100"), ("ea", "0.1")):
        assert found[loop] == [[f"ac dec 10 {start} 1e+10"] * 2] * loads, loop


@pytest.mark.parametrize("pole, start", [(10.0, "1"), (9.99, "0.1"), (10.01, "1"), (1e-3, "0.0001"),
                                         (9.99e10, "1e+09")])
def test_loop_sweep_start_on_and_beside_a_decade(pole, start):
    poles = {"tt": {"main": pole, "essf": 1e4, "ea": 1e4}, "ss_hot": {"main": 2e11, "essf": 1e4, "ea": 1e4}}
    found = _loop_sweeps(_with_poles(poles))
    assert {pair[0] for pair in found["main"]} == {f"ac dec 10 {start} 1e+10"}
    assert {pair[0] for pair in found["essf"]} == {"ac dec 10 1000 1e+10"}


def test_loop_sweep_with_no_room_below_the_stop_fails():
    poles = {"tt": {"main": 1e11, "essf": 1e4, "ea": 1e4}}
    with pytest.raises(bench.BenchError, match="main loop's lowest pole, 1e\\+11 Hz, leaves no sweep"):
        bench.ldo_deck(_with_poles(poles), "sizing/ldo.json", "loop")


def test_loop_sweep_without_the_poles_fails():
    sizing = _with_poles({"tt": HIGH_CORNER, "ss_hot": LOW_CORNER})
    del sizing["predictions"]["ss_hot"]["pole_lowest_hz"]
    with pytest.raises(bench.BenchError, match="no pole_lowest_hz of the main loop at ss_hot"):
        bench.ldo_deck(sizing, "sizing/ldo.json", "loop")
    del sizing["predictions"]
    with pytest.raises(bench.BenchError, match="no predictions"):
        bench.ldo_deck(sizing, "sizing/ldo.json", "loop")


def test_loop_sweep_without_one_loop_fails():
    sizing = _with_poles({"tt": HIGH_CORNER, "ss_hot": LOW_CORNER})
    del sizing["predictions"]["tt"]["pole_lowest_hz"]["ea"]
    with pytest.raises(bench.BenchError, match="no pole_lowest_hz of the ea loop at tt"):
        bench.ldo_deck(sizing, "sizing/ldo.json", "loop")


@pytest.mark.parametrize("value", [0, -0.5, 0.0, math.inf, -math.inf, math.nan, "10", None, True, [10.0]])
def test_loop_sweep_with_a_garbled_pole_fails(value):
    sizing = _with_poles({"tt": HIGH_CORNER, "ss_hot": LOW_CORNER})
    sizing["predictions"]["ss_hot"]["pole_lowest_hz"]["essf"] = value
    with pytest.raises(bench.BenchError, match="pole_lowest_hz of the essf loop at ss_hot must be a positive number"):
        bench.ldo_deck(sizing, "sizing/ldo.json", "loop")


def test_loop_poles_garbled_as_a_list_fail():
    sizing = _with_poles({"tt": HIGH_CORNER})
    sizing["predictions"]["tt"]["pole_lowest_hz"] = [0.13, 1.1e3, 9.99]
    with pytest.raises(bench.BenchError, match="no pole_lowest_hz of the main loop at tt"):
        bench.ldo_deck(sizing, "sizing/ldo.json", "loop")


def test_loop_bench_is_emitted_from_the_sizing():
    assert (ROOT / "benches" / "loop.sp").read_text() == _ldo_deck("loop")


# A stand-in for ldo with VOUT and VMIR drawn by PWL sources, so that the figures of each deck can be
# worked out from the corners. VIN carries the load through FMIR, 5 uA of IBIAS and 33 uA of RQ. The
# deviation of VOUT from 1.2 V is scaled by 1 + gain x |load|, so that either load end can be the worse.
STAND_IN = """.subckt ldo vin vss vout vref ibias vg_drv vg x_drv x ea_drv vmir
VWAVE wave vss pwl({vout})
VMIRW vmir vss pwl({vmir})
VLS vout sense_out 0
HSENSE sense vss VLS 1
{series}
BOUT drive vss v = 1.2 + (v(wave) - 1.2) * (1 + {gain:g} * abs(v(sense)))
FMIR vin vss VLS -1
RQ vin vss 100k
RB ibias vss 100k
{nodesets}
.ends"""


def _corners(points):
    return " ".join(f"{time:g} {value:g}" for time, value in points)


def _run_stand_in(tmp_path, name, vout, vmir=((0, 1.2),), gain=0.0, series_ohm=0.0):
    series = f"RS sense_out drive {series_ohm:g}" if series_ohm else "VSHORT sense_out drive 0"
    lines = _ldo_deck(name).splitlines()
    # every inner node that the deck's nodesets name, tied to VSS so that it exists in the stand-in
    nodes = re.findall(r"v\(xdut\.(\w+)\)", "".join(line for line in lines if line.startswith(".nodeset")))
    cell = STAND_IN.format(vout=_corners(vout), vmir=_corners(vmir), series=series, gain=gain,
                           nodesets="\n".join(f"RN{node} {node} vss 1k" for node in nodes))
    (tmp_path / "deck.sp").write_text("\n".join([lines[0], ".param vdd=3.3", cell, *lines[1:]]))
    done = subprocess.run([simulator.ngspice(), "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"(?im)^\s*error|aborted|too small", done.stdout + done.stderr)
    figures = {}
    for found, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout):
        figures.setdefault(found, []).append(float(value))
    return figures


REST_EXCURSION = [(0, 1.2), (0.5e-6, 1.1), (1e-6, 1.3), (1.5e-6, 1.2)]


@pytest.mark.parametrize("vout, vmir, undershoot, overshoot, vmir_dev", [
    # rise edge has the deeper drop, fall edge the higher rise; the second edge starts from 1.19 V
    ([(2e-6, 1.2), (2.5e-6, 1.17), (4e-6, 1.205), (8e-6, 1.19), (12.1e-6, 1.19), (12.5e-6, 1.21),
      (14e-6, 1.18), (22.2e-6, 1.19)],
     [(2e-6, 1.2), (3e-6, 1.3), (12.1e-6, 1.2), (13e-6, 1.15), (22.2e-6, 1.2)], 30, 20, 100),
    # the other way round
    ([(2e-6, 1.2), (2.5e-6, 1.19), (4e-6, 1.225), (8e-6, 1.21), (12.1e-6, 1.21), (12.5e-6, 1.225),
      (14e-6, 1.165), (22.2e-6, 1.2)],
     [(2e-6, 1.2), (3e-6, 1.17), (12.1e-6, 1.2), (13e-6, 1.32), (22.2e-6, 1.2)], 45, 25, 120),
])
def test_load_step_figures_on_a_stand_in(tmp_path, vout, vmir, undershoot, overshoot, vmir_dev):
    # the excursions during the rest come before the first edge and must not count
    figures = _run_stand_in(tmp_path, "load_step", REST_EXCURSION + vout,
                            [(0, 1.2), (1e-6, 0.9), (1.5e-6, 1.2)] + vmir)
    assert figures["undershoot_mv"] == [pytest.approx(undershoot, rel=1e-6)]
    assert figures["overshoot_mv"] == [pytest.approx(overshoot, rel=1e-6)]
    assert figures["vmir_dev_mv"] == [pytest.approx(vmir_dev, rel=1e-6)]
    assert figures["iq_ua"] == [pytest.approx(38.0, rel=1e-6)]


@pytest.mark.parametrize("vout, gain, dev_mv", [
    # 10 mV above at the rise edge and 4 mV below at the fall edge, heavy load scaled 6 times
    ([(2e-6, 1.2), (2.5e-6, 1.21), (3e-6, 1.2), (13e-6, 1.2), (13.5e-6, 1.196), (24e-6, 1.2)], 1000, 60),
    # the same, with the light load the worse (0.981 against 0.05)
    ([(2e-6, 1.2), (2.5e-6, 1.21), (3e-6, 1.2), (13e-6, 1.2), (13.5e-6, 1.196), (24e-6, 1.2)], -190, 9.81),
    # the fall edge the worse, 14 mV below
    ([(2e-6, 1.2), (2.5e-6, 1.21), (3e-6, 1.2), (13e-6, 1.2), (13.5e-6, 1.186), (24e-6, 1.2)], 1000, 84),
])
def test_line_step_takes_the_worst_edge_and_load_on_a_stand_in(tmp_path, vout, gain, dev_mv):
    figures = _run_stand_in(tmp_path, "line_step", REST_EXCURSION + vout, gain=gain)
    assert figures["dev_mv"] == [pytest.approx(dev_mv, rel=1e-6)]


def test_startup_figures_for_each_load_on_a_stand_in(tmp_path):
    # 1 ohm in series, so that VOUT = wave x RLOAD / (RLOAD + 1) tells the loads apart
    vout = [(0, 0), (10e-6, 1.0), (12e-6, 1.5), (20e-6, 1.22), (50e-6, 1.21), (52e-6, 1.21)]
    figures = _run_stand_in(tmp_path, "startup", vout, series_ohm=1.0)
    shares = [ohm / (ohm + 1) for ohm in (12e3, 240.0)]
    assert figures["vout_settled_v"] == [pytest.approx(1.21 * share, rel=1e-6) for share in shares]
    assert figures["vout_peak_v"] == [pytest.approx(1.5 * share, rel=1e-6) for share in shares]
