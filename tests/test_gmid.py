import json
import math
import shutil

import numpy as np
import pytest

from omegapole import gmid, spice
from omegapole.kit import Kit, KitError

KIT = "ihp-sg13g2"
SMALL = gmid.Grid(
    kinds=("nmos",),
    processes=("tt",),
    temps=(27,),
    vgs_step=0.05,
    vds=(0.05, 0.1, 0.2, 0.4, 0.7, 1.0, 1.5, 2.0, 2.5, 3.3),
    vsb=(0.0,),
    lengths={"nmos": (0.45, 1.0)},
)
TINY_PMOS = gmid.Grid(
    kinds=("pmos",),
    processes=("tt",),
    temps=(27,),
    vgs_step=0.1,
    vds=(0.1, 0.5, 1.0, 2.0, 3.3),
    vsb=(0.0, 0.5),
    lengths={"pmos": (0.4,)},
)
ERRORS = {}


@pytest.fixture(scope="session")
def small_root(tmp_path_factory):
    root = tmp_path_factory.mktemp("gmid")
    gmid.build(KIT, root, jobs=2, grid=SMALL, log=lambda message: None)
    return root


@pytest.fixture(scope="session")
def table(small_root):
    return gmid.load("nmos", "tt", 27, small_root)


@pytest.fixture(scope="session")
def pmos_table(tmp_path_factory):
    root = tmp_path_factory.mktemp("gmid_pmos")
    gmid.build(KIT, root, jobs=2, grid=TINY_PMOS, log=lambda message: None)
    return gmid.load("pmos", "tt", 27, root)


def direct(kind, l_um, vgs, vds, vsb, w_um=5.0):
    sign = 1 if kind == "nmos" else -1
    name = Kit(KIT).device(kind).name
    netlist = (f"vd d 0 {sign * vds}\nvg g 0 {sign * vgs}\nvb b 0 {-sign * vsb}\n"
               f"xm1 d g 0 b {name} w={w_um}u l={l_um}u ng=1\n")
    return spice.operating_point(netlist, KIT, "tt", 27, devices=["xm1"]).devices["xm1"]


def relative_errors(values, reference):
    return {name: values[name] / reference[psp] - 1
            for name, psp in (("id", "ids"), ("gm", "gm"), ("gds", "gds"))}


# AGAINST NGSPICE
def test_grid_point_matches_direct_op(table):
    values = table.at(5, 0.45, 1.0, 1.0, 0.0)
    errors = relative_errors(values, direct("nmos", 0.45, 1.0, 1.0, 0.0))
    ERRORS["grid point"] = errors
    print("grid point errors:", {name: f"{100 * error:+.3f} %" for name, error in errors.items()})
    for name, error in errors.items():
        assert abs(error) < 0.01, name


def test_between_grid_points_matches_direct_op(table):
    # VGS halfway between 1.0 and 1.05 V, VDS between 0.7 and 1.0 V, VDS near the knee
    for vgs, vds in ((1.025, 0.85), (0.725, 0.3)):
        values = table.at(5, 0.45, vgs, vds, 0.0)
        errors = relative_errors(values, direct("nmos", 0.45, vgs, vds, 0.0))
        ERRORS[f"between VGS={vgs} VDS={vds}"] = errors
        print(f"between points VGS={vgs} VDS={vds}:",
              {name: f"{100 * error:+.3f} %" for name, error in errors.items()})
        assert abs(errors["id"]) < 0.01
        assert abs(errors["gm"]) < 0.01
        assert abs(errors["gds"]) < 0.05


def test_pmos_grid_point_matches_direct_op(pmos_table):
    values = pmos_table.at(5, 0.4, 1.2, 1.0, 0.5)
    assert values["id"] > 0 and values["vth"] > 0
    errors = relative_errors(values, direct("pmos", 0.4, 1.2, 1.0, 0.5))
    for name, error in errors.items():
        assert abs(error) < 0.01, name


