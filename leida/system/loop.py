"""Behavioural modulator loop."""

import math
from dataclasses import dataclass, field

import numpy as np

from leida.system.linear import hold_step

SATURATION_RUN = 16


@dataclass(frozen=True)
class Opamp:
    """Single-pole opamp: DC gain and unity-gain frequency in units of the clock rate."""
    dc_gain: float
    unity_gain: float

    @classmethod
    def from_figures(cls, dc_gain_db, ugf_hz, clock_hz):
        return cls(dc_gain=10 ** (dc_gain_db / 20), unity_gain=ugf_hz / clock_hz)


@dataclass(frozen=True)
class LoopSetup:
    loop_filter: object
    levels: int = 8
    rc_factor: float = 1.0
    opamp: Opamp | None = None
    clip: tuple | None = None
    unit_errors: tuple = ()
    dwa: bool = True
    white_noise: float = 0.0
    flicker_corner: float = 0.0


@dataclass
class LoopResult:
    output: np.ndarray
    stable: bool
    peaks: np.ndarray
    reason: str = ""
    clocks: int = 0
    extra: dict = field(default_factory=dict)


def integrator_model(setup):
    """Continuous state matrices with the integrators' time constants moved by rc_factor.

    With a finite-gain, finite-bandwidth opamp every integrator carries two states:
    the capacitor voltage q and the opamp output x, with the virtual ground at q - x.
    This is the RC integrator of the thesis's section 4.1.3 (not in the copy),
    derived here from KCL at the virtual ground and a single-pole opamp:
        q' = sum of weighted inputs - K (q - x),   x' = wt q - (wt + wp) x,
    where K is the sum of the resistive input weights, wt = 2 pi UGF Ts and wp = wt / A0.
    """
    loop_filter = setup.loop_filter
    a = loop_filter.a / setup.rc_factor
    b_u = loop_filter.b_u / setup.rc_factor
    b_v = loop_filter.b_v / setup.rc_factor
    order = a.shape[0]
    if setup.opamp is None:
        return a, b_u, b_v, np.eye(order)

    conductance = np.abs(a).sum(axis=1) + np.abs(b_u)
    omega_t = 2 * math.pi * setup.opamp.unity_gain
    omega_p = omega_t / setup.opamp.dc_gain
    full = np.zeros((2 * order, 2 * order))
    full[:order, order:] = a + np.diag(conductance)
    full[:order, :order] = -np.diag(conductance)
    full[order:, :order] = omega_t * np.eye(order)
    full[order:, order:] = -(omega_t + omega_p) * np.eye(order)
    input_u = np.concatenate([b_u, np.zeros(order)])
    input_v = np.concatenate([b_v, np.zeros(order)])
    output = np.hstack([np.zeros((order, order)), np.eye(order)])
    return full, input_u, input_v, output


def quantize(value, levels):
    """Mid-rise quantizer with levels at odd integers from -(levels - 1) to levels - 1."""
    top = levels - 1
    level = 2 * math.floor(value / 2) + 1
    return max(-top, min(top, level))


class UnitDac:
    """Thermometer DAC of levels - 1 weighted units, rotated by data-weighted averaging."""

    def __init__(self, levels, unit_errors=(), dwa=True):
        self.units = levels - 1
        weights = np.ones(self.units) if not unit_errors else 1.0 + np.asarray(unit_errors, dtype=float)
        if weights.shape != (self.units,):
            raise ValueError(f"{len(unit_errors)} unit errors given for a DAC of {self.units} units")
        self.total = float(weights.sum())
        self.dwa = dwa
        self.pointer = 0

        # Sum the weights written twice so that a run wrapping past the last unit is one difference
        self.prefix = np.concatenate([[0.0], np.cumsum(np.concatenate([weights, weights]))]).tolist()

    def convert(self, level):
        """DAC output for a quantizer level, then advance the pointer past the units used."""
        count = (level + self.units) // 2
        start = self.pointer
        output = 2 * (self.prefix[start + count] - self.prefix[start]) - self.total
        if self.dwa:
            self.pointer = (start + count) % self.units
        return output


