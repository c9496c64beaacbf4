import os

import numpy as np
import pytest

from omegapole import spice
from omegapole.kit import Kit, KitError

RESISTOR = """* resistor divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
{body}
.endc
.end
"""

WRITE_B = "set wr_vecnames\nwrdata out.txt v(b)"

NMOS = """vd d 0 1.0
vg g 0 1.0
vb b 0 0
xm1 d g 0 b sg13_hv_nmos w=5u l=0.45u ng=1
"""


@pytest.fixture(scope="module")
def kit():
    return Kit("ihp-sg13g2")


# KIT
def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Kit("nokit")


def test_missing_pdk_folder_is_refused(tmp_path):
    with pytest.raises(KitError, match="PDK folder"):
        Kit("ihp-sg13g2", root=tmp_path)


def test_kit_libraries(kit):
    assert kit.mos_line("hv", "ss").endswith("cornerMOShv.lib mos_ss")
    assert kit.res.section("wcs") == "res_wcs"
    assert kit.cap.section("bcs") == "cap_bcs"
    assert kit.device("nmos").lmin_um == 0.45
    assert kit.device("pmos").lmin_um == 0.4
    with pytest.raises(KitError, match="no corner 'sf'"):
        kit.mos_line("hv", "sf")
    with pytest.raises(KitError, match="unknown device kind"):
        kit.device("npn")


# RUNS
def test_spiceinit_uses_absolute_paths(kit, tmp_path):
    result = spice.run(RESISTOR.format(body=WRITE_B), kit, tmp_path, outputs=("out.txt",))
    text = (tmp_path / ".spiceinit").read_text()
    assert "set num_threads=1" in text
    assert "set rndseed=" in text
    assert "$" not in text
    assert f"setcs sourcepath = ( {kit.models} )" in text
    for path in kit.osdi:
        assert f"osdi '{path}'" in text
        assert path.is_absolute()
    data = spice.read_wrdata(result.outputs["out.txt"])
    assert data["v(b)"][0] == pytest.approx(0.5)


def test_syntax_error_fails(kit, tmp_path):
    deck = "* bad deck\nv1 a 0 1\nr1 a 0 1k 5 6\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="unknown parameter"):
        spice.run(deck, kit, tmp_path)


def test_error_inside_control_fails(kit, tmp_path):
    # ngspice exits with 0 here, so only the log shows the failure.
    with pytest.raises(spice.SpiceError, match="no such vector"):
        spice.run(RESISTOR.format(body="wrdata out.txt v(nothing)"), kit, tmp_path)


BIAS_CHECK = """* error amplifier bias check
v1 a 0 pulse(0 1 1u 1u 1u 5u 10u)
r1 a error 1k
r2 error 0 1k
.tran 0.1u 10u
.meas tran unknown_v find v(error) at=5u
{extra}
.control
run
print v(error)[3]
echo "error budget not found"
set wr_vecnames
wrdata out.txt v(error)
.endc
.end
"""


def test_failure_words_in_the_deck_own_text_pass(kit, tmp_path):
    # title, node, measure and echo all carry failure words, and ngspice echoes each of them
    result = spice.run(BIAS_CHECK.format(extra=""), kit, tmp_path, outputs=("out.txt",))
    assert "Circuit: * error amplifier bias check" in result.log
    assert "unknown_v" in result.log and "error budget not found" in result.log
    assert spice.read_wrdata(result.outputs["out.txt"])["v(error)"].max() == pytest.approx(0.5)


