import subprocess
import sys
from pathlib import Path

import pytest

from omegapole.merge import MergeError, merge

CASES = Path(__file__).parent / "cases" / "merge"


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


@pytest.mark.parametrize("case", ["garbled", "no_length", "continued"])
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
