"""DAC Monte Carlo figures: the unit errors and the command bench's failures."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from leida.benches import unit_currents, unit_errors, unit_figures

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/dac_mc.py"


def printed(currents):
    """Figures as spice.run returns them with repeated set: a list of values a name."""
    return {f"unit_current_{unit}": [value] for unit, value in enumerate(currents)}


def test_errors_by_hand():
    # Unit 2 is 7 % high: the mean is 1 % high, so unit 2 reads 6/1.01 %
    currents = [1.0] * 7
    currents[2] = 1.07
    errors = unit_errors(currents)
    scale = math.sqrt(7 / 6)
    print(f"unit 2 error {errors[2]:.4f} %, others {errors[0]:.4f} %")
    assert errors[2] == pytest.approx(100 * (1.07 / 1.01 - 1) * scale)
    assert errors[0] == pytest.approx(100 * (1 / 1.01 - 1) * scale)


def test_seed_picks_unit():
    currents = [1.0, 1.0, 1.0, 1.07, 1.0, 1.0, 1.0]
    for seed in (3, 10, 38):
        print(f"seed {seed}: unit {seed % 7}")
        assert unit_figures(currents, seed)["unit_error_pct"] > 5
    assert unit_figures(currents, 4)["unit_error_pct"] < 0


def test_largest_error_in_both_orders():
    # The largest magnitude is a low unit, placed first and then last
    low_first = [0.95, 1.02, 1.0, 1.0, 1.0, 1.0, 1.0]
    for currents in (low_first, list(reversed(low_first))):
        errors = unit_errors(currents)
        largest = unit_figures(currents, 0)["max_unit_error_pct"]
        print(f"{currents}: largest {largest:.4f} %")
        assert largest == pytest.approx(max(map(abs, errors)))
        assert largest == pytest.approx(-min(errors))


def test_currents_in_unit_order():
    assert unit_currents(printed([1.0, 2.0, 3.0]), 3) == [1.0, 2.0, 3.0]


def test_missing_unit_fails():
    with pytest.raises(ValueError, match="unit 6: current printed 0 times"):
        unit_currents(printed([1.0] * 6), 7)


def test_repeated_unit_fails():
    figures = printed([1.0] * 7)
    figures["unit_current_3"] = [1.0, 1.0]
    with pytest.raises(ValueError, match="unit 3: current printed 2 times"):
        unit_currents(figures, 7)


def test_extra_unit_fails():
    with pytest.raises(ValueError, match="unexpected figure"):
        unit_currents(printed([1.0] * 8), 7)


def test_negative_current_fails():
    with pytest.raises(ValueError, match="positive"):
        unit_figures([1.0] * 6 + [-1.0], 0)


def test_not_finite_current_fails():
    with pytest.raises(ValueError, match="finite"):
        unit_figures([1.0] * 6 + [math.nan], 0)


def test_one_unit_fails():
    with pytest.raises(ValueError, match="at least two"):
        unit_errors([1.0])


def run_script(tmp_path, **changes):
    """The command bench with the variables that signoff sets, some changed or left out (None)."""
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_SEED="5")
    for name, value in changes.items():
        if value is None:
            env.pop(name, None)
        else:
            env[name] = value
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True, cwd=ROOT)
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    return result


def test_script_fails_without_seed(tmp_path):
    result = run_script(tmp_path, SIGNOFF_SEED=None)
    assert result.returncode != 0 and "SIGNOFF_SEED" in result.stderr


def test_script_fails_on_garbled_seed(tmp_path):
    result = run_script(tmp_path, SIGNOFF_SEED="seven")
    assert result.returncode != 0 and "not a whole number" in result.stderr


def test_script_fails_without_header(tmp_path):
    result = run_script(tmp_path, SIGNOFF_HEADER=str(tmp_path / "absent.spice"))
    assert result.returncode != 0 and "missing" in result.stderr


def test_script_fails_without_netlist_variable(tmp_path):
    result = run_script(tmp_path, SIGNOFF_NETLIST=None)
    assert result.returncode != 0 and "SIGNOFF_NETLIST" in result.stderr


@pytest.mark.kit
def test_script_fails_when_the_run_fails(tmp_path):
    # The header and cells are empty, so ngspice finds no dac_array
    result = run_script(tmp_path)
    assert result.returncode != 0 and "dac_mc:" in result.stderr


def test_deck_draws_the_reference_like_the_input_resistor():
    from dataclasses import replace

    from leida.benches import dac_mc_deck
    from tests.test_netlist import proving_sizes
    from tests.test_opamp import final_sizes

    bank = final_sizes().bank
    deck = dac_mc_deck(replace(proving_sizes(), bank=bank), 0.65, "test").splitlines()
    resistor = next(line for line in deck if line.startswith("XRref "))
    print(resistor)
    assert "sky130_fd_pr__res_xhigh_po" in resistor
    assert f"w={bank.input_resistor_w_um:g} l={bank.input_resistor_l_um:g}" in resistor
    assert "Bref 0 vbias I=-i(vref)" in deck
    assert not any(line.startswith("Iref ") for line in deck)


def test_deck_without_the_bank_fails():
    from leida.benches import dac_mc_deck
    from tests.test_netlist import proving_sizes

    with pytest.raises(ValueError, match="needs the bank's sizes"):
        dac_mc_deck(proving_sizes(), 0.65, "test")
