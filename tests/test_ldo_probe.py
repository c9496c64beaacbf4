import importlib.util
import json

import pytest

from conftest import ROOT
from omegapole import spice
from omegapole.emit import probe
from omegapole.kit import Kit

SOURCES = """VIN vin 0 dc 3.3
VSS vss 0 0
VREF vref 0 0.6
IBIAS vin ibias 5e-06
ILOAD vout 0 {load}
XDUT vin vss vout vref ibias vg_drv vg x_drv x ea_drv vmir ldo
VJESSF x x_drv 0
VJEA vmir ea_drv 0
.options rshunt=1e12 gminsteps=0
{nodesets}
.temp 27
"""


@pytest.fixture(scope="module")
def post():
    spec = importlib.util.spec_from_file_location("loop_post", ROOT / "benches" / "loop_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _head(title, kit, load):
    from omegapole.ldo import size
    report = json.loads((ROOT / "sizing" / "ldo.json").read_text())
    return "\n".join([f"* {title}", *kit.lib_lines("tt", "typ"), (ROOT / "netlist" / "ldo.spice").read_text(),
                      SOURCES.format(load=load, nodesets=".nodeset " + size.nodeset_line(report, 3.3))])


@pytest.mark.parametrize("load", [1e-4, 5e-3])
def test_tian_agrees_with_a_plain_break_of_the_main_loop(post, tmp_path, load):
    """The main loop breaks between the E-SSF output and the gates of MP and MPS. The gates are a
    capacitive load and the E-SSF output is low-ohmic, so a plain voltage injection through a large
    capacitor, with the DC path kept by a large inductor, must give nearly the same loop gain."""
    kit = Kit("ihp-sg13g2")
    tian = "\n".join([_head("main loop, Tian's probe", kit, load), *probe.tian_elements("main", "vg_drv", "vg"),
                      ".control", *probe.tian_control(["main"], [load], "ILOAD", points=20), ".endc", ".end"])
    spice.run(tian, kit, tmp_path / "tian", outputs=("loop_main_0.txt",))
    frequencies, ratios = post.read_loop(tmp_path / "tian" / "loop_main_0.txt")
    tian_pm, tian_ugf = post.margin(frequencies, ratios, "tian")

    plain = "\n".join([_head("main loop, plain break", kit, load),
                       "LBREAK vg_drv vg 1e6", "CINJECT vg inject 1", "VINJECT inject 0 dc 0 ac 1",
                       ".control", "ac dec 20 1 10e9", "set wr_singlescale", "set wr_vecnames",
                       "let t_re = real(-v(vg_drv) / v(vg))", "let t_im = imag(-v(vg_drv) / v(vg))",
                       "wrdata plain.txt t_re t_im", ".endc", ".end"])
    spice.run(plain, kit, tmp_path / "plain", outputs=("plain.txt",))
    data = spice.read_wrdata(tmp_path / "plain" / "plain.txt")
    plain_ratios = [complex(re, im) for re, im in zip(data["t_re"], data["t_im"])]
    plain_pm, plain_ugf = post.margin(list(data["frequency"]), plain_ratios, "plain")

    print(f"load {load:g} A: Tian {tian_pm:.2f} deg at {tian_ugf:.4g} Hz, plain {plain_pm:.2f} deg at {plain_ugf:.4g} Hz")
    assert tian_pm == pytest.approx(plain_pm, abs=3.0)
    assert tian_ugf == pytest.approx(plain_ugf, rel=0.05)
