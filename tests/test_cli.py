"""Command-line tests."""

import subprocess
import sys
from pathlib import Path

from tests import conftest

ROOT = Path(__file__).resolve().parents[1]


def run_cli(tmp_path, text, step="size"):
    design = tmp_path / "designs/case.toml"
    design.parent.mkdir(parents=True, exist_ok=True)
    design.write_text(text)
    env = {"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin", "PDK_ROOT": str(conftest.KIT.parent)}
    return subprocess.run([sys.executable, "-m", "leida.cli", step, "designs/case.toml"],
                          cwd=tmp_path, env=env, capture_output=True, text=True)


def proving():
    return (ROOT / "designs/proving.toml").read_text()


def test_garbled_design_writes_nothing(tmp_path):
    result = run_cli(tmp_path, proving().replace("[loop]", "[loop"))
    assert result.returncode == 2
    assert "not valid TOML" in result.stderr
    assert not (tmp_path / "build").exists()


def test_missing_field_is_named(tmp_path):
    result = run_cli(tmp_path, proving().replace("osr = 16\n", ""))
    assert result.returncode == 2
    assert "loop.osr: missing" in result.stderr
    assert not (tmp_path / "build").exists()


def test_out_of_range_field_is_named(tmp_path):
    result = run_cli(tmp_path, proving().replace("vdd_max = 1.98", "vdd_max = 1.99"), step="run")
    assert result.returncode == 2
    assert "supply.vdd_max" in result.stderr
    assert not (tmp_path / "build").exists()


def test_wrong_kit_is_named(tmp_path):
    result = run_cli(tmp_path, proving().replace('kit = "sky130A"', 'kit = "nokit"'), step="layout")
    assert result.returncode == 2
    assert "design.kit" in result.stderr
    assert not (tmp_path / "build").exists()


def test_check_prints_the_design(tmp_path):
    result = run_cli(tmp_path, proving(), step="check")
    assert result.returncode == 0
    assert "order 3, 3 bits, OSR 16" in result.stdout
    assert not (tmp_path / "build").exists()


def test_realize_holds_every_candidate(tmp_path):
    result = run_cli(tmp_path, proving(), step="realize")
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("pulse response within") == 5
    assert not (tmp_path / "build").exists()
