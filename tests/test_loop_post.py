import ast
import json
import math
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import ROOT

SCRIPT = ROOT / "benches" / "loop_post.py"
LOADS = list(np.geomspace(1e-4, 5e-3, 5))
MIDDLE = 2
FREQUENCIES = np.logspace(0, 10, 201)  # 20 points a decade
HEADER = " frequency       vload_re        vload_im        iload_re        iload_im       "


# SYNTHETIC LOOPS
def two_pole(ugf_hz, pm_deg, pole_hz=1e3):
    """T(f) with its first pole at pole_hz, crossing 1 at ugf_hz with a margin of pm_deg."""
    second = ugf_hz / math.tan(math.radians(180.0 - pm_deg) - math.atan(ugf_hz / pole_hz))
    gain = math.hypot(1, ugf_hz / pole_hz) * math.hypot(1, ugf_hz / second)
    return lambda f: gain / ((1 + 1j * f / pole_hz) * (1 + 1j * f / second))


def three_pole(gain, poles_hz):
    def ratio(f):
        value = gain + 0j
        for pole in poles_hz:
            value = value / (1 + 1j * f / pole)
        return value
    return ratio


def crossing(ratio):
    """UGF and margin of a T(f) that falls through 1 once."""
    grid = np.logspace(0, 10, 20001)
    magnitude = np.abs(ratio(grid))
    index = int(np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0])
    ugf = brentq(lambda f: abs(ratio(f)) - 1, grid[index], grid[index + 1], xtol=1e-6, rtol=1e-12)
    phase = np.unwrap(np.angle(ratio(np.append(grid[grid < ugf], ugf))))[-1]
    return ugf, 180.0 + math.degrees(phase)


def loop_text(ratio, frequencies=FREQUENCIES):
    # 1 / (1 + T) = iload - vload, split unevenly between the two columns
    closed = 1 / (1 + ratio(np.asarray(frequencies)))
    voltage, current = -0.4 * closed, 0.6 * closed
    rows = [f" {f:.8e} {v.real: .8e} {v.imag: .8e} {i.real: .8e} {i.imag: .8e} "
            for f, v, i in zip(frequencies, voltage, current)]
    return "\n".join([HEADER, *rows]) + "\n"


def predictions(light=1e6, heavy=2e6, corner="ss_hot"):
    return {corner: {"ugf_light_model_hz": light, "ugf_heavy_model_hz": heavy}}


def write_bench(tmp_path, loops, loads=LOADS, figures=None):
    run = tmp_path / "run"
    run.mkdir()
    for name, ratios in loops.items():
        for index, ratio in enumerate(ratios):
            (run / f"loop_{name}_{index}.txt").write_text(ratio if isinstance(ratio, str) else loop_text(ratio))
    (tmp_path / "sizing").mkdir()
    report = {"bench": {"loads_a": list(loads)}, "predictions": predictions() if figures is None else figures}
    (tmp_path / "sizing" / "ldo.json").write_text(json.dumps(report))
    return run


def run_post(tmp_path, corner="ss_hot", folder=None):
    env = {"PATH": "/usr/bin:/bin"}
    if corner is not None:
        env["SIGNOFF_CORNER"] = corner
    if folder is not False:
        env["SIGNOFF_DIR"] = str(folder or tmp_path / "run")
    # -S keeps site-packages off the path, so a numpy import would fail here as on the sign-off machine
    done = subprocess.run([sys.executable, "-S", str(SCRIPT)], cwd=tmp_path, env=env,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def same_loops(ratio, count=len(LOADS)):
    return {name: [ratio] * count for name in ("main", "essf", "ea")}


# MEASUREMENT
def test_script_uses_the_standard_library_only():
    tree = ast.parse(SCRIPT.read_text())
    imported = {alias.name.split(".")[0] for node in ast.walk(tree) if isinstance(node, ast.Import)
                for alias in node.names}
    imported |= {node.module.split(".")[0] for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)}
    assert imported <= set(sys.stdlib_module_names)


@pytest.mark.parametrize("ratio", [two_pole(3.3e6, 62.0), three_pole(2000.0, (5e2, 4e6, 2.5e7)),
                                   three_pole(50.0, (1e4, 3e5, 6e6))])
def test_margin_and_ugf_match_the_transfer_function(tmp_path, ratio):
    ugf, pm = crossing(ratio)
    write_bench(tmp_path, same_loops(ratio))
    code, figures, stderr = run_post(tmp_path)
    assert code == 0, stderr
    for name in ("pm_light_deg", "pm_heavy_deg", "pm_ea_light_deg", "pm_ea_heavy_deg",
                 "pm_essf_light_deg", "pm_essf_heavy_deg", "main_load4_pm_deg", "essf_load0_pm_deg"):
        assert figures[name] == pytest.approx(pm, abs=0.1)
    for name in ("ugf_light_hz", "ugf_heavy_hz", "ea_load2_ugf_hz"):
        assert figures[name] == pytest.approx(ugf, rel=5e-3)


