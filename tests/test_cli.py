"""Command-line tests."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from tests import conftest

from leida import cli
from leida.design import load_design
from leida.outputs import Outputs
from leida.flow.size import StepError, integrator_cap
from leida.system.targets import from_needs

STEPS = ["check", "realize", "system", "size", "netlist", "layout", "run", "bench"]

ROOT = Path(__file__).resolve().parents[1]

# A loop record that holds only what the sizing reads: the scaled first coefficient (0.5 of the input into the
# first state), the tuning range and the opamp targets
LOOP_RECORD = ('{"scaling": {"abcd": [[1.0, 0.0, 0.0, 0.5, -0.5]]}, "tuning": {"low": 0.69, "high": 1.47, "bits": 5}, '
               '"opamp_targets": {"dc_gain": {"target_db": 57.0}, "ugf": {"target_hz": 115e6}}}\n')


def run_cli(tmp_path, text, step="size", extra=()):
    design = tmp_path / "designs/case.toml"
    design.parent.mkdir(parents=True, exist_ok=True)
    design.write_text(text)
    conftest.copy_beside(design)
    env = {"PYTHONPATH": str(ROOT), "PATH": os.environ["PATH"], "PDK_ROOT": str(conftest.KIT.parent)}
    return subprocess.run([sys.executable, "-m", "leida.cli", step, "designs/case.toml", *extra],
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


@pytest.mark.parametrize("step, cells", [("netlist", "opamp"), ("run", "opamp"), ("layout", ","), ("layout", "")])
def test_cells_only_name_cells_of_the_layout_step(tmp_path, step, cells):
    result = run_cli(tmp_path, proving(), step=step, extra=("--cells", cells))
    print(result.stderr)
    assert result.returncode == 2
    assert "--cells names one or more cells, and only for the layout step" in result.stderr
    assert not (tmp_path / "build").exists()


def test_wrong_kit_is_named(tmp_path):
    result = run_cli(tmp_path, proving().replace('kit = "sky130A"', 'kit = "nokit"'), step="layout")
    assert result.returncode == 2
    assert "design.kit" in result.stderr
    assert not (tmp_path / "build").exists()


@pytest.mark.kit
def test_check_prints_the_design(tmp_path):
    result = run_cli(tmp_path, proving(), step="check")
    assert result.returncode == 0
    assert "order 3, 3 bits, OSR 16" in result.stdout
    assert not (tmp_path / "build").exists()


@pytest.mark.kit
def test_realize_holds_every_candidate(tmp_path):
    result = run_cli(tmp_path, proving(), step="realize")
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("pulse response within") == 5
    assert not (tmp_path / "build").exists()


# Bad input is refused before anything is written

@pytest.mark.parametrize("step", STEPS)
def test_binary_file_is_one_line_naming_the_file(tmp_path, step):
    design = tmp_path / "designs/case.toml"
    design.parent.mkdir(parents=True)
    design.write_bytes(bytes(range(256)) * 8)
    env = {"PYTHONPATH": str(ROOT), "PATH": os.environ["PATH"], "PDK_ROOT": str(conftest.KIT.parent)}
    result = subprocess.run([sys.executable, "-m", "leida.cli", step, "designs/case.toml"],
                            cwd=tmp_path, env=env, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1 and "designs/case.toml" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "build").exists()


def test_name_outside_build_is_refused(tmp_path):
    result = run_cli(tmp_path / "work", proving().replace('name = "proving"', 'name = "../../escaped"'),
                     step="system")
    print(result.stderr)
    assert result.returncode == 2
    assert "design.name" in result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["work"]
    assert not (tmp_path / "work/build").exists()


@pytest.mark.parametrize("field, old, new", [
    ("dac.subunits", "subunits = 4", "subunits = 3"),
    ("system.h_inf", "quantizer_bits = 3", "quantizer_bits = 1"),
    ("loop.osr", "osr = 16", "osr = 4096"),
    ("system.h_inf", "order = 3", "order = 60"),
    ("system.h_inf", "order = 3", "order = 8"),
    ("loop.clock_hz", "clock_hz = 20e6", "clock_hz = 1e15"),
])
@pytest.mark.kit
def test_check_refuses_what_would_fail_later(tmp_path, field, old, new):
    text = proving().replace(old, new)
    if new == "quantizer_bits = 1":
        text = text.replace("units = 7", "units = 1")
    result = run_cli(tmp_path, text, step="check")
    print(result.stderr)
    assert result.returncode == 2
    assert f"leida: {field}: " in result.stderr
    assert not (tmp_path / "build").exists()


@pytest.mark.kit
def test_failed_sizing_leaves_no_output(tmp_path):
    # A VDSAT limit of 20 mV can't be met, so the DAC sizing stops after its first ngspice runs
    build = tmp_path / "build/case"
    build.mkdir(parents=True)
    (build / "loop.json").write_text(LOOP_RECORD)
    result = run_cli(tmp_path, proving().replace('name = "proving"', 'name = "case"')
                     .replace("vdsat_max_v = 0.45", "vdsat_max_v = 0.02"), step="size")
    print(result.stdout[-2000:], result.stderr)
    assert result.returncode == 1
    assert "VDSAT" in result.stderr
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["case"]
    assert sorted(path.name for path in build.iterdir()) == ["loop.json"]


# Outputs of each design apart

def test_output_paths_of_two_designs_share_nothing():
    from leida.outputs import Outputs

    first, second = Outputs.of("first"), Outputs.of("second")
    names = [name for name, value in vars(Outputs).items() if isinstance(value, property)]
    assert len(names) >= 8
    paths = [(getattr(first, name), getattr(second, name)) for name in names]
    paths.append((first.datasheet("dac_array"), second.datasheet("dac_array")))
    for mine, theirs in paths:
        print(f"{mine} against {theirs}")
        assert mine != theirs
        assert mine.is_relative_to(Path("build/first"))
        assert theirs.is_relative_to(Path("build/second"))


class FakeDesigner:
    """Stands in for the loop study so that the report's folder can be checked in seconds."""

    signal_bin, signal_hz, residual_max, drift_hot, drift_cold = 127, 155e3, 0.01, 0.92, 1.11
    span_low, span_high, signoff_drift_hot, signoff_drift_cold = 0.68, 1.45, 1.0, 1.0
    tuning = type("Tuning", (), {"low": 0.7, "high": 1.5})

    def __init__(self, design, log):
        self.name = design.name
        self.rows = design.rows
        self.chosen = type("Chosen", (), {"h_inf": 2.0, "cells": {"x1": {"sndr_peak_db": 70.0}},
                                          "loop_filter": type("Filter", (), {"k0": -0.5})})

    def study(self):
        return []

    def choose(self, candidates):
        return self.chosen

    def opamp_targets(self, chosen):
        targets = from_needs(30.0, 60e6, "x1.445 tuned", self.rows)
        targets["search"] = {"amplitudes_dbfs": [-2.0, -1.5, -1.0], "study_opamp_loss_db": {"x1.445 tuned": 0.9},
                             "ideal_peak_db": {"x1.445 tuned": 74.8}, "runs": 39, "runs_max": 40,
                             "near_ideal_opamp": {"dc_gain_db": 100.0, "ugf_hz": 640e6, "peak_db": 74.1}}
        return targets

    def record(self, chosen):
        return {"design": self.name, "sndr_ideal_peak_db": 73.0}


