import json
import re
import tomllib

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


@pytest.fixture(scope="module")
def load_step_log(tmp_path_factory):
    chip = chips.load(CHIP, ROOT)
    corner = chip.corner(CORNER)
    kit = Kit(chip.kit)
    return spice.run(load_step_deck(kit, corner), kit, tmp_path_factory.mktemp("load_step") / CORNER).log


def test_estimate_against_the_load_step_bench(load_step_log):
    measured = printed(load_step_log, "undershoot_mv")
    estimate = json.loads(SIZING.read_text())["predictions"][CORNER]["undershoot_estimate_mv"]
    print(f"{CORNER}: estimate {estimate:.1f} mV, load-step bench {measured:.1f} mV")
    assert within(estimate, measured), (estimate, measured)


# Listed miss (S1 of the design review): MPF outgrows M1R by about 4 uA at 5 mA and the EA answers in
# microseconds, so VMIR moves by about 0.5 V at tt.
@pytest.mark.xfail(strict=True, reason="VMIR moves by about 0.5 V on the load step")
def test_vmir_stays_within_the_undershoot_row(load_step_log):
    rows = tomllib.loads((ROOT / "signoff" / "ldo.limits.toml").read_text())["spec"]
    limit = next(row["max"] for row in rows if row["name"] == "undershoot")     # VOUT follows VMIR
    moved = printed(load_step_log, "vmir_dev_mv")
    print(f"{CORNER}: VMIR moves by {moved:.1f} mV on the load step")
    assert moved <= limit
