"""Coherent FFT SNDR tests."""

import math

import numpy as np
import pytest

from leida.system.loop import quantize
from leida.system.spectrum import (
    DC_BINS,
    SIGNAL_HALF_WIDTH,
    coherent_bin,
    power_spectrum,
    rectangular_sndr,
    sndr,
)

SAMPLES = 2**14
OSR = 16
BIN = 101
AMPLITUDE = 0.5


def tone(amplitude, signal_bin, samples=SAMPLES):
    n = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * signal_bin * n / samples)


def second_order_modulator(amplitude, signal_bin, samples, seed, settle=1024):
    # Run a 1-bit loop with two integrators and an NTF of (1 - z^-1)^2
    rng = np.random.default_rng(seed)
    total = samples + settle
    inputs = amplitude * np.sin(2 * np.pi * signal_bin * np.arange(total) / samples)
    dither = rng.uniform(-0.05, 0.05, total)
    output = np.empty(total)
    first = second = 0.0
    for n in range(total):
        output[n] = 1.0 if second + dither[n] >= 0 else -1.0
        second += first - 2 * output[n]
        first += inputs[n] - output[n]

    # Capture after start-up, as a testbench does, so the loop state differs at the two ends
    return output[settle:]


def test_white_noise_matches_analysis():
    sigma = 0.01
    records = 16
    rng = np.random.default_rng(1)

    # Average several records, because one record of 502 correlated Hann bins scatters by 0.28 dB
    results = [sndr(tone(AMPLITUDE, BIN) + rng.normal(0, sigma, SAMPLES), BIN, OSR) for _ in range(records)]
    measured = np.mean([result.sndr_db for result in results])
    spread = np.std([result.sndr_db for result in results])

    # White noise of variance sigma^2 puts sigma^2 sum(w^2) into every two-sided bin of the
    # windowed FFT. The coherent tone lands in bins k-1..k+1 with (A/2)^2 (N/2)^2 (1 + 2/4),
    # which is (A^2/4) N sum(w^2) because sum(w^2) = 3N/8 for the Hann window. Both carry the
    # same sum(w^2), so one-sided the signal reads A^2/2 and each noise bin 2 sigma^2/N.
    band_edge = SAMPLES // (2 * OSR)
    noise_bins = band_edge + 1 - DC_BINS - (2 * SIGNAL_HALF_WIDTH + 1)
    bin_noise = 2 * sigma**2 / SAMPLES
    signal = AMPLITUDE**2 / 2 + (2 * SIGNAL_HALF_WIDTH + 1) * bin_noise
    expected = 10 * math.log10(signal / (noise_bins * bin_noise))

    print(
        f"white noise, {noise_bins} noise bins: expected {expected:.2f} dB, "
        f"measured {measured:.2f} dB over {records} records (first {results[0].sndr_db:.2f} dB, "
        f"spread {spread:.2f} dB)"
    )
    assert all(result.band_bins == band_edge for result in results)
    assert np.mean([result.signal_power for result in results]) == pytest.approx(signal, rel=1e-3)
    assert measured == pytest.approx(expected, abs=0.3)


def test_pure_tone_reads_very_high():
    rng = np.random.default_rng(1)
    sequence = tone(AMPLITUDE, BIN) + rng.normal(0, 1e-9, SAMPLES)
    result = sndr(sequence, BIN, OSR)
    print(f"pure tone: measured {result.sndr_db:.1f} dB")
    assert result.sndr_db > 150


def test_third_harmonic_limits_sndr():
    # Place the 3rd harmonic 60 dB below the tone, inside the band
    level_db = -60.0
    harmonic = AMPLITUDE * 10 ** (level_db / 20)
    assert 3 * BIN + SIGNAL_HALF_WIDTH <= SAMPLES // (2 * OSR)
    rng = np.random.default_rng(1)
    sequence = tone(AMPLITUDE, BIN) + tone(harmonic, 3 * BIN) + rng.normal(0, 1e-9, SAMPLES)
    result = sndr(sequence, BIN, OSR)
    print(f"3rd harmonic: expected {-level_db:.2f} dB, measured {result.sndr_db:.2f} dB")
    assert result.sndr_db == pytest.approx(-level_db, abs=0.1)


def test_rectangular_window_reads_low_on_shaped_noise():
    osr = 32
    signal_bin, _ = coherent_bin(1 / 320, 1.0, SAMPLES)
    amplitude = 10 ** (-6 / 20)
    bitstream = second_order_modulator(amplitude, signal_bin, SAMPLES, seed=1)

    windowed = sndr(bitstream, signal_bin, osr)
    rectangular = rectangular_sndr(bitstream, signal_bin, osr)
    print(
        f"2nd-order 1-bit modulator, bin {signal_bin}, OSR {osr}: Hann {windowed.sndr_db:.2f} dB, "
        f"rectangular {rectangular.sndr_db:.2f} dB"
    )

    # Expect the rectangular sidelobes to leak shaped noise into the band
    assert rectangular.sndr_db < windowed.sndr_db - 1.0
    assert windowed.signal_power == pytest.approx(rectangular.signal_power, rel=0.01)


