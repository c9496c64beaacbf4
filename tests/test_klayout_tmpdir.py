import os
import subprocess

from test_layout import environment, klayout

ROUNDS = 10
RUNS = 4                            # started together in every round

DRAW = """
import tempfile

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
cell = layout.create_cell("cmim", "SG13_dev", {"w": "2u", "l": "2u"})
print("DRAWN %s %d %s" % (cell.name, cell.bbox().area(), tempfile.gettempdir()))
"""


def start(script, folder):
    env = environment(folder)
    process = subprocess.Popen([klayout(), "-zz", "-r", str(script)], cwd=folder, env=env,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    return env["TMPDIR"], process


def finish(scratch, process):
    """The fault of one run, or None when it drew its cell in its own temporary folder."""
    try:
        stdout, stderr = process.communicate(timeout=300)
    except subprocess.TimeoutExpired:
        process.kill()
        stdout, stderr = process.communicate()
        return "no exit after 300 s: " + stdout + stderr
    if process.returncode != 0:
        return "exit %d: %s" % (process.returncode, stdout + stderr)
    drawn = [line.split() for line in stdout.splitlines() if line.startswith("DRAWN ")]
    if len(drawn) != 1 or len(drawn[0]) != 4:
        return "no cell drawn: " + stdout + stderr
    _, name, area, folder = drawn[0]
    if name != "cmim" or int(area) <= 0:
        return "empty cell: " + stdout
    if not os.path.samefile(folder, scratch):
        return "temporary folder %s, not %s" % (folder, scratch)
    return None


# CONCURRENT RUNS
def test_concurrent_runs_load_the_kit_library(tmp_path):
    script = tmp_path / "draw.py"
    script.write_text(DRAW)

    faults = []
    for _ in range(ROUNDS):
        runs = [start(script, tmp_path) for _ in range(RUNS)]
        faults += [fault for fault in (finish(*run) for run in runs) if fault is not None]

    assert not faults, "%d of %d runs failed:\n%s" % (len(faults), ROUNDS * RUNS, "\n".join(faults))
