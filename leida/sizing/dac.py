"""Main DAC sizing."""

import math
from dataclasses import replace
from pathlib import Path
from statistics import NormalDist
from typing import NamedTuple

from leida import jobs, kit, spice, tech
from leida.limits import FAST, NOMINAL_RC, SLOW, LimitsError
from leida.records import DacSizes
from leida.tech import snap_up

# Fine steps up to W/L 1, then 5 % steps to about 34 for the large units of 1-bit and 2-bit DACs
RATIOS = [round(0.2 + 0.025 * step, 3) for step in range(33)] + [round(1.05**step, 3) for step in range(1, 73)]
REFERENCE_L_UM = 8.0
HEADROOM_MARGIN_V = 0.05
SWITCH_PASSES = 6
SWITCH_STEP = 1.5
SNAP_GUARD_V = 0.01
NFET = tech.model(tech.NFET)

# The row that the unit sigma answers to, and how sure the sizing is that its samples don't read over it
SIGMA_ROW = "dac_unit_sigma"
SPREAD_CONFIDENCE = 0.999

# Resistor corner of the passive table for each resistor corner of the specification table
RC_CORNERS = {section: corner for corner, section in kit.SECTIONS["combined"].items()}


class SizingError(RuntimeError):
    pass


class SigmaPoint(NamedTuple):
    """A corner and temperature of the table with the unit current there, which follows R_ref."""
    process: str
    rc: str
    temp: float
    current: float

    def label(self):
        return f"{self.process} {self.rc} {self.temp:g} C"


def sample_spread(samples, confidence=SPREAD_CONFIDENCE):
    """How far above the true sigma the sigma of n samples reads at a one-sided confidence.

    n normal samples give a variance of sigma^2 chi2(n-1) / (n-1). The chi2 quantile comes from the
    Wilson-Hilferty cube, which puts the spread of 40 samples within 0.1 % of the exact one up to 99.9 %.
    """
    if not isinstance(samples, int) or isinstance(samples, bool) or samples < 2:
        raise SizingError(f"a sigma over {samples!r} samples has no spread; it needs at least two")
    if not 0.5 <= confidence < 1:
        raise SizingError(f"confidence {confidence!r} must be at least 0.5 and under 1")
    freedom = samples - 1
    term = 2 / (9 * freedom)
    quantile = freedom * (1 - term + NormalDist().inv_cdf(confidence) * math.sqrt(term)) ** 3
    return math.sqrt(quantile / freedom)


def sigma_target(design):
    """The design's unit sigma target with the row's limit, samples and spread.

    A target whose samples may read over the row at the confidence above is refused, because the sizing
    would then meet its target and still miss the row.
    """
    try:
        limit = design.limits.bound(SIGMA_ROW, "max")
        samples = design.limits.samples_of(SIGMA_ROW)
    except LimitsError as error:
        raise SizingError(str(error)) from None
    spread = sample_spread(samples)
    target = design.dac.sigma_target_pct
    if target * spread > limit:
        raise SizingError(f"dac.sigma_target_pct {target:g} % may read {target * spread:.3f} % over {samples} samples "
                          f"({SPREAD_CONFIDENCE * 100:g} % one-sided), over the {limit:g} % of {SIGMA_ROW}; "
                          f"at most {limit / spread:.3f} % keeps the spread in hand")
    return target, limit, samples, spread


def sigma_points(design, passives, unit):
    """Every corner and temperature of the table, with the unit current that R_ref gives there."""
    points = []
    for process, rc, temp in design.limits.every():
        if rc not in RC_CORNERS:
            raise SizingError(f"resistor corner {rc!r} is none of {', '.join(RC_CORNERS)}")
        points.append(SigmaPoint(process, rc, temp, unit / passives.resistor_ratio(RC_CORNERS[rc], temp)))
    return points


def worst_point(gm_over_ids):
    """The point of the highest gm/ID, the first of equals."""
    if not gm_over_ids:
        raise SizingError("no gm/ID to pick the worst point from")
    worst = None
    for point, value in gm_over_ids.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"gm/ID {value!r} at {point.label()} is not a positive finite figure")
        if worst is None or value > worst[1]:
            worst = (point, value)
    return worst


def unit_current(full_scale_v, units, resistor_ohm):
    """Full scale of the DAC equals the input full scale: units * I_u * R = V_FS."""
    return full_scale_v / (units * resistor_ohm)


