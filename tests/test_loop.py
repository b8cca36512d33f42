"""Behavioural loop tests."""

import math
import tracemalloc

import numpy as np
import pytest

from leida.system import loop
from leida.system.loop import LoopSetup, Opamp, UnitDac, integrator_model, noise_sequence, quantize, simulate
from leida.system.loopfilter import LoopFilter, realize
from leida.system.ntf import synthesize
from leida.system.spectrum import DC_BINS, SIGNAL_HALF_WIDTH, in_band_noise, power_spectrum, sndr

NOISE_DELAYS = (0.0, 0.25, 0.75)
HAND_ERRORS = (0.01, -0.02, 0.03, -0.04, 0.05, -0.06, 0.07)
HAND_LEVELS = (1, 5, -3, 7, -7, 3, -1, 5)


class TableDac:
    """The DAC as the loop first built it: one table entry for every pointer and unit count."""

    def __init__(self, levels, unit_errors=(), dwa=True):
        self.units = levels - 1
        weights = 1.0 + (np.zeros(self.units) if not unit_errors else np.asarray(unit_errors, dtype=float))
        self.table = np.zeros((self.units, self.units + 1))
        for start in range(self.units):
            for count in range(self.units + 1):
                chosen = (start + np.arange(count)) % self.units if dwa else np.arange(count)
                self.table[start, count] = 2 * weights[chosen].sum() - weights.sum()
        self.dwa = dwa
        self.pointer = 0

    def convert(self, level):
        count = (level + self.units) // 2
        output = self.table[self.pointer, count]
        if self.dwa:
            self.pointer = (self.pointer + count) % self.units
        return output


@pytest.fixture(scope="module")
def proving():
    ntf = synthesize(3, 16, 1.5, 3)
    return ntf, realize(ntf, 0.5)


def test_quantizer_levels():
    assert [quantize(value, 8) for value in (-20, -7.5, -0.1, 0.0, 0.1, 1.99, 2.0, 6.5, 20)] == [
        -7, -7, -1, 1, 1, 1, 3, 7, 7]


def test_same_seed_same_bitstream(proving):
    _, loop_filter = proving
    setup = LoopSetup(loop_filter, white_noise=0.05, flicker_corner=0.01)
    first = simulate(setup, 3.0, 127, 4096, seed=7).output
    second = simulate(setup, 3.0, 127, 4096, seed=7).output
    other = simulate(setup, 3.0, 127, 4096, seed=8).output
    assert np.array_equal(first, second)
    assert not np.array_equal(first, other)


def test_sndr_against_ntf_integral(proving):
    # The Hann measurement of the ideal loop must agree with the linear model at -3 dBFS
    ntf, loop_filter = proving
    amplitude = 7 * 10 ** (-3 / 20)
    result = simulate(LoopSetup(loop_filter), amplitude, 127)
    measured = sndr(result.output, 127, 16).sndr_db
    expected = ntf.sqnr_db(amplitude)
    print(f"loop {measured:.2f} dB, NTF integral {expected:.2f} dB")
    assert result.stable
    assert abs(measured - expected) < 1.5


def test_clip_level_makes_a_run_unstable(proving):
    _, loop_filter = proving
    result = simulate(LoopSetup(loop_filter, clip=(3.0, 100.0, 1000.0)), 5.0, 127, 4096)
    assert not result.stable and "state 1 reached its clip level" in result.reason


def test_overload_saturates_the_quantizer(proving):
    _, loop_filter = proving
    result = simulate(LoopSetup(loop_filter), 20.0, 127, 4096)
    assert not result.stable and "saturated for 16 clocks" in result.reason


def test_dwa_shapes_unit_mismatch(proving):
    _, loop_filter = proving
    errors = (0.03, -0.024, 0.012, -0.018, 0.027, -0.015, 0.018)
    amplitude = 7 * 10 ** (-3 / 20)
    shaped = simulate(LoopSetup(loop_filter, unit_errors=errors, dwa=True), amplitude, 127)
    fixed = simulate(LoopSetup(loop_filter, unit_errors=errors, dwa=False), amplitude, 127)
    shaped_db = sndr(shaped.output, 127, 16).sndr_db
    fixed_db = sndr(fixed.output, 127, 16).sndr_db
    print(f"DWA {shaped_db:.1f} dB, fixed selection {fixed_db:.1f} dB")
    assert shaped_db > fixed_db + 5


def test_integrator_model_by_hand():
    # One integrator of input weight 1: H(s) = wt / ((s + K)(s + wt + wp) - K wt), DC gain A0 / K
    loop_filter = LoopFilter(a=np.zeros((1, 1)), b_u=np.array([1.0]), b_v=np.array([0.0]), c=np.array([1.0]),
                             k0=0.0, delay=0.5)
    opamp = Opamp(dc_gain=100.0, unity_gain=1.5)
    a, b_u, _, read = integrator_model(LoopSetup(loop_filter, opamp=opamp))
    omega_t = 2 * math.pi * 1.5
    omega_p = omega_t / 100.0
    for s in (0.3j, 2.0j, 1e-9):
        model = (read @ np.linalg.solve(s * np.eye(2) - a, b_u))[0]
        hand = omega_t / ((s + 1) * (s + omega_t + omega_p) - omega_t)
        assert model == pytest.approx(hand, rel=1e-9)
    assert abs(hand) == pytest.approx(100.0, rel=1e-6)


