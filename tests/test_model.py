import copy
import json
import math

import numpy as np
import pytest

from conftest import CASES, ROOT
from omegapole import chip as chips
from omegapole import spice
from omegapole.ldo import benchmark, model, size
from omegapole.ldo.block import LOADS_A
from omegapole.ldo.circuit import Circuit, Mos

# Cells and tt operating points of sizing/ldo.json as committed at 96b2d5e
CASE = CASES / "model" / "ldo_tt.json"
SENSE_OFF = {"XPASS.MPS": {"gm": 0.0}, "XPASS.MPS2": {"gm": 0.0}}

# Main loop of the loop bench at tt on the same cells, from
#   signoff sim signoff/ldo.toml loop --corner tt --schematic --samples 0
# as (phase margin in deg, unity-gain frequency in Hz) at 0.1 and 5 mA
BENCH_TT = {0: (70.897, 3.39915e6), 6: (74.886, 3.37288e7)}


@pytest.fixture(scope="module")
def chip():
    return chips.load(ROOT / "chips" / "uc1.toml", ROOT)


@pytest.fixture(scope="module")
def case():
    return json.loads(CASE.read_text())


@pytest.fixture(scope="module")
def tt_tables(chip, table_root):
    return size.corner_tables(chip.corner("tt"), table_root)


def _poles(dominant_hz, internal_hz, count, crossover_hz):
    frequencies = model.log_frequencies(1.0, 1e10)
    shape = lambda f: 1 / ((1 + 1j * f / dominant_hz) * (1 + 1j * f / internal_hz) ** count)
    return frequencies, shape(frequencies) / abs(shape(crossover_hz))


# PHASE ARITHMETIC (R2)

@pytest.mark.parametrize("count, ratio", [(4, 4.5), (6, 7.0)])
def test_margin_matches_the_hand_sum_of_pole_phases(count, ratio):
    # four poles at 4.5 times the crossover leave 40 degrees and six at 7 times 41 degrees
    crossover = 1e6
    frequencies, ratios = _poles(1e3, ratio * crossover, count, crossover)
    hand = 180.0 - math.degrees(math.atan(crossover / 1e3)) - count * math.degrees(math.atan(1 / ratio))
    margin, ugf = model.margin(frequencies, ratios)
    assert margin == pytest.approx(hand, abs=0.5)
    assert ugf == pytest.approx(crossover, rel=0.01)


@pytest.mark.parametrize("order", [(-100, -120, -130, -140), (-130, -140, -100, -120)])
def test_least_margin_of_two_crossings_in_either_order(order):
    frequencies = [1, 10, 100, 1e3, 1e4]
    magnitudes = [4, 2, 0.5, 2, 0.5]
    ratios = [m * np.exp(1j * math.radians(p)) for m, p in zip(magnitudes, (-10, *order))]
    margin, ugf = model.margin(frequencies, ratios)
    assert margin == pytest.approx(45.0)
    assert ugf == pytest.approx(1e3 * math.sqrt(10) if order[0] == -100 else 10 * math.sqrt(10))


@pytest.mark.parametrize("start_deg, fails", [(59.0, False), (61.0, True)])
def test_start_phase_just_inside_and_just_past_the_limit(start_deg, fails):
    frequencies, ratios = _poles(1e3, 1e8, 1, 1e6)
    ratios = ratios * np.exp(-1j * math.radians(start_deg))
    if fails:
        with pytest.raises(model.ModelError, match="not a negative-feedback loop"):
            model.margin(frequencies, ratios)
    else:
        assert model.margin(frequencies, ratios)[0] == pytest.approx(180 - 90 - start_deg, abs=1.0)


def test_loop_without_a_crossing_fails():
    frequencies, ratios = _poles(1e3, 1e8, 1, 1e6)
    with pytest.raises(model.ModelError, match="never falls through 1"):
        model.margin(frequencies, ratios * 1e-4)
    with pytest.raises(model.ModelError, match="still at or above 1"):
        model.margin(frequencies, ratios * 1e12)


