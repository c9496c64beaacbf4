import json
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "rout_err.py"

# measured figures of the bench log, and predictions that sit close to them
MEASURED = {"rout_ohm": 4.0, "zout_fc_light_ohm": 200.0, "rout_heavy_ohm": 500.0, "zout_fc_heavy_ohm": 800.0}
PREDICTED = {"rout_eq_ohm": 3.0, "rout_full_ohm": 5.0, "rout_eq_heavy_ohm": 520.0, "rout_full_heavy_ohm": 450.0,
             "zout_fc_light_ohm": 210.0, "zout_fc_heavy_ohm": 760.0}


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


def _log(skip=(), **values):
    """A bench log as ngspice's meas writes it, with some figures changed or left out."""
    values = {name: values.get(name, value) for name, value in MEASURED.items() if name not in skip}
    lines = ["Doing analysis at TEMP = 85.000000 and TNOM = 27.000000"]
    lines += [f"{name:<20}=  {value:.6e}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def _prediction(letter=None, full=None, corner="ss_hot", skip=(), **values):
    figures = dict(PREDICTED, **values)
    if letter is not None:
        figures["rout_eq_ohm"] = letter
    if full is not None:
        figures["rout_full_ohm"] = full
    figures = {name: value for name, value in figures.items() if name not in skip}
    return json.dumps({"predictions": {corner: figures}})


def _raw_prediction(name, literal):
    """JSON text as written, for literals such as 1e999 that json.dumps never writes."""
    fields = {key: json.dumps(value) for key, value in PREDICTED.items()}
    fields[name] = literal
    body = ", ".join(f'"{key}": {value}' for key, value in fields.items())
    return f'{{"predictions": {{"ss_hot": {{{body}}}}}}}'


LOG = _log()


# LIGHT-LOAD BIAS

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


# FULL-LOAD BIAS AND CROSSOVER

NEW_FIGURES = [("rout_heavy_err_pct", "rout_eq_heavy_ohm", "rout_heavy_ohm"),
               ("rout_full_heavy_err_pct", "rout_full_heavy_ohm", "rout_heavy_ohm"),
               ("zout_fc_light_err_pct", "zout_fc_light_ohm", "zout_fc_light_ohm"),
               ("zout_fc_heavy_err_pct", "zout_fc_heavy_ohm", "zout_fc_heavy_ohm")]


@pytest.mark.parametrize("factor, expected", [(1.301, 30.1), (0.699, 30.1), (1.299, 29.9), (0.701, 29.9)])
@pytest.mark.parametrize("figure, prediction, measurement", NEW_FIGURES)
def test_new_error_just_either_side_of_30_pct_in_both_senses(tmp_path, figure, prediction, measurement,
                                                             factor, expected):
    predicted = MEASURED[measurement] * factor
    code, figures, _ = _run(tmp_path, LOG, _prediction(**{prediction: predicted}))
    assert code == 0
    assert figures[figure] == pytest.approx(expected, abs=1e-6)
    # the light-load figure stays where it was
    assert figures["rout_err_pct"] == pytest.approx(25.0)


def test_each_figure_is_judged_against_its_own_measurement(tmp_path):
    code, figures, _ = _run(tmp_path, LOG, _prediction())
    assert code == 0
    assert figures["rout_heavy_err_pct"] == pytest.approx(4.0)
    assert figures["rout_full_heavy_err_pct"] == pytest.approx(10.0)
    assert figures["zout_fc_light_err_pct"] == pytest.approx(5.0)
    assert figures["zout_fc_heavy_err_pct"] == pytest.approx(5.0)
    assert figures["rout_eq_heavy_ohm"] == pytest.approx(520.0)
    assert figures["rout_full_heavy_ohm"] == pytest.approx(450.0)
    assert figures["zout_fc_light_model_ohm"] == pytest.approx(210.0)
    assert figures["zout_fc_heavy_model_ohm"] == pytest.approx(760.0)
    # the bench's own figures are left to the bench
    assert "zout_fc_light_ohm" not in figures and "zout_fc_heavy_ohm" not in figures


# MISSING AND GARBLED INPUTS

def test_missing_prediction_file_fails(tmp_path):
    code, figures, stderr = _run(tmp_path, LOG, None)
    assert code != 0 and not figures and "not found" in stderr


def test_garbled_prediction_file_fails(tmp_path):
    code, figures, stderr = _run(tmp_path, LOG, '{"predictions": {"ss_hot": ')
    assert code != 0 and not figures and "not JSON" in stderr


def test_prediction_for_another_corner_fails(tmp_path):
    code, figures, stderr = _run(tmp_path, LOG, _prediction(3.0, corner="tt"))
    assert code != 0 and not figures and "ss_hot" in stderr


@pytest.mark.parametrize("name", list(PREDICTED))
def test_missing_prediction_fails(tmp_path, name):
    # a sizing report from before the full-load bias lacks the new figures
    code, figures, stderr = _run(tmp_path, LOG, _prediction(skip=(name,)))
    assert code != 0 and not figures and name in stderr


def test_negative_prediction_fails(tmp_path):
    code, figures, _ = _run(tmp_path, LOG, _prediction(-3.0))
    assert code != 0 and not figures


def test_missing_log_fails(tmp_path):
    code, figures, stderr = _run(tmp_path, None, _prediction(3.0))
    assert code != 0 and not figures and "run.log" in stderr


def test_log_without_figures_fails(tmp_path):
    code, figures, _ = _run(tmp_path, "no figure here\n", _prediction(3.0))
    assert code != 0 and not figures


@pytest.mark.parametrize("name", list(MEASURED))
def test_each_missing_measurement_fails(tmp_path, name):
    code, figures, stderr = _run(tmp_path, _log(skip=(name,)), _prediction())
    assert code != 0 and not figures and f"'{name} = ...'" in stderr


@pytest.mark.parametrize("name", list(MEASURED))
def test_each_doubled_measurement_fails(tmp_path, name):
    code, figures, stderr = _run(tmp_path, LOG + f"{name} = 1.0\n", _prediction())
    assert code != 0 and not figures and "found 2" in stderr


@pytest.mark.parametrize("name", list(MEASURED))
@pytest.mark.parametrize("value", ["failed", "0", "-2.0", "nan", "inf"])
def test_each_garbled_or_non_positive_measurement_fails(tmp_path, name, value):
    log_text = _log(skip=(name,)) + f"{name} = {value}\n"
    code, figures, stderr = _run(tmp_path, log_text, _prediction())
    assert code != 0 and not figures and name in stderr


@pytest.mark.parametrize("log_text", ["rout_ohm = 0\n", "rout_ohm = nan\n", "rout_ohm = inf\n", "rout_ohm = 1e999\n"])
def test_zero_or_non_finite_measurement_fails(tmp_path, log_text):
    code, figures, stderr = _run(tmp_path, _log(skip=("rout_ohm",)) + log_text, _prediction(3.0))
    assert code != 0 and not figures and "positive and finite" in stderr


def test_tiny_positive_measurement_passes(tmp_path):
    code, figures, _ = _run(tmp_path, _log(rout_ohm=1e-9), _prediction(3.0))
    assert code == 0 and figures["rout_eq_ohm"] == pytest.approx(3.0)


@pytest.mark.parametrize("value", ["true", "false", '"3.0"', "null"])
@pytest.mark.parametrize("name", list(PREDICTED))
def test_prediction_that_is_not_a_number_fails(tmp_path, value, name):
    code, figures, stderr = _run(tmp_path, LOG, _raw_prediction(name, value))
    assert code != 0 and not figures and "not a number" in stderr and name in stderr


@pytest.mark.parametrize("value", ["1e999", "-1e999", "Infinity", "NaN"])
@pytest.mark.parametrize("name", list(PREDICTED))
def test_non_finite_prediction_fails(tmp_path, value, name):
    code, figures, stderr = _run(tmp_path, LOG, _raw_prediction(name, value))
    assert code != 0 and not figures and "positive and finite" in stderr and name in stderr


@pytest.mark.parametrize("value", [0, -2.0])
@pytest.mark.parametrize("name", list(PREDICTED))
def test_non_positive_prediction_beside_valid_ones_fails(tmp_path, name, value):
    code, figures, stderr = _run(tmp_path, LOG, _prediction(**{name: value}))
    assert code != 0 and not figures and name in stderr


@pytest.mark.parametrize("name", ["SIGNOFF_CORNER", "SIGNOFF_DIR"])
def test_missing_signoff_variable_fails(tmp_path, name):
    code, figures, stderr = _run(tmp_path, LOG, _prediction(3.0), unset=(name,))
    assert code != 0 and not figures and name in stderr