def test_opamp_from_figures():
    opamp = Opamp.from_figures(60.0, 100e6, 20e6)
    assert opamp.dc_gain == pytest.approx(1000.0)
    assert opamp.unity_gain == pytest.approx(5.0)


@pytest.mark.parametrize("segments", [(0.5, 0.5), (0.25, 0.75), (1.0,)])
def test_white_noise_level_by_hand(segments):
    # A white density S held over T clocks needs variance S^2 / (2 T)
    setup = LoopSetup(loop_filter=None, white_noise=0.2)
    sequence = noise_sequence(setup, 200000, segments, np.random.default_rng(3))
    assert sequence.shape == (200000, len(segments))
    for column, length in enumerate(segments):
        expected = 0.2 / math.sqrt(2 * length)
        print(f"segment of {length} clock: sigma {np.std(sequence[:, column]):.4f}, expected {expected:.4f}")
        assert np.std(sequence[:, column]) == pytest.approx(expected, rel=0.01)


def test_flicker_noise_held_over_the_clock():
    setup = LoopSetup(loop_filter=None, white_noise=0.2, flicker_corner=0.01)
    clocks = 2**16
    sequence = noise_sequence(setup, clocks, (0.25, 0.75), np.random.default_rng(5))

    # Take the same white draws away and expect one 1/f level across both segments
    white = noise_sequence(LoopSetup(loop_filter=None, white_noise=0.2), clocks, (0.25, 0.75),
                           np.random.default_rng(5))
    flicker = sequence - white
    print(f"1/f part: sigma {np.std(flicker[:, 0]):.4f}, "
          f"largest step between segments {np.max(np.abs(flicker[:, 0] - flicker[:, 1])):.1e}")
    assert np.std(flicker[:, 0]) > 0.05
    assert np.allclose(flicker[:, 0], flicker[:, 1], rtol=0, atol=1e-12)

    # The clock average of the two held levels must have density S^2 (1 + corner / f)
    average = 0.25 * sequence[:, 0] + 0.75 * sequence[:, 1]
    density = 2 * np.abs(np.fft.rfft(average)) ** 2 / clocks
    frequencies = np.fft.rfftfreq(clocks)
    band = (frequencies >= 0.0005) & (frequencies <= 0.005)
    measured = density[band].sum()
    expected = (0.2**2 * (1 + 0.01 / frequencies[band])).sum()
    print(f"held 1/f plus white from 0.0005 to 0.005 fs: {measured / expected:.3f} of the expected power")
    assert measured == pytest.approx(expected, rel=0.1)


@pytest.fixture(scope="module")
def noise_floors():
    # Read the in-band noise at -6 dBFS with a large input noise, seeds 1 to 3
    ntf = synthesize(3, 16, 2.0, 3)
    amplitude = 7 * 10 ** (-6 / 20)
    floors = {}
    for delay in (0.5,) + NOISE_DELAYS:
        setup = LoopSetup(realize(ntf, delay), white_noise=2.0)
        readings = []
        for seed in (1, 2, 3):
            result = simulate(setup, amplitude, 127, 2**14, seed)
            if result.stable:
                readings.append(10 * math.log10(in_band_noise(power_spectrum(result.output), 127, 16)))
            else:
                readings.append(f"seed {seed}: {result.reason}")
        floors[delay] = readings
        print(f"delay {delay}: {readings}")
    return floors


def mean_floor(floors, delay):
    failed = [reading for reading in floors[delay] if isinstance(reading, str)]
    assert not failed, f"delay {delay}: {failed}"
    return float(np.mean(floors[delay]))


@pytest.mark.parametrize("delay", NOISE_DELAYS)
def test_input_noise_does_not_move_with_delay(noise_floors, delay):
    # Input noise of 4 / (2 OSR) in band, less the DC and signal bins that in_band_noise leaves out
    band_bins = 2**14 // (2 * 16)
    kept = band_bins + 1 - DC_BINS - (2 * SIGNAL_HALF_WIDTH + 1)
    hand = 10 * math.log10(2.0**2 / (2 * 16) * kept / band_bins)
    reference = mean_floor(noise_floors, 0.5)
    measured = mean_floor(noise_floors, delay)
    print(f"delay {delay}: {measured:.2f} dB, delay 0.5: {reference:.2f} dB, hand {hand:.2f} dB")
    assert measured == pytest.approx(reference, abs=0.5)
    assert measured == pytest.approx(hand, abs=0.5)
    assert reference == pytest.approx(hand, abs=0.5)


