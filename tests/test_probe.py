import importlib.util
import json
import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from omegapole import spice
from omegapole.emit.probe import tian_control, tian_elements
from omegapole.kit import Kit
from test_loop_post import crossing

SCRIPT = ROOT / "benches" / "loop_post.py"
LOADS = [1e-4, math.sqrt(1e-4 * 5e-3), 5e-3]
GM_PER_VOLT = 1e-3  # first-stage gm per volt on the bias node
BIAS_OHM = 1e3
CHECKED_HZ = (10.0, 1e3, 1e5, 1e6, 1e7, 1e8)

# LOOP PARAMETERS
# A load-steered first stage into R1 || C1, then a second stage driving the break through
# RO || CO (or an ideal amplifier of gain A2), and RL || (RS + CL) on the load side.
LOOPS = {
    "main": {"r1": 1e6, "c1": 1e-12},
    "essf": {"r1": 2e5, "c1": 2e-12},
    "ea": {"r1": 2e6, "c1": 0.2e-12},
}
GM2, RO, CO, RL, RS, CL, A2 = 1e-3, 1e4, 1e-12, 1e5, 1e3, 10e-12, 10.0


@pytest.fixture(scope="module")
def kit():
    return Kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def post():
    spec = importlib.util.spec_from_file_location("loop_post", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def loop_netlist(name, r1, c1, ideal_driver=False):
    n1, drive, load, tap = (f"{name}_{node}" for node in ("n1", "drv", "load", "tap"))
    lines = [
        f"B1{name} {n1} 0 I = {GM_PER_VOLT:g} * v({load}) * v(bias)",
        f"R1{name} {n1} 0 {r1:g}",
        f"C1{name} {n1} 0 {c1:g}",
    ]
    if ideal_driver:
        lines.append(f"E2{name} {drive} 0 {n1} 0 {A2:g}")
    else:
        lines += [f"G2{name} 0 {drive} {n1} 0 {GM2:g}", f"RO{name} {drive} 0 {RO:g}", f"CO{name} {drive} 0 {CO:g}"]
    lines += [
        f"RL{name} {load} 0 {RL:g}",
        f"RS{name} {load} {tap} {RS:g}",
        f"CL{name} {tap} 0 {CL:g}",
        *tian_elements(name, drive, load),
    ]
    return lines


def analytic(f, load_a, r1, c1, ideal_driver=False):
    s = 2j * np.pi * np.asarray(f)
    gm1 = GM_PER_VOLT * load_a * BIAS_OHM
    first = gm1 * r1 / (1 + s * r1 * c1)
    if ideal_driver:
        return first * A2
    source = RO / (1 + s * RO * CO)
    sink = 1 / (1 / RL + 1 / (RS + 1 / (s * CL)))
    return first * GM2 * source * sink / (source + sink)


def deck(loops, loads, ideal_driver=False, points=20, extra=(), fstart=1):
    lines = ["* ideal loops behind Tian probes", "ILOAD 0 bias dc 0", f"RB bias 0 {BIAS_OHM:g}"]
    for name, values in loops.items():
        lines += loop_netlist(name, **values, ideal_driver=ideal_driver)
    lines += [".control", *tian_control(list(loops), loads, "ILOAD", fstart=fstart, points=points), *extra,
              ".endc", ".end"]
    return "\n".join(lines)


def at(frequencies, values, targets):
    index = [int(np.argmin(np.abs(np.log(frequencies / target)))) for target in targets]
    assert np.allclose(frequencies[index], targets, rtol=1e-6)
    return frequencies[index], values[index]


# NETLIST LINES
def test_elements_join_the_break_at_dc():
    lines = tian_elements("main", "vg_drv", "vg")
    assert lines[0] == "VPRB_MAIN vg_drv vg dc 0 ac 0"
    assert lines[1] == "IPRB_MAIN 0 vg dc 0 ac 0"
    assert lines[2].split()[:3] == ["EPRB_MAIN", "prb_main", "0"]
    assert lines[2].split()[3:5] == ["vg", "0"]


def test_control_is_unrolled_and_restores_every_injection():
    lines = tian_control(["main", "ea"], [1e-4, 5e-3], "ILOAD", fstart=10, fstop=1e9, points=5)
    assert lines[:2] == ["set wr_singlescale", "set wr_vecnames"]
    assert not any("$" in line or "foreach" in line for line in lines)
    assert [line for line in lines if line.startswith("alter iload")] == \
        ["alter iload dc = 0.0001"] * 4 + ["alter iload dc = 0.005"] * 4
    # every AC run starts from a reset circuit at its own load
    runs = [index for index, line in enumerate(lines) if line.startswith("ac ")]
    for index in runs:
        before = lines[:index]
        last_reset = len(before) - 1 - before[::-1].index("reset")
        assert lines[last_reset + 1].startswith("alter iload")
        assert not any(line.startswith("ac ") for line in lines[last_reset:index])
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == \
        ["loop_main_0.txt", "loop_ea_0.txt", "loop_main_1.txt", "loop_ea_1.txt"]
    assert lines.count("ac dec 5 10 1e+09") == 8

    active = set()
    for line in lines:
        if line.startswith("alter @"):
            source, value = line.split()[1], line.split()[-1]
            if value == "1":
                assert not active
                active.add(source)
            else:
                assert value == "0" and active == {source}
                active.clear()
        if line.startswith("wrdata"):
            assert not active
    assert not active


def test_control_sweeps_each_probe_from_its_own_start():
    lines = tian_control(["main", "essf", "ea"], [1e-4, 5e-3], "ILOAD", fstart={"main": 0.01, "essf": 1e3, "ea": 1})
    sweeps, files = [], []
    for line in lines:
        if line.startswith("ac "):
            sweeps.append(line)
        if line.startswith("wrdata"):
            files.append((line.split()[1], sweeps))
            sweeps = []
    expected = {"main": "ac dec 10 0.01 1e+10", "essf": "ac dec 10 1000 1e+10", "ea": "ac dec 10 1 1e+10"}
    assert len(files) == 6
    for name, pair in files:
        assert pair == [expected[name.split("_")[1]]] * 2, name


def test_control_without_a_start_for_a_probe_fails():
    with pytest.raises(ValueError, match="no start frequency for the probes essf"):
        tian_control(["main", "essf"], [1e-4], "ILOAD", fstart={"main": 0.01, "ea": 1})


# NGSPICE
def test_tian_matches_the_return_ratio_of_a_bilateral_break(kit, post, tmp_path):
    run = tmp_path / "run"
    files = tuple(f"loop_{name}_{index}.txt" for index in range(len(LOADS)) for name in LOOPS)
    spice.run(deck(LOOPS, LOADS), kit, run, outputs=files)
    assert {path.name for path in run.iterdir()} == {".spiceinit", spice.DECK, spice.LOG, *files}

    for name, values in LOOPS.items():
        for index, load in enumerate(LOADS):
            frequencies, ratios = post.read_loop(run / f"loop_{name}_{index}.txt")
            frequencies, ratios = at(np.array(frequencies), np.array(ratios), CHECKED_HZ)
            expected = analytic(frequencies, load, **values)
            assert np.abs(ratios) == pytest.approx(np.abs(expected), rel=0.01)
            assert np.degrees(np.angle(ratios / expected)) == pytest.approx(0, abs=0.5)

    # the whole post script on the same run folder
    report = {"bench": {"loads_a": LOADS},
              "predictions": {"tt": {"ugf_light_model_hz": 1e6, "ugf_heavy_model_hz": 1e7}}}
    (tmp_path / "sizing").mkdir()
    (tmp_path / "sizing" / "ldo.json").write_text(json.dumps(report))
    done = subprocess.run([sys.executable, "-S", str(SCRIPT)], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(run)})
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    for name, values in LOOPS.items():
        for index, load in enumerate(LOADS):
            ugf, pm = crossing(lambda f: analytic(f, load, **values))
            assert float(figures[f"{name}_load{index}_pm_deg"]) == pytest.approx(pm, abs=0.1)
            assert float(figures[f"{name}_load{index}_ugf_hz"]) == pytest.approx(ugf, rel=5e-3)
    light = crossing(lambda f: analytic(f, LOADS[0], **LOOPS["main"]))[0]
    assert float(figures["ugf_light_err_pct"]) == pytest.approx(abs(1e6 - light) / light * 100, rel=0.01)


