"""Integrating bank tests."""

import math
from pathlib import Path

import pytest

from leida.design import load_design
from leida.records import BankError, BankSizes
from leida.sizing.bank import size_bank

pytestmark = pytest.mark.kit

ROOT = Path(__file__).resolve().parents[1]
TUNING = {"low": 0.69, "high": 1.47, "bits": 5}


@pytest.fixture(scope="module")
def bank(tmp_path_factory):
    design = load_design(ROOT / "designs/proving.toml")
    return size_bank(design, TUNING, 4.592e-12, 115e6, tmp_path_factory.mktemp("bank"), log=print)


def test_codes_cover_the_tuning_range(bank):
    # 0.69 and 1.47 of 4.592 pF at codes 0 and 31, in steps of 0.78 / 31
    assert bank.capacitance(0) == pytest.approx(0.69 * 4.592e-12)
    assert bank.capacitance(31) == pytest.approx(1.47 * 4.592e-12)
    assert bank.capacitance(16) - bank.capacitance(15) == pytest.approx(0.78 / 31 * 4.592e-12)
    for code in (-1, 32):
        with pytest.raises(BankError):
            bank.capacitance(code)


def test_switch_poles_clear_the_ugf(bank):
    for value, width in zip(bank.unit_f, bank.switch_w_um):
        pole = 1 / (2 * math.pi * bank.switch_ron_ohm_um / width * value)
        print(f"{value * 1e15:.1f} fF unit, {width:g} um switch, pole {pole / 1e6:.0f} MHz")
        assert pole >= 5 * 115e6
        assert 1 / (2 * math.pi * bank.switch_ron_ohm_um / (width - 0.011) * value) < 5 * 115e6 or width == 0.42


def test_record_round_trip(bank):
    assert BankSizes.from_dict(bank.to_dict()) == bank


@pytest.mark.parametrize("tuning", [{"low": 1.1, "high": 1.47, "bits": 5}, {"low": 0.69, "high": 0.9, "bits": 5},
                                    {"low": 0.69, "high": 1.47, "bits": 0}])
def test_garbled_tuning_fails(tuning, tmp_path):
    design = load_design(ROOT / "designs/proving.toml")
    with pytest.raises(BankError):
        size_bank(design, tuning, 4.592e-12, 115e6, tmp_path, log=print)