def test_capacitances_match_ac_gate_current(table, tmp_path):
    values = table.at(5, 0.45, 1.0, 1.0, 0.0)
    kit = Kit(KIT)
    measured = {}
    for source in ("g", "d"):
        deck = "\n".join([
            "* gate current at 1 MHz",
            kit.mos_line("hv", "tt"),
            f"vd d 0 dc 1.0 ac {1 if source == 'd' else 0}",
            f"vg g 0 dc 1.0 ac {1 if source == 'g' else 0}",
            "vb b 0 0",
            "xm1 d g 0 b sg13_hv_nmos w=5u l=0.45u ng=1",
            ".temp 27",
            ".control",
            "ac lin 1 1e6 1e6",
            "let cg = -imag(i(vg))/(2*pi*1e6)",
            "set wr_vecnames",
            "wrdata cg.txt cg",
            ".endc",
            ".end",
        ])
        result = spice.run(deck, kit, tmp_path / source, outputs=("cg.txt",))
        measured[source] = spice.read_wrdata(result.outputs["cg.txt"])["cg"][0]
    # dQg/dVg is the terminal cgg and dQg/dVd is minus the terminal cgd.
    assert values["cgg"] == pytest.approx(measured["g"], rel=0.01)
    assert values["cgd"] == pytest.approx(-measured["d"], rel=0.01)
    assert values["cgg"] == pytest.approx(values["cgs"] + values["cgd"] + values["cgb"], rel=1e-6)


# GRID LIMITS
@pytest.mark.parametrize("axis, arguments", [
    ("vgs", (5, 0.45, -0.001, 1.0, 0.0)),
    ("vgs", (5, 0.45, 3.301, 1.0, 0.0)),
    ("vds", (5, 0.45, 1.0, 0.049, 0.0)),
    ("vds", (5, 0.45, 1.0, 3.301, 0.0)),
    ("vsb", (5, 0.45, 1.0, 1.0, 0.001)),
    ("vsb", (5, 0.45, 1.0, 1.0, -0.001)),
    ("l", (5, 0.449, 1.0, 1.0, 0.0)),
    ("l", (5, 1.001, 1.0, 1.0, 0.0)),
    ("w", (0.0, 0.45, 1.0, 1.0, 0.0)),
    ("vds", (5, 0.45, 1.0, float("nan"), 0.0)),
])
def test_request_outside_grid_fails(table, axis, arguments):
    with pytest.raises(gmid.GmidError, match=rf"^{axis} = "):
        table.at(*arguments)


def test_request_on_grid_edges_works(table):
    for arguments in ((5, 0.45, 0.0, 0.05, 0.0), (5, 1.0, 3.3, 3.3, 0.0)):
        assert table.at(*arguments)["id"] > 0


def test_between_lengths_is_bracketed(table):
    short = table.at(5, 0.45, 1.2, 1.0, 0.0)
    long = table.at(5, 1.0, 1.2, 1.0, 0.0)
    middle = table.at(5, 0.7, 1.2, 1.0, 0.0)
    assert long["id"] < middle["id"] < short["id"]
    assert short["cgg"] < middle["cgg"] < long["cgg"]


# TABLE FILES
def test_missing_table_fails(small_root):
    with pytest.raises(gmid.GmidError, match="missing"):
        gmid.load("nmos", "ss", 27, small_root)
    with pytest.raises(gmid.GmidError, match="missing"):
        gmid.load("nmos", "tt", 50, small_root)


def test_unknown_kind_and_process_fail(small_root):
    with pytest.raises(gmid.GmidError, match="unknown device kind 'npn'"):
        gmid.load("npn", "tt", 27, small_root)
    with pytest.raises(gmid.GmidError, match="no corner 'typ'"):
        gmid.load("nmos", "typ", 27, small_root)


def copy_table(small_root, tmp_path):
    name = gmid.table_name(KIT, "nmos", "tt", 27)
    shutil.copy(small_root / name, tmp_path / name)
    return tmp_path / name


def rewrite(path, change):
    with np.load(path) as archive:
        contents = {name: np.array(archive[name]) for name in archive.files}
    change(contents)
    with open(path, "wb") as stream:
        np.savez(stream, **contents)