def test_loop_with_its_pole_below_1_hz_from_its_own_start(kit, post, tmp_path):
    # R1 C1 of 1 s puts the main loop's first pole at 0.16 Hz, while the EA loop keeps its own near 400 kHz.
    loops = {"main": {"r1": 1e6, "c1": 1e-6}, "ea": LOOPS["ea"]}
    starts = {"main": 0.01, "ea": 1e4}
    load = 1e-3
    files = ("loop_main_0.txt", "loop_ea_0.txt")
    result = spice.run(deck(loops, [load], fstart=starts), kit, tmp_path, outputs=files)
    for name, values in loops.items():
        frequencies, ratios = post.read_loop(result.outputs[f"loop_{name}_0.txt"])
        assert frequencies[0] == pytest.approx(starts[name], rel=1e-9)
        checked = [f for f in (0.01, 0.1, 1.0, *CHECKED_HZ) if f >= starts[name]]
        points, values_at = at(np.array(frequencies), np.array(ratios), checked)
        expected = analytic(points, load, **values)
        assert np.abs(values_at) == pytest.approx(np.abs(expected), rel=0.01)
        assert np.degrees(np.angle(values_at / expected)) == pytest.approx(0, abs=0.5)
        pm, ugf = post.margin(frequencies, ratios, name)
        assert (ugf, pm) == pytest.approx(crossing(lambda f: analytic(f, load, **values)), rel=5e-3)
        gain = 20 * math.log10(abs(analytic(starts[name], load, **values)))
        assert post.gain_db(ratios) == pytest.approx(gain, abs=0.1)


