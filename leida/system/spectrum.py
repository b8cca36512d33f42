"""Coherent FFT SNDR."""

import math
import numbers
from dataclasses import dataclass

import numpy as np

SAMPLES = 2**14
MIN_SAMPLES = 64
DC_BINS = 4
SIGNAL_HALF_WIDTH = 3


@dataclass(frozen=True)
class SpectrumResult:
    sndr_db: float
    signal_power: float
    noise_power: float
    band_bins: int
    signal_bin: int


def coherent_bin(f_target, fs, samples=SAMPLES):
    """Return the odd prime bin nearest f_target and its exact frequency."""
    _check_length(samples)
    if not (math.isfinite(fs) and fs > 0):
        raise ValueError(f"sample rate {fs} must be a positive number")
    if not (math.isfinite(f_target) and 0 < f_target < fs / 2):
        raise ValueError(f"tone frequency {f_target} must lie between 0 and fs/2 = {fs / 2}")

    # Search odd primes only, because 2 shares a factor with a power-of-two record
    target = f_target * samples / fs
    below = next((k for k in range(math.floor(target), 2, -1) if k % 2 and _is_prime(k)), None)
    above = next((k for k in range(math.floor(target) + 1, samples // 2) if k % 2 and _is_prime(k)), None)
    nearest = [k for k in (below, above) if k is not None]
    if not nearest:
        raise ValueError(f"no odd prime bin below {samples // 2}")
    k = min(nearest, key=lambda bin_: (abs(bin_ - target), bin_))
    return k, k * fs / samples


def band_signal_bin(osr, samples=SAMPLES):
    """The odd prime bin nearest a quarter of the band that clears the DC bins and the band edge."""
    _check_length(samples)
    edge = _band_edge(samples, osr)
    lowest = DC_BINS + SIGNAL_HALF_WIDTH
    highest = edge - SIGNAL_HALF_WIDTH
    bins = [k for k in range(lowest, highest + 1) if k % 2 and _is_prime(k)]
    if not bins:
        raise ValueError(f"OSR {osr} leaves {edge} bins of a {samples}-point record in band, too few for a signal "
                         f"bin clear of the {DC_BINS} DC bins and the band edge, so the OSR must be at most "
                         f"{_highest_osr(samples)}")
    target = edge / 4
    return min(bins, key=lambda k: (abs(k - target), k))


def _highest_osr(samples):
    osr = 2
    while True:
        edge = _band_edge(samples, osr + 1)
        if not any(k % 2 and _is_prime(k) for k in range(DC_BINS + SIGNAL_HALF_WIDTH, edge - SIGNAL_HALF_WIDTH + 1)):
            return osr
        osr += 1


def hann(samples):
    n = np.arange(samples)
    return 0.5 - 0.5 * np.cos(2 * np.pi * n / samples)


def power_spectrum(sequence):
    """Return the one-sided Hann power of bins 0 to N/2."""
    sequence = _check_sequence(sequence)
    return _one_sided(sequence, hann(sequence.size))


def in_band_noise(spectrum, signal_bin, osr, half_width=SIGNAL_HALF_WIDTH):
    spectrum = np.asarray(spectrum, dtype=float)
    if spectrum.ndim != 1 or not np.all(np.isfinite(spectrum)):
        raise ValueError("spectrum must be a one-dimensional array of finite powers")
    samples = 2 * (spectrum.size - 1)
    _check_length(samples)
    edge = _band_edge(samples, osr)
    _check_signal_bin(signal_bin, edge)

    # Mask out DC and the signal skirt
    band = np.zeros(spectrum.size, dtype=bool)
    band[: edge + 1] = True
    band[:DC_BINS] = False
    band[signal_bin - half_width : signal_bin + half_width + 1] = False
    return float(spectrum[band].sum())


def sndr(bitstream, signal_bin, osr):
    spectrum = power_spectrum(bitstream)
    return _measure(spectrum, signal_bin, osr, SIGNAL_HALF_WIDTH)


def rectangular_sndr(bitstream, signal_bin, osr):
    """SNDR with no window, signal in bin k alone.

    This is kept only as a contrast in the tests and is never used for a figure.
    """
    sequence = _check_sequence(bitstream)
    spectrum = _one_sided(sequence, np.ones(sequence.size))
    return _measure(spectrum, signal_bin, osr, 0)


def _measure(spectrum, signal_bin, osr, half_width):
    samples = 2 * (spectrum.size - 1)
    edge = _band_edge(samples, osr)
    _check_signal_bin(signal_bin, edge)

    # Refuse a bin that shares a factor with the length, because the tone then repeats within the record and
    # a loop can fall into a cycle whose error lands on the tone's harmonics instead of the band
    if math.gcd(signal_bin, samples) != 1:
        raise ValueError(f"signal bin {signal_bin} shares a factor with the record length {samples}, "
                         "pick a bin coprime to it")

    # Sum signal and in-band noise
    signal = float(spectrum[signal_bin - half_width : signal_bin + half_width + 1].sum())
    noise = in_band_noise(spectrum, signal_bin, osr, half_width)
    if not signal > 0:
        raise ValueError(f"no signal power around bin {signal_bin}")
    if not noise > 0:
        raise ValueError("no in-band noise power, the sequence cannot be a modulator output")

    return SpectrumResult(
        sndr_db=10 * math.log10(signal / noise),
        signal_power=signal,
        noise_power=noise,
        band_bins=edge,
        signal_bin=int(signal_bin),
    )


def _one_sided(sequence, window):
    # Scale so that bins sum to the mean-square power of the input
    spectrum = np.abs(np.fft.rfft(sequence * window)) ** 2 / (sequence.size * np.sum(window**2))
    spectrum[1:-1] *= 2
    return spectrum


def _check_length(samples):
    if not isinstance(samples, numbers.Integral) or samples < MIN_SAMPLES:
        raise ValueError(f"record length {samples} must be an integer of at least {MIN_SAMPLES}")
    if samples & (samples - 1):
        raise ValueError(f"record length {samples} is not a power of two")


def _check_sequence(sequence):
    sequence = np.asarray(sequence, dtype=float)
    if sequence.ndim != 1:
        raise ValueError(f"sequence must be one-dimensional, got shape {sequence.shape}")
    _check_length(sequence.size)
    if not np.all(np.isfinite(sequence)):
        raise ValueError("sequence contains nan or inf")
    return sequence


def _band_edge(samples, osr):
    if isinstance(osr, bool) or not isinstance(osr, numbers.Real) or not math.isfinite(osr) or osr < 2:
        raise ValueError(f"oversampling ratio {osr} must be a number of at least 2")
    return math.floor(samples / (2 * osr))


def _check_signal_bin(signal_bin, edge):
    if isinstance(signal_bin, bool) or not isinstance(signal_bin, numbers.Integral):
        raise ValueError(f"signal bin {signal_bin!r} must be an integer")
    lowest = DC_BINS - 1 + SIGNAL_HALF_WIDTH
    if signal_bin <= lowest:
        raise ValueError(f"signal bin {signal_bin} overlaps the DC bins, it must exceed {lowest}")
    if signal_bin + SIGNAL_HALF_WIDTH > edge:
        raise ValueError(
            f"signal bin {signal_bin} lies outside the band, it must not exceed {edge - SIGNAL_HALF_WIDTH}"
        )


def _is_prime(number):
    if number < 2:
        return False
    for divisor in range(2, math.isqrt(number) + 1):
        if number % divisor == 0:
            return False
    return True
