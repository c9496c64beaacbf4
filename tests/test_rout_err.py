import json
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "rout_err.py"


def _run(tmp_path, log_text, prediction, corner="ss_hot", unset=()):
    run = tmp_path / "run"
    run.mkdir()
    if log_text is not None:
        (run / "run.log").write_text(log_text)
    (tmp_path / "sizing").mkdir()
    if prediction is not None:
        (tmp_path / "sizing" / "ldo_essf.json").write_text(prediction)
    env = {"SIGNOFF_CORNER": corner, "SIGNOFF_DIR": str(run), "PATH": "/usr/bin:/bin"}
    for name in unset:
        del env[name]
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


@pytest.mark.parametrize("log_text", ["rout_ohm = 0\n", "rout_ohm = nan\n", "rout_ohm = inf\n", "rout_ohm = 1e999\n"])
def test_zero_or_non_finite_measurement_fails(tmp_path, log_text):
    code, figures, stderr = _run(tmp_path, log_text, _prediction(3.0))
    assert code != 0 and not figures and "positive and finite" in stderr


def test_tiny_positive_measurement_passes(tmp_path):
    code, figures, _ = _run(tmp_path, "rout_ohm = 1e-9\n", _prediction(3.0))
    assert code == 0 and figures["rout_eq_ohm"] == pytest.approx(3.0)


def _raw_prediction(letter, full):
    """JSON text as written, for literals such as 1e999 that json.dumps never writes."""
    return f'{{"predictions": {{"ss_hot": {{"rout_eq_ohm": {letter}, "rout_full_ohm": {full}}}}}}}'


@pytest.mark.parametrize("value", ["true", "false", '"3.0"', "null"])
@pytest.mark.parametrize("place", ["equation", "full"])
def test_prediction_that_is_not_a_number_fails(tmp_path, value, place):
    prediction = _raw_prediction(value, 4.0) if place == "equation" else _raw_prediction(3.0, value)
    code, figures, stderr = _run(tmp_path, LOG, prediction)
    assert code != 0 and not figures and "not a number" in stderr


@pytest.mark.parametrize("value", ["1e999", "-1e999", "Infinity", "NaN"])
@pytest.mark.parametrize("place", ["equation", "full"])
def test_non_finite_prediction_fails(tmp_path, value, place):
    prediction = _raw_prediction(value, 4.0) if place == "equation" else _raw_prediction(3.0, value)
    code, figures, stderr = _run(tmp_path, LOG, prediction)
    assert code != 0 and not figures and "positive and finite" in stderr


@pytest.mark.parametrize("full", [0, -2.0])
def test_non_positive_full_expression_beside_a_valid_equation_fails(tmp_path, full):
    code, figures, stderr = _run(tmp_path, LOG, _prediction(3.0, full=full))
    assert code != 0 and not figures and "rout_full_ohm" in stderr


@pytest.mark.parametrize("name", ["SIGNOFF_CORNER", "SIGNOFF_DIR"])
def test_missing_signoff_variable_fails(tmp_path, name):
    code, figures, stderr = _run(tmp_path, LOG, _prediction(3.0), unset=(name,))
    assert code != 0 and not figures and name in stderr