@pytest.mark.parametrize("extra, message", [
    (".meas tran failed_edge when v(error)=5", "out of interval"),
    ("r3 error 0 1k 5 6", "unknown parameter"),
])
def test_real_error_under_the_same_title_fails(kit, tmp_path, extra, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.run(BIAS_CHECK.format(extra=extra), kit, tmp_path)


def test_only_the_deck_own_title_is_skipped():
    deck = "* bias check\n.title error budget\n.control\necho $error\n.endc\n.end\n"
    log = ("Circuit: error budget\nCircuit: * bias check\nCircuit: * another error deck\n"
           "error\nrout_ohm = 4.0 at= 100\nError: rout_ohm = 4.0 is out of interval\n")
    assert spice.failures(log, deck) == ["Circuit: * another error deck", "error",
                                         "Error: rout_ohm = 4.0 is out of interval"]


def test_missing_output_fails(kit, tmp_path):
    with pytest.raises(spice.SpiceError, match="wrote no out.txt"):
        spice.run(RESISTOR.format(body=""), kit, tmp_path, outputs=("out.txt",))


def test_old_output_is_not_taken(kit, tmp_path):
    (tmp_path / "out.txt").write_text("stale\n")
    with pytest.raises(spice.SpiceError, match="wrote no out.txt"):
        spice.run(RESISTOR.format(body=""), kit, tmp_path, outputs=("out.txt",))


def test_timeout_fails(kit, tmp_path):
    deck = "* long transient\nv1 a 0 sin(0 1 1meg)\nr1 a 0 1k\n.control\ntran 1p 1m\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="timed out after 1 s"):
        spice.run(deck, kit, tmp_path, timeout=1)


def test_missing_ngspice_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("OMEGAPOLE_NGSPICE", "no-such-ngspice")
    with pytest.raises(spice.SpiceError, match="ngspice not found"):
        spice.run(RESISTOR.format(body=""), kit, tmp_path)


def test_run_many_keeps_order(kit, tmp_path):
    jobs = [spice.Job(RESISTOR.format(body=WRITE_B).replace("v1 a 0 1", f"v1 a 0 {value}"),
                      tmp_path / f"run{value}", kit, outputs=("out.txt",))
            for value in (3, 1, 2)]
    results = spice.run_many(jobs, workers=2, reader=_read_out)
    assert [result.data for result in results] == pytest.approx([1.5, 0.5, 1.0])


def _read_out(result):
    return float(spice.read_wrdata(result.outputs["out.txt"])["v(b)"][0])


def test_run_many_fails_on_one_bad_job(kit, tmp_path):
    good = RESISTOR.format(body=WRITE_B)
    jobs = [spice.Job(good, tmp_path / "good", kit, outputs=("out.txt",)),
            spice.Job(good.replace("r2 b 0 1k", "r2 b 0 1k 5 6"), tmp_path / "bad", kit)]
    with pytest.raises(spice.SpiceError, match="bad"):
        spice.run_many(jobs, workers=2)


def test_run_many_refuses_shared_folder(kit, tmp_path):
    job = spice.Job(RESISTOR.format(body=""), tmp_path / "same", kit)
    with pytest.raises(spice.SpiceError, match="share one run folder"):
        spice.run_many([job, job], workers=2)


def test_default_jobs(monkeypatch):
    monkeypatch.setenv("OMEGAPOLE_JOBS", "3")
    assert spice.default_jobs() == 3
    monkeypatch.delenv("OMEGAPOLE_JOBS")
    assert spice.default_jobs() == os.cpu_count()
    for value in ("0", "two"):
        monkeypatch.setenv("OMEGAPOLE_JOBS", value)
        with pytest.raises(spice.SpiceError, match="OMEGAPOLE_JOBS"):
            spice.default_jobs()


# READERS
def test_wrdata_reader_is_strict(tmp_path):
    path = tmp_path / "out.txt"
    header = " v-sweep v(a) v(b)\n"
    path.write_text(header + " 0 1 2\n" + header + " 1 3 4\n")
    data = spice.read_wrdata(path)
    assert list(data["v(b)"]) == [2.0, 4.0]

    cases = {
        "cannot parse": header + " 0 1 2\n 1 3\n",
        "cannot parse ": header + " 0 1 x2\n",
        "header differs": header + " 0 1 2\n v-sweep v(a) v(c)\n",
        "data before the header": " 0 1 2\n",
        "empty line": header + "\n 0 1 2\n",
        "no data": header,
    }
    for message, text in cases.items():
        path.write_text(text)
        with pytest.raises(spice.SpiceError, match=message.strip()):
            spice.read_wrdata(path)
    with pytest.raises(spice.SpiceError, match="output file missing"):
        spice.read_wrdata(tmp_path / "none.txt")
    path.write_text(header + " 0 1 2\n")
    with pytest.raises(spice.SpiceError, match="columns missing: v\\(z\\)"):
        spice.read_wrdata(path, columns=["v(a)", "v(z)"])


def test_raw_reader_is_strict(tmp_path):
    path = tmp_path / "op.raw"
    good = ("Title: t\nPlotname: Operating Point\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
            "Variables:\n\t0\tv(a)\tvoltage\n\t1\ti(v1)\tcurrent\nValues:\n 0\t1.0e+00\n\t-2.5e-03\n")
    path.write_text(good)
    data = spice.read_raw(path)
    assert data["i(v1)"][0] == -2.5e-3
    path.write_text(good.replace("\t-2.5e-03\n", ""))
    with pytest.raises(spice.SpiceError, match="1 values for 2 variables"):
        spice.read_raw(path)
    path.write_text(good.replace("Flags: real", "Flags: complex"))
    with pytest.raises(spice.SpiceError, match="only real data"):
        spice.read_raw(path)
    path.write_text(good.replace("-2.5e-03", "nan?"))
    with pytest.raises(spice.SpiceError, match="cannot parse"):
        spice.read_raw(path)


# OPERATING POINT
def test_operating_point_nmos(kit):
    point = spice.operating_point(NMOS, kit, "tt", 27, devices=["xm1"])
    values = point.devices["xm1"]
    assert values["vgs"] == pytest.approx(1.0)
    assert values["vds"] == pytest.approx(1.0)
    assert 1e-5 < values["ids"] < 1e-3
    assert values["gm"] > values["gds"] > 0
    assert point.nodes["g"] == pytest.approx(1.0)
    assert point.nodes["d"] == pytest.approx(1.0)


def test_operating_point_pmos_reports_magnitudes(kit):
    netlist = "vd d 0 -1.0\nvg g 0 -1.0\nvb b 0 0.5\nxm1 d g 0 b sg13_hv_pmos w=5u l=0.4u ng=1\n"
    values = spice.operating_point(netlist, kit, "tt", 27, devices=["xm1"]).devices["xm1"]
    assert values["vgs"] == pytest.approx(1.0)
    assert values["vds"] == pytest.approx(1.0)
    assert values["vsb"] == pytest.approx(0.5)
    assert values["ids"] > 0 and values["gm"] > 0


def test_operating_point_follows_process_and_temperature(kit):
    currents = {}
    for process, temp in (("ss", 27), ("ff", 27), ("tt", 0), ("tt", 85)):
        point = spice.operating_point(NMOS, kit, process, temp, devices=["xm1"])
        currents[process, temp] = point.devices["xm1"]["ids"]
    assert currents["ff", 27] > currents["ss", 27]
    assert currents["tt", 0] > currents["tt", 85]


def test_operating_point_unknown_device(kit):
    with pytest.raises(spice.SpiceError, match="xm9 not found"):
        spice.operating_point(NMOS, kit, devices=["xm9"])
    with pytest.raises(spice.SpiceError, match="not an instance"):
        spice.operating_point(NMOS, kit, devices=["vd"])
    assert np.isfinite(spice.operating_point(NMOS, kit, devices=[]).nodes["d"])
