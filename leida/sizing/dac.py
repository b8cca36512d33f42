"""Main DAC sizing."""

import math
from dataclasses import replace
from pathlib import Path

from leida import jobs, kit, spice, tech
from leida.limits import FAST, NOMINAL_RC, SLOW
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


class SizingError(RuntimeError):
    pass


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
    """One mirror per device: a diode sets the gate, the copy sits at the switch-node voltage."""
    lines = [f"* {tech.NFET} source characterisation at {process} {temp} C", header]
    for index, (w_um, l_um, vds) in enumerate(devices):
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


def size_dac(design, work, log=print):
    """Size the unit current, the source W and L and the switches."""
    work = Path(work)
    mismatch = kit.nfet_mismatch(design.kit_path)
    passives = kit.passives()
    dac = design.dac

    # Set the unit current from the input full scale, and the largest where the resistor is lowest
    unit = unit_current(design.frontend.full_scale_v, dac.units, design.frontend.input_resistor_ohm)
    lowest, corner, temp = passives.lowest_resistor(design.system.temp_min_c, design.system.temp_max_c)
    largest = unit / lowest
    log(f"dac: unit current {unit * 1e6:.3f} uA from {design.frontend.full_scale_v} V full scale "
        f"over {dac.units} units and {design.frontend.input_resistor_ohm / 1e3:g} kOhm")
    log(f"dac: largest iref {largest * 1e6:.3f} uA, res_xhigh_po at the {corner} corner and {temp:g} C "
        f"is {lowest:.3f} of typical with the model card's coefficient on its body")

    # Sweep W/L at the typical point and at the hot, slow, high-current point
    nominal, hottest = design.limits.typical, design.limits.hottest

    def typical_deck(devices):
        return characterise_deck(header(design, nominal.process, nominal.temp), nominal.process, nominal.temp, unit,
                                 devices)

    def hot_deck(devices):
        return characterise_deck(header(design, SLOW, hottest), SLOW, hottest, largest, devices)

    vds = design.frontend.vcm_v - 0.1
    devices = [(ratio * REFERENCE_L_UM, REFERENCE_L_UM, vds) for ratio in RATIOS]
    keys = [f"{name}_{index}" for index in range(len(devices)) for name in ("gmid", "vdsat", "id")]
    typical, hot = _parallel([
        (typical_deck(devices), work / "dac_sweep_tt", keys),
        (hot_deck(devices), work / "dac_sweep_ss_hot", keys),
    ])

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
    gm_over_id = typical[f"gmid_{choice}"]
    log(f"dac: W/L {ratio:.3f} is the smallest with VDSAT {hot[f'vdsat_{choice}']:.3f} V "
        f"under {dac.vdsat_max_v} V at ss 85 C, gm/ID {gm_over_id:.2f} /V at tt 27 C")

    # Size the area for the sigma target, again with the snapped device's own gm/ID
    keys = ["gmid_0", "vdsat_0", "id_0"]
    for attempt in range(4):
        length = solve_length(gm_over_id, mismatch, ratio, dac.subunits, dac.sigma_target_pct)
        l_um = snap_up(length)
        subunit_w_um = max(tech.NFET_W_MIN_UM, snap_up(ratio * l_um / dac.subunits))
        final = [(subunit_w_um * dac.subunits, l_um, vds)]
        typical, hot = _parallel([
            (typical_deck(final), work / f"dac_check_tt_{attempt}", keys),
            (hot_deck(final), work / f"dac_check_ss_hot_{attempt}", keys),
        ])
        gm_over_id = typical["gmid_0"]
        sigma = unit_sigma_pct(gm_over_id, mismatch, subunit_w_um, l_um, dac.subunits)
        log(f"dac: L {l_um:.2f} um and sub-unit W {subunit_w_um:.2f} um give gm/ID {gm_over_id:.2f} /V "
            f"and sigma(dI/I) {sigma:.3f} % with A_VT {mismatch.avt_v_um * 1e3:.3f} mV um")
        if sigma <= dac.sigma_target_pct:
            break
    else:
        raise SizingError(f"sigma {sigma:.3f} % still over {dac.sigma_target_pct} % after {attempt + 1} passes")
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
