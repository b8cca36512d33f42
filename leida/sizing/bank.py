"""Integrating bank and input resistor sizing."""

import math
from pathlib import Path

from leida import jobs, spice, tech
from leida.limits import NOMINAL_RC, SLOW
from leida.records import BankError, BankSizes
from leida.tech import xhigh_po_length

SWITCH = tech.NFET_LVT
SWITCH_L_UM = 0.15
SWITCH_POLE_RATIO = 5.0


def mim_side(capacitance_f):
    return tech.snap_up(math.sqrt(capacitance_f / tech.MIM_CAP_F_PER_UM2))


def switch_points(limits):
    """The slow process at the coldest and the hottest temperature, where the switch is worst, and the typical point."""
    typical = limits.typical
    return limits.process_extremes(SLOW) + ((typical.process, typical.temp),)


def on_resistance_deck(kit_path, process, temp, vdd, vcm):
    """One 1 um switch with both ends at vcm and its gate at the supply."""
    return "\n".join([
        f"* {SWITCH} switch on-resistance at {process} {temp} C",
        tech.corner_header(kit_path, process, NOMINAL_RC, NOMINAL_RC, temp, vdd),
        f"Vg g 0 {vdd}",
        f"Vs s 0 {vcm}",
        "Vd d s 1m",
        f"XM d g s 0 {tech.model(SWITCH)} w=1 l={SWITCH_L_UM}",
        ".control",
        "op",
        "let ron = 1m / -i(vd)",
        "echo ron = $&ron",
        ".endc",
        ".end",
        "",
    ])


def size_bank(design, tuning, nominal_f, ugf_target_hz, work, log=print):
    """Size the bank over the tuning range and its switches for a pole well past the opamp's UGF."""
    low, high, bits = tuning["low"], tuning["high"], int(tuning["bits"])
    if not 0 < low < 1 < high or bits < 1:
        raise BankError(f"tuning range {low} to {high} over {bits} bits does not bracket the nominal bank")
    if nominal_f <= 0 or ugf_target_hz <= 0:
        raise BankError("the nominal bank and the UGF target must be positive")
    step = (high - low) / (2**bits - 1)
    fixed = low * nominal_f
    units = tuple(2**bit * step * nominal_f for bit in range(bits))

    # Find the worst on-resistance of a 1 um switch at the virtual-ground level
    points = switch_points(design.limits)
    runs = [(on_resistance_deck(design.kit_path, process, temp, design.supply.vdd_min, design.frontend.vcm_v),
             Path(work) / f"bank_switch_{process}_{temp}", ["ron"]) for process, temp in points]
    results = jobs.thread_map(lambda run: spice.run(*run), runs)
    ron = max(figures["ron"] for figures in results)
    worst = points[[figures["ron"] for figures in results].index(ron)]
    log(f"bank: a 1 um {SWITCH} switch at {design.frontend.vcm_v} V with its gate at {design.supply.vdd_min} V "
        f"has up to {ron:.0f} ohm ({worst[0]} {worst[1]} C)")

    # Put each unit's switch pole SWITCH_POLE_RATIO times past the UGF target
    widths = []
    for value in units:
        limit = 1 / (2 * math.pi * SWITCH_POLE_RATIO * ugf_target_hz * value)
        widths.append(max(tech.NFET_W_MIN_UM, tech.snap_up(ron / limit)))
    log(f"bank: fixed {fixed * 1e12:.3f} pF and units of " + ", ".join(f"{value * 1e15:.1f}" for value in units)
        + f" fF ({low:.2f} to {high:.2f} of {nominal_f * 1e12:.3f} pF in {bits} bits), switches "
        + ", ".join(f"{width:g}" for width in widths) + f" um at L {SWITCH_L_UM} um for a pole "
        f"{SWITCH_POLE_RATIO:g} x {ugf_target_hz / 1e6:.0f} MHz")

    resistor = design.frontend.input_resistor_ohm
    return BankSizes(
        nominal_f=nominal_f, low=low, step=step, bits=bits, fixed_f=fixed, unit_f=units,
        fixed_side_um=mim_side(fixed), unit_side_um=tuple(mim_side(value) for value in units),
        switch_model=SWITCH, switch_w_um=tuple(widths), switch_l_um=SWITCH_L_UM, switch_ron_ohm_um=ron,
        input_resistor_ohm=resistor, input_resistor_w_um=tech.XHIGH_WIDTH_UM,
        input_resistor_l_um=xhigh_po_length(resistor))
