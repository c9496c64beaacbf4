import json
import os

import numpy as np
import pytest

from conftest import ROOT
from omegapole import chip as chips
from omegapole import spice
from omegapole.emit import bench
from omegapole.kit import Kit

CHIP = ROOT / "chips" / "uc1.toml"
SIZING = ROOT / "sizing" / "ldo.json"
NETLIST = ROOT / "netlist" / "ldo.spice"
CORNERS = [corner.name for corner in chips.load(CHIP, ROOT).corners]

LIMIT_V = 5e-3
BENCH_ERROR_V = 0.1e-3
STEP = 7                          # I1 to eight times its light-load value
LARGE_STEP = 100                  # 50 times stays under 5 mV at both ff corners
# The zero step runs last, after the large one, so that it also shows that an op keeps nothing of the one before.
STEPS = (STEP, LARGE_STEP, 0)

# TRANSIENT
EDGE_START_S = 2e-6
EDGE_S = 100e-9
STOP_S = 20e-6
MAX_STEP_S = 1e-9
TAIL_S = 5e-6                     # the window printed at the end of the run
TRACE = "r1_tran.txt"


# DECKS

def device_vector(kit, name, kind):
    return f"@n.xdut.x{name.lower()}.{kit.device(kind).instance}[ids]"


def emitted(name):
    """The lines of an emitted regulator bench between its header and its control section."""
    if not SIZING.is_file():
        pytest.fail(f"{SIZING} not found")
    sizing = json.loads(SIZING.read_text())
    lines = bench.ldo_deck(sizing, SIZING.relative_to(ROOT).as_posix(), name).split("\n.control")[0].splitlines()
    return lines[lines.index("") + 1:]


def bench_lines(chip):
    """Sources, device under test, probe joins, options and nodesets of the dc bench."""
    lines = emitted("dc")
    load = f"ILOAD vout 0 {chip.iload_min:g}"
    if load not in lines:
        pytest.fail(f"the dc bench has no '{load}' line, so it is not at the light load")
    return lines


def transient_options(lines):
    """The options that the load-step bench adds to those of the dc bench."""
    found = [line for line in emitted("load_step") if line.startswith(".options") and line not in lines]
    if not found:
        pytest.fail("the load-step bench has no transient options")
    return found


def corner_lines(kit, corner):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} not found")
    return [
        *(kit.mos_line(flavour, corner.process) for flavour in kit.mos),
        kit.res.line(corner.res),
        kit.cap.line(corner.cap),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vin:g}",
        f".include {NETLIST}",
    ]


def dc_deck(kit, corner, lines):
    mn1, mp2, m1 = (device_vector(kit, *device) for device in (("MN1", "nmos"), ("MP2", "pmos"), ("M1", "pmos")))
    control = [
        ".control",
        "set filetype=ascii",
        f"save all {mn1} {mp2} {m1}",
        "",
        "* LIGHT LOAD",
        "op",
        f"let i_mn1 = {mn1}",
        f"let i_mp2 = {mp2}",
        f"let i_m1 = {m1}",
        "write base.raw v(vout) i_mn1 i_mp2 i_m1",
    ]
    for factor in STEPS:
        # op1 is the light-load plot, so every sink is taken from it
        control += [
            "",
            f"* SINK OF {factor} TIMES I1",
            f"let sink = {factor} * (op1.i_mn1 - op1.i_mp2)",
            "alter isink dc = $&sink",
            "op",
            f"let i_m1 = {m1}",
            "let sink = @isink[dc]",
            f"write sink_{factor}.raw v(vout) i_m1 sink",
        ]
    return "\n".join([
        f"* R1: VOUT against a step of I1 alone at {corner.name}",
        *corner_lines(kit, corner),
        *lines,
        "",
        "* SINK FROM VA1",
        "ISINK xdut.va1 0 dc 0",
        "",
        *control,
        ".endc",
        ".end",
    ])


def transient_deck(kit, corner, lines, sink):
    edge_end = EDGE_START_S + EDGE_S
    return "\n".join([
        f"* R1: VOUT after a {EDGE_S * 1e9:g} ns step of I1 alone at {corner.name}",
        *corner_lines(kit, corner),
        *lines,
        *transient_options(lines),
        "",
        "* SINK FROM VA1",
        f"ISINK xdut.va1 0 pwl(0 0 {EDGE_START_S:g} 0 {edge_end:g} {sink:.6e} {STOP_S:g} {sink:.6e})",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1n {STOP_S:g} 0 {MAX_STEP_S:g}",
        f"wrdata {TRACE} v(vout)",
        ".endc",
        ".end",
    ])


def workers(count):
    return max(1, min(count, spice.default_jobs(), len(os.sched_getaffinity(0))))


# RUNS

@pytest.fixture(scope="module")
def chip():
    return chips.load(CHIP, ROOT)


@pytest.fixture(scope="module")
def kit(chip):
    return Kit(chip.kit)


@pytest.fixture(scope="module")
def steps(chip, kit, tmp_path_factory):
    """VOUT, I(M1) and the applied sink at the light load and after each step, per corner."""
    lines = bench_lines(chip)
    folder = tmp_path_factory.mktemp("r1_dc")
    names = ("base.raw", *(f"sink_{factor}.raw" for factor in STEPS))
    jobs = [spice.Job(dc_deck(kit, corner, lines), folder / corner.name, kit, outputs=names) for corner in chip.corners]
    found = {}
    for corner, result in zip(chip.corners, spice.run_many(jobs, workers(len(jobs)))):
        points = {}
        for name, path in result.outputs.items():
            raw = spice.read_raw(path)
            # write names a let vector by its type, i(i_m1) for a current
            points[name.removesuffix(".raw")] = {plain(key): float(values[0]) for key, values in raw.items()}
        found[corner.name] = points
    return found


