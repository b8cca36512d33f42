"""Phase 4: state scaling."""

import math
from dataclasses import dataclass

import numpy as np

from leida.system.loop import LoopSetup, simulate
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


def sweep(setup, signal_bin, samples, seed, amplitudes=AMPLITUDES_DBFS, stop_when_unstable=True):
    """Run the loop at each amplitude; the list ends at the first unstable run."""
    runs = []
    for dbfs in amplitudes:
        result = simulate(setup, amplitude(dbfs, setup.levels), signal_bin, samples, seed)
        runs.append((dbfs, result))
        if not result.stable and stop_when_unstable:
            break
    return runs


def peak_states(loop_filter, rc_factors, signal_bin, samples, seed, levels, opamp=None, noise=0.0):
    """Largest state over the amplitude sweep up to the maximum stable amplitude and over rc_factors."""
    peaks = np.zeros(loop_filter.order)
    stable_to = []
    for rc_factor in rc_factors:
        setup = LoopSetup(loop_filter, levels=levels, rc_factor=rc_factor, opamp=opamp, white_noise=noise)
        runs = sweep(setup, signal_bin, samples, seed)
        stable = [(dbfs, result) for dbfs, result in runs if result.stable]
        if not stable:
            raise RuntimeError(f"loop unstable at every amplitude at RC x{rc_factor:.3f}")
        for _, result in stable:
            peaks = np.maximum(peaks, result.peaks)
        stable_to.append(stable[-1][0])
    return peaks, min(stable_to)


def scale(loop_filter, ntf, peaks, target):
    """Scale every state so that its peak equals target; the NTF must not move."""
    factors = target / np.asarray(peaks, dtype=float)
    scaled = loop_filter.scaled(factors)
    check_pulse_response(scaled, ntf)
    return scaled, factors