def test_garbled_loop_gain_fails():
    frequencies, ratios = _poles(1e3, 1e8, 1, 1e6)
    ratios[5] = np.nan
    with pytest.raises(model.ModelError, match="finite"):
        model.margin(frequencies, ratios)
    with pytest.raises(model.ModelError, match="matching"):
        model.margin(frequencies[:-1], ratios)


# S2 RULE

@pytest.mark.parametrize("margins, expected", [
    ([40, 70, 70, 70, 70, 70, 60], (40, 60)),
    ([60, 70, 70, 70, 70, 70, 40], (60, 40)),
    ([70, 70, 70, 30, 70, 70, 70], (30, 30)),
    ([70, 70, 70, 50, 45, 70, 70], (50, 45)),
    ([70, 70, 55, 50, 70, 70, 70], (50, 50)),
])
def test_least_margin_of_each_half(margins, expected):
    assert model.halves(LOADS_A, margins) == expected


def test_halves_refuse_a_margin_short():
    with pytest.raises(model.ModelError, match="6 margins for 7 loads"):
        model.halves(LOADS_A, [60] * 6)


# NETWORK

def test_essf_inner_nets_are_named_through_the_instance(case):
    devices = {device["name"]: device for device in model.flatten(case)}
    assert devices["XESSF.M5"]["pins"] == {"d": "X_DRV", "g": "VB2", "s": "XESSF.Y", "b": "VSS"}
    assert devices["XPASS.MPS"]["pins"]["d"] == "NBIAS"
    assert sum(name.startswith("XCAP.CL") for name in devices) == 13


def test_missing_operating_point_voltage_fails(case, tt_tables):
    point = copy.deepcopy(case["operating_points"]["tt"][0])
    del point["nodes_v"]["XESSF.Y"]
    with pytest.raises(model.ModelError, match="no operating-point voltage for XESSF.Y"):
        model.network(case, point, tt_tables)


def test_unknown_device_model_fails(case, tt_tables):
    broken = copy.deepcopy(case)
    broken["cells"][-1]["devices"][0]["model"] = "nokit_nmos"
    with pytest.raises(model.ModelError, match="not modelled"):
        model.network(broken, broken["operating_points"]["tt"][0], tt_tables)


# SENSE PATH (R6)

def test_sense_path_raises_the_main_loop_margin_at_full_load(case, tt_tables):
    """With gm of MPS and MPS2 at 0 the main loop at 5 mA loses margin and crossover.

    The sign found: the sense path adds margin (75.8 against 60.2 degrees at tt) and moves the
    crossover up (31 against 23 MHz).
    """
    heavy = case["operating_points"]["tt"][-1]
    frequencies = model.log_frequencies(*model.LOOP_BAND_HZ)
    on = model.margin(frequencies, model.return_ratio(model.network(case, heavy, tt_tables), "main", frequencies))
    off = model.margin(frequencies, model.return_ratio(
        model.network(case, heavy, tt_tables, overrides=SENSE_OFF), "main", frequencies))
    assert on[0] - off[0] > 5.0
    assert on[1] > 1.1 * off[1]


# I1 STEP (R1)

def test_eightfold_step_of_i1_alone_moves_vout_by_at_most_5_mv(chip, table_root):
    """The step of I1 is 7 times MN1's current less MP2's (I2), sunk from VA1 at the light load.

    Approximation: every loop is closed and linear at DC, so VOUT moves by the transimpedance
    from VA1 times gm1 times M1's change of VSG. That change is taken from the table for M1
    carrying I1 and then I1 plus the step, because scaling the step by 1/gm1 overstates it about
    three times in moderate inversion.
    """
    report = json.loads((ROOT / "sizing" / "ldo.json").read_text())
    devices = {device["name"]: device for device in model.flatten(report)}
    m1 = Mos.from_json(devices["M1"])
    moved = {}
    for corner in chip.corners:
        tables = size.corner_tables(corner, table_root)
        point = report["operating_points"][corner.name][0]
        net = model.network(report, point, tables)
        step = 7 * (net.devices["MN1"]["id"] - net.devices["MP2"]["id"])
        bias = Circuit.bias(m1, point["nodes_v"])
        current = net.devices["M1"]["id"]
        vsg = [tables["pmos"].vgs_for(amps, m1.w_um, m1.l_um, bias.vds, bias.vsb) for amps in (current, current + step)]
        transfer = abs(model.transimpedance(net, "VA1", "VOUT", [0.0])[0])
        moved[corner.name] = transfer * net.devices["M1"]["gm"] * (vsg[1] - vsg[0])
    assert max(moved.values()) <= 5e-3, {name: round(volts * 1e3, 2) for name, volts in moved.items()}