def unit_sigma_pct(gm_over_id, mismatch, subunit_w_um, l_um, subunits):
    """sigma(dI/I) of one unit made of independent sub-units."""
    sigma_vt = mismatch.sigma_vt(subunit_w_um, l_um) / math.sqrt(subunits)
    return 100.0 * gm_over_id * sigma_vt


def solve_length(gm_over_id, mismatch, ratio, subunits, target_pct):
    """Smallest source length whose unit sigma meets the target at a fixed W/L."""
    def sigma(l_um):
        return unit_sigma_pct(gm_over_id, mismatch, ratio * l_um / subunits, l_um, subunits)

    low, high = 0.5, 200.0
    if sigma(high) > target_pct:
        raise SizingError(f"no source length up to {high} um meets sigma {target_pct} %")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if sigma(middle) > target_pct:
            low = middle
        else:
            high = middle
    return high


def header(design, process, temp):
    return tech.corner_header(design.kit_path, process, NOMINAL_RC, NOMINAL_RC, temp, design.supply.vdd_min)


def characterise_deck(header, process, temp, current, devices):
    """One mirror per device: a diode sets the gate, the copy sits at the switch-node voltage.

    current is one for every device or a list of one a device.
    """
    currents = list(current) if isinstance(current, (list, tuple)) else [current] * len(devices)
    if len(currents) != len(devices):
        raise SizingError(f"{len(currents)} currents for {len(devices)} devices")
    lines = [f"* {tech.NFET} source characterisation at {process} {temp} C", header]
    for index, ((w_um, l_um, vds), current) in enumerate(zip(devices, currents)):
        lines += [
            f"I{index} 0 g{index} dc {current:.6e}",
            f"XR{index} g{index} g{index} 0 0 {NFET} w={w_um:.4f} l={l_um:.4f}",
            f"XM{index} d{index} g{index} 0 0 {NFET} w={w_um:.4f} l={l_um:.4f}",
            f"V{index} d{index} 0 dc {vds:.4f}",
        ]
    lines += [".control", "op"]
    for index in range(len(devices)):
        probe = tech.probe(f"xm{index}", tech.NFET)
        lines += [f"let gmid_{index} = {probe}[gm] / {probe}[id]"]
        lines += [f"echo gmid_{index} = $&gmid_{index}",
                  f"echo vdsat_{index} = $&{probe}[vdsat]",
                  f"echo id_{index} = $&{probe}[id]"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def headroom_deck(header, process, temp, current, sizes, vcm, supplies):
    """A unit with its switch on, output held at vcm, at each supply."""
    w_um = sizes["subunit_w_um"] * sizes["subunits"]
    l_um = sizes["source_l_um"]
    lines = [f"* DAC unit headroom at {process} {temp} C",
             header,
             f"Iref 0 g dc {current:.6e}",
             f"XR g g 0 0 {NFET} w={w_um:.4f} l={l_um:.4f}"]
    for index, vdd in enumerate(supplies):
        lines += [
            f"XS{index} sw{index} g 0 0 {NFET} w={w_um:.4f} l={l_um:.4f}",
            f"XP{index} out{index} on{index} sw{index} 0 {NFET} "
            f"w={sizes['switch_w_um']:.4f} l={sizes['switch_l_um']:.4f}",
            f"Vout{index} out{index} 0 dc {vcm:.4f}",
            f"Von{index} on{index} 0 dc {vdd:.4f}",
        ]
    lines += [".control", "op"]
    for index in range(len(supplies)):
        probe = tech.probe(f"xs{index}", tech.NFET)
        lines += [f"echo vsw_{index} = $&v(sw{index})",
                  f"echo vdsat_{index} = $&{probe}[vdsat]",
                  f"let iout_{index} = -i(vout{index})",
                  f"echo iout_{index} = $&iout_{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _parallel(runs):
    return jobs.thread_map(lambda run: spice.run(*run), runs)


def point_runs(design, points, w_um, l_um, vds, folder):
    """Decks for gm/ID of one source at each point's current, one deck for each process and temperature,
    and a function that turns their figures into gm/ID by point."""
    groups = {}
    for point in points:
        groups.setdefault((point.process, point.temp), []).append(point)
    runs = []
    for (process, temp), members in groups.items():
        deck = characterise_deck(header(design, process, temp), process, temp, [point.current for point in members],
                                 [(w_um, l_um, vds)] * len(members))
        runs.append((deck, folder.parent / f"{folder.name}_{process}_{temp:g}",
                     [f"gmid_{index}" for index in range(len(members))]))

    def collect(results):
        return {point: figures[f"gmid_{index}"] for members, figures in zip(groups.values(), results)
                for index, point in enumerate(members)}

    return runs, collect


def size_dac(design, work, log=print):
    """Size the unit current, the source W and L and the switches."""
    work = Path(work)
    mismatch = kit.nfet_mismatch(design.kit_path)
    passives = kit.passives()
    dac = design.dac
    target, limit, samples, spread = sigma_target(design)

    # Set the unit current from the input full scale, and the largest where the resistor is lowest
    unit = unit_current(design.frontend.full_scale_v, dac.units, design.frontend.input_resistor_ohm)
    lowest, corner, temp = passives.lowest_resistor(design.system.temp_min_c, design.system.temp_max_c)
    largest = unit / lowest
    log(f"dac: unit current {unit * 1e6:.3f} uA from {design.frontend.full_scale_v} V full scale "
        f"over {dac.units} units and {design.frontend.input_resistor_ohm / 1e3:g} kOhm")
    log(f"dac: largest iref {largest * 1e6:.3f} uA, res_xhigh_po at the {corner} corner and {temp:g} C "
        f"is {lowest:.3f} of typical with the model card's coefficient on its body")

    # Sweep W/L at the hot, slow, high-current point
    hottest = design.limits.hottest

    def hot_deck(devices):
        return characterise_deck(header(design, SLOW, hottest), SLOW, hottest, largest, devices)

    vds = design.frontend.vcm_v - 0.1
    devices = [(ratio * REFERENCE_L_UM, REFERENCE_L_UM, vds) for ratio in RATIOS]
    keys = [f"{name}_{index}" for index in range(len(devices)) for name in ("gmid", "vdsat", "id")]
    hot = spice.run(hot_deck(devices), work / "dac_sweep_ss_hot", keys)

    # Pick the narrowest source that keeps VDSAT under the limit when hot
    # Keep 10 mV in hand because snapping L to the grid moves VDSAT by a few mV.
    choice = None
    for index, ratio in enumerate(RATIOS):
        if hot[f"vdsat_{index}"] < dac.vdsat_max_v - SNAP_GUARD_V:
            choice = index
            break
    if choice is None:
        raise SizingError(f"no W/L up to {RATIOS[-1]} keeps VDSAT under {dac.vdsat_max_v} V at ss 85 C")
    ratio = RATIOS[choice]
    log(f"dac: W/L {ratio:.3f} is the smallest with VDSAT {hot[f'vdsat_{choice}']:.3f} V "
        f"under {dac.vdsat_max_v} V at ss {hottest:g} C")

    # Size the area where gm/ID is highest: at the least unit current, which follows R_ref, when coldest
    log(f"dac: sigma(dI/I) target {target:g} % where gm/ID is highest; {samples} samples may read {spread:.3f} "
        f"times the true sigma ({SPREAD_CONFIDENCE * 100:g} % one-sided), {target * spread:.3f} % against the "
        f"{limit:g} % of {SIGMA_ROW}")
    points = sigma_points(design, passives, unit)
    least = min(points, key=lambda point: point.current)
    log(f"dac: unit current from {least.current * 1e6:.3f} uA at {least.label()} to "
        f"{max(point.current for point in points) * 1e6:.3f} uA over {len(points)} points")
    runs, collect = point_runs(design, points, ratio * REFERENCE_L_UM, REFERENCE_L_UM, vds, work / "dac_points_sweep")
    point, gm_over_id = worst_point(collect(_parallel(runs)))
    log(f"dac: W/L {ratio:.3f} at L {REFERENCE_L_UM:g} um has its highest gm/ID, {gm_over_id:.2f} /V, at "
        f"{point.label()}")

    # Solve the length at that gm/ID, then again with the snapped device's own gm/ID at every point
    keys = ["gmid_0", "vdsat_0", "id_0"]
    for attempt in range(4):
        length = solve_length(gm_over_id, mismatch, ratio, dac.subunits, target)
        l_um = snap_up(length)
        subunit_w_um = max(tech.NFET_W_MIN_UM, snap_up(ratio * l_um / dac.subunits))
        final = [(subunit_w_um * dac.subunits, l_um, vds)]
        runs, collect = point_runs(design, points, subunit_w_um * dac.subunits, l_um, vds,
                                   work / f"dac_points_{attempt}")
        results = _parallel(runs + [(hot_deck(final), work / f"dac_check_ss_hot_{attempt}", keys)])
        hot = results[-1]
        point, gm_over_id = worst_point(collect(results[:-1]))
        sigma = unit_sigma_pct(gm_over_id, mismatch, subunit_w_um, l_um, dac.subunits)
        log(f"dac: L {l_um:.2f} um and sub-unit W {subunit_w_um:.2f} um give gm/ID {gm_over_id:.2f} /V "
            f"and sigma(dI/I) {sigma:.3f} % at {point.label()} with A_VT {mismatch.avt_v_um * 1e3:.3f} mV um")
        if sigma <= target:
            break
    else:
        raise SizingError(f"sigma {sigma:.3f} % still over {target:g} % after {attempt + 1} passes")
    if hot["vdsat_0"] >= dac.vdsat_max_v:
        raise SizingError(f"sized source has VDSAT {hot['vdsat_0']:.3f} V at ss 85 C")
    sigma_vt = mismatch.sigma_vt(subunit_w_um, l_um) / math.sqrt(dac.subunits)
    log(f"dac: sigma(VT) {sigma_vt * 1e3:.3f} mV a unit, VDSAT {hot['vdsat_0']:.3f} V at ss 85 C")

    sizes = DacSizes(
        units=dac.units, subunits=dac.subunits,
        unit_current_a=unit, largest_current_a=largest,
        source_ratio=ratio, source_w_um=round(subunit_w_um * dac.subunits, 4), source_l_um=l_um,
        subunit_w_um=subunit_w_um, switch_w_um=dac.switch_w_um, switch_l_um=dac.switch_l_um,
        gm_over_id=gm_over_id, avt_mv_um=mismatch.avt_v_um * 1e3, sigma_vt_mv=sigma_vt * 1e3,
        sigma_pct=sigma, vdsat_hot_v=hot["vdsat_0"], vdsat_max_v=dac.vdsat_max_v)

    # Widen the switches until the source keeps its margin, because a large unit drops too much across them
    for attempt in range(SWITCH_PASSES):
        worst = check_headroom(design, sizes, passives, work / f"headroom_pass_{attempt}", log)
        if worst[0] >= HEADROOM_MARGIN_V:
            return sizes
        if attempt + 1 < SWITCH_PASSES:
            wider = snap_up(sizes.switch_w_um * SWITCH_STEP)
            log(f"dac: source margin {worst[0] * 1e3:.0f} mV at {worst[1]} {worst[2]} C {worst[3]} V is under "
                f"{HEADROOM_MARGIN_V * 1e3:.0f} mV, so the switches widen from {sizes.switch_w_um:g} to {wider:g} um")
            sizes = replace(sizes, switch_w_um=wider)
    raise SizingError(f"source margin {worst[0] * 1e3:.0f} mV at {worst[1]} {worst[2]} C {worst[3]} V "
                      f"is under {HEADROOM_MARGIN_V * 1e3:.0f} mV with switches of {sizes.switch_w_um:g} um")


def check_headroom(design, sizes, passives, work, log=print):
    """Worst source margin above VDSAT at the process and temperature extremes, both supply ends."""
    record = sizes.__dict__
    supplies = (design.supply.vdd_min, design.supply.vdd_max)
    points = design.limits.process_extremes(SLOW, FAST)
    keys = [f"{name}_{index}" for index in range(2) for name in ("vsw", "vdsat", "iout")]
    runs = []
    for process, temp in points:
        current = sizes.unit_current_a / passives.resistor_ratio("low", temp)
        deck = headroom_deck(header(design, process, temp), process, temp, current, record, design.frontend.vcm_v,
                             supplies)
        runs.append((deck, work / f"dac_headroom_{process}_{temp}", keys))

    worst = None
    for (process, temp), figures in zip(points, _parallel(runs)):
        for index, vdd in enumerate(supplies):
            margin = figures[f"vsw_{index}"] - figures[f"vdsat_{index}"]
            current = figures[f"iout_{index}"]
            log(f"dac: headroom {process} {temp:>3} C {vdd:.2f} V: switch node {figures[f'vsw_{index}']:.3f} V, "
                f"VDSAT {figures[f'vdsat_{index}']:.3f} V, margin {margin * 1e3:.0f} mV, unit {current * 1e6:.3f} uA")
            if worst is None or margin < worst[0]:
                worst = (margin, process, temp, vdd)
    return worst
