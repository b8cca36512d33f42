"""Scaling, tuning and RC-spread tests."""

import numpy as np
import pytest

from leida.system.loop import LoopSetup, Opamp, simulate
from leida.system.loopfilter import check_pulse_response, realize
from leida.system.ntf import synthesize
from leida.system.scaling import AMPLITUDES_DBFS, Tuning, amplitude, scale, stable_reach, tuning_for
from leida.system.spectrum import sndr

OPAMP = Opamp.from_figures(55, 100e6, 20e6)


def test_tuning_bank_covers_the_spread():
    tuning = tuning_for(0.65, 1.55, 5)
    assert (tuning.low, tuning.high) == (0.64, 1.54)
    assert tuning.step == pytest.approx(0.9 / 31)
    assert tuning.step / tuning.low < 0.05
    worst = max(abs(tuning.residual(rc)) for rc in np.linspace(0.65, 1.55, 901))
    print(f"largest residual {100 * worst:.2f} %")
    assert worst < 0.03


def test_code_picks_nearest_in_both_directions():
    tuning = Tuning(low=0.5, high=1.5, bits=2)
    assert tuning.code_for(1.0 / 0.84) == 1
    assert tuning.code_for(1.0 / 1.16) == 2
    assert tuning.code_for(1.0) in (1, 2)


# Stable-amplitude search

def test_search_with_the_first_run_unstable():
    top, peaks = stable_reach([(-12.0, False, [9.0, 9.0]), (-9.0, True, [1.0, 1.0])], 2)
    print(f"top {top}, peaks {peaks}")
    assert top is None
    assert peaks.tolist() == [0.0, 0.0]


def test_search_stops_at_the_first_unstable_run():
    runs = [(-12.0, True, [1.0, 2.0]), (-9.0, True, [2.0, 3.0]), (-6.0, False, [8.0, 8.0]),
            (-3.0, True, [5.0, 6.0])]
    top, peaks = stable_reach(runs, 2)
    print(f"top {top}, peaks {peaks}")
    assert top == -9.0
    assert peaks.tolist() == [2.0, 3.0]


def test_search_runs_stable_to_the_last_amplitude():
    top, peaks = stable_reach([(-12.0, True, [1.0, 2.0]), (0.0, True, [1.5, 1.0])], 2)
    print(f"top {top}, peaks {peaks}")
    assert top == 0.0
    assert peaks.tolist() == [1.5, 2.0]


@pytest.mark.parametrize("first, second", [([4.0, 1.0], [2.0, 3.0]), ([2.0, 3.0], [4.0, 1.0])])
def test_search_takes_each_state_peak_from_its_own_run(first, second):
    top, peaks = stable_reach([(-6.0, True, first), (-3.0, True, second), (-1.0, False, [9.0, 9.0])], 2)
    print(f"runs {first}, {second}: top {top}, peaks {peaks}")
    assert top == -3.0
    assert peaks.tolist() == [4.0, 3.0]


@pytest.mark.parametrize("runs, fault", [
    ([], "no runs"),
    ([(-6.0, True, [1.0, 1.0]), (-9.0, True, [1.0, 1.0])], "rise strictly"),
    ([(-6.0, True, [1.0, 1.0]), (-6.0, True, [1.0, 1.0])], "rise strictly"),
    ([(-6.0, True, [1.0, 1.0]), (float("nan"), True, [1.0, 1.0])], "rise strictly"),
    ([(-6.0, True, [1.0]), (-3.0, True, [1.0, 1.0])], "shape"),
    ([(-6.0, True, [1.0, 1.0]), (-3.0, True, [1.0, 1.0, 1.0])], "shape"),
    ([(-6.0, True, [[1.0, 1.0]])], "shape"),
    ([(-6.0, False, [1.0, 1.0]), (-3.0, True, [1.0])], "shape"),
])
def test_search_refuses_garbled_runs(runs, fault):
    with pytest.raises(ValueError, match=fault) as error:
        stable_reach(runs, 2)
    print(f"refused: {error.value}")


# Scaling over the RC spread

