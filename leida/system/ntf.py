"""Phase 2: noise transfer function."""

import math
from dataclasses import dataclass

import numpy as np

LEE_LIMIT = 1.5


class NtfError(ValueError):
    pass


@dataclass(frozen=True)
class Ntf:
    zeros: tuple
    poles: tuple
    order: int
    osr: int
    h_inf: float

    def evaluate(self, z):
        z = np.asarray(z, dtype=complex)
        value = np.ones_like(z)
        for zero, pole in zip(self.zeros, self.poles):
            value = value * (z - zero) / (z - pole)
        return value

    @property
    def numerator(self):
        return np.real(np.poly(self.zeros))

    @property
    def denominator(self):
        return np.real(np.poly(self.poles))

    def magnitude(self, frequencies):
        """|NTF| at frequencies in units of the clock rate."""
        return np.abs(self.evaluate(np.exp(2j * np.pi * np.asarray(frequencies))))

    def infinity_norm(self):
        """Largest |NTF| over the unit circle and the frequency where it occurs."""
        grid = np.linspace(0.0, 0.5, 2**15 + 1)
        values = self.magnitude(grid)
        index = int(np.argmax(values))
        low = grid[max(index - 1, 0)]
        high = grid[min(index + 1, len(grid) - 1)]

        # Refine the peak by golden-section search
        ratio = (math.sqrt(5) - 1) / 2
        for _ in range(80):
            first = high - ratio * (high - low)
            second = low + ratio * (high - low)
            if self.magnitude(first) > self.magnitude(second):
                high = second
            else:
                low = first
        peak = 0.5 * (low + high)
        return float(max(self.magnitude(peak), values[index])), float(peak)

    def inband_power_gain(self, points=20000):
        """Mean of |NTF|^2 over 0 to fs/(2 OSR), by the trapezoidal rule on a dense grid."""
        grid = np.linspace(0.0, 0.5 / self.osr, points + 1)
        power = self.magnitude(grid) ** 2
        return float(np.trapezoid(power, grid) / grid[-1])

    def sqnr_db(self, amplitude):
        """Linear-model SQNR of a sine of the given amplitude, for a quantizer of step 2."""
        step = 2.0
        quantization = step**2 / 12.0
        noise = quantization * self.inband_power_gain() / self.osr
        return 10 * math.log10(amplitude**2 / 2 / noise)


def optimal_zero_angles(order, osr):
    """Zero angles that minimise the in-band noise: Legendre nodes scaled to the band edge."""
    nodes, _ = np.polynomial.legendre.leggauss(order)
    nodes = np.where(np.abs(nodes) < 1e-12, 0.0, nodes)
    return np.sort(nodes) * math.pi / osr


def _check_int(name, value, low):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < low:
        raise NtfError(f"{name} must be an integer of {low} or more, got {value!r}")


def _poles_for(x, order):
    """Maximally flat high-pass pole family; x sets how far the poles sit from z = 1."""
    spread = -0.5 * x ** (2.0 / order)
    angles = (2 * np.arange(1, order + 1) + 1) * math.pi / order
    middle = 1 + spread * np.exp(1j * angles)
    poles = middle - np.sqrt(middle**2 - 1)
    outside = np.abs(poles) > 1
    poles[outside] = 1 / poles[outside]
    return poles


def synthesize(order, osr, h_inf, bits):
    """NTF with optimised zeros and poles placed so that |NTF(-1)| equals H_inf."""
    _check_int("order", order, 1)
    _check_int("osr", osr, 2)
    _check_int("bits", bits, 1)
    if not isinstance(h_inf, (int, float)) or isinstance(h_inf, bool) or not math.isfinite(h_inf):
        raise NtfError(f"H_inf must be a number, got {h_inf!r}")
    if h_inf <= 1.0 or h_inf >= 2.0**order:
        raise NtfError(f"H_inf must lie between 1 and {2 ** order} for order {order}, got {h_inf}")
    if bits == 1 and h_inf > LEE_LIMIT:
        raise NtfError(f"H_inf {h_inf} breaks Lee's rule for a 1-bit quantizer (infinity norm at most "
                       f"{LEE_LIMIT}, thesis section 3.1.3)")

    zeros = np.exp(1j * optimal_zero_angles(order, osr))

    def excess(x):
        poles = _poles_for(x, order)
        value = np.prod(-1 - zeros) / np.prod(-1 - poles)
        return float(np.real(value)) - h_inf

    # Bracket the root, then bisect; |NTF(-1)| grows from 1 towards 2^order with x
    low, high = 1e-12, 0.3 ** (order - 1)
    while excess(high) < 0:
        high *= 2
        if high > 1e6:
            raise NtfError(f"no pole placement reaches H_inf {h_inf}")
    if excess(low) > 0:
        raise NtfError(f"H_inf {h_inf} is below the reach of the pole family")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
        if high - low < 1e-16 * high:
            break
    poles = _poles_for(0.5 * (low + high), order)
    poles = np.where(np.abs(np.imag(poles)) < 1e-12, np.real(poles), poles)
    order_key = np.lexsort((np.imag(poles), np.real(poles)))
    return Ntf(zeros=tuple(complex(zero) for zero in zeros),
               poles=tuple(complex(pole) for pole in poles[order_key]),
               order=order, osr=osr, h_inf=float(h_inf))
