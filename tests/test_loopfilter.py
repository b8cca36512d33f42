"""CT loop filter tests."""

import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from leida.system.loopfilter import (PulseResponseError, check_pulse_response, pulse_response, realize,
                                     target_response)
from leida.system.ntf import synthesize

REFERENCE = json.loads((Path(__file__).parent / "fixtures/deltasigma_o3_osr16.json").read_text())


def test_reference_realisation():
    case = REFERENCE["realizeNTF_ct"][0]
    assert case["tdac"] == [0.5, 1.5]
    loop_filter = realize(synthesize(3, 16, 1.5, 3), 0.5)
    difference = np.max(np.abs(loop_filter.abcd() - np.array(case["ABCDc"])))
    print(f"ABCD off the reference by {difference:.1e}")
    assert difference < 1e-6


def test_first_sample_by_hand():
    # L1(z) = 1 - 1/NTF(z) starts with (sum of poles) - (sum of zeros) at n = 1
    ntf = synthesize(3, 16, 1.5, 3)
    hand = np.sum(ntf.poles).real - np.sum(ntf.zeros).real
    assert target_response(ntf)[0] == 0.0
    assert target_response(ntf)[1] == pytest.approx(hand, abs=1e-12)


def test_flipped_k0_fails_the_check():
    ntf = synthesize(3, 16, 2.0, 3)
    loop_filter = realize(ntf, 0.5)
    with pytest.raises(PulseResponseError, match="pulse response misses"):
        check_pulse_response(replace(loop_filter, k0=-loop_filter.k0), ntf)


def test_check_just_past_tolerance():
    # A k0 error shows once, at n = 1; the limit is 1e-9 of the target's peak
    ntf = synthesize(3, 16, 2.0, 3)
    loop_filter = realize(ntf, 0.5)
    limit = 1e-9 * np.max(np.abs(target_response(ntf)))
    check_pulse_response(replace(loop_filter, k0=loop_filter.k0 + 0.9 * limit), ntf)
    with pytest.raises(PulseResponseError):
        check_pulse_response(replace(loop_filter, k0=loop_filter.k0 + 1.1 * limit), ntf)


def test_no_delay_needs_no_direct_path():
    loop_filter = realize(synthesize(3, 16, 1.5, 3), 0.0)
    assert abs(loop_filter.k0) < 1e-9


@pytest.mark.parametrize("order", [2, 4, 5])
def test_other_orders(order):
    ntf = synthesize(order, 32, 1.8, 3)
    loop_filter = realize(ntf, 0.5)
    target = target_response(ntf)
    assert np.max(np.abs(pulse_response(loop_filter) - target)) < 1e-9 * np.max(np.abs(target))


def test_scaling_keeps_the_ntf():
    ntf = synthesize(3, 16, 2.0, 3)
    scaled = realize(ntf, 0.5).scaled([0.5, 0.25, 0.04])
    check_pulse_response(scaled, ntf)


@pytest.mark.parametrize("delay", [1.0, -0.1])
def test_delay_out_of_range_fails(delay):
    with pytest.raises(ValueError):
        realize(synthesize(3, 16, 1.5, 3), delay)
