"""System design of a modulator."""

import json
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from leida import jobs, kit
from leida.system import loopfilter, needs, ntf as ntf_module
from leida.system.loop import LoopSetup, Opamp, simulate
from leida.system.resolution import dynamic_range
from leida.system.scaling import AMPLITUDES_DBFS, amplitude, scale, stable_reach, tuning_for
from leida.system.spectrum import band_signal_bin, sndr
from leida.system.targets import from_needs

SAMPLES = 2**14
SEED = 1
SNDR_MARGIN_DB = 1.0

# Opamp search: loop runs in all, amplitudes a probe, and the brackets of DC gain and UGF
NEED_RUNS_MAX = 40
NEED_AMPLITUDES = 3
DC_GAIN_BRACKET_DB = (20.0, 100.0)
UGF_BRACKET_CLOCKS = (0.5, 32.0)


@dataclass
class Candidate:
    h_inf: float
    ntf: object
    loop_filter: object
    scaled: object = None
    factors: np.ndarray = None
    max_stable_dbfs: float = None
    peaks: np.ndarray = None
    cells: dict = field(default_factory=dict)
    feasible: bool = False
    unstable: bool = False
    why: str = ""


def _run(job):
    setup, dbfs, signal_bin, keep = job
    result = simulate(setup, amplitude(dbfs, setup.levels), signal_bin, SAMPLES, SEED)
    value = sndr(result.output, signal_bin, setup.loop_filter_osr).sndr_db if result.stable else None

    # Send the bitstream back as int8 only when that holds every level exactly
    bitstream = None
    if keep:
        bitstream = result.output.astype(np.int8)
        if not np.array_equal(bitstream, result.output):
            raise RuntimeError(f"loop output at {dbfs:g} dBFS holds levels that int8 cannot keep exactly")
    return result.stable, value, result.peaks, result.reason, bitstream


def run_all(runs):
    """Run loop jobs side by side, one process a job."""
    return jobs.process_map(_run, runs)


def stable_text(stable_to_dbfs, sndr_db, floor_db):
    """How far a loop is stable, with its SNDR whenever that is under the floor."""
    text = f"stable to {stable_to_dbfs:g} dBFS"
    if sndr_db is None:
        return text + f", but with no SNDR measured, so not above the {floor_db:g} dB floor"
    if sndr_db < floor_db:
        return text + f", but its peak SNDR of {sndr_db:.1f} dB is under the {floor_db:g} dB floor"
    return text


@dataclass(frozen=True)
class StudySetup(LoopSetup):
    loop_filter_osr: int = 16