def test_ugf_error_against_the_predictions(tmp_path):
    light, heavy = two_pole(1e6, 60.0), two_pole(4e6, 60.0)
    loops = same_loops(light)
    loops["main"] = [light, light, light, light, heavy]
    write_bench(tmp_path, loops, figures=predictions(light=1.2e6, heavy=3e6))
    code, figures, stderr = run_post(tmp_path)
    assert code == 0, stderr
    assert figures["ugf_light_hz"] == pytest.approx(1e6, rel=5e-3)
    assert figures["ugf_heavy_hz"] == pytest.approx(4e6, rel=5e-3)
    assert figures["ugf_light_err_pct"] == pytest.approx(20.0, abs=0.5)
    assert figures["ugf_heavy_err_pct"] == pytest.approx(25.0, abs=0.5)


@pytest.mark.parametrize("pm, above", [(44.9, False), (45.1, True)])
def test_margin_just_either_side_of_45(tmp_path, pm, above):
    write_bench(tmp_path, same_loops(two_pole(2.37e6, pm)))
    code, figures, stderr = run_post(tmp_path)
    assert code == 0, stderr
    for name in ("pm_light_deg", "pm_heavy_deg", "pm_ea_light_deg", "pm_essf_heavy_deg"):
        assert (figures[name] >= 45) is above
        assert figures[name] == pytest.approx(pm, abs=0.05)


def test_least_of_several_falling_crossings_counts(tmp_path):
    # |T| is straight in log-log between the knots and the phase straight in log f, as the
    # interpolation assumes, so the crossings are exact.
    exponents = np.log10(FREQUENCIES)
    knots = [(0, 3), (4, -0.5), (5, 0.5), (7, -3), (10, -6)]
    magnitude = 10 ** np.interp(exponents, *zip(*knots))
    for first, second in ((-100.0, -150.0), (-150.0, -100.0)):
        phase = np.interp(exponents, [0, 3.5, 6, 10], [0.0, first, second, second])

        def ratio(f, phase=phase):
            return magnitude * np.exp(1j * np.radians(phase))

        folder = tmp_path / f"case{int(-first)}"
        folder.mkdir()
        write_bench(folder, same_loops(ratio))
        code, figures, stderr = run_post(folder)
        assert code == 0, stderr
        first_ugf = 10 ** (3 * 4 / 3.5)
        second_ugf = 10 ** (5 + 0.5 / 3.5 * 2)
        ugf_first_phase = np.interp(math.log10(first_ugf), [0, 3.5, 6], [0.0, first, second])
        ugf_second_phase = np.interp(math.log10(second_ugf), [0, 3.5, 6], [0.0, first, second])
        margins = [(180 + ugf_first_phase, first_ugf), (180 + ugf_second_phase, second_ugf)]
        pm, ugf = min(margins)
        assert figures["pm_light_deg"] == pytest.approx(pm, abs=1e-3)
        assert figures["ugf_light_hz"] == pytest.approx(ugf, rel=1e-5)


# LOW POLES
LOW_SWEEP = np.logspace(-2, 10, 121)  # 10 points a decade from a decade below the pole
ONE_POLE = three_pole(10 ** (88 / 20), (0.1,))


def test_pole_below_1_hz_read_from_a_decade_below(tmp_path):
    ugf, pm = crossing(ONE_POLE)
    assert pm == pytest.approx(90.0, abs=0.01)
    write_bench(tmp_path, same_loops(loop_text(ONE_POLE, LOW_SWEEP)))
    code, figures, stderr = run_post(tmp_path)
    assert code == 0, stderr
    for name in ("pm_light_deg", "pm_heavy_deg", "pm_ea_light_deg", "pm_essf_heavy_deg", "main_load0_pm_deg"):
        assert figures[name] == pytest.approx(pm, abs=0.5)
    assert figures["ugf_light_hz"] == pytest.approx(ugf, rel=5e-3)
    for name in ("main", "essf", "ea"):
        assert figures[f"{name}_gain_lf_db"] == pytest.approx(88.0, abs=0.5)
        assert figures[f"{name}_load3_gain_lf_db"] == pytest.approx(88.0, abs=0.5)


