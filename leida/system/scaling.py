"""Phase 4: state scaling."""

import math
from dataclasses import dataclass

import numpy as np

from leida.system.loopfilter import check_pulse_response

AMPLITUDES_DBFS = (-12.0, -9.0, -6.0, -4.0, -3.0, -2.0, -1.5, -1.0, -0.5, 0.0)


@dataclass(frozen=True)
class Tuning:
    """Binary-weighted capacitor bank: factor = low + code * step, code 0 to 2^bits - 1."""
    low: float
    high: float
    bits: int

    @property
    def step(self):
        return (self.high - self.low) / (2**self.bits - 1)

    def factor(self, code):
        return self.low + code * self.step

    def code_for(self, rc_factor):
        """The code that brings rc_factor * bank factor nearest to 1."""
        codes = range(2**self.bits)
        return min(codes, key=lambda code: (abs(rc_factor * self.factor(code) - 1.0), code))

    def residual(self, rc_factor):
        return rc_factor * self.factor(self.code_for(rc_factor)) - 1.0


def tuning_for(rc_min, rc_max, bits):
    """Bank range that brings every RC from rc_min to rc_max back to nominal, on a 0.01 grid."""
    return Tuning(low=math.floor(100 / rc_max) / 100, high=math.ceil(100 / rc_min) / 100, bits=bits)


def amplitude(dbfs, levels):
    return (levels - 1) * 10 ** (dbfs / 20)


def stable_reach(runs, order):
    """Largest amplitude before the first unstable run and the state peaks over the runs up to it.

    runs holds (dbfs, stable, peaks) of one loop in ascending amplitude. The amplitude is None and the peaks
    are zero when the first run is unstable.
    """
    runs = list(runs)
    if not runs:
        raise ValueError("no runs to search for a stable amplitude")

    # Refuse amplitudes out of order and peaks of another loop order
    amplitudes = [dbfs for dbfs, _, _ in runs]
    for earlier, later in zip(amplitudes, amplitudes[1:]):
        if not later > earlier:
            raise ValueError(f"amplitudes must rise strictly, got {later:g} dBFS after {earlier:g} dBFS")
    for dbfs, _, peaks in runs:
        if np.shape(peaks) != (order,):
            raise ValueError(f"run at {dbfs:g} dBFS holds state peaks of shape {np.shape(peaks)}, "
                             f"not ({order},) for a loop of order {order}")

    # Walk up to the first unstable run
    top = None
    peaks = np.zeros(order)
    for dbfs, stable, run_peaks in runs:
        if not stable:
            break
        top = dbfs
        peaks = np.maximum(peaks, run_peaks)
    return top, peaks


def scale(loop_filter, ntf, peaks, target):
    """Scale every state so that its peak equals target; the NTF must not move."""
    factors = target / np.asarray(peaks, dtype=float)
    scaled = loop_filter.scaled(factors)
    check_pulse_response(scaled, ntf)
    return scaled, factors