def test_truncated_table_fails(small_root, tmp_path):
    path = copy_table(small_root, tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(gmid.GmidError, match="garbled"):
        gmid.load("nmos", "tt", 27, tmp_path)


def test_bad_json_header_fails(small_root, tmp_path):
    path = copy_table(small_root, tmp_path)
    rewrite(path, lambda contents: contents.update(header=np.array('{"kit": "ihp-sg13g2", ')))
    with pytest.raises(gmid.GmidError, match="garbled"):
        gmid.load("nmos", "tt", 27, tmp_path)


def test_header_without_axes_fails(small_root, tmp_path):
    path = copy_table(small_root, tmp_path)

    def drop_axes(contents):
        header = json.loads(str(contents["header"]))
        del header["axes"]
        contents["header"] = np.array(json.dumps(header))

    rewrite(path, drop_axes)
    with pytest.raises(gmid.GmidError, match="garbled header"):
        gmid.load("nmos", "tt", 27, tmp_path)


def test_short_array_fails(small_root, tmp_path):
    path = copy_table(small_root, tmp_path)
    rewrite(path, lambda contents: contents.update(gds=contents["gds"][:, :, :-1]))
    with pytest.raises(gmid.GmidError, match="gds has shape"):
        gmid.load("nmos", "tt", 27, tmp_path)


def test_edited_header_fails(small_root, tmp_path):
    path = copy_table(small_root, tmp_path)

    def move_axis(contents):
        header = json.loads(str(contents["header"]))
        header["axes"]["vds"][-1] = 3.5
        contents["header"] = np.array(json.dumps(header))

    rewrite(path, move_axis)
    with pytest.raises(gmid.GmidError, match="header hash does not match"):
        gmid.load("nmos", "tt", 27, tmp_path)


def write_table(root, kind="nmos", process="tt", stored_as=None, change=None, **fields):
    """A small self-consistent table written as gmid._write does, under the name of stored_as."""
    kit = Kit(KIT)
    device = kit.device(kind)
    header = {"format": gmid.FORMAT, "kit": KIT, "kind": kind, "device": device.name, "process": process,
              "section": kit.mos[device.flavour].section(process), "temp": 27, "width_um": 5.0, "ng": 1,
              "axes": {"l_um": [0.45, 1.0], "vsb": [0.0], "vds": [0.1, 1.0], "vgs": [0.0, 0.5, 1.0, 1.5]},
              "model_hash": kit.model_hash(device.flavour)}
    header.update(fields)
    header["hash"] = gmid._table_hash(header)
    arrays = {name: np.full((2, 1, 2, 4), 1e-6) for name in gmid.QUANTITIES}
    arrays["vth"] = np.full((2, 1, 2, 4), 0.5)
    if change is not None:
        change(arrays)
    stored_kind, stored_process = stored_as or (kind, process)
    path = root / gmid.table_name(KIT, stored_kind, stored_process, 27)
    gmid._write(path, header, arrays)
    return path


def test_small_written_table_loads(tmp_path):
    write_table(tmp_path)
    table = gmid.load("nmos", "tt", 27, tmp_path)
    assert table.at(5, 0.45, 0.5, 0.1, 0.0)["id"] == pytest.approx(5e-6, rel=1e-9)


def test_ss_table_under_the_tt_name_is_refused(table_root, tmp_path):
    shutil.copy(table_root / gmid.table_name(KIT, "nmos", "ss", 27), tmp_path / gmid.table_name(KIT, "nmos", "tt", 27))
    with pytest.raises(gmid.GmidError, match="holds ihp-sg13g2 nmos ss 27 C"):
        gmid.load("nmos", "tt", 27, tmp_path)


@pytest.mark.parametrize("held, asked", [
    ({"kind": "nmos", "process": "ss"}, ("nmos", "tt")),
    ({"kind": "nmos", "process": "tt"}, ("nmos", "ss")),
    ({"kind": "pmos", "process": "tt"}, ("nmos", "tt")),
])
def test_table_of_another_identity_is_refused(tmp_path, held, asked):
    write_table(tmp_path, **held, stored_as=asked)
    with pytest.raises(gmid.GmidError, match=f"holds ihp-sg13g2 {held['kind']} {held['process']} 27 C"):
        gmid.load(*asked, 27, tmp_path)


@pytest.mark.parametrize("held, inside", [({"process": "ss"}, "sg13_hv_nmos mos_ss"),
                                          ({"kind": "pmos"}, "sg13_hv_pmos mos_tt")])
def test_relabelled_table_is_refused(tmp_path, held, inside):
    # kind and process are outside the hash, so the relabelled header still hashes correctly
    path = write_table(tmp_path, **held, stored_as=("nmos", "tt"))

    def relabel(contents):
        header = json.loads(str(contents["header"]))
        header.update(kind="nmos", process="tt")
        header["hash"] = gmid._table_hash(header)
        contents["header"] = np.array(json.dumps(header))

    rewrite(path, relabel)
    with pytest.raises(gmid.GmidError, match=rf"holds ihp-sg13g2 nmos tt 27 C \({inside}\)"):
        gmid.load("nmos", "tt", 27, tmp_path)


def test_wrong_format_is_refused(tmp_path):
    write_table(tmp_path, format="omegapole-gmid-0")
    with pytest.raises(gmid.GmidError, match="format 'omegapole-gmid-0', expected omegapole-gmid-1"):
        gmid.load("nmos", "tt", 27, tmp_path)


@pytest.mark.parametrize("name", ["id", "gm", "cgg", "vth"])
@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf])
def test_non_finite_value_is_refused(tmp_path, name, value):
    write_table(tmp_path, change=lambda arrays: arrays[name].__setitem__((1, 0, 1, 2), value))
    with pytest.raises(gmid.GmidError, match=f"{name} holds values that are not finite"):
        gmid.load("nmos", "tt", 27, tmp_path)