def noise_sequence(setup, clocks, segments, generator):
    """Input-referred white and 1/f noise, one column for each segment of the clock."""
    lengths = np.asarray(segments, dtype=float)
    if setup.white_noise == 0.0:
        return np.zeros((clocks, lengths.size))

    # Scale each segment for its own length, because a level held over T must have sigma S / sqrt(2 T)
    sigma = setup.white_noise / np.sqrt(2 * lengths)
    noise = generator.standard_normal((clocks, lengths.size)) * sigma
    if setup.flicker_corner <= 0.0:
        return noise

    # Shape one draw a clock to 1/f and hold it over both segments, because it barely moves within a clock
    spectrum = np.fft.rfft(generator.standard_normal(clocks) * setup.white_noise / math.sqrt(2))
    frequencies = np.fft.rfftfreq(clocks, d=1.0)
    gain = np.zeros_like(frequencies)
    gain[1:] = np.sqrt(setup.flicker_corner / frequencies[1:])
    return noise + np.fft.irfft(spectrum * gain, n=clocks)[:, None]


def simulate(setup, amplitude, signal_bin, samples=2**14, seed=1):
    """Run the loop for samples clocks with a coherent sine of the given amplitude."""
    loop_filter = setup.loop_filter
    a, b_u, b_v, read = integrator_model(setup)
    states = a.shape[0]
    order = loop_filter.order
    omega = 2 * math.pi * signal_bin / samples

    # Append the sine as two oscillator states so that it is exact between edges
    system = np.zeros((states + 2, states + 2))
    system[:states, :states] = a
    system[:states, states] = b_u * amplitude
    system[states, states + 1] = omega
    system[states + 1, states] = -omega
    inputs = np.column_stack([np.concatenate([b_v, [0, 0]]), np.concatenate([b_u, [0, 0]])])
    delay = loop_filter.delay
    segments = [length for length in (delay, 1.0 - delay) if length > 0]
    steps = [hold_step(system, inputs, length) for length in segments]

    generator = np.random.default_rng(seed)
    noise = noise_sequence(setup, samples, segments, generator)
    unit_dac = UnitDac(setup.levels, setup.unit_errors, setup.dwa)
    clip = None if setup.clip is None else np.asarray(setup.clip, dtype=float)

    state = np.zeros(states + 2)
    state[states + 1] = 1.0
    output = np.zeros(samples)
    peaks = np.zeros(order)
    previous_dac = 0.0
    saturated = 0
    feedforward = loop_filter.c @ read
    k0 = loop_filter.k0
    limit = setup.levels
    top = setup.levels - 1
    ideal = setup.opamp is None
    matrices = [(phi, gamma[:, 0].copy(), gamma[:, 1].copy()) for phi, gamma in steps]
    count_segments = len(segments)
    for clock in range(samples):
        value = float(feedforward @ state[:states]) + k0 * previous_dac
        level = max(-top, min(top, 2 * math.floor(value / 2) + 1))
        saturated = saturated + 1 if abs(value) > limit else 0
        if saturated >= SATURATION_RUN:
            return LoopResult(output[:clock], False, peaks, f"quantizer saturated for {SATURATION_RUN} clocks",
                              clock)

        dac = unit_dac.convert(level)

        # Advance over the segments: old DAC level first, then the new one
        drive = (previous_dac, dac) if count_segments == 2 else (dac,)
        for index in range(count_segments):
            phi, gamma_dac, gamma_noise = matrices[index]
            state = phi @ state + gamma_dac * drive[index] + gamma_noise * noise[clock, index]
            outputs = np.abs(state[:states] if ideal else read @ state[:states])
            np.maximum(peaks, outputs, out=peaks)
            if clip is not None and (outputs >= clip).any():
                which = int(np.argmax(outputs >= clip))
                return LoopResult(output[:clock], False, peaks,
                                  f"state {which + 1} reached its clip level", clock)
        output[clock] = level
        previous_dac = dac
    return LoopResult(output, True, peaks, "", samples)
