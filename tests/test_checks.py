import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import pytest

from conftest import ROOT
from test_layout import environment

CHECKS = ("guard_ring", "latchup", "wide_metal")
PASS_DEVICE_CELLS = ("ldo_pass", "ldo")
KIT_DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc"


def python():
    probe = subprocess.run([sys.executable, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode != 0:
        pytest.fail("%s has no klayout module: run make to install the project's packages" % sys.executable)
    return sys.executable


def run_check(check, gds, cell, *options):
    command = [python(), str(ROOT / "checks" / f"{check}.py"), str(gds), "--cell", cell, *options]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    lines = result.stdout.splitlines()
    assert lines, result.stderr
    last = lines[-1]
    assert last.startswith(("PASS ", "FAIL ")), result.stdout + result.stderr
    assert (result.returncode == 0) == last.startswith("PASS "), result.stdout
    return result.returncode == 0, lines


def figure(pattern, line):
    match = re.search(pattern, line)
    assert match, f"{pattern!r} not in {line!r}"
    return float(match.group(1))


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("check_cases")
    result = subprocess.run([python(), str(ROOT / "tests" / "cases" / "draw_checks.py"), str(folder)],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def judge(check, cases, case, *options):
    return run_check(check, cases / f"{case}.gds", case, *options)


# INPUTS THAT CAN'T BE JUDGED
@pytest.mark.parametrize("check", CHECKS)
@pytest.mark.parametrize("gds, cell", [
    ("absent.gds", "lu_pass"),
    ("truncated.gds", "lu_pass"),
    ("text.gds", "lu_pass"),
    ("lu_pass.gds", "no_such_cell"),
    ("empty.gds", "empty"),
])
def test_unreadable_input_fails(cases, check, gds, cell):
    passed, lines = run_check(check, cases / gds, cell)
    assert not passed, lines


@pytest.mark.parametrize("check", CHECKS)
def test_missing_cell_option_fails(cases, check):
    result = subprocess.run([python(), str(ROOT / "checks" / f"{check}.py"), str(cases / "lu_pass.gds")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0


# LATCH-UP
@pytest.mark.parametrize("case, passes", [
    ("lu_pass", True),
    ("lu_19_9", True),
    ("lu_20_1", False),
    ("lu_diagonal_19_9", True),
    ("lu_diagonal_20_1", False),
    ("lu_island_20_1", False),
    ("lu_island_diagonal_20_1", False),
    ("lu_long_strip", False),
    ("lu_no_tie", False),
    ("lu_tie_without_contact", False),
    ("lu_tie_in_nwell", False),
    ("lu_ntap_far", True),
    ("lu_metal_only", True),
    ("lu_no_activ", False),
])
def test_latchup_verdict(cases, case, passes):
    passed, lines = judge("latchup", cases, case)
    assert passed == passes, lines


# The far corner of the diagonal cases is 14.07 or 14.215 um from the tie's corner on both axes.
@pytest.mark.parametrize("case, distance", [
    ("lu_19_9", 19.9),
    ("lu_20_1", 20.1),
    ("lu_diagonal_19_9", math.hypot(14.07, 14.07)),
    ("lu_diagonal_20_1", math.hypot(14.215, 14.215)),
    ("lu_long_strip", 30.0),
])
def test_latchup_worst_distance(cases, case, distance):
    _, lines = judge("latchup", cases, case)
    assert figure(r"worst ([0-9.]+) um", lines[-1]) == pytest.approx(distance, abs=0.002)


# The far strip lies between y = 0 and 1 um when drawn first, and between 50 and 51 um when drawn last.
@pytest.mark.parametrize("case, worst, bottom, findings", [
    ("lu_worst_far_first", 18.0, 0, 0),
    ("lu_worst_far_last", 18.0, 50, 0),
    ("lu_fail_far_first", 21.5, 0, 2),
    ("lu_fail_far_last", 21.5, 50, 2),
])
def test_latchup_picks_the_worst_in_either_order(cases, case, worst, bottom, findings):
    _, lines = judge("latchup", cases, case)
    assert figure(r"worst ([0-9.]+) um", lines[-1]) == pytest.approx(worst, abs=0.002)
    assert bottom <= figure(r"worst [0-9.]+ um at \([0-9.]+, ([0-9.]+)\)", lines[-1]) <= bottom + 1
    assert len([line for line in lines if line.startswith("LU.b:")]) == findings


@pytest.mark.parametrize("case, reach, passes", [
    ("lu_19_9", "19.8", False),
    ("lu_20_1", "20.2", True),
    ("lu_pass", "0", False),
])
def test_latchup_reach_option(cases, case, reach, passes):
    passed, lines = judge("latchup", cases, case, "--reach", reach)
    assert passed == passes, lines


# GUARD RING
@pytest.mark.parametrize("case, passes", [
    ("gr_pass", True),
    ("gr_activ_gap", False),
    ("gr_metal_gap", False),
    ("gr_no_top_contacts", False),
    ("gr_psd_across", False),
    ("gr_outside_nwell", False),
    ("gr_big_first_ringed", True),
    ("gr_big_last_ringed", True),
    ("gr_small_first_ringed", False),
    ("gr_small_last_ringed", False),
    ("gr_nested", True),
    ("gr_two_rows", True),
    ("gr_row_outside", False),
    ("gr_nmos", False),
    ("gr_rows_first_ringed", True),
    ("gr_rows_last_ringed", True),
    ("gr_single_first_ringed", False),
    ("gr_single_last_ringed", False),
    ("gr_rows_beside_tall_ringed", True),
    ("gr_tall_beside_rows_ringed", False),
    ("gr_tie_larger_rows_ringed", True),
    ("gr_tie_smaller_single_ringed", False),
    ("gr_tie_larger_single_ringed", True),
    ("gr_tie_smaller_rows_ringed", False),
])
def test_guard_ring_verdict(cases, case, passes):
    passed, lines = judge("guard_ring", cases, case)
    assert passed == passes, lines


# The device of gr_pass is 9.4 x 2 um at the origin, its ring 1 um wide with an inner box 2 um
# from it, and contacts on a 1 um pitch: 15 along the bottom and the top, 6 on each upright side.
def test_guard_ring_figures(cases):
    _, lines = judge("guard_ring", cases, "gr_pass")
    last = lines[-1]
    assert "inner box (-2.000, -2.000; 11.400, 4.000)" in last
    assert figure(r"minimum width ([0-9.]+) um", last) == pytest.approx(1.0)
    assert figure(r"gap ([0-9.]+) um", last) == pytest.approx(2.0)
    assert figure(r"(\d+) contacts", last) == 42
    assert "8 fingers" in last


# The pass device is every PMOS Activ of the NWell with the most fingers in all, and a failing
# case must still name it in the "no closed ntap loop" line.
@pytest.mark.parametrize("case, fingers, pieces, extent", [
    ("gr_pass", 8, 1, (0, 0, 9.4, 2)),
    ("gr_two_rows", 16, 2, (0, 0, 9.4, 6)),
    ("gr_row_outside", 16, 2, (0, 0, 9.4, 10)),
    ("gr_rows_first_ringed", 18, 3, (0, 0, 7.2, 10)),
    ("gr_rows_last_ringed", 18, 3, (0, 0, 7.2, 10)),
    ("gr_single_first_ringed", 18, 3, (20, 0, 27.2, 10)),
    ("gr_single_last_ringed", 18, 3, (-20, 0, -12.8, 10)),
    ("gr_rows_beside_tall_ringed", 18, 3, (0, 0, 7.2, 10)),
    ("gr_tall_beside_rows_ringed", 18, 3, (-20, 0, -12.8, 10)),
    ("gr_tie_larger_rows_ringed", 8, 2, (0, 0, 5, 6)),
    ("gr_tie_smaller_single_ringed", 8, 2, (-20, 0, -15, 6)),
    ("gr_tie_larger_single_ringed", 8, 1, (0, 0, 9.4, 3)),
    ("gr_tie_smaller_rows_ringed", 8, 1, (20, 0, 29.4, 3)),
])
def test_guard_ring_names_the_pass_device(cases, case, fingers, pieces, extent):
    passed, lines = judge("guard_ring", cases, case)
    named = "pass device with %d fingers in %d PMOS Activ polygon%s at (%.3f, %.3f; %.3f, %.3f)" % (
        fingers, pieces, "" if pieces == 1 else "s", *extent)
    assert named in lines[-1 if passed else 0], lines
    if not passed:
        assert "no closed ntap loop" in lines[0], lines
        assert lines[-1] == "FAIL guard_ring %s: no guard ring" % case, lines


@pytest.mark.parametrize("case, width, gap", [
    ("gr_narrow_left", 0.5, 2.0),
    ("gr_narrow_right", 0.5, 2.0),
    ("gr_near_left", 1.0, 1.5),
    ("gr_near_right", 1.0, 1.5),
    ("gr_nested", 1.0, 2.0),
])
def test_guard_ring_picks_the_least_in_either_order(cases, case, width, gap):
    _, lines = judge("guard_ring", cases, case)
    assert figure(r"minimum width ([0-9.]+) um", lines[-1]) == pytest.approx(width)
    assert figure(r"gap ([0-9.]+) um", lines[-1]) == pytest.approx(gap)


# WIDE METAL
@pytest.mark.parametrize("case, rule", [
    ("wm_m2_pass", None),
    ("wm_m2_space_0_23", "M2.e"),
    ("wm_m2_wide_0_39", None),
    ("wm_m2_wide_0_40", "M2.e"),
    ("wm_m2_run_1_000", None),
    ("wm_m2_run_1_005", "M2.e"),
    ("wm_m1_space_0_21", "M1.e"),
    ("wm_m1_space_0_22", None),
    ("wm_m1_wide_0_30", None),
    ("wm_m1_f_0_59", "M1.f"),
    ("wm_m3_space_0_23", "M3.e"),
    ("wm_m4_space_0_23", "M4.e"),
    ("wm_m5_space_0_23", "M5.e"),
    ("wm_m2_f_0_59", "M2.f"),
    ("wm_m2_f_0_60", None),
    ("wm_m2_f_wide_10_0", None),
    ("wm_m2_both_wide_0_23", "M2.e"),
    ("wm_m2_both_wide_0_24", None),
    ("wm_m5_f_both_wide_0_59", "M5.f"),
    ("wm_m5_f_both_wide_0_60", None),
    ("wm_m2_f_run_10_000", None),
    ("wm_m2_f_run_10_005", "M2.f"),
    ("wm_tm2_4_9", "TM2.bR"),
    ("wm_tm2_5_0", None),
    ("wm_tm2_wide_5_0", None),
    ("wm_tm2_run_50_000", None),
    ("wm_tm2_run_50_005", "TM2.bR"),
    ("wm_tm2_inductor", None),
    ("wm_notch", "M2.e"),
    ("wm_no_metal", "no metal"),
])
def test_wide_metal_verdict(cases, case, rule):
    passed, lines = judge("wide_metal", cases, case)
    assert passed == (rule is None), lines
    if rule and rule != "no metal":
        found = [line for line in lines if line.startswith(rule + ":")]
        assert len(found) == 1, lines
        assert re.search(r"at \(-?[0-9.]+, -?[0-9.]+\)", found[0]), found


@pytest.mark.parametrize("case, margin, count", [
    ("wm_worst_first", -0.02, 2),
    ("wm_worst_last", -0.02, 2),
    ("wm_margin_first", 0.02, 0),
    ("wm_margin_last", 0.02, 0),
    ("wm_m2_space_0_23", -0.01, 1),
    ("wm_m2_pass", 0.0, 0),
])
def test_wide_metal_picks_the_worst_margin_in_either_order(cases, case, margin, count):
    _, lines = judge("wide_metal", cases, case)
    assert figure(r"worst margin ([+-][0-9.]+) um", lines[-1]) == pytest.approx(margin, abs=1e-6)
    assert figure(r"(\d+) violations?", lines[-1]) == count
    assert len([line for line in lines if line.startswith("M2.e:")]) == count


# THE KIT'S DECK AT PLANTED POINTS
# The deck flags only N+ Activ that lies wholly beyond the reach of a tie, so the latch-up point is
# an island. A strip that crosses the reach, as in lu_20_1, passes the deck and fails our check.
def kit_findings(gds, cell, side, folder):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_DECK)
    if shutil.which("klayout") is None or not os.path.isfile(kit):
        pytest.fail("the kit's DRC deck needs klayout on PATH and %s" % kit)
    report = folder / f"{cell}.lyrdb"
    skip = "no_beol" if side == "front" else "no_feol"
    command = ["klayout", "-b", "-r", kit, "-rd", f"input={gds}", "-rd", f"report={report}",
               "-rd", f"topcell={cell}", "-rd", "run_mode=flat", "-rd", "log=/dev/null",
               "-rd", "no_recommended=false", "-rd", f"{skip}=true"]
    result = subprocess.run(command, cwd=folder, env=environment(folder), capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    root = ElementTree.parse(report).getroot()
    return sorted(item.findtext("category").strip("'") for item in root.iter("item"))


@pytest.mark.parametrize("check, case, side, rule", [
    ("wide_metal", "wm_m2_space_0_23", "back", "M2.e"),
    ("wide_metal", "wm_m2_pass", "back", "M2.e"),
    ("latchup", "lu_island_20_1", "front", "LU.b"),
    ("latchup", "lu_19_9", "front", "LU.b"),
])
def test_kit_deck_agrees_at_planted_point(cases, tmp_path, check, case, side, rule):
    passed, lines = judge(check, cases, case)
    findings = kit_findings(cases / f"{case}.gds", case, side, tmp_path)
    assert (rule in findings) == (not passed), (findings, lines)


# CELLS THAT make layout BUILDS
def built_cells():
    makefile = (ROOT / "Makefile").read_text()
    match = re.search(r"^CELLS\s*:?=(.*)$", makefile, re.MULTILINE)
    return match.group(1).split() if match else []


def built_pairs():
    pairs = []
    for cell in built_cells():
        for check in CHECKS:
            if check != "guard_ring" or cell in PASS_DEVICE_CELLS:
                pairs.append((check, cell))
    return pairs


def test_makefile_names_cells():
    assert built_cells(), "no CELLS line in the Makefile"


@pytest.mark.parametrize("check, cell", built_pairs())
def test_built_cell_passes(check, cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing: run make layout")
    passed, lines = run_check(check, gds, cell)
    assert passed, "\n".join(lines)
