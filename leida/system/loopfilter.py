"""Phase 3: continuous-time loop filter."""

from dataclasses import dataclass, replace

import numpy as np

from leida.system.linear import hold_step, impulse_response

MATCH_SAMPLES = 64
MATCH_TOLERANCE = 1e-9


class PulseResponseError(RuntimeError):
    pass


@dataclass(frozen=True)
class LoopFilter:
    """CIFF loop filter in state-space form, time in units of Ts.

    x' = a x + b_u u + b_v v,   y = c x + k0 v,
    with v the DAC output as an NRZ pulse from delay to delay + 1 and the same
    delayed pulse on the direct path k0.
    """
    a: np.ndarray
    b_u: np.ndarray
    b_v: np.ndarray
    c: np.ndarray
    k0: float
    delay: float

    @property
    def order(self):
        return self.a.shape[0]

    def abcd(self):
        """The matrix [[A, B], [C, D]] with inputs u and v."""
        top = np.column_stack([self.a, self.b_u, self.b_v])
        bottom = np.concatenate([self.c, [0.0, self.k0]])
        return np.vstack([top, bottom])

    def scaled(self, factors):
        """The same filter with state i multiplied by factors[i]."""
        scale = np.diag(factors)
        inverse = np.diag(1.0 / np.asarray(factors, dtype=float))
        return replace(self, a=scale @ self.a @ inverse, b_u=scale @ self.b_u, b_v=scale @ self.b_v,
                       c=self.c @ inverse)


def state_pulse_responses(a, b_v, delay, samples):
    """Sampled states after one DAC pulse from delay to delay + 1, at t = 0 .. samples - 1."""
    order = a.shape[0]
    edges = sorted({delay, delay + 1.0} | set(float(n) for n in range(samples)))
    states = np.zeros(order)
    sampled = np.zeros((samples, order))
    time = 0.0
    for edge in edges:
        if edge > time:
            level = 1.0 if delay <= time < delay + 1.0 else 0.0
            phi, gamma = hold_step(a, b_v[:, None], edge - time)
            states = phi @ states + gamma[:, 0] * level
            time = edge
        if abs(edge - round(edge)) < 1e-12 and 0 <= round(edge) < samples:
            sampled[int(round(edge))] = states
    return sampled


def pulse_response(loop_filter, samples=MATCH_SAMPLES):
    """Sampled loop-filter output after one DAC pulse, direct path included."""
    states = state_pulse_responses(loop_filter.a, loop_filter.b_v, loop_filter.delay, samples)
    direct = np.array([1.0 if loop_filter.delay <= n < loop_filter.delay + 1.0 else 0.0
                       for n in range(samples)])
    return states @ loop_filter.c + loop_filter.k0 * direct


def target_response(ntf, samples=MATCH_SAMPLES):
    """Impulse response of the DT loop filter L1(z) = 1 - 1/NTF(z)."""
    numerator = ntf.numerator
    denominator = ntf.denominator
    return impulse_response(numerator - denominator, numerator, samples)


def ciff_structure(ntf):
    """Integrator chain with one resonator for each pair of complex NTF zeros."""
    order = ntf.order
    angles = sorted(np.angle(ntf.zeros))
    pairs = sorted(angle for angle in angles if angle > 1e-12)
    a = np.zeros((order, order))
    for state in range(1, order):
        a[state, state - 1] = 1.0

    # Close each resonator from the second state of a pair to its first
    first = 1 if order % 2 else 0
    for pair, angle in enumerate(pairs):
        top = first + 2 * pair
        a[top, top + 1] = -angle**2
    b_u = np.zeros(order)
    b_v = np.zeros(order)
    b_u[0] = 1.0
    b_v[0] = -1.0
    return a, b_u, b_v


def check_pulse_response(loop_filter, ntf, samples=MATCH_SAMPLES, tolerance=MATCH_TOLERANCE):
    """Hold the sampled CT pulse response equal to the DT target; raise when it is not.

    The limit is tolerance times the target's peak (at least 1), because high orders
    give responses in the hundreds where float rounding alone reaches 1e-9.
    """
    target = target_response(ntf, samples)
    error = pulse_response(loop_filter, samples) - target
    worst = float(np.max(np.abs(error)))
    limit = tolerance * max(1.0, float(np.max(np.abs(target))))
    if not np.isfinite(worst) or worst > limit:
        raise PulseResponseError(f"pulse response misses the DT loop filter by {worst:.3e} "
                                 f"over {samples} samples (limit {limit:.3e})")
    return worst


def realize(ntf, delay):
    """CIFF CT filter by impulse-invariant equivalence with a delayed NRZ pulse and a direct path k0."""
    if not 0.0 <= delay < 1.0:
        raise ValueError(f"excess loop delay must be from 0 to under 1 Ts, got {delay}")
    a, b_u, b_v = ciff_structure(ntf)
    order = ntf.order

    # Fit the feedforward gains and k0 to the DT target by least squares
    states = state_pulse_responses(a, b_v, delay, MATCH_SAMPLES)
    direct = np.array([1.0 if delay <= n < delay + 1.0 else 0.0 for n in range(MATCH_SAMPLES)])
    basis = np.column_stack([states, direct])
    target = target_response(ntf)
    solution, *_ = np.linalg.lstsq(basis, target, rcond=None)
    loop_filter = LoopFilter(a=a, b_u=b_u, b_v=b_v, c=solution[:order], k0=float(solution[order]),
                             delay=float(delay))
    check_pulse_response(loop_filter, ntf)
    return loop_filter