@pytest.mark.parametrize("value", [0.0, -1e-15])
def test_id_that_is_not_positive_is_refused(tmp_path, value):
    write_table(tmp_path, change=lambda arrays: arrays["id"].__setitem__((0, 0, 0, 0), value))
    with pytest.raises(gmid.GmidError, match="id must be positive everywhere"):
        gmid.load("nmos", "tt", 27, tmp_path)


def test_id_just_above_zero_loads(tmp_path):
    write_table(tmp_path, change=lambda arrays: arrays["id"].__setitem__((0, 0, 0, 0), 1e-30))
    gmid.load("nmos", "tt", 27, tmp_path)


@pytest.mark.parametrize("field", ["device", "section", "width_um"])
def test_header_without_a_hashed_field_fails(tmp_path, field):
    path = write_table(tmp_path)

    def drop(contents):
        header = json.loads(str(contents["header"]))
        del header[field]
        contents["header"] = np.array(json.dumps(header))

    rewrite(path, drop)
    with pytest.raises(gmid.GmidError, match="garbled header"):
        gmid.load("nmos", "tt", 27, tmp_path)


def test_stale_table_fails_and_is_rebuilt(tmp_path, monkeypatch):
    source = Kit(KIT).folder / "libs.tech" / "ngspice"
    pdk = tmp_path / "pdk"
    shutil.copytree(source, pdk / KIT / "libs.tech" / "ngspice")
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    grid = gmid.Grid(kinds=("nmos",), processes=("tt",), temps=(27,), vgs_step=0.1,
                     vds=(0.1, 1.0), vsb=(0.0,), lengths={"nmos": (0.45,)})
    root = tmp_path / "tables"
    gmid.build(KIT, root, jobs=1, grid=grid, log=lambda message: None)
    gmid.load("nmos", "tt", 27, root)

    model = pdk / KIT / "libs.tech" / "ngspice" / "models" / "sg13g2_moshv_parm.lib"
    model.write_text(model.read_text() + "* edited\n")
    with pytest.raises(gmid.GmidError, match="stale"):
        gmid.load("nmos", "tt", 27, root)

    messages = []
    gmid.build(KIT, root, jobs=1, grid=grid, log=messages.append)
    assert any(message.startswith("building 1 gm/ID tables") for message in messages)
    gmid.load("nmos", "tt", 27, root)


