"""DAC Monte Carlo figure tests."""

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/dac_mc_post.py"
spec = importlib.util.spec_from_file_location("dac_mc_post", SCRIPT)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def log_text(currents):
    return "\n".join(f"unit_current_{unit} = {value:.6e}" for unit, value in enumerate(currents)) + "\n"


def test_errors_by_hand():
    # Unit 2 is 7 % high: the mean is 1 % high, so unit 2 reads 6/1.01 %
    currents = [1.0] * 7
    currents[2] = 1.07
    errors = post.unit_errors(currents)
    scale = math.sqrt(7 / 6)
    assert errors[2] == pytest.approx(100 * (1.07 / 1.01 - 1) * scale)
    assert errors[0] == pytest.approx(100 * (1 / 1.01 - 1) * scale)
    print(f"unit 2 error {errors[2]:.4f} %, others {errors[0]:.4f} %")


def test_seed_picks_unit():
    currents = [1.0, 1.0, 1.0, 1.07, 1.0, 1.0, 1.0]
    for seed in (3, 10, 38):
        assert post.figures(log_text(currents), seed)["unit_error_pct"] > 5
    assert post.figures(log_text(currents), 4)["unit_error_pct"] < 0


def test_largest_error_in_both_orders():
    # The largest magnitude is a low unit, placed first and then last
    low_first = [0.95, 1.02, 1.0, 1.0, 1.0, 1.0, 1.0]
    low_last = list(reversed(low_first))
    for currents in (low_first, low_last):
        errors = post.unit_errors(currents)
        assert post.figures(log_text(currents), 0)["max_unit_error_pct"] == pytest.approx(max(map(abs, errors)))
        assert post.figures(log_text(currents), 0)["max_unit_error_pct"] == pytest.approx(-min(errors))


def test_missing_unit_fails():
    text = log_text([1.0] * 6)
    with pytest.raises(ValueError, match="no current"):
        post.figures(text, 0)


def test_garbled_value_fails():
    text = log_text([1.0] * 7).replace("unit_current_4 = 1.000000e+00", "unit_current_4 = nan-ish")
    with pytest.raises(ValueError, match="unreadable"):
        post.figures(text, 0)


def test_negative_current_fails():
    with pytest.raises(ValueError, match="positive"):
        post.figures(log_text([1.0] * 6 + [-1.0]), 0)


def test_repeated_unit_fails():
    with pytest.raises(ValueError, match="twice"):
        post.figures(log_text([1.0] * 7) + "unit_current_3 = 1.0\n", 0)


def run_script(tmp_path, text, seed="5"):
    (tmp_path / "run.log").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_SEED=seed)
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    result = run_script(tmp_path, log_text([7.1e-6, 7.12e-6, 7.09e-6, 7.1e-6, 7.11e-6, 7.1e-6, 7.08e-6]))
    assert result.returncode == 0
    assert "unit_error_pct = " in result.stdout and "max_unit_error_pct = " in result.stdout


def test_script_fails_without_log(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_SEED="1")
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    assert result.returncode != 0 and "missing" in result.stderr


def test_script_fails_without_seed(tmp_path):
    (tmp_path / "run.log").write_text(log_text([1.0] * 7))
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_SEED"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    assert result.returncode != 0
