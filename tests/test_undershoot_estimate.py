import json
import re

import pytest

from conftest import ROOT
from omegapole import chip as chips
from omegapole import spice
from omegapole.emit import bench
from omegapole.kit import Kit

CHIP = ROOT / "chips" / "uc1.toml"
SIZING = ROOT / "sizing" / "ldo.json"
NETLIST = ROOT / "netlist" / "ldo.spice"
CORNER = "tt"
FACTOR = 2.0                      # the estimate must land within a factor of 2 of the testbench


def within(estimate, measured, factor=FACTOR):
    """True when the estimate lies within a factor of the measurement, either way."""
    if not (estimate > 0 and measured > 0):
        raise ValueError(f"both figures must be positive, not {estimate!r} and {measured!r}")
    return 1 / factor <= estimate / measured <= factor


@pytest.mark.parametrize("estimate, measured, inside", [
    (100.0, 199.0, True), (100.0, 201.0, False),
    (199.0, 100.0, True), (201.0, 100.0, False),
])
def test_factor_is_judged_in_both_senses(estimate, measured, inside):
    assert within(estimate, measured) is inside


@pytest.mark.parametrize("estimate, measured", [(0.0, 100.0), (100.0, -1.0), (float("nan"), 100.0)])
def test_non_positive_figure_fails(estimate, measured):
    with pytest.raises(ValueError):
        within(estimate, measured)


def load_step_deck(kit, corner):
    """The emitted load-step bench with the corner's models and the netlist as committed."""
    if not (SIZING.is_file() and NETLIST.is_file()):
        pytest.fail(f"{SIZING} or {NETLIST} not found")
    sizing = json.loads(SIZING.read_text())
    deck = bench.ldo_deck(sizing, SIZING.relative_to(ROOT).as_posix(), "load_step").splitlines()
    corner_lines = [*(kit.mos_line(flavour, corner.process) for flavour in kit.mos),
                    kit.res.line(corner.res), kit.cap.line(corner.cap),
                    f".temp {corner.temp:g}", f".param vdd={corner.vin:g}", f".include {NETLIST}"]
    return "\n".join([deck[0], *corner_lines, *deck[1:]])


def printed(log, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        pytest.fail(f"expected one {name} in the load-step log, found {len(found)}")
    return float(found[0])


def test_estimate_against_the_load_step_bench(tmp_path):
    chip = chips.load(CHIP, ROOT)
    corner = chip.corner(CORNER)
    kit = Kit(chip.kit)
    result = spice.run(load_step_deck(kit, corner), kit, tmp_path / CORNER)
    measured = printed(result.log, "undershoot_mv")
    estimate = json.loads(SIZING.read_text())["predictions"][CORNER]["undershoot_estimate_mv"]
    print(f"{CORNER}: estimate {estimate:.1f} mV, load-step bench {measured:.1f} mV")
    assert within(estimate, measured), (estimate, measured)
