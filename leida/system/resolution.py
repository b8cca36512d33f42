"""Phase 1: resolution estimate."""

import math
import numbers
from dataclasses import dataclass

# Largest log10 that still converts to a float
FLOAT_LOG10_LIMIT = 308


@dataclass(frozen=True)
class DynamicRange:
    order: int
    bits: int
    osr: int
    log10: float
    db: float
    enob: float

    @property
    def ratio(self):
        """Dynamic range as a power ratio, when it fits in a float."""
        if self.log10 >= FLOAT_LOG10_LIMIT:
            raise OverflowError(
                f"dynamic range of order {self.order}, {self.bits} bits, OSR {self.osr} "
                f"is 1e{self.log10:.1f} and does not fit in a float")
        return 10.0 ** self.log10


def _check(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value!r}")
    return int(value)


def enob(db):
    """Effective number of bits for a dynamic range in dB."""
    return (db - 1.76) / 6.02


def dynamic_range(order, bits, osr):
    """Ideal dynamic range of an order-n modulator with an N-bit quantizer.

    Eq. (3.1) of "Contribution to the Modelling and Design of Continuous-Time
    Sigma-Delta Modulators with Low Oversampling Ratio and Low Power
    Consumption", chapter 3, for the noise transfer function (1 - z^-1)^n.
    The factors are summed as logarithms because the ratio overflows a float
    near order 50 while its value in dB is still well behaved.
    """
    order = _check("order", order, 1)
    bits = _check("bits", bits, 1)
    osr = _check("osr", osr, 2)

    # Sum the factors as log10
    levels = 2 ** bits - 1
    terms = (
        math.log10(1.5),
        math.log10(2 * order + 1),
        -2 * order * math.log10(math.pi),
        (2 * order + 1) * math.log10(osr),
        2 * math.log10(levels),
    )
    log10 = math.fsum(terms)

    # Convert to dB and bits
    db = 10 * log10
    return DynamicRange(order, bits, osr, log10, db, enob(db))