# AGAINST THE LOOP BENCH

@pytest.mark.parametrize("index", sorted(BENCH_TT))
def test_main_loop_against_the_loop_bench_at_tt(case, tt_tables, index):
    margin_bench, ugf_bench = BENCH_TT[index]
    frequencies = model.log_frequencies(*model.LOOP_BAND_HZ)
    net = model.network(case, case["operating_points"]["tt"][index], tt_tables)
    margin, ugf = model.margin(frequencies, model.return_ratio(net, "main", frequencies))
    assert ugf == pytest.approx(ugf_bench, rel=0.25)
    assert margin == pytest.approx(margin_bench, abs=10.0)


# BENCHMARK

@pytest.mark.parametrize("worst", ["tt", "ff_hot"])
def test_benchmark_reports_the_largest_gap_in_either_order(worst):
    modelled = {"tt": {"main": [(60.0, 1e6)]}, "ff_hot": {"main": [(60.0, 1e6)]}}
    simulated = {"tt": {"main": [(50.0, 1e6)]}, "ff_hot": {"main": [(50.0, 1e6)]}}
    simulated[worst]["main"] = [(40.0, 3e6)]
    (pm_gap, pm_where), (ugf_gap, ugf_where) = benchmark.compare(modelled, simulated, [1e-4])
    assert pm_gap == pytest.approx(20.0) and pm_where.startswith(worst)
    assert ugf_gap == pytest.approx(200 / 3) and ugf_where.startswith(worst)


def test_benchmark_refuses_a_garbled_load_line():
    with pytest.raises(benchmark.BenchmarkError, match="cannot read the load"):
        benchmark.deck_loads("* loop\nalter iload dc = 1e-4x\n")


def test_benchmark_refuses_a_garbled_loop_file(tmp_path):
    path = tmp_path / "loop_main_0.txt"
    path.write_text("frequency vload_re vload_im iload_re iload_im\n1 0.1 0.0 nan 0.0\n")
    result = spice.Result(tmp_path, "", {path.name: path})
    with pytest.raises(spice.SpiceError, match="cannot parse"):
        benchmark.read_loops(result)


# FALL OF VMIR OVER THE LOAD EDGE

def _vmir_case(m1r_ua, mpf_ua, c1_pf=2.0):
    """A report with only what vmir_drop reads, and currents given per load end."""
    devices = [{"name": "M1R"}, {"name": "MPF"}]
    if c1_pf is not None:
        devices.append({"name": "C1", "model": "cap_cmim", "pf": c1_pf})
    points = [{"nodes_v": {"end": end}} for end in (0, 1)]
    currents = {("M1R", end): m1r_ua[end] * 1e-6 for end in (0, 1)} | {("MPF", end): mpf_ua[end] * 1e-6 for end in (0, 1)}
    return {"cells": [{"name": "ldo", "devices": devices}]}, points, currents