def test_pole_below_1_hz_with_its_sign_reversed_fails(tmp_path):
    loops = same_loops(loop_text(ONE_POLE, LOW_SWEEP))
    loops["ea"][2] = loop_text(lambda f: -ONE_POLE(f), LOW_SWEEP)
    write_bench(tmp_path, loops)
    _fails(tmp_path, "loop_ea_2.txt: phase 174.3 deg at 0.01 Hz, not a negative-feedback loop")


def test_pole_below_1_hz_on_a_sweep_from_1_hz_fails(tmp_path):
    # The phase at 1 Hz is already -84 deg, so a sound loop is taken for a wrong one.
    write_bench(tmp_path, same_loops(loop_text(ONE_POLE, np.logspace(0, 10, 101))))
    _fails(tmp_path, "phase -84.3 deg at 1 Hz, not a negative-feedback loop")


@pytest.mark.parametrize("order", [1, -1])
def test_least_low_frequency_gain_over_the_loads(tmp_path, order):
    gains_db = [72.0, 80.0, 88.0, 64.0, 76.0][::order]
    loops = {name: [loop_text(three_pole(10 ** ((gain + shift) / 20), (0.1,)), LOW_SWEEP) for gain in gains_db]
             for name, shift in (("main", 0.0), ("essf", -6.0), ("ea", 10.0))}
    write_bench(tmp_path, loops)
    code, figures, stderr = run_post(tmp_path)
    assert code == 0, stderr
    for name, shift in (("main", 0.0), ("essf", -6.0), ("ea", 10.0)):
        # the first point is a decade below the pole, 0.04 dB down
        assert figures[f"{name}_gain_lf_db"] == pytest.approx(64.0 + shift, abs=0.05)
        for index, gain in enumerate(gains_db):
            assert figures[f"{name}_load{index}_gain_lf_db"] == pytest.approx(gain + shift, abs=0.05)


# S2 RULE
@pytest.mark.parametrize("margins, light, heavy", [
    ((50, 70, 65, 80, 75), 50, 65),  # worst load first
    ((75, 80, 65, 70, 50), 65, 50),  # worst load last
    ((70, 75, 48, 80, 72), 48, 48),  # worst at the middle, in both halves
    ((62, 58, 66, 55, 70), 58, 55),
])
def test_s2_rule_takes_the_least_of_each_half(tmp_path, margins, light, heavy):
    loops = {name: [two_pole(2e6, pm) for pm in margins] for name in ("main", "essf", "ea")}
    loops["ea"] = [two_pole(2e6, pm + 5) for pm in margins]
    loops["essf"] = [two_pole(2e6, pm - 5) for pm in reversed(margins)]
    write_bench(tmp_path, loops)
    code, figures, stderr = run_post(tmp_path)
    assert code == 0, stderr
    assert figures["pm_light_deg"] == pytest.approx(light, abs=0.05)
    assert figures["pm_heavy_deg"] == pytest.approx(heavy, abs=0.05)
    assert figures["pm_ea_light_deg"] == pytest.approx(light + 5, abs=0.05)
    assert figures["pm_ea_heavy_deg"] == pytest.approx(heavy + 5, abs=0.05)
    assert figures["pm_essf_light_deg"] == pytest.approx(min(margins[MIDDLE:]) - 5, abs=0.05)
    assert figures["pm_essf_heavy_deg"] == pytest.approx(min(margins[:MIDDLE + 1]) - 5, abs=0.05)
    for index, pm in enumerate(margins):
        assert figures[f"main_load{index}_pm_deg"] == pytest.approx(pm, abs=0.05)


def test_seven_loads_split_at_the_middle(tmp_path):
    loads = list(np.geomspace(1e-4, 5e-3, 7))
    margins = (70, 68, 66, 64, 62, 60, 58)
    loops = {name: [two_pole(2e6, pm) for pm in margins] for name in ("main", "essf", "ea")}
    write_bench(tmp_path, loops, loads=loads)
    code, figures, stderr = run_post(tmp_path)
    assert code == 0, stderr
    assert figures["pm_light_deg"] == pytest.approx(64, abs=0.05)
    assert figures["pm_heavy_deg"] == pytest.approx(58, abs=0.05)
    assert figures["main_load6_pm_deg"] == pytest.approx(58, abs=0.05)


# FAILURES
GOOD = two_pole(2e6, 60.0)


def _fails(tmp_path, message, **changes):
    code, figures, stderr = run_post(tmp_path, **changes)
    assert code != 0
    assert not figures
    assert message in stderr
    return stderr


def _edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_missing_file_fails(tmp_path):
    run = write_bench(tmp_path, same_loops(GOOD))
    (run / "loop_essf_3.txt").unlink()
    _fails(tmp_path, "loop_essf_*.txt")


