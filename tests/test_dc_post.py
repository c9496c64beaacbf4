import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import dc_post  # noqa: E402
from dc_post import PostError, drain_drop_mv, pass_drains, read_raw  # noqa: E402

from omegapole import spice as simulator  # noqa: E402

CASES = Path(__file__).parent / "cases" / "dc_post"
SCRIPT = Path(__file__).parent.parent / "benches" / "dc_post.py"


RAW_FILES = ("pieces.raw", "sweep.raw")


@pytest.fixture(scope="module")
def raw(tmp_path_factory):
    """The raw files that tests/cases/dc_post/make_raw.sp writes, made by ngspice for this run, by name."""
    folder = tmp_path_factory.mktemp("dc_post_raw")
    shutil.copy(CASES / "make_raw.sp", folder)
    done = subprocess.run([simulator.ngspice(), "-b", "make_raw.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: (folder / name).read_text() for name in RAW_FILES}


def text(name):
    return (CASES / name).read_text()


# MP IN THE NETLIST
def test_every_device_of_mp_is_found_with_its_drain_piece():
    assert pass_drains(text("pieces.spice")) == [("VOUT__label2xt85", 50), ("VOUT__label2xt86", 75)]


def test_schematic_drain_is_the_output_itself():
    assert pass_drains(text("schematic.spice")) == [("VOUT", 125)]


def test_schematic_finds_mp_inside_the_pass_cell():
    assert pass_drains(text("schematic_hierarchy.spice")) == [("VOUT", 125)]
    assert drain_drop_mv(pass_drains(text("schematic_hierarchy.spice")), {"v(vout)": 1.2}) == 0.0


def test_an_instance_with_too_few_nets_fails():
    with pytest.raises(PostError, match="4 nets for the 5 ports of ldo_pass"):
        pass_drains(text("schematic_wrong_ports.spice"))


def test_a_netlist_without_mp_fails():
    with pytest.raises(PostError, match="no device of MP"):
        pass_drains(text("no_pass.spice"))


def test_a_netlist_without_the_regulator_fails():
    with pytest.raises(PostError, match="no subcircuit"):
        pass_drains(text("pieces.spice").replace("ldo", "other"))


def test_a_garbled_finger_count_fails():
    with pytest.raises(PostError, match="finger count"):
        pass_drains(text("pieces.spice").replace("ng=50", "ng=fifty"))


# DROP
def test_drop_is_the_finger_weighted_mean_above_the_pin(raw):
    drop = drain_drop_mv(pass_drains(text("pieces.spice")), read_raw(raw["pieces.raw"]))
    assert drop == pytest.approx((50 * 2.0 + 75 * 5.0) / 125, rel=1e-9)


def test_drop_does_not_depend_on_the_order_of_the_devices(raw):
    lines = text("pieces.spice").splitlines()
    turned = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:])
    first = drain_drop_mv(pass_drains(text("pieces.spice")), read_raw(raw["pieces.raw"]))
    second = drain_drop_mv(pass_drains(turned), read_raw(raw["pieces.raw"]))
    assert first == pytest.approx(second, rel=1e-12) and first == pytest.approx(3.8, rel=1e-9)


def test_schematic_drop_is_zero():
    values = {"v(vout)": 1.2}
    assert drain_drop_mv(pass_drains(text("schematic.spice")), values) == 0.0


def test_a_missing_node_fails(raw):
    values = read_raw(raw["pieces.raw"])
    del values["v(xdut.vout__label2xt86)"]
    with pytest.raises(PostError, match="no voltage"):
        drain_drop_mv(pass_drains(text("pieces.spice")), values)


def test_a_sweep_raw_file_fails(raw):
    with pytest.raises(PostError, match="one point"):
        read_raw(raw["sweep.raw"])


@pytest.mark.parametrize("old, new", [("1.205000000000000e+00", "1.2O5000000000000e+00"),
                                      ("\t9\tv(xdut.vout__label2xt86)\tvoltage\n", "")])
def test_a_garbled_raw_file_fails(old, new, raw):
    garbled = raw["pieces.raw"].replace(old, new)
    assert garbled != raw["pieces.raw"]
    with pytest.raises(PostError, match="not a number"):
        read_raw(garbled)


# COMMAND
def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)


def test_command_prints_the_drop(tmp_path, raw):
    shutil.copy(CASES / "pieces.spice", tmp_path / dc_post.NETLIST)
    (tmp_path / dc_post.RAW).write_text(raw["pieces.raw"])
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "mp_drain_drop_mv = 3.8000\n"


def test_command_fails_without_the_raw_file(tmp_path):
    shutil.copy(CASES / "pieces.spice", tmp_path / dc_post.NETLIST)
    done = run(tmp_path)
    assert done.returncode != 0 and "not found" in done.stderr