@pytest.mark.parametrize("m1r, mpf, expected_mv", [
    ((3.0, 40.0), (3.0, 39.0), 50.0),         # M1R outgrows its feed by 1 uA: 1 uA x 100 ns / 2 pF
    ((3.0, 39.0), (3.0, 40.0), -50.0),        # the feed outgrows M1R: VMIR rises
    ((2.0, 2.0), (1.0, 1.0), 0.0),            # a constant imbalance is the EA's at both ends
])
def test_vmir_drop_against_a_hand_figure_in_both_senses(monkeypatch, m1r, mpf, expected_mv):
    report, points, currents = _vmir_case(m1r, mpf)
    monkeypatch.setattr(model, "_small_signal", lambda device, nodes, tables: {"id": currents[(device["name"], nodes["end"])]})
    assert model.vmir_drop(report, points[0], points[1], None) * 1e3 == pytest.approx(expected_mv, abs=1e-9)


def test_vmir_drop_without_c1_fails(monkeypatch):
    report, points, currents = _vmir_case((3.0, 40.0), (3.0, 39.0), c1_pf=None)
    monkeypatch.setattr(model, "_small_signal", lambda device, nodes, tables: {"id": currents[(device["name"], nodes["end"])]})
    with pytest.raises(model.ModelError, match="C1"):
        model.vmir_drop(report, points[0], points[1], None)


def test_committed_estimate_is_the_static_error_plus_the_fall_of_vmir():
    report = json.loads((ROOT / "sizing" / "ldo.json").read_text())
    for corner, figures in report["predictions"].items():
        total = figures["undershoot_static_mv"] + figures["vmir_drop_mv"]
        assert figures["undershoot_estimate_mv"] == pytest.approx(total, abs=0.02), corner


# LOWEST POLE

@pytest.mark.parametrize("pole_hz", [0.1, 37.0, 2.4e3])
def test_lowest_pole_of_a_one_pole_loop(pole_hz):
    frequencies = model.log_frequencies(*model.LOOP_BAND_HZ)
    ratios = 10 ** (88 / 20) / (1 + 1j * frequencies / pole_hz)
    assert model.lowest_pole(frequencies, ratios) == pytest.approx(pole_hz, rel=0.01)
    margin, _ = model.margin(frequencies, ratios)
    assert margin == pytest.approx(90.0, abs=0.5)


def test_the_lower_of_two_poles_is_found_in_either_order():
    frequencies = model.log_frequencies(*model.LOOP_BAND_HZ)
    for first, second in ((50.0, 5e4), (5e4, 50.0)):
        ratios = 1e4 / ((1 + 1j * frequencies / first) * (1 + 1j * frequencies / second))
        assert model.lowest_pole(frequencies, ratios) == pytest.approx(50.0, rel=0.01)


@pytest.mark.parametrize("pole_hz, placed", [(0.012, True), (0.008, False)])
def test_a_pole_just_above_and_just_below_the_first_decade(pole_hz, placed):
    frequencies = model.log_frequencies(*model.LOOP_BAND_HZ)
    ratios = 1e4 / (1 + 1j * frequencies / pole_hz)
    if placed:
        assert model.lowest_pole(frequencies, ratios) == pytest.approx(pole_hz, rel=0.01)
    else:
        with pytest.raises(model.ModelError, match="too near the sweep's start"):
            model.lowest_pole(frequencies, ratios)


def test_a_pole_too_near_the_start_or_none_fails():
    frequencies = model.log_frequencies(*model.LOOP_BAND_HZ)
    with pytest.raises(model.ModelError, match="too near the sweep's start"):
        model.lowest_pole(frequencies, 1e4 / (1 + 1j * frequencies / 5e-3))
    with pytest.raises(model.ModelError, match="never falls 3 dB"):
        model.lowest_pole(frequencies, np.full(len(frequencies), 0.5 + 0j))


def test_the_loop_testbench_starts_a_decade_below_every_predicted_pole():
    from omegapole.emit import bench
    sizing = json.loads((ROOT / "sizing" / "ldo.json").read_text())
    starts = bench.loop_starts(sizing)
    for loop, start in starts.items():
        lowest = min(figures["pole_lowest_hz"][loop] for figures in sizing["predictions"].values())
        assert start <= lowest / 10
    text = (ROOT / "benches" / "loop.sp").read_text()
    for loop, start in starts.items():
        assert f"ac dec 10 {start:g} 1e+10" in text
