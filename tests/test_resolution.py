"""Resolution estimate tests."""

import math

import pytest
from mpmath import mp, mpf

from leida.system import resolution

ORDERS = range(1, 61)
BITS = (1, 2, 3, 4, 8, 12, 16)
OSRS = (2, 3, 16, 64, 256, 1000, 4096)


def reference_log10(order, bits, osr):
    dr = (mpf(3) / 2 * (2 * order + 1) / mp.pi ** (2 * order)
          * mpf(osr) ** (2 * order + 1) * mpf(2 ** bits - 1) ** 2)
    return mp.log10(dr)


def test_against_mpmath():
    fits = overflows = 0

    # Hold 50 digits for the reference only
    with mp.workdps(50):
        for order in ORDERS:
            for bits in BITS:
                for osr in OSRS:
                    result = resolution.dynamic_range(order, bits, osr)
                    exact = reference_log10(order, bits, osr)
                    assert abs(result.log10 - float(exact)) < 1e-12, (order, bits, osr)
                    assert result.db == pytest.approx(10 * float(exact), abs=1e-11)

                    # Compare the ratio where it fits, else expect the overflow
                    if exact < resolution.FLOAT_LOG10_LIMIT:
                        ratio = mp.power(10, exact)
                        assert abs(result.ratio - ratio) / ratio < 1e-12, (order, bits, osr)
                        fits += 1
                    else:
                        with pytest.raises(OverflowError, match=f"order {order}, {bits} bits, OSR {osr}"):
                            result.ratio
                        overflows += 1
    print(f"{fits} ratios within 1e-12, {overflows} overflows refused")
    assert overflows > 0

    with pytest.raises(OverflowError, match="order 60"):
        resolution.dynamic_range(60, 1, 4096).ratio


def test_first_order_by_hand():
    # 1.5 * 3 / pi^2 * 2^3 * 1^2 = 36 / pi^2 = 3.647563, or 5.620028 dB
    result = resolution.dynamic_range(1, 1, 2)
    assert result.ratio == pytest.approx(36 / math.pi ** 2, rel=1e-9)
    assert result.ratio == pytest.approx(3.6475626111, rel=1e-9)
    assert result.db == pytest.approx(5.6200275538, rel=1e-9)
    print(f"order 1, 1 bit, OSR 2: {result.db:.4f} dB")


def test_proving_case_by_hand():
    # 1.5 * 7 * 49 * 16^7 = 514.5 * 268435456 = 138110042112
    # pi^6 = 961.389194, so DR = 1.436567e8, or 81.573260 dB
    # ENOB = (81.573260 - 1.76) / 6.02 = 13.258017 bits
    result = resolution.dynamic_range(3, 3, 16)
    assert result.ratio == pytest.approx(138110042112 / math.pi ** 6, rel=1e-9)
    assert result.ratio == pytest.approx(1.4365674488e8, rel=1e-9)
    assert result.db == pytest.approx(81.573260215, rel=1e-9)
    assert result.enob == pytest.approx(13.258016647, rel=1e-9)
    print(f"order 3, 3 bits, OSR 16: {result.db:.2f} dB, ENOB {result.enob:.2f} bits")


@pytest.mark.parametrize("order, bits, osr, name", [
    (0, 3, 16, "order"),
    (-2, 3, 16, "order"),
    (3, 0, 16, "bits"),
    (3, 3, 16.0, "osr"),
    (True, 3, 16, "order"),
    (3, False, 16, "bits"),
    (3, "3", 16, "bits"),
    (3, 3, "16", "osr"),
    (3, 3, 1, "osr"),
    (2.0, 3, 16, "order"),
])
def test_garbled_input_refused(order, bits, osr, name):
    with pytest.raises(ValueError, match=name):
        resolution.dynamic_range(order, bits, osr)


@pytest.mark.parametrize("bits", range(1, 17))
def test_enob_of_ideal_quantizer(bits):
    assert resolution.enob(6.02 * bits + 1.76) == pytest.approx(bits, abs=1e-12)