class SystemDesign:
    def __init__(self, design, log=print):
        self.design = design
        self.log = log
        loop = design.loop
        system = design.system
        self.levels = loop.levels
        self.osr = loop.osr
        self.signal_bin = band_signal_bin(loop.osr, SAMPLES)
        self.signal_hz = self.signal_bin * loop.clock_hz / SAMPLES
        self.opamp = Opamp.from_figures(system.opamp_dc_gain_db, system.opamp_ugf_hz, loop.clock_hz)
        units_per_volt = (self.levels - 1) / design.frontend.full_scale_v
        self.swing = system.state_swing_v * units_per_volt
        self.target = system.scale_target * self.swing
        band = loop.clock_hz / (2 * loop.osr)
        self.noise = system.noise_uv_rms * 1e-6 / math.sqrt(band) * units_per_volt * math.sqrt(loop.clock_hz)

        # Take the RC span and the drift of R after calibration from ngspice runs of the kit's instances
        # The design follows the model card's coefficient on the res_xhigh_po body. The combined library of the
        # sign-off header drops it and holds the resistor flat, so that drift is only reported.
        passives = kit.passives()
        self.span_low, self.span_high = passives.rc_span(system.temp_min_c, system.temp_max_c)
        self.drift_hot = passives.drift(system.temp_max_c, system.calibration_temp_c)
        self.drift_cold = passives.drift(system.temp_min_c, system.calibration_temp_c)
        self.signoff_drift_hot = passives.drift(system.temp_max_c, system.calibration_temp_c, "combined")
        self.signoff_drift_cold = passives.drift(system.temp_min_c, system.calibration_temp_c, "combined")

        # Size the tuning bank over the span
        self.tuning = tuning_for(self.span_low, self.span_high, system.tuning_bits)
        grid = np.linspace(self.span_low, self.span_high, 901)
        self.residual_max = max(abs(self.tuning.residual(rc)) for rc in grid)
        self.rc_low = (1 - self.residual_max) * min(self.drift_hot, self.drift_cold, 1.0)
        self.rc_high = (1 + self.residual_max) * max(self.drift_hot, self.drift_cold, 1.0)

    def setup(self, loop_filter, rc_factor, clip=None):
        return StudySetup(loop_filter=loop_filter, levels=self.levels, rc_factor=rc_factor, opamp=self.opamp,
                          clip=clip, white_noise=self.noise, loop_filter_osr=self.osr)

    def columns(self):
        system = self.design.system
        low, high = self.span_low, self.span_high
        return [
            (f"x{low:.3f} untuned", low, False),
            ("x1", 1.0, False),
            (f"x{high:.3f} untuned", high, False),
            (f"x{low:.3f} tuned", 1 + self.tuning.residual(low), True),
            (f"x{high:.3f} tuned", 1 + self.tuning.residual(high), True),
            (f"tuned, {system.temp_max_c:g} C", (1 - self.residual_max) * self.drift_hot, True),
            (f"tuned, {system.temp_min_c:g} C", (1 + self.residual_max) * self.drift_cold, True),
        ]

    def synthesize(self, h_inf):
        loop = self.design.loop
        ntf = ntf_module.synthesize(loop.order, loop.osr, h_inf, loop.quantizer_bits)
        loop_filter = loopfilter.realize(ntf, loop.excess_loop_delay)
        return Candidate(h_inf=h_inf, ntf=ntf, loop_filter=loop_filter)

    def study(self):
        """Scale every candidate over the tuned spread, then run it at every column."""
        candidates = [self.synthesize(h_inf) for h_inf in self.design.system.h_inf]
        for candidate in candidates:
            self.log(f"system: H_inf {candidate.h_inf:g}: k0 {candidate.loop_filter.k0:+.6f}, pulse response "
                     f"held to the DT loop filter over {loopfilter.MATCH_SAMPLES} samples")

        # Find each candidate's state peaks over the tuned spread, unclipped
        rc_points = (self.rc_low, 1.0, self.rc_high)
        runs = [(self.setup(candidate.loop_filter, rc), dbfs, self.signal_bin, False)
                for candidate in candidates for rc in rc_points for dbfs in AMPLITUDES_DBFS]
        results = iter(run_all(runs))
        for candidate in candidates:
            peaks = np.zeros(candidate.loop_filter.order)
            stable_to = []
            nominal = []
            for rc in rc_points:
                runs = [next(results) for _ in AMPLITUDES_DBFS]
                top, rc_peaks = stable_reach([(dbfs, run[0], run[2]) for dbfs, run in zip(AMPLITUDES_DBFS, runs)],
                                             candidate.loop_filter.order)
                peaks = np.maximum(peaks, rc_peaks)
                if rc == 1.0 and top is not None:
                    nominal = [run[1] for dbfs, run in zip(AMPLITUDES_DBFS, runs) if dbfs <= top]
                stable_to.append(top)
            if None in stable_to:
                candidate.why = "unstable at -12 dBFS over the tuned spread"
                candidate.unstable = True
                continue
            candidate.max_stable_dbfs = min(stable_to)
            candidate.peaks = peaks
            candidate.scaled, candidate.factors = scale(candidate.loop_filter, candidate.ntf, peaks, self.target)
            stability = stable_text(candidate.max_stable_dbfs, max(nominal, default=None),
                                    self.design.system.sndr_min_db)
            self.log(f"system: H_inf {candidate.h_inf:g}: {stability} over RC x{self.rc_low:.3f} to "
                     f"x{self.rc_high:.3f} (unscaled, unclipped), state scale "
                     + ", ".join(f"{value:.4f}" for value in candidate.factors))

        # Run the scaled, clipped loops at every column of the table
        clip = tuple([self.swing] * self.design.loop.order)
        runs = []
        for candidate in candidates:
            if candidate.scaled is None:
                continue
            for name, rc, _ in self.columns():
                amplitudes = [dbfs for dbfs in AMPLITUDES_DBFS if dbfs <= candidate.max_stable_dbfs]
                runs += [(self.setup(candidate.scaled, rc, clip), dbfs, self.signal_bin, name == "x1")
                         for dbfs in amplitudes]
        results = iter(run_all(runs))
        for candidate in candidates:
            if candidate.scaled is None:
                continue
            for name, rc, _ in self.columns():
                amplitudes = [dbfs for dbfs in AMPLITUDES_DBFS if dbfs <= candidate.max_stable_dbfs]
                runs = [next(results) for _ in amplitudes]
                stable = all(run[0] for run in runs)
                values = [(run[1], dbfs) for run, dbfs in zip(runs, amplitudes) if run[0]]
                best = max(values) if values else (None, None)
                stable_to, _ = stable_reach([(dbfs, run[0], run[2]) for run, dbfs in zip(runs, amplitudes)],
                                            candidate.scaled.order)
                candidate.cells[name] = {"rc": rc, "stable": stable, "sndr_peak_db": best[0],
                                         "at_dbfs": best[1], "stable_to_dbfs": stable_to,
                                         "sndr": [run[1] for run in runs], "amplitudes": amplitudes}
                if name == "x1":
                    candidate.cells[name]["bitstreams"] = [run[4] for run in runs]
            self.judge(candidate)
        return candidates

    def judge(self, candidate):
        system = self.design.system
        nominal = candidate.cells["x1"]
        if not nominal["stable"] or nominal["sndr_peak_db"] < system.sndr_peak_min_db + SNDR_MARGIN_DB:
            candidate.why = f"peak SNDR at nominal RC under {system.sndr_peak_min_db + SNDR_MARGIN_DB:g} dB"
            candidate.unstable = not nominal["stable"]
            return
        for name, _, tuned in self.columns():
            cell = candidate.cells[name]
            if tuned and (not cell["stable"] or cell["sndr_peak_db"] < system.sndr_min_db + SNDR_MARGIN_DB):
                candidate.why = f"{name}: {'unstable' if not cell['stable'] else 'SNDR under the floor'}"
                candidate.unstable = not cell["stable"]
                return
        candidate.feasible = True

    def ideal_peak(self, candidate):
        """Peak SNDR of the chosen loop with ideal integrators, no noise and no clipping."""
        setup = StudySetup(loop_filter=candidate.scaled, levels=self.levels, loop_filter_osr=self.osr)
        amplitudes = [dbfs for dbfs in AMPLITUDES_DBFS if dbfs <= candidate.max_stable_dbfs]
        runs = run_all([(setup, dbfs, self.signal_bin, False) for dbfs in amplitudes])
        values = [(run[1], dbfs) for run, dbfs in zip(runs, amplitudes) if run[0]]
        return max(values) if values else (None, None)

    def opamp_targets(self, chosen):
        """Opamp DC gain and UGF that each keep the chosen loop's peak SNDR within the loss limit."""
        clock = self.design.loop.clock_hz
        clip = tuple([self.swing] * self.design.loop.order)
        amplitudes = needs.amplitudes_around(AMPLITUDES_DBFS, chosen.cells["x1"]["at_dbfs"], chosen.max_stable_dbfs,
                                             NEED_AMPLITUDES)
        columns = {name: rc for name, rc, tuned in self.columns() if tuned}
        steps = (NEED_RUNS_MAX - (len(columns) + 1) * len(amplitudes)) // (2 * len(amplitudes))
        if steps < 1:
            raise needs.NeedError(f"{NEED_RUNS_MAX} loop runs leave no bisection step over {len(columns)} tuned "
                                  f"columns at {len(amplitudes)} amplitudes")

        def runs_at(rc, opamp):
            setup = replace(self.setup(chosen.scaled, rc, clip), opamp=opamp)
            return [(setup, dbfs, self.signal_bin, False) for dbfs in amplitudes]

        def stable_values(results):
            return [run[1] if run[0] else None for run in results]

        # Run every tuned column with ideal integrators, where the study already ran its own opamp
        results = iter(run_all([run for rc in columns.values() for run in runs_at(rc, None)]))
        count = len(columns) * len(amplitudes)
        references, losses = {}, {}
        for name in columns:
            ideal = [value for value in stable_values(next(results) for _ in amplitudes) if value is not None]
            if not ideal:
                raise needs.NeedError(f"{name}: the loop with ideal integrators is unstable at "
                                      f"{', '.join(f'{dbfs:g}' for dbfs in amplitudes)} dBFS")
            references[name] = max(ideal)
            cell = chosen.cells[name]
            losses[name] = needs.loss_db(references[name],
                                         [cell["sndr"][cell["amplitudes"].index(dbfs)] for dbfs in amplitudes])
        column = needs.worst_column(losses)
        peaks = {}

        def peak(dc_gain_db, ugf_hz):
            nonlocal count
            key = (dc_gain_db, ugf_hz)
            if key not in peaks:
                if count + len(amplitudes) > NEED_RUNS_MAX:
                    raise needs.NeedError(f"the opamp search would pass {NEED_RUNS_MAX} loop runs")
                values = stable_values(run_all(runs_at(columns[column], Opamp.from_figures(*key, clock))))
                count += len(amplitudes)
                peaks[key] = max((value for value in values if value is not None), default=None)
                self.log(f"system: opamp of {dc_gain_db:.2f} dB and {ugf_hz / 1e6:.1f} MHz at {column}: "
                         + ("unstable at every amplitude" if peaks[key] is None else
                            f"peak SNDR {peaks[key]:.2f} dB"))
            return peaks[key]

        # Hold each probe against a near-ideal opamp, the top of both brackets, rather than the ideal runs
        # The column is picked where the ideal runs read highest against the study's opamp, so their own scatter
        # is at its worst there: the peak SNDR of one 2^14-clock record moves by 0.8 dB when RC moves by 0.4 %.
        # The near-ideal opamp differs from every probe in one figure only.
        dc_gain_top = DC_GAIN_BRACKET_DB[1]
        ugf_low, ugf_top = (ratio * clock for ratio in UGF_BRACKET_CLOCKS)
        near_ideal = peak(dc_gain_top, ugf_top)
        try:
            scatter = needs.check_scatter(references[column], near_ideal,
                                          f"a {dc_gain_top:g} dB, {ugf_top / 1e6:g} MHz opamp")
        except needs.NeedError as error:
            raise needs.NeedError(f"{column}: {error}") from None

        # Search each figure with the other held at the top of its bracket
        dc_gain, dc_gain_probes = needs.bisect_need(
            lambda value: needs.loss_db(near_ideal, [peak(value, ugf_top)]), *DC_GAIN_BRACKET_DB, steps,
            describe=lambda value: f"{value:g} dB with the UGF held at {ugf_top / 1e6:g} MHz at {column}")
        ugf, ugf_probes = needs.bisect_need(
            lambda value: needs.loss_db(near_ideal, [peak(dc_gain_top, value)]), ugf_low, ugf_top, steps,
            geometric=True,
            describe=lambda value: f"{value / 1e6:g} MHz with the DC gain held at {dc_gain_top:g} dB at {column}")

        targets = from_needs(dc_gain, ugf, column, self.design.rows)
        targets["search"] = {
            "loss_limit_db": needs.LOSS_LIMIT_DB, "amplitudes_dbfs": amplitudes, "samples": SAMPLES, "seed": SEED,
            "runs": count, "runs_max": NEED_RUNS_MAX, "column_rc": columns[column],
            "study_opamp": {"dc_gain_db": self.design.system.opamp_dc_gain_db,
                            "ugf_hz": self.design.system.opamp_ugf_hz},
            "study_opamp_loss_db": {name: _finite(loss) for name, loss in losses.items()},
            "ideal_peak_db": references,
            "near_ideal_opamp": {"dc_gain_db": dc_gain_top, "ugf_hz": ugf_top, "peak_db": near_ideal,
                                 "loss_db": scatter},
            "dc_gain_bracket_db": list(DC_GAIN_BRACKET_DB), "dc_gain_held_ugf_hz": ugf_top,
            "dc_gain_probes": [[value, _finite(loss)] for value, loss in dc_gain_probes],
            "ugf_bracket_hz": [ugf_low, ugf_top], "ugf_held_dc_gain_db": dc_gain_top,
            "ugf_probes": [[value, _finite(loss)] for value, loss in ugf_probes],
        }
        return targets

    def choose(self, candidates):
        """The largest H_inf that holds the floor, below the smallest one that went unstable.

        A candidate above an unstable one that happens to stay stable in one record is near the edge of
        stability, so it is not taken.
        """
        unstable = [candidate.h_inf for candidate in candidates if candidate.unstable]
        ceiling = min(unstable, default=math.inf)
        for candidate in candidates:
            if candidate.feasible and candidate.h_inf > ceiling:
                self.log(f"system: H_inf {candidate.h_inf:g} meets the floor, but H_inf {ceiling:g} went unstable, "
                         "so it is not taken")
        feasible = [candidate for candidate in candidates if candidate.feasible and candidate.h_inf < ceiling]
        if not feasible:
            raise RuntimeError("no H_inf candidate is stable with the SNDR floor over the tuned spread below the "
                               "smallest one that went unstable")
        return max(feasible, key=lambda candidate: candidate.h_inf)

    def record(self, chosen):
        loop = self.design.loop
        resolution = dynamic_range(loop.order, loop.quantizer_bits, loop.osr)
        infinity_norm, at = chosen.ntf.infinity_norm()
        return {
            "design": self.design.name,
            "phase1": {"dynamic_range_db": resolution.db, "enob": resolution.enob},
            "ntf": {"h_inf": chosen.h_inf, "infinity_norm": infinity_norm, "at_fs": at,
                    "zeros": [[zero.real, zero.imag] for zero in chosen.ntf.zeros],
                    "poles": [[pole.real, pole.imag] for pole in chosen.ntf.poles]},
            "loop_filter": {"abcd": chosen.loop_filter.abcd().tolist(), "k0": chosen.loop_filter.k0,
                            "delay_ts": chosen.loop_filter.delay},
            "scaling": {"factors": chosen.factors.tolist(), "abcd": chosen.scaled.abcd().tolist(),
                        "state_peaks_unscaled": chosen.peaks.tolist(), "target": self.target,
                        "swing": self.swing, "units_per_volt": (self.levels - 1) / self.design.frontend.full_scale_v},
            "max_stable_dbfs": chosen.max_stable_dbfs,
            "tuning": {"low": self.tuning.low, "high": self.tuning.high, "bits": self.tuning.bits,
                       "step": self.tuning.step, "residual_max": self.residual_max},
            "rc_spread_for_scaling": [self.rc_low, self.rc_high],
            "rc_span": [self.span_low, self.span_high],
            "drift_since_calibration": {"hot": self.drift_hot, "cold": self.drift_cold,
                                        "signoff_hot": self.signoff_drift_hot,
                                        "signoff_cold": self.signoff_drift_cold},
            "signal_bin": self.signal_bin, "samples": SAMPLES, "seed": SEED,
            "opamp_model": {"dc_gain_db": self.design.system.opamp_dc_gain_db,
                            "ugf_hz": self.design.system.opamp_ugf_hz},
            "noise_units_rms_density": self.noise,
            "sndr_nominal_peak_db": chosen.cells["x1"]["sndr_peak_db"],
            "sndr_ideal_peak_db": self.ideal_peak(chosen)[0],
        }


def _finite(value):
    """A loss for the record, None when no run was stable."""
    return value if math.isfinite(value) else None


def write_record(record, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path