@pytest.mark.parametrize(
    "case, sequence, signal_bin, osr, message",
    [
        ("length 1000", np.zeros(1000), BIN, OSR, "power of two"),
        ("length 32", np.zeros(32), BIN, OSR, "at least 64"),
        ("nan inside", np.where(np.arange(SAMPLES) == 77, np.nan, 0.0), BIN, OSR, "nan or inf"),
        ("inf inside", np.where(np.arange(SAMPLES) == 77, np.inf, 0.0), BIN, OSR, "nan or inf"),
        ("signal bin 2", tone(AMPLITUDE, BIN), 2, OSR, "DC bins"),
        ("signal bin 6", tone(AMPLITUDE, BIN), 6, OSR, "DC bins"),
        ("beyond band", tone(AMPLITUDE, BIN), 601, OSR, "outside the band"),
        ("osr 1", tone(AMPLITUDE, BIN), BIN, 1, "oversampling ratio"),
        ("signal bin 100", tone(AMPLITUDE, 100), 100, OSR, "bin 100 shares a factor with the record length 16384"),
    ],
)
def test_garbled_inputs_fail(case, sequence, signal_bin, osr, message):
    with pytest.raises(ValueError, match=message):
        sndr(sequence, signal_bin, osr)
    with pytest.raises(ValueError, match=message):
        rectangular_sndr(sequence, signal_bin, osr)
    print(f"{case}: refused")


def quantized_tone(signal_bin, samples=2**16):
    # Start off a zero crossing so that rounding cannot flip a level from one period to the next
    n = np.arange(samples)
    return np.array([quantize(value, 8) for value in 5.0 * np.sin(2 * np.pi * signal_bin * n / samples + 0.1)])


@pytest.mark.parametrize("signal_bin", [1022, 1024])
def test_bin_sharing_a_factor_fails(signal_bin):
    # At bin 1024 of 2^16 a plain 3-bit quantizer repeats every 64 samples and the record would read over 300 dB
    sequence = quantized_tone(signal_bin)
    with pytest.raises(ValueError, match=f"signal bin {signal_bin} shares a factor with the record length 65536"):
        sndr(sequence, signal_bin, OSR)
    print(f"bin {signal_bin} of 65536: refused")


@pytest.mark.parametrize("signal_bin", [1021, 1023])
def test_coprime_bin_is_measured(signal_bin):
    result = sndr(quantized_tone(signal_bin), signal_bin, OSR)
    print(f"bin {signal_bin} of 65536: 3-bit quantized tone reads {result.sndr_db:.1f} dB")
    assert 35 < result.sndr_db < 45


def test_silent_sequence_fails():
    with pytest.raises(ValueError, match="no signal"):
        sndr(np.zeros(SAMPLES), BIN, OSR)
    print("silent sequence: refused")


def test_power_spectrum_sums_to_mean_square():
    rng = np.random.default_rng(1)
    sequence = rng.normal(0, 1, SAMPLES)
    spectrum = power_spectrum(sequence)
    assert spectrum.size == SAMPLES // 2 + 1
    assert spectrum.sum() == pytest.approx(np.mean(sequence**2), rel=0.05)
    print(f"power spectrum sum {spectrum.sum():.4f}, mean square {np.mean(sequence**2):.4f}")


def is_prime(number):
    return number > 1 and all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


@pytest.mark.parametrize("f_target, fs", [(1e6, 64e6), (20e3, 2.56e6), (3.3e5, 1e8)])
def test_coherent_bin_is_prime_and_exact(f_target, fs):
    k, frequency = coherent_bin(f_target, fs, SAMPLES)
    target = f_target * SAMPLES / fs

    # Check no odd prime lies closer
    closer = [m for m in range(3, SAMPLES // 2) if m % 2 and is_prime(m) and abs(m - target) < abs(k - target)]
    print(f"coherent bin for {f_target:g} Hz at {fs:g} Hz: {k}, {frequency:.6f} Hz")
    assert is_prime(k) and k % 2
    assert not closer
    assert frequency == k * fs / SAMPLES
    assert frequency * SAMPLES / fs == pytest.approx(k, abs=1e-9)


def test_coherent_bin_small_cases():
    assert coherent_bin(100.0, SAMPLES)[0] == 101
    assert coherent_bin(2.0, SAMPLES)[0] == 3
    with pytest.raises(ValueError, match="power of two"):
        coherent_bin(1e6, 64e6, 1000)
    with pytest.raises(ValueError, match="between 0 and fs/2"):
        coherent_bin(40e6, 64e6)
    print("coherent bin: 100 -> 101, 2 -> 3, bad inputs refused")