@pytest.mark.parametrize("ideal_driver", [True, False])
def test_voltage_injection_alone_is_right_only_with_an_ideal_driver(kit, post, tmp_path, ideal_driver):
    # A plain voltage-injection run after the Tian pairs, at the same load.
    extra = ["destroy all", "alter @vprb_main[acmag] = 1", "ac dec 20 1 1e10", "alter @vprb_main[acmag] = 0",
             "let drive_re = real(v(main_drv))", "let drive_im = imag(v(main_drv))",
             "let load_re = real(v(main_load))", "let load_im = imag(v(main_load))",
             "wrdata voltage.txt drive_re drive_im load_re load_im"]
    load = 1e-3
    result = spice.run(deck({"main": LOOPS["main"]}, [load], ideal_driver, extra=extra), kit, tmp_path,
                       outputs=("loop_main_0.txt", "voltage.txt"))
    frequencies, ratios = post.read_loop(result.outputs["loop_main_0.txt"])
    frequencies, ratios = at(np.array(frequencies), np.array(ratios), CHECKED_HZ)
    data = spice.read_wrdata(result.outputs["voltage.txt"])
    voltage_only = -(data["drive_re"] + 1j * data["drive_im"]) / (data["load_re"] + 1j * data["load_im"])
    _, voltage_only = at(data["frequency"], voltage_only, CHECKED_HZ)

    expected = analytic(frequencies, load, **LOOPS["main"], ideal_driver=ideal_driver)
    assert np.abs(ratios) == pytest.approx(np.abs(expected), rel=0.01)
    assert np.degrees(np.angle(ratios / expected)) == pytest.approx(0, abs=0.5)
    mismatch = np.abs(voltage_only / ratios - 1)
    if ideal_driver:
        assert mismatch.max() < 0.01
    else:
        # the lone voltage injection drops the load side from the driving node: RO alone instead of RO || RL
        assert mismatch[0] == pytest.approx(RO / RL, rel=0.01)
        assert mismatch.min() > 0.05
