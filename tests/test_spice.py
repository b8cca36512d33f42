"""ngspice log checks."""

from pathlib import Path

import pytest

from leida import spice
from tests.cases import spice_logs

CASES = Path(__file__).resolve().parent / "cases"

# spice_recovered_gmin.out is the deck.out of opamp_3_ff_high_85_loopgain from
# `leida size` on the proving case with excess_loop_delay = 0 (ngspice-45).
# The other spice_*.out logs were written by tests/cases/spice_logs.py from the
# decks it holds.


def recorded(name):
    return (CASES / f"spice_{name}.out").read_text()


@pytest.mark.parametrize("name, expect, values", [
    ("recovered_gmin", ["dc_gain_db", "ugf_mhz", "pm_deg"], [60.6375, 108.586, 65.1793]),
    ("recovered_power", ["va"], [0.935729]),
])
def test_recovered_log_gives_its_figures(name, expect, values):
    figures = spice.check_log(recorded(name), expect)
    assert [figures[key] for key in expect] == values
    print(f"{name}: {figures}")


def test_range_error_after_the_last_recovery_fails():
    lines = recorded("recovered_gmin").splitlines()
    last = max(index for index, line in enumerate(lines) if "stepping completed" in line)

    # Drop the last completion so the second range error stands alone
    unrecovered = "\n".join(lines[:last] + lines[last + 1:])
    with pytest.raises(spice.SpiceError, match="no convergence aid recovered.*out of range for"):
        spice.check_log(unrecovered, ["pm_deg"])
    print("a range error with no later recovery is refused")


@pytest.mark.parametrize("name, message", [
    ("unknown_model", "Error on line 3"),
    ("unknown_subckt", "unknown subckt"),
    ("instance_ignored", "not a valid resistor instance line"),
    ("meas_failed", "meas tran tcross when v.a.=5 failed!"),
    ("op_aborted", "Transient op failed, timestep too small"),
    ("tran_aborted", "meas tran vend find v.c. at=2n failed!"),
])
def test_error_log_fails(name, message):
    expect = ["tcross"] if name == "meas_failed" else ["vend"] if name == "tran_aborted" else ["va"]
    with pytest.raises(spice.SpiceError, match=message) as error:
        spice.check_log(recorded(name), expect)
    print(f"{name}: {error.value}")


# Lines copied from ngspice-45 logs of failing decks
@pytest.mark.parametrize("line", [
    "Error: 6.36837e+170, 2 out of range for ^",
    "ERROR: fatal error in ngspice, exit(1)",
    "ERROR, library file /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice, section definition nokit not found",
    "Error: &v(zz): no such variable.",
    " Reference value :  5.00000e-10\rdoAnalyses: TRAN:  Timestep too small; time = 5.00001e-10, "
    "timestep = 2.01666e-24: trouble with node \"c\"",
    "doAnalyses: OP:  Timestep too small; cause unrecorded.",
    "op simulation(s) aborted",
    "could not find a valid modelname",
    "    Simulation interrupted due to error!",
    "  unknown parameter (foo) ",
    "Undefined parameter [vx]",
    " .meas tran tcross when v(a)=5 failed!",
])
def test_failure_line_fails(line):
    log = recorded("recovered_gmin") + line + "\n"
    with pytest.raises(spice.SpiceError):
        spice.check_log(log, ["pm_deg"])


def test_title_naming_a_failure_passes():
    title = "Circuit: * error budget, timestep too small, unknown subckt, doAnalyses:"
    log = recorded("recovered_gmin").replace(
        "Circuit: * loopgain: opamp loop gain by a differential middlebrook double-injection probe", title)
    assert title in log
    assert spice.check_log(log, ["pm_deg"])["pm_deg"] == 65.1793

    # Refuse the same words anywhere else
    with pytest.raises(spice.SpiceError, match="timestep too small"):
        spice.check_log(log.replace(title, title[len("Circuit: * "):]), ["pm_deg"])
    print("a deck title is not read as a failure")


def test_missing_figure_fails():
    with pytest.raises(spice.SpiceError, match="no value for cmfb_pm_deg"):
        spice.check_log(recorded("recovered_gmin"), ["pm_deg", "cmfb_pm_deg"])
    with pytest.raises(spice.SpiceError, match="no value for pm_deg"):
        spice.check_log("", ["pm_deg"])
    print("missing figures are refused")


def test_garbled_figure_fails():
    assert spice.check_log(recorded("vector_figure")) == {}
    with pytest.raises(spice.SpiceError, match="vb = 0 0.25 0.5"):
        spice.check_log(recorded("vector_figure"), ["vb"])

    # Print the phase margin as ngspice prints an undefined result
    garbled = recorded("recovered_gmin").replace("pm_deg = 65.1793", "pm_deg = nan")
    with pytest.raises(spice.SpiceError, match="pm_deg = nan"):
        spice.check_log(garbled, ["pm_deg"])
    print("garbled figures are refused")


def test_nonzero_exit_fails(tmp_path, monkeypatch):
    # Stand in for ngspice with a script that prints a clean log and exits 1
    folder = tmp_path / "bin"
    folder.mkdir()
    stub = folder / "ngspice"
    stub.write_text(f"#!/bin/sh\ncat {CASES / 'spice_recovered_gmin.out'}\nexit 1\n")
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    with pytest.raises(spice.SpiceError, match="exit 1"):
        spice.run(spice_logs.RECOVERED, tmp_path / "run", expect=["pm_deg"])
    print("a non-zero exit is refused")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(spice_logs.RECOVERED, tmp_path / "run", expect=["va"])
    print("a missing ngspice is refused")


@pytest.mark.kit
def test_live_recovered_run(tmp_path):
    figures = spice.run(spice_logs.RECOVERED, tmp_path / "run", expect=["va"])
    log = (tmp_path / "run/deck.out").read_text()
    assert "out of range for ^" in log and "gmin stepping completed" in log
    assert figures["va"] == pytest.approx(1e-3 ** (1 / 104), rel=1e-3)
    print(f"recovered run gives va = {figures['va']}")


@pytest.mark.parametrize("name, message", [
    ("unknown_model", "could not find a valid modelname|Error on line"),
    ("instance_ignored", "not a valid resistor instance line"),
])
@pytest.mark.kit
def test_live_error_run(tmp_path, name, message):
    with pytest.raises(spice.SpiceError, match=message) as error:
        spice.run(spice_logs.DECKS[name], tmp_path / "run", expect=["va"])
    print(f"{name}: {error.value}")


def test_repeated_figures_keep_every_value():
    log = "dc_gain_db = 61.5\nugf_mhz = 101\ndc_gain_db = 58.25\n"
    assert spice.check_log(log, ["dc_gain_db"])["dc_gain_db"] == 58.25
    every = spice.check_log(log, ["dc_gain_db", "ugf_mhz"], repeated=True)
    print(every)
    assert every == {"dc_gain_db": [61.5, 58.25], "ugf_mhz": [101.0]}
    with pytest.raises(spice.SpiceError, match="no value"):
        spice.check_log(log, ["pm_deg"], repeated=True)
