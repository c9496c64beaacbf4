import re
import subprocess
import sys
from pathlib import Path

import pytest

from omegapole import merge as merging
from omegapole import spice
from omegapole.kit import Kit
from omegapole.merge import MergeError, lump_netlist, merge

CASES = Path(__file__).parent / "cases" / "merge"
TOLERANCE = 1e-3
FIGURES = ("vout_v", "iin_a", "gain_low", "gain_high", "phase_high")


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def params(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_parallel_fingers_merge_with_summed_geometry():
    merged, before, after = merge((CASES / "fingers.spice").read_text())
    found = devices(merged)
    assert (before, after) == (5, 3)
    assert set(found) == {"X0", "X3", "X4", "X5"}
    first = params(found["X0"])
    assert first["ng"] == "3"
    assert float(first["w"]) == pytest.approx(15e-6)
    assert float(first["ad"]) == pytest.approx(2.4e-12)
    assert float(first["as"]) == pytest.approx(2.4e-12)
    assert float(first["pd"]) == pytest.approx(12.96e-6)
    assert first["l"] == "1u"
    assert params(found["X3"])["ng"] == "1"
    assert params(found["X4"])["ng"] == "1"
    assert found["X5"][-4:] == ["rppd", "l=19.23u", "w=0.5u", "b=0"]
    assert "Cw0 A G 1.5e-16" in merged


def test_order_of_the_fingers_does_not_matter():
    lines = (CASES / "fingers.spice").read_text().splitlines()
    turned = lines[:2] + list(reversed(lines[2:7])) + lines[7:]
    merged, before, after = merge("\n".join(turned))
    assert (before, after) == (5, 3)
    widths = sorted(float(params(words)["w"]) for words in devices(merged).values() if words[5] == "sg13_hv_nmos")
    assert widths == pytest.approx([4e-6, 5e-6, 15e-6])


@pytest.mark.parametrize("case", ["garbled", "no_length", "continued", "wire_missing", "wire_word", "wire_negative"])
def test_unreadable_netlists_fail(case):
    with pytest.raises(MergeError):
        merge((CASES / (case + ".spice")).read_text())


def run(*args):
    return subprocess.run([sys.executable, "-m", "omegapole.merge", *map(str, args)], capture_output=True, text=True)


def test_command_fails_on_a_missing_file_and_on_no_transistor(tmp_path):
    missing = run(tmp_path / "none.spice", tmp_path / "out.spice")
    assert missing.returncode != 0 and not (tmp_path / "out.spice").exists()
    empty = run(CASES / "no_transistor.spice", tmp_path / "out.spice")
    assert empty.returncode != 0 and "no transistor" in empty.stderr


def test_command_writes_the_merged_netlist(tmp_path):
    done = run(CASES / "fingers.spice", tmp_path / "out.spice")
    assert done.returncode == 0, done.stderr
    assert "5 transistors into 3 devices" in done.stdout
    assert (tmp_path / "out.spice").read_text().count("sg13_hv_nmos") == 3


# R/C EXTRACTION

def lines_of(text, letter):
    return [line for line in text.splitlines() if line[:1].upper() == letter]


def test_rc_fingers_merge_at_the_centre_with_the_lumped_resistance():
    text = (CASES / "rc_pass.spice").read_text()
    merged = lump_netlist(text)
    assert (merged.before, merged.after, merged.groups) == (6, 1, 1)
    (device,) = devices(merged.text).values()
    assert device[1:5] == ["VOUT__lumpX0d", "VG__lumpX0g", "VIN__lumpX0s", "VIN__label0xt9"]
    assert params(device)["ng"] == "6"
    assert float(params(device)["w"]) == pytest.approx(12e-6)

    # Two fingers on each gate piece, each piece a stub off VG__label1xn0.
    lumps = {words[0]: words[1:] for words in map(str.split, lines_of(merged.text, "R")) if words[0].startswith("Rlump")}
    assert set(lumps) == {"RlumpX0d", "RlumpX0g", "RlumpX0s"}
    assert lumps["RlumpX0g"][:2] == ["VG__lumpX0g", "VG__label1xn0"]
    assert float(lumps["RlumpX0g"][2]) == pytest.approx(4 * (38.2 + 12.4 + 41.3) / 36, rel=1e-5)
    assert merged.spreads == {"channel": 0, "gate": 0, "bulk": 0}


def test_every_wire_and_capacitor_line_is_kept_and_only_the_device_and_resistors_are_new():
    text = (CASES / "rc_pass.spice").read_text()
    merged = merge(text)[0]
    for letter in "RC":
        kept = [line for line in lines_of(merged, letter) if not line.startswith("Rlump")]
        assert kept == lines_of(text, letter)
    added = set(merged.splitlines()) - set(text.splitlines())
    assert {line.split()[0][:5] for line in added} == {"X0", "Rlump"}


def test_rc_order_of_the_fingers_does_not_matter():
    lines = (CASES / "rc_pass.spice").read_text().splitlines()
    turned = lines[:2] + list(reversed(lines[2:8])) + lines[8:]
    assert sorted(merge("\n".join(turned))[0].splitlines()) == sorted(merge("\n".join(lines))[0].splitlines())


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_the_farthest_finger_is_merged_apart(order):
    lines = (CASES / "rc_row.spice").read_text().splitlines()
    if order == "reversed":
        lines = lines[:2] + list(reversed(lines[2:5])) + lines[5:]
    merged = lump_netlist("\n".join(lines))
    found = devices(merged.text)
    assert (merged.after, merged.groups) == (2, 1)
    assert params(found["X0"])["ng"] == "2"
    assert found["X2"][1:5] == ["A__a_10_20t2", "G", "B", "VSS"] and params(found["X2"])["ng"] == "1"
    assert merged.spreads["channel"] == pytest.approx(0.3)


def test_a_finger_behind_an_open_wire_is_not_merged():
    merged = lump_netlist((CASES / "rc_open.spice").read_text())
    found = devices(merged.text)
    assert (merged.before, merged.after) == (3, 2)
    assert params(found["X0"])["ng"] == "2"
    assert found["X2"][1:5] == ["A__a_10_20t2", "G", "B", "VSS"] and params(found["X2"])["ng"] == "1"


@pytest.mark.parametrize("ohms, joined", [(0.99e9, True), (1.01e9, False)])
def test_a_wire_of_a_gigaohm_or_more_is_open(ohms, joined):
    text = (CASES / "rc_open.spice").read_text().replace("2.85262e+10", "%g" % ohms)
    wires = merging.read(text)[1][1]
    assert (wires.component["A__a_10_20t1"] == wires.component.get("A__a_10_20t2")) == joined


CLASSES = {"drain": "channel", "gate": "gate", "bulk": "bulk"}
LIMITS = {"drain": merging.SPREAD_LIMIT_OHM, "gate": merging.GATE_SPREAD_LIMIT_OHM, "bulk": merging.BULK_SPREAD_LIMIT_OHM}


@pytest.mark.parametrize("terminal", LIMITS)
@pytest.mark.parametrize("factor, count", [(0.99, 1), (1.01, 2)])
def test_a_spread_just_past_its_limit_is_not_merged(terminal, factor, count):
    # With an exit at each finger's piece, the spread of two fingers is the wire between them.
    values = {name: "%.6g" % (limit / 2) for name, limit in LIMITS.items()}
    values[terminal] = "%.6g" % (LIMITS[terminal] * factor)
    merged = lump_netlist((CASES / "rc_pair.spice.in").read_text().format(**values))
    found = devices(merged.text)
    assert merged.after == count
    if count == 2:
        assert found["X0"][1:5] == ["A__a_10_20t0", "G__a_4_8t0", "B", "VSS__label3xt0"]
        assert found["X1"][1:5] == ["B", "G__a_4_8t1", "A__a_10_20t1", "VSS__label3xt1"]
        return
    assert params(found["X0"])["ng"] == "2"
    assert found["X0"][3] == "B"
    assert merged.spreads[CLASSES[terminal]] == pytest.approx(LIMITS[terminal] * factor)


def test_command_prints_the_groups_and_the_largest_spread(tmp_path):
    done = run(CASES / "rc_row.spice", tmp_path / "out.spice")
    assert done.returncode == 0, done.stderr
    assert "3 transistors into 2 devices in 1 groups, largest lumped spread 0.3 ohm on drain or source" in done.stdout


# R/C MERGE IN NGSPICE

def bench(kit, netlist):
    return "\n".join([
        "* pass device of six fingers, merged or not",
        kit.mos_line("hv", "tt"),
        netlist,
        "VIN vin 0 dc 3.3",
        "VG vg 0 dc 1.2 ac 1",
        "XPASS vin vg vout pass",
        "RLOAD vout 0 200",
        "CLOAD vout 0 5p",
        ".control",
        "op",
        "let vout_v = v(vout)",
        "let iin_a = -i(vin)",
        "print vout_v iin_a",
        "ac lin 1 1e4 1e4",
        "let gain_low = mag(v(vout))",
        "print gain_low",
        "ac lin 1 1e8 1e8",
        "let gain_high = mag(v(vout))",
        "let phase_high = ph(v(vout))",
        "print gain_high phase_high",
        ".endc",
        ".end",
    ])


def without_lumps(merged):
    """The merged netlist at the first finger's own pieces and without the added resistors."""
    pieces = {"VOUT__lumpX0d": "VOUT__label2xt0", "VG__lumpX0g": "VG__label1xt0", "VIN__lumpX0s": "VIN__label0xt0"}
    lines = [line for line in merged.splitlines() if not line.startswith("Rlump")]
    return "\n".join(" ".join(pieces.get(word, word) for word in line.split()) for line in lines)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    kit = Kit("ihp-sg13g2")
    text = (CASES / "rc_pass.spice").read_text()
    merged = merge(text)[0]
    forms = {
        "unmerged": text,
        "merged": merged,
        "shorted": re.sub(r"^(Rw\d+ \S+ \S+) \S+$", r"\1 1e-3", text, flags=re.M),
        "at_one_finger": without_lumps(merged),
    }
    found = {}
    for name, netlist in forms.items():
        result = spice.run(bench(kit, netlist), kit, tmp_path_factory.mktemp(name))
        printed = dict(re.findall(r"^(\w+) = (\S+)$", result.log, re.M))
        assert set(FIGURES) <= set(printed), result.log
        found[name] = {figure: float(printed[figure]) for figure in FIGURES}
    return found


def error(figures, form):
    return {name: abs(figures[form][name] / figures["unmerged"][name] - 1) for name in FIGURES}


def test_merged_rc_netlist_gives_the_dc_and_ac_figures_of_the_unmerged_one(figures):
    assert max(error(figures, "merged").values()) < TOLERANCE, figures


@pytest.mark.parametrize("form", ["shorted", "at_one_finger"])
def test_the_wires_move_the_figures_by_more_than_the_tolerance(figures, form):
    # Shorted wires, or every finger at one finger's pieces, must be seen by the bench.
    moved = error(figures, form)
    assert moved["vout_v"] > 3 * TOLERANCE and moved["gain_low"] > 3 * TOLERANCE, figures