def test_extra_file_fails(tmp_path):
    run = write_bench(tmp_path, same_loops(GOOD))
    (run / "loop_ea_5.txt").write_text(loop_text(GOOD))
    _fails(tmp_path, "6 files loop_ea_*.txt for 5 loads")


def test_stray_loop_file_fails(tmp_path):
    run = write_bench(tmp_path, same_loops(GOOD))
    (run / "loop_outer_0.txt").write_text(loop_text(GOOD))
    _fails(tmp_path, "unexpected loop file")


def test_file_count_against_loads_fails(tmp_path):
    write_bench(tmp_path, same_loops(GOOD, count=3))
    _fails(tmp_path, "3 files loop_main_*.txt for 5 loads")


@pytest.mark.parametrize("old, new, message", [
    ("e+00 ", "e+0x ", "cannot parse"),
    (" 1.00000000e+00 ", " 1.00000000e+00 2.0 ", "cannot parse"),
    (" 1.00000000e+00 ", " nan ", "not a finite number"),
    ("iload_im", "iload_ix", "columns missing: iload_im"),
    (" frequency ", " f ", "first column"),
])
def test_garbled_file_fails(tmp_path, old, new, message):
    run = write_bench(tmp_path, same_loops(GOOD))
    _edit(run / "loop_main_2.txt", old, new)
    _fails(tmp_path, message)


def test_nan_inside_the_table_fails(tmp_path):
    run = write_bench(tmp_path, same_loops(GOOD))
    lines = (run / "loop_ea_1.txt").read_text().splitlines()
    fields = lines[100].split()
    fields[3] = "NaN"
    lines[100] = " ".join(fields)
    (run / "loop_ea_1.txt").write_text("\n".join(lines) + "\n")
    _fails(tmp_path, "loop_ea_1.txt:101: not a finite number")


def test_empty_line_fails(tmp_path):
    run = write_bench(tmp_path, same_loops(GOOD))
    path = run / "loop_main_0.txt"
    path.write_text(path.read_text() + "\n")
    _fails(tmp_path, "cannot parse")


def test_positive_feedback_fails(tmp_path):
    loops = same_loops(GOOD)
    loops["essf"][4] = lambda f: -GOOD(f)
    write_bench(tmp_path, loops)
    _fails(tmp_path, "not a negative-feedback loop")


def test_no_crossing_fails(tmp_path):
    loops = same_loops(GOOD)
    loops["main"][0] = three_pole(0.8, (1e3,))
    write_bench(tmp_path, loops)
    _fails(tmp_path, "never falls through 1")


def test_still_above_one_at_the_top_fails(tmp_path):
    loops = same_loops(GOOD)
    loops["ea"][4] = three_pole(1e6, (1e5,))
    write_bench(tmp_path, loops)
    _fails(tmp_path, "still at or above 1")


@pytest.mark.parametrize("value", [None, True, 0, -1e6, math.inf, math.nan, "1e6"])
def test_bad_prediction_fails(tmp_path, value):
    figures = predictions()
    if value is None:
        del figures["ss_hot"]["ugf_heavy_model_hz"]
    else:
        figures["ss_hot"]["ugf_heavy_model_hz"] = value
    write_bench(tmp_path, same_loops(GOOD), figures=figures)
    _fails(tmp_path, "ugf_heavy_model_hz")


def test_prediction_for_another_corner_fails(tmp_path):
    write_bench(tmp_path, same_loops(GOOD), figures=predictions(corner="tt"))
    _fails(tmp_path, "'ss_hot'")


@pytest.mark.parametrize("loads, message", [
    (LOADS[:2] + LOADS[3:], "middle load"),
    (LOADS[::-1], "must rise"),
    ([2e-4] + LOADS[1:], "must run from"),
    ([1e-4, 7.071e-4, 5e-3, 5e-3, 6e-3], "must rise"),
    ([1e-4, True, 5e-3], "positive currents"),
])
def test_bad_loads_fail(tmp_path, loads, message):
    write_bench(tmp_path, same_loops(GOOD, count=len(loads)), loads=loads)
    _fails(tmp_path, message)


def test_missing_sizing_file_fails(tmp_path):
    write_bench(tmp_path, same_loops(GOOD))
    (tmp_path / "sizing" / "ldo.json").unlink()
    _fails(tmp_path, "not found")


def test_missing_environment_fails(tmp_path):
    write_bench(tmp_path, same_loops(GOOD))
    _fails(tmp_path, "SIGNOFF_CORNER", corner=None)
    _fails(tmp_path, "SIGNOFF_DIR", folder=False)


def test_missing_run_folder_fails(tmp_path):
    write_bench(tmp_path, same_loops(GOOD))
    _fails(tmp_path, "run folder", folder=tmp_path / "elsewhere")
