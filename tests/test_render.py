import shutil
import subprocess

import pytest

from conftest import ROOT
from test_layout import environment

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def render(gds, cell, png):
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not on PATH; the floorplan render needs it")
    command = [klayout, "-zz", "-r", "layout/render.py", "-rd", f"gds={gds}", "-rd", f"cell={cell}",
               "-rd", f"png={png}", "-rd", "width=400"]
    return subprocess.run(command, cwd=ROOT, env=environment(png.parent), capture_output=True, text=True,
                          timeout=300)


def test_png_is_written(tmp_path):
    gds = ROOT / "build" / "gds" / "ldo_pass.gds"
    if not gds.is_file():
        pytest.fail(f"no {gds}: run 'make layout' first")
    png = tmp_path / "ldo_pass.png"
    result = render(gds, "ldo_pass", png)
    assert result.returncode == 0, result.stdout + result.stderr
    assert png.stat().st_size > len(PNG_SIGNATURE)
    assert png.read_bytes()[:8] == PNG_SIGNATURE


def test_missing_gds_fails(tmp_path):
    png = tmp_path / "missing.png"
    result = render(tmp_path / "missing.gds", "ldo_pass", png)
    assert result.returncode != 0
    assert "missing.gds" in result.stderr
    assert not png.exists()
