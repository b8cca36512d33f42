"""NTF synthesis tests."""

import json
from pathlib import Path

import numpy as np
import pytest

from leida.system.ntf import NtfError, optimal_zero_angles, synthesize

REFERENCE = json.loads((Path(__file__).parent / "fixtures/deltasigma_o3_osr16.json").read_text())


def as_complex(pairs):
    values = np.array([complex(real, imag) for real, imag in pairs])
    return values[np.lexsort((values.imag, values.real))]


def test_reference_case():
    case = REFERENCE["synthesizeNTF"][0]
    ntf = synthesize(case["order"], case["osr"], case["H_inf"], 3)
    zeros = np.array(ntf.zeros)[np.lexsort((np.imag(ntf.zeros), np.real(ntf.zeros)))]
    poles = np.array(ntf.poles)[np.lexsort((np.imag(ntf.poles), np.real(ntf.poles)))]
    print(f"zeros off by {np.max(np.abs(zeros - as_complex(case['zeros']))):.1e}, "
          f"poles off by {np.max(np.abs(poles - as_complex(case['poles']))):.1e}")
    assert np.max(np.abs(zeros - as_complex(case["zeros"]))) < 1e-6
    assert np.max(np.abs(poles - as_complex(case["poles"]))) < 1e-6
    norm, at = ntf.infinity_norm()
    assert norm == pytest.approx(case["infinity_norm"], abs=1e-6)
    assert at == pytest.approx(case["infinity_norm_at_f"], abs=1e-4)
    assert ntf.inband_power_gain() == pytest.approx(case["inband_mean_power_gain_dense"], rel=1e-4)


def test_zero_angles_by_hand():
    # Third order: 0 and +-sqrt(3/5) of the band edge pi/OSR
    angles = optimal_zero_angles(3, 16)
    assert angles == pytest.approx([-np.sqrt(0.6) * np.pi / 16, 0.0, np.sqrt(0.6) * np.pi / 16])


@pytest.mark.parametrize("order", [1, 2, 4, 5])
def test_infinity_norm_meets_target(order):
    ntf = synthesize(order, 32, 1.5, 2)
    assert ntf.infinity_norm()[0] == pytest.approx(1.5, abs=1e-6)


def test_lee_rule_accepts_limit():
    ntf = synthesize(3, 16, 1.5, 1)
    assert ntf.infinity_norm()[0] == pytest.approx(1.5, abs=1e-6)


def test_lee_rule_rejects_just_past_limit():
    with pytest.raises(NtfError, match="Lee's rule.*3.1.3"):
        synthesize(3, 16, 1.51, 1)


def test_multibit_may_exceed_lee_limit():
    assert synthesize(3, 16, 2.0, 3).infinity_norm()[0] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("arguments", [(0, 16, 1.5, 3), (3, 16.0, 1.5, 3), (3, 16, 8.0, 3), (3, 16, 1.0, 3),
                                       (3, 16, True, 3), (3, 16, 1.5, 0)])
def test_garbled_input_fails(arguments):
    with pytest.raises(NtfError):
        synthesize(*arguments)
