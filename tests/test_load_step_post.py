import json
import math
import shutil
import subprocess
import sys

import pytest

from omegapole import figures

from conftest import ROOT

SCRIPT = ROOT / "benches" / "load_step_post.py"
LOADS = [1e-4, 2e-3, 10e-3]
UNIT_PF = 8.0


def _side_um(pf):
    area, perimeter = figures.MIM_PF_UM2, 4 * figures.MIM_PF_UM
    return (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * pf)) / (2 * area)


def _report(loads=LOADS, units=15):
    """Sizing report of a block with units of 8 pF in an array cell, 120 pF for 15."""
    side = _side_um(UNIT_PF)
    caps = [{"name": f"C{index}", "model": "cap_cmim", "pins": {"plus": "PLUS", "minus": "MINUS"},
             "w_um": side, "l_um": side, "pf": UNIT_PF} for index in range(units)]
    cells = [{"name": "ldo_cap", "ports": ["PLUS", "MINUS"], "devices": caps},
             {"name": "ldo", "ports": ["VOUT", "VSS"],
              "devices": [{"name": "XCAP", "cell": "ldo_cap", "pins": ["VOUT", "VSS"]}]}]
    return {"cell": "ldo", "cells": cells, "bench": {"loads_a": loads}}


def _log(undershoot="2.6000000000e+01", iq="1.0000000000e+02", extra=()):
    """A bench log as ngspice's print writes it."""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "No. of Data Rows : 22563"]
    if iq is not None:
        lines.append(f"iq_ua = {iq}")
    if undershoot is not None:
        lines.append(f"undershoot_mv = {undershoot}")
    lines += ["overshoot_mv = 2.1000000000e+01", "vmir_dev_mv = 3.0000000000e+00", *extra]
    return "\n".join(lines) + "\n"


def _run(tmp_path, log_text=None, report=None, corner="tt", unset=()):
    run = tmp_path / "run"
    run.mkdir()
    if log_text is not False:
        (run / "run.log").write_text(_log() if log_text is None else log_text)
    (tmp_path / "sizing").mkdir()
    if report is not False:
        text = report if isinstance(report, str) else json.dumps(_report() if report is None else report)
        (tmp_path / "sizing" / "ldo.json").write_text(text)
    env = {"SIGNOFF_CORNER": corner, "SIGNOFF_DIR": str(run), "PATH": "/usr/bin:/bin"}
    for name in unset:
        del env[name]
    # -S keeps site-packages off the path, as for the system python3 that signoff calls
    done = subprocess.run([sys.executable, "-S", str(SCRIPT)], cwd=tmp_path, env=env,
                          capture_output=True, text=True)
    printed = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return done.returncode, printed, done.stderr


def _fails(tmp_path, message, **changes):
    code, printed, stderr = _run(tmp_path, **changes)
    assert code != 0
    assert not printed
    assert message in stderr
    return stderr


# FIGURES
def test_letter_figures_through_the_script(tmp_path):
    # 120 pF, 26 mV, 10 mA and 100 uA, the letter's own figures
    code, printed, stderr = _run(tmp_path)
    assert code == 0, stderr
    assert printed == {"t_r_ps": pytest.approx(312.0, rel=1e-5), "fom_ps": pytest.approx(3.12, rel=1e-5)}


def test_figures_of_the_regulator_sizing(tmp_path):
    report = json.loads((ROOT / "sizing" / "ldo.json").read_text())
    capacitance = figures.block_capacitance(report)
    heavy = report["bench"]["loads_a"][-1]
    code, printed, stderr = _run(tmp_path, _log("5.5e+01", "1.25e+02"), report)
    assert code == 0, stderr
    # 55 mV and 125 uA at 5 mA, worked out from the equation
    assert printed["t_r_ps"] == pytest.approx(capacitance * 55e-3 / heavy * 1e12, rel=1e-5)
    assert printed["fom_ps"] == pytest.approx(capacitance * 55e-3 / heavy * 125e-6 / heavy * 1e12, rel=1e-5)


def test_heavy_load_is_the_last_of_the_sizing(tmp_path):
    code, printed, stderr = _run(tmp_path, report=_report(loads=[1e-4, 5e-3]))
    assert code == 0, stderr
    assert printed["t_r_ps"] == pytest.approx(624.0, rel=1e-5)
    assert printed["fom_ps"] == pytest.approx(12.48, rel=1e-5)


def test_script_reads_only_its_two_figures(tmp_path):
    code, printed, stderr = _run(tmp_path, _log(extra=["t_r_ps = 1.0", "undershoot_mv_other = 9.0"]))
    assert code == 0, stderr
    assert printed["t_r_ps"] == pytest.approx(312.0, rel=1e-5)


# FAILURES
def test_missing_log_fails(tmp_path):
    _fails(tmp_path, "not found", log_text=False)


@pytest.mark.parametrize("name, changes", [("undershoot_mv", {"undershoot": None}), ("iq_ua", {"iq": None})])
def test_missing_figure_fails(tmp_path, name, changes):
    _fails(tmp_path, f"one '{name} = ...' line", log_text=_log(**changes))


@pytest.mark.parametrize("value", ["nan", "inf", "1.2.3", "2.6e+0x", "failed", "", "2.6e+01 at=2e-06"])
def test_garbled_figure_fails(tmp_path, value):
    _fails(tmp_path, "undershoot_mv at tt is not a number", log_text=_log(undershoot=value))


def test_doubled_figure_fails(tmp_path):
    _fails(tmp_path, "found 2", log_text=_log(extra=["undershoot_mv = 3.0e+01"]))
    shutil.rmtree(tmp_path / "run")
    shutil.rmtree(tmp_path / "sizing")
    _fails(tmp_path, "found 2", log_text=_log(extra=["  iq_ua = 1.0e+02"]))


@pytest.mark.parametrize("undershoot, iq", [("0.0", "1.0e+02"), ("-1.0e-03", "1.0e+02"), ("2.6e+01", "0"),
                                            ("2.6e+01", "-1.2e+02")])
def test_non_positive_figure_fails(tmp_path, undershoot, iq):
    _fails(tmp_path, "must be positive and finite", log_text=_log(undershoot, iq))


@pytest.mark.parametrize("loads, message", [
    ([], "list of currents"),
    ("5e-3", "list of currents"),
    ([1e-4, 0], "not a positive current"),
    ([1e-4, -5e-3], "not a positive current"),
    ([1e-4, True], "not a positive current"),
    ([5e-3, 1e-4], "heavy load"),
])
def test_bad_loads_fail(tmp_path, loads, message):
    _fails(tmp_path, message, report=_report(loads=loads))


def test_sizing_without_loads_fails(tmp_path):
    report = _report()
    del report["bench"]
    _fails(tmp_path, "no bench.loads_a", report=report)


def test_sizing_without_capacitors_fails(tmp_path):
    _fails(tmp_path, "holds no cap_cmim", report=_report(units=0))


def test_missing_or_garbled_sizing_fails(tmp_path):
    _fails(tmp_path, "not found", report=False)
    shutil.rmtree(tmp_path / "run")
    shutil.rmtree(tmp_path / "sizing")
    _fails(tmp_path, "not JSON", report='{"cell": "ldo", "cells": [')


def test_missing_environment_fails(tmp_path):
    _fails(tmp_path, "SIGNOFF_CORNER", unset=("SIGNOFF_CORNER",))
    shutil.rmtree(tmp_path / "run")
    shutil.rmtree(tmp_path / "sizing")
    _fails(tmp_path, "SIGNOFF_DIR", unset=("SIGNOFF_DIR",))