def test_second_build_does_nothing(small_root):
    path = small_root / gmid.table_name(KIT, "nmos", "tt", 27)
    before = path.stat().st_mtime_ns
    messages = []
    paths = gmid.build(KIT, small_root, jobs=2, grid=SMALL, log=messages.append)
    assert paths == [path]
    assert messages == [f"gm/ID tables up to date in {small_root} (1 files), nothing to build"]
    assert path.stat().st_mtime_ns == before


def test_garbled_table_is_rebuilt(small_root, tmp_path):
    path = copy_table(small_root, tmp_path)
    rewrite(path, lambda contents: contents.update(cgg=contents["cgg"][:1]))
    messages = []
    gmid.build(KIT, tmp_path, jobs=2, grid=SMALL, log=messages.append)
    assert any(message.startswith("building 1") for message in messages)
    gmid.load("nmos", "tt", 27, tmp_path)


def test_changed_grid_rebuilds(small_root, tmp_path):
    path = copy_table(small_root, tmp_path)
    grid = gmid.Grid(**{**SMALL.__dict__, "vds": SMALL.vds[:-1] + (3.2,)})
    messages = []
    gmid.build(KIT, tmp_path, jobs=2, grid=grid, log=messages.append)
    assert any(message.startswith("building 1") for message in messages)
    assert gmid.load("nmos", "tt", 27, tmp_path).vds[-1] == 3.2
    assert path.exists()