@pytest.mark.parametrize("dwa, pointers, outputs", [
    # Weights 1.01 0.98 1.03 0.96 1.05 0.94 1.07 sum to 7.04. Clock 1, level 1: 4 units from 0,
    # 2 (1.01 + 0.98 + 1.03 + 0.96) - 7.04 = 0.92, pointer 4. Clock 2, level 5: 6 units from 4
    # wrap to units 4 5 6 0 1 2, 2 (1.05 + 0.94 + 1.07 + 1.01 + 0.98 + 1.03) - 7.04 = 5.12,
    # pointer (4 + 6) mod 7 = 3. Clock 3, level -3: units 3 and 4, 2 (0.96 + 1.05) - 7.04 = -3.02.
    (True, (0, 4, 3, 5, 5, 5, 3, 6), (0.92, 5.12, -3.02, 7.04, -7.04, 3.02, -1.14, 5.16)),
    # Fixed selection. Clock 2, level 5: units 0 to 5, 2 (7.04 - 1.07) - 7.04 = 4.90.
    # Clock 7, level -1: units 0 to 2, 2 (1.01 + 0.98 + 1.03) - 7.04 = -1.00.
    (False, (0,) * 8, (0.92, 4.90, -3.06, 7.04, -7.04, 3.02, -1.00, 4.90)),
])
def test_unit_dac_by_hand(dwa, pointers, outputs):
    dac = UnitDac(8, HAND_ERRORS, dwa)
    for clock, (level, pointer, output) in enumerate(zip(HAND_LEVELS, pointers, outputs), start=1):
        assert dac.pointer == pointer, f"clock {clock}"
        assert dac.convert(level) == pytest.approx(output, abs=1e-12), f"clock {clock}"
    print(f"DWA {dwa}: pointers {pointers}, outputs {outputs}")


@pytest.mark.parametrize("dwa", [True, False])
@pytest.mark.parametrize("units", [7, 15, 63])
def test_unit_dac_matches_old_table(units, dwa):
    errors = tuple(np.random.default_rng(units).normal(0, 0.01, units))
    levels = np.random.default_rng(2).integers(0, units + 1, 3000) * 2 - units
    dac = UnitDac(units + 1, errors, dwa)
    reference = TableDac(units + 1, errors, dwa)
    worst = max(abs(dac.convert(int(level)) - reference.convert(int(level))) for level in levels)
    print(f"{units} units, DWA {dwa}: largest step from the table {worst:.1e}")
    assert dac.pointer == reference.pointer
    assert worst < 1e-12


@pytest.mark.parametrize("case", [
    dict(unit_errors=(0.03, -0.024, 0.012, -0.018, 0.027, -0.015, 0.018)),
    dict(unit_errors=(0.03, -0.024, 0.012, -0.018, 0.027, -0.015, 0.018), dwa=False),
    dict(unit_errors=(0.03, -0.024, 0.012, -0.018, 0.027, -0.015, 0.018), white_noise=0.05),
    dict(levels=16, unit_errors=tuple(np.random.default_rng(4).normal(0, 0.01, 15))),
], ids=["dwa", "fixed", "noise", "4 bits"])
def test_bitstream_matches_old_table(proving, monkeypatch, case):
    _, loop_filter = proving
    setup = LoopSetup(loop_filter, **case)
    amplitude = (setup.levels - 1) * 10 ** (-3 / 20)
    output = simulate(setup, amplitude, 127, 4096, seed=2).output
    monkeypatch.setattr(loop, "UnitDac", TableDac)
    reference = simulate(setup, amplitude, 127, 4096, seed=2).output
    print(f"{case.get('levels', 8)} levels, DWA {setup.dwa}: {np.count_nonzero(output != reference)} clocks differ")
    assert output.size == reference.size == 4096
    assert np.array_equal(output, reference)


@pytest.mark.parametrize("errors", [(0.01,) * 6, (0.01,) * 8])
def test_unit_errors_of_wrong_length_fail(errors):
    with pytest.raises(ValueError, match=f"{len(errors)} unit errors given for a DAC of 7 units"):
        UnitDac(8, errors)
    print(f"{len(errors)} unit errors for 7 units: refused")


@pytest.mark.parametrize("bits", [8, 12])
def test_wide_dac_needs_no_square_table(proving, bits):
    # Run a short record and bound the memory it traced, not its time
    _, loop_filter = proving
    units = 2**bits - 1
    errors = tuple(np.random.default_rng(1).normal(0, 0.01, units))
    tracemalloc.start()
    try:
        result = simulate(LoopSetup(loop_filter, levels=2**bits, unit_errors=errors), 0.5 * units, 127, 300, 1)
        _, peak = tracemalloc.get_traced_memory()
    finally:
        tracemalloc.stop()
    table = 8 * units**2
    print(f"{bits} bits: {result.clocks} clocks, peak {peak} bytes traced, a square table takes {table} bytes")
    assert result.stable and result.clocks == 300
    assert peak < table / 8