def fake_section(designer, candidates, chosen, record, folder, command):
    folder.mkdir(parents=True, exist_ok=True)
    for plot in ("ntf.png", "psd.png", "sndr.png"):
        (folder / plot).write_text(f"{plot} of {designer.name}\n")
    return f"made by {command}\n"


@pytest.mark.kit
def test_reports_of_two_designs_stay_apart(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr("leida.flow.system.SystemDesign", FakeDesigner)
    monkeypatch.setattr("leida.flow.system.system_section", fake_section)
    for name in ("first", "second"):
        path = tmp_path / f"{name}.toml"
        path.write_text(proving().replace('name = "proving"', f'name = "{name}"'))
        conftest.copy_beside(path)
        assert cli.main(["system", str(path)]) == 0
    for name in ("first", "second"):
        report = tmp_path / "build" / name / "report"
        assert (report / "report.md").is_file()
        for plot in ("ntf.png", "psd.png", "sndr.png"):
            assert (report / plot).read_text() == f"{plot} of {name}\n"
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["first", "second"]


@pytest.mark.kit
def test_netlists_of_two_designs_stay_apart(tmp_path):
    from dataclasses import replace

    from tests.test_netlist import proving_sizes
    from tests.test_opamp import final_sizes

    # The DAC's bench draws R_ref like the input resistor, so the sizes carry the bank; no opamp is drawn
    sizes = replace(proving_sizes(), bank=final_sizes().bank)
    for name in ("first", "second"):
        sizes.write(tmp_path / "build" / name / "sizes.json")
        result = run_cli(tmp_path, proving().replace('name = "proving"', f'name = "{name}"'), step="netlist")
        print(result.stdout)
        assert result.returncode == 0, result.stderr
    for name in ("first", "second"):
        folder = tmp_path / "build" / name
        assert sorted(path.name for path in (folder / "netlist").iterdir()) == ["dac_array.spice", "dac_unit.spice"]
        assert (folder / "benches/dac_mc.sp").is_file()
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["first", "second"]


# Staged outputs

def test_failed_step_leaves_the_folder_as_it_was(tmp_path):
    from leida.outputs import Outputs, staged

    final = Outputs(tmp_path / "build/case")
    final.root.mkdir(parents=True)
    (final.root / "kept.txt").write_text("before\n")
    with pytest.raises(RuntimeError):
        with staged(final) as outputs:
            (outputs.root / "kept.txt").write_text("changed\n")
            (outputs.root / "new.txt").write_text("new\n")
            raise RuntimeError("step failed")
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["case"]
    assert sorted(path.name for path in final.root.iterdir()) == ["kept.txt"]
    assert (final.root / "kept.txt").read_text() == "before\n"


def test_failed_first_step_removes_the_folders_it_made(tmp_path):
    from leida.outputs import Outputs, staged

    final = Outputs(tmp_path / "build/case")
    with pytest.raises(ValueError):
        with staged(final) as outputs:
            outputs.sizing.mkdir(parents=True)
            raise ValueError("step failed")
    assert list(tmp_path.iterdir()) == []


def test_finished_step_replaces_the_folder(tmp_path):
    from leida.outputs import Outputs, staged

    final = Outputs(tmp_path / "build/case")
    final.root.mkdir(parents=True)
    (final.root / "old.txt").write_text("old\n")
    with staged(final) as outputs:
        assert (outputs.root / "old.txt").read_text() == "old\n"
        (outputs.root / "old.txt").unlink()
        (outputs.root / "new.txt").write_text("new\n")
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["case"]
    assert sorted(path.name for path in final.root.iterdir()) == ["new.txt"]


@pytest.mark.kit
def test_garbled_loop_record_is_named(tmp_path):
    build = tmp_path / "build/case"
    build.mkdir(parents=True)
    (build / "loop.json").write_text('{"scaling": {}}\n')
    text = proving().replace('name = "proving"', 'name = "case"')
    design = tmp_path / "designs/case.toml"
    design.parent.mkdir(parents=True)
    design.write_text(text)
    conftest.copy_beside(design)
    with pytest.raises(StepError, match="loop.json: no scaled first coefficient.*leida system designs/case.toml"):
        integrator_cap(load_design(design), Outputs(build), "designs/case.toml")


@pytest.mark.kit
@pytest.mark.parametrize("step", ["size", "netlist", "layout"])
def test_missing_loop_record_names_the_system_step(tmp_path, step):
    result = run_cli(tmp_path, proving().replace('name = "proving"', 'name = "case"'), step=step)
    print(result.stdout[-1000:], result.stderr)
    assert result.returncode == 1
    assert result.stderr.strip() == ("leida: build/case/loop.json missing, write it with "
                                     "leida system designs/case.toml")
    assert not (tmp_path / "build").exists()


@pytest.mark.kit
def test_integrator_bank_from_the_record(tmp_path):
    build = tmp_path / "build/case"
    build.mkdir(parents=True)
    (build / "loop.json").write_text(LOOP_RECORD)
    design = load_design(ROOT / "designs/proving.toml")

    # Ts / (c1 R) = 50 ns / (0.5 x 20 kOhm) = 5 pF
    cap = integrator_cap(design, Outputs(build), "designs/proving.toml")
    print(f"bank {cap * 1e12:.4f} pF")
    assert cap == pytest.approx(5e-12, rel=1e-9)
