import json
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "rout_err.py"


def _run(tmp_path, log_text, prediction, corner="ss_hot"):
    run = tmp_path / "run"
    run.mkdir()
    if log_text is not None:
        (run / "run.log").write_text(log_text)
    (tmp_path / "sizing").mkdir()
    if prediction is not None:
        (tmp_path / "sizing" / "ldo_essf.json").write_text(prediction)
    env = {"SIGNOFF_CORNER": corner, "SIGNOFF_DIR": str(run), "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(SCRIPT), "ldo_essf"], cwd=tmp_path, env=env,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def _prediction(letter, full=5.0, corner="ss_hot"):
    return json.dumps({"predictions": {corner: {"rout_eq_ohm": letter, "rout_full_ohm": full}}})


LOG = "Doing analysis at TEMP = 85\nrout_ohm            =  4.000000e+00 at= 1.000000e+03\n"


@pytest.mark.parametrize("letter, expected", [(5.204, 30.1), (2.796, 30.1), (5.196, 29.9), (2.804, 29.9)])
def test_error_just_either_side_of_the_row_in_both_senses(tmp_path, letter, expected):
    code, figures, _ = _run(tmp_path, LOG, _prediction(letter))
    assert code == 0
    assert figures["rout_err_pct"] == pytest.approx(expected, abs=1e-6)
    assert figures["rout_eq_ohm"] == pytest.approx(letter)


def test_full_expression_is_printed_beside(tmp_path):
    code, figures, _ = _run(tmp_path, LOG, _prediction(3.0, full=4.4))
    assert code == 0
    assert figures["rout_full_ohm"] == pytest.approx(4.4)
    assert figures["rout_full_err_pct"] == pytest.approx(10.0)


def test_missing_prediction_file_fails(tmp_path):
    code, figures, stderr = _run(tmp_path, LOG, None)
    assert code != 0 and not figures and "not found" in stderr


def test_garbled_prediction_file_fails(tmp_path):
    code, figures, stderr = _run(tmp_path, LOG, '{"predictions": {"ss_hot": ')
    assert code != 0 and not figures and "not JSON" in stderr


def test_prediction_for_another_corner_fails(tmp_path):
    code, figures, stderr = _run(tmp_path, LOG, _prediction(3.0, corner="tt"))
    assert code != 0 and not figures and "ss_hot" in stderr


def test_negative_prediction_fails(tmp_path):
    code, figures, _ = _run(tmp_path, LOG, _prediction(-3.0))
    assert code != 0 and not figures


def test_missing_log_fails(tmp_path):
    code, figures, stderr = _run(tmp_path, None, _prediction(3.0))
    assert code != 0 and not figures and "run.log" in stderr


@pytest.mark.parametrize("log_text", ["no figure here\n", LOG + LOG, "rout_ohm = failed\n", "rout_ohm = -2.0\n"])
def test_absent_doubled_or_garbled_figure_fails(tmp_path, log_text):
    code, figures, _ = _run(tmp_path, log_text, _prediction(3.0))
    assert code != 0 and not figures