def search(loop_filter, rc_factors):
    """Largest stable amplitude and state peaks at each RC factor, through the flow's search."""
    found = {}
    for rc in rc_factors:
        setup = LoopSetup(loop_filter, rc_factor=rc, opamp=OPAMP)
        runs = []
        for dbfs in AMPLITUDES_DBFS:
            result = simulate(setup, amplitude(dbfs, 8), 127, 2**13, 1)
            runs.append((dbfs, result.stable, result.peaks))
        found[rc] = stable_reach(runs, loop_filter.order)
        print(f"RC x{rc}: stable to {found[rc][0]} dBFS, peaks {found[rc][1].round(3).tolist()}")
    return found


def test_scaling_fits_the_swing_at_the_smallest_rc():
    ntf = synthesize(3, 16, 2.0, 3)
    loop_filter = realize(ntf, 0.5)
    swing = 6.3
    smallest = 0.847
    found = search(loop_filter, (smallest, 1.0))
    assert None not in [top for top, _ in found.values()]
    top = min(top for top, _ in found.values())
    peaks = np.maximum(found[smallest][1], found[1.0][1])
    scaled, factors = scale(loop_filter, ntf, peaks, 0.7 * swing)
    check_pulse_response(scaled, ntf)

    # Run the scaled, clipped loop at the smallest RC, 1 dB under the largest stable amplitude
    assert top >= -1.0
    result = simulate(LoopSetup(scaled, rc_factor=smallest, opamp=OPAMP, clip=(swing,) * 3),
                      amplitude(top - 1.0, 8), 127, 2**13)
    print(f"peak x1 {result.peaks[0]:.2f} against a swing of {swing}, stable {result.stable}, "
          f"at {top - 1.0} dBFS")
    assert result.stable
    assert max(result.peaks) <= 0.7 * swing * 1.001

    # Scaling at nominal RC alone leaves less room at the smallest RC
    nominal_peaks = found[1.0][1]
    assert np.all(peaks >= nominal_peaks) and peaks[0] > 1.02 * nominal_peaks[0]


def test_untuned_spread_fails_and_tuning_restores_it():
    ntf = synthesize(3, 16, 2.0, 3)
    loop_filter = realize(ntf, 0.5)
    tuning = tuning_for(0.65, 1.55, 5)
    level = amplitude(-3.0, 8)
    results = {}
    for rc in (0.65, 1.55):
        for tuned in (False, True):
            factor = rc * tuning.factor(tuning.code_for(rc)) if tuned else rc
            run = simulate(LoopSetup(loop_filter, rc_factor=factor, opamp=OPAMP), level, 127)
            value = sndr(run.output, 127, 16).sndr_db if run.stable else None
            results[(rc, tuned)] = value
            print(f"RC x{rc}, {'tuned' if tuned else 'untuned'}: {value}")
    assert results[(0.65, False)] is None or results[(1.55, False)] < 56
    assert results[(0.65, True)] > 56 and results[(1.55, True)] > 56


def test_scale_rejects_a_wrong_factor_count():
    ntf = synthesize(3, 16, 2.0, 3)
    with pytest.raises(ValueError):
        scale(realize(ntf, 0.5), ntf, [1.0, 2.0], 4.0)


# Choice of H_inf

def candidates(pattern):
    """Candidates from (h_inf, feasible, unstable) triples."""
    from leida.system.synthesis import Candidate
    return [Candidate(h_inf=h_inf, ntf=None, loop_filter=None, feasible=feasible, unstable=unstable)
            for h_inf, feasible, unstable in pattern]


def designer():
    from leida.system.synthesis import SystemDesign
    chooser = SystemDesign.__new__(SystemDesign)
    chooser.log = print
    return chooser


@pytest.mark.parametrize("order", [1, -1])
def test_choice_stops_below_the_first_unstable_candidate(order):
    # 2.5 stays stable in its records, but 2.25 went unstable, so 2.5 sits near the edge
    pattern = [(1.5, False, False), (1.75, True, False), (2.0, True, False), (2.25, False, True), (2.5, True, False)]
    assert designer().choose(candidates(pattern[::order])).h_inf == 2.0


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_largest_under_a_floor_miss(order):
    # A miss of the SNDR floor, unlike instability, says nothing about the candidates above it
    pattern = [(1.5, False, False), (1.75, True, False), (2.0, False, False), (2.25, True, False)]
    assert designer().choose(candidates(pattern[::order])).h_inf == 2.25


def test_choice_with_nothing_under_the_unstable_one_fails():
    with pytest.raises(RuntimeError, match="below the smallest one that went unstable"):
        designer().choose(candidates([(1.5, False, True), (2.0, True, False)]))