@pytest.fixture(scope="module")
def traces(chip, kit, steps, tmp_path_factory):
    lines = bench_lines(chip)
    folder = tmp_path_factory.mktemp("r1_tran")
    jobs = [spice.Job(transient_deck(kit, corner, lines, steps[corner.name][f"sink_{STEP}"]["sink"]),
                      folder / corner.name, kit, outputs=(TRACE,)) for corner in chip.corners]
    results = spice.run_many(jobs, workers(len(jobs)))
    return {corner.name: spice.read_wrdata(result.outputs[TRACE], ["time", "v(vout)"])
            for corner, result in zip(chip.corners, results)}


# READING

def plain(name):
    return name[2:-1] if name[:2] in ("i(", "v(") and name.endswith(")") else name


def moved(points, factor):
    return points[f"sink_{factor}"]["vout"] - points["base"]["vout"]


def recovery(time, deviation):
    """Peak deviation after the edge, and the time from the edge until VOUT stays within the limit (None if never)."""
    after = time >= EDGE_START_S
    peak = deviation[after][np.argmax(np.abs(deviation[after]))]
    outside = np.nonzero(after & (np.abs(deviation) > LIMIT_V))[0]
    if len(outside) == 0:
        return peak, 0.0
    if outside[-1] == len(time) - 1:
        return peak, None
    return peak, time[outside[-1] + 1] - EDGE_START_S


# EIGHTFOLD STEP OF I1

@pytest.mark.parametrize("corner", CORNERS)
def test_sink_reaches_m1(steps, corner):
    points = steps[corner]
    i1 = points["base"]["i_mn1"] - points["base"]["i_mp2"]
    assert points["base"]["i_m1"] == pytest.approx(i1, rel=0.01)
    assert points[f"sink_{STEP}"]["sink"] == pytest.approx(STEP * i1, rel=1e-4)
    assert points[f"sink_{STEP}"]["i_m1"] == pytest.approx((STEP + 1) * i1, rel=0.05)


@pytest.mark.parametrize("corner", CORNERS)
def test_eightfold_step_of_i1_moves_vout_by_at_most_5_mv(steps, corner):
    points = steps[corner]
    i1 = points["base"]["i_m1"]
    step = moved(points, STEP)
    print(f"\n{corner}: I1 {i1 * 1e6:.2f} to {points[f'sink_{STEP}']['i_m1'] * 1e6:.2f} uA, "
          f"VOUT {points['base']['vout']:.4f} V, moved {step * 1e3:+.3f} mV")
    assert abs(step) <= LIMIT_V


@pytest.mark.parametrize("corner", CORNERS)
def test_zero_sink_leaves_vout(steps, corner):
    step = moved(steps[corner], 0)
    print(f"\n{corner}: no sink moved VOUT by {step * 1e6:+.3f} uV")
    assert abs(step) < BENCH_ERROR_V


@pytest.mark.parametrize("corner", CORNERS)
def test_hundredfold_step_is_seen(steps, corner):
    step = moved(steps[corner], LARGE_STEP)
    print(f"\n{corner}: {LARGE_STEP} times I1 moved VOUT by {step * 1e3:+.3f} mV")
    assert abs(step) > LIMIT_V


# TRANSIENT

@pytest.mark.parametrize("corner", CORNERS)
def test_transient_step_of_i1(steps, traces, corner):
    time, vout = traces[corner]["time"], traces[corner]["v(vout)"]
    before = np.interp(EDGE_START_S, time, vout)
    peak, back = recovery(time, vout - before)
    tail = vout[time >= STOP_S - TAIL_S]
    back_text = (f"not within {LIMIT_V * 1e3:g} mV by {STOP_S * 1e6:g} us" if back is None
                 else f"within {LIMIT_V * 1e3:g} mV after {back * 1e6:.2f} us")
    print(f"\n{corner}: peak {peak * 1e3:+.2f} mV, {back_text}, "
          f"last {TAIL_S * 1e6:g} us from {(tail.min() - before) * 1e3:+.2f} to {(tail.max() - before) * 1e3:+.2f} mV")

    # the trace must start from the light-load op of the dc run
    assert abs(before - steps[corner]["base"]["vout"]) < BENCH_ERROR_V


@pytest.mark.parametrize("trace, expected", [
    ([0.0, 0.0, 4.9e-3, 0.0, 0.0], (4.9e-3, 0.0)),
    ([0.0, 0.0, -5.01e-3, 1e-3, 1e-3], (-5.01e-3, 2e-6)),
    ([0.0, 0.0, 8e-3, -3e-3, 5.01e-3], (8e-3, None)),
    ([9e-3, 0.0, 6e-3, -7e-3, 0.0], (-7e-3, 3e-6)),
])
def test_recovery_reads_the_peak_and_the_return(trace, expected):
    time = EDGE_START_S + np.array([-1e-6, 0.0, 1e-6, 2e-6, 3e-6])
    peak, back = recovery(time, np.array(trace))
    assert peak == pytest.approx(expected[0])
    if expected[1] is None:
        assert back is None
    else:
        assert back == pytest.approx(expected[1])