def test_nokit_is_refused(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")
    with pytest.raises(gmid.GmidError, match="unknown kit 'nokit'"):
        gmid.build("nokit", tmp_path, jobs=1, grid=SMALL)
    with pytest.raises(gmid.GmidError, match="unknown kit 'nokit'"):
        gmid.load("nmos", "tt", 27, tmp_path, kit="nokit")


# GRID CHECKS
def test_bad_grids_are_refused(tmp_path):
    cases = {
        "does not divide": {"vgs_step": 0.07},
        "below the kit minimum": {"lengths": {"nmos": (0.449, 1.0)}},
        "must rise strictly": {"vds": (0.1, 0.5, 0.5)},
        "must start above 0": {"vds": (0.0, 0.5)},
        "no lengths": {"kinds": ("nmos", "pmos")},
    }
    for message, change in cases.items():
        grid = gmid.Grid(**{**SMALL.__dict__, **change})
        with pytest.raises(gmid.GmidError, match=message):
            gmid.build(KIT, tmp_path, jobs=1, grid=grid)


def test_sweep_that_leaves_the_grid_fails():
    device = Kit(KIT).device("nmos")
    grid = gmid.Grid(vgs_step=1.1, vds=(0.5, 1.0), vsb=(0.0,), lengths={"nmos": (0.45,)})
    vgs = np.tile(grid.vgs(), 2)
    vds = np.repeat(grid.vds, 4)
    data = {"v(g)": vgs, "v(d)": vds, "v(b)": np.zeros(8)}
    for param in gmid.PSP_PARAMS:
        data[f"@n.xm1.nsg13_hv_nmos[{param}]"] = np.full(8, 1e-6)
    gmid._sweep_arrays(data, device, 0.0, grid, "run")

    shifted = dict(data, **{"v(d)": vds + 0.01})
    with pytest.raises(gmid.GmidError, match="v\\(d\\) does not follow the grid"):
        gmid._sweep_arrays(shifted, device, 0.0, grid, "run")
    short = {name: values[:-1] for name, values in data.items()}
    with pytest.raises(gmid.GmidError, match="7 sweep points, expected 8"):
        gmid._sweep_arrays(short, device, 0.0, grid, "run")
    negative = dict(data, **{"@n.xm1.nsg13_hv_nmos[ids]": np.full(8, -1e-12)})
    with pytest.raises(gmid.GmidError, match="id reaches"):
        gmid._sweep_arrays(negative, device, 0.0, grid, "run")


# INVERSE LOOKUPS
@pytest.mark.parametrize("l_um", [0.45, 0.7, 1.0])
@pytest.mark.parametrize("vds", [0.3, 1.0])
def test_inverse_lookup_round_trips(table, l_um, vds):
    for current in (1e-8, 1e-6, 1e-5, 1e-4):
        vgs = table.vgs_for(current, 5, l_um, vds, 0.0)
        assert table.at(5, l_um, vgs, vds, 0.0)["id"] == pytest.approx(current, rel=0.005)


def test_inverse_lookup_outside_range_fails(table):
    with pytest.raises(gmid.GmidError, match="id = 1 A .* outside the table range"):
        table.vgs_for(1.0, 5, 0.45, 1.0, 0.0)
    with pytest.raises(gmid.GmidError, match="must be positive"):
        table.vgs_for(-1e-6, 5, 0.45, 1.0, 0.0)


def test_at_gmid_agrees_with_at(table):
    point = table.at_gmid(12, 0.45, 1.0, 0.0)
    values = table.at(1, 0.45, point["vgs"], 1.0, 0.0)
    assert point["gm_id"] == pytest.approx(12, rel=1e-6)
    assert values["gm"] / values["id"] == pytest.approx(12, rel=1e-6)
    assert point["id_w"] == pytest.approx(values["id"], rel=1e-9)
    assert point["ft"] == pytest.approx(values["gm"] / (2 * math.pi * values["cgg"]), rel=1e-9)
    assert point["gm_gds"] == pytest.approx(values["gm"] / values["gds"], rel=1e-9)
    assert point["cgg"] == pytest.approx(values["cgg"], rel=1e-9)


def test_at_gmid_orders_by_inversion(table):
    weak = table.at_gmid(18, 0.45, 1.0, 0.0)
    strong = table.at_gmid(6, 0.45, 1.0, 0.0)
    assert weak["vgs"] < strong["vgs"]
    assert weak["id_w"] < strong["id_w"]
    assert weak["ft"] < strong["ft"]
    between = table.at_gmid(12, 0.7, 1.0, 0.0)
    assert between["gm_id"] == pytest.approx(12, rel=1e-6)


def test_at_gmid_outside_range_fails(table):
    with pytest.raises(gmid.GmidError, match="gm/ID = 60 1/V is outside"):
        table.at_gmid(60, 0.45, 1.0, 0.0)
    with pytest.raises(gmid.GmidError, match="gm/ID = 0.1 1/V is outside"):
        table.at_gmid(0.1, 0.45, 1.0, 0.0)


def synthetic_table(ratio_bump):
    """A one-slice table whose gm/ID has a hump (or a dip) in weak inversion."""
    vgs = np.linspace(0.0, 2.0, 81)
    vds = np.array([0.5, 1.0])
    thermal = 0.0259 * 1.3
    current = 1e-7 * np.log1p(np.exp((vgs - 0.6) / (2 * thermal))) ** 2 + 1e-15
    gm = np.gradient(current, vgs) * (1 + ratio_bump * np.exp(-((vgs - 0.1) / 0.05) ** 2))
    arrays = {name: np.full((1, 1, 2, len(vgs)), 1e-15) for name in gmid.QUANTITIES}
    arrays["id"] = np.broadcast_to(current, (1, 1, 2, len(vgs))).copy()
    arrays["gm"] = np.broadcast_to(gm, (1, 1, 2, len(vgs))).copy()
    arrays["vth"] = np.full((1, 1, 2, len(vgs)), 0.6)
    header = {"format": gmid.FORMAT, "kit": KIT, "kind": "nmos", "device": "sg13_hv_nmos",
              "section": "mos_tt", "process": "tt", "temp": 27, "width_um": 1.0,
              "axes": {"l_um": [1.0], "vsb": [0.0], "vds": vds.tolist(), "vgs": vgs.tolist()},
              "model_hash": "synthetic"}
    header["hash"] = gmid._table_hash(header)
    return gmid.Table(header, arrays)


@pytest.mark.parametrize("bump", [0.0, 0.5, -0.5])
@pytest.mark.parametrize("gm_id", [10, 20])
def test_at_gmid_takes_the_falling_branch(bump, gm_id):
    table = synthetic_table(bump)
    point = table.at_gmid(gm_id, 1.0, 1.0, 0.0)
    assert point["gm_id"] == pytest.approx(gm_id, rel=1e-6)
    assert point["vgs"] > 0.5
