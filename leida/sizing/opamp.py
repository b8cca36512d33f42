"""Opamp sizing by gm/ID."""

import math
from dataclasses import dataclass, replace

from leida import jobs, tech
from leida.limits import SLOW
from leida.records import Device, OpampSizes, Passive, Sizes, current_estimate
from leida.sizing import fingers, gmid
from leida.sizing.gmid import width_for
from leida.sizing.bias import size_bias
from leida.tech import MIM_CAP_F_PER_UM2, NFET, PFET, PFET_LVT, generic_po_length, snap_up, xhigh_po_length


class OpampSizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Choices:
    """The free choices of the sizing, each with the reason printed when it is used."""
    ugf_target_hz: float
    cc_ratio: float = 0.48
    p2_ratio: float = 2.2
    gmid_input: float = 12.0
    gmid_load: float = 10.0
    gmid_second: float = 15.0
    gmid_source: float = 10.0
    gmid_cmfb: float = 10.0
    l_input_um: float = 1.0
    l_load_um: float = 1.0
    l_second_um: float = 0.3
    l_source_um: float = 1.0
    l_cmfb_um: float = 0.5
    rz_factor: float = 1.0
    rz_w_um: float = 1.0
    cmfb_ratio: float = 4.0
    sense_ratio: float = 10.0
    sense_cap_f: float = 0.1e-12


def nulling_resistor(gm2, cc, c_load, factor=1.0):
    """Rz that moves the Miller zero onto the second pole: (1 + CL / Cc) / gm2."""
    if gm2 <= 0 or cc <= 0 or c_load < 0:
        raise OpampSizingError("gm2 and Cc must be positive and the load not negative")
    return factor * (1 + c_load / cc) / gm2


def predict(gm1, gm2, cc, rz, feedback, c_first, c_second):
    """Unity-gain frequency and phase margin of the loop from the two-stage model with its nulling resistor.

    c_first is the capacitance at the first-stage output, c_second the second stage's load.
    """
    ugf = gm1 * feedback / (2 * math.pi * cc)
    p2 = gm2 * cc / (2 * math.pi * (c_first * c_second + cc * (c_first + c_second)))
    p3 = 1 / (2 * math.pi * rz * c_first) if rz > 0 else math.inf
    difference = rz - 1 / gm2
    zero = 1 / (2 * math.pi * cc * difference) if difference != 0 else math.inf
    lead = math.degrees(math.atan(ugf / zero)) if difference > 0 else -math.degrees(math.atan(ugf / abs(zero)))
    margin = 90 - math.degrees(math.atan(ugf / p2)) - math.degrees(math.atan(ugf / p3)) + lead
    return ugf, margin


def size(load, choices, corner_hot, corner_cold, folder=None, log=print):
    """First sizing pass from the gm/ID tables: currents, widths, Cc and Rz.

    corner_hot and corner_cold are the (process, temp) of the tables that set the gm and the headroom.
    """
    hot = {name: gmid.load(name, *corner_hot, folder=folder) for name in (PFET_LVT, PFET, NFET)}
    cold = {name: gmid.load(name, *corner_cold, folder=folder) for name in (PFET_LVT, PFET, NFET)}
    ugf = choices.ugf_target_hz
    c_int = load["integrator_cap_f"]
    c_fixed = load["virtual_ground_cap_f"]
    ft_input = hot[PFET_LVT].lookup("ft_hz", choices.l_input_um, choices.gmid_input)
    ft_second = hot[NFET].lookup("ft_hz", choices.l_second_um, choices.gmid_second)

    # Solve the loop of gm1, the pair's gate capacitance and the feedback factor
    c_gate = 0.0
    for _ in range(50):
        c_x = c_fixed + c_gate
        feedback = c_int / (c_int + c_x)
        c_load = load["load_cap_f"] + c_int * c_x / (c_int + c_x)

        # Place the second pole for the phase margin at the hot, slow corner
        gm2 = 2 * math.pi * choices.p2_ratio * ugf * c_load * 1.3

        # Set Cc against the load, then gm1 for the unity-gain frequency
        cc = choices.cc_ratio * c_load
        gm1 = 2 * math.pi * ugf * cc / feedback
        settled = gm1 / (2 * math.pi * ft_input)
        if abs(settled - c_gate) < 1e-18:
            break
        c_gate = settled
    second = gm2 / choices.gmid_second
    half = gm1 / choices.gmid_input
    log(f"opamp: the virtual ground holds {c_fixed * 1e12:.2f} pF of DAC, switch and wiring capacitance and "
        f"{c_gate * 1e12:.3f} pF of each input device's gate (fT {ft_input / 1e9:.2f} GHz), so the feedback "
        f"factor is {feedback:.3f} into a {c_int * 1e12:.3f} pF bank")
    log(f"opamp: second stage gm {gm2 * 1e3:.2f} mS puts p2 at {choices.p2_ratio:.3g} x {ugf / 1e6:.0f} MHz "
        f"into {c_load * 1e12:.2f} pF (load plus 30 % for the stage's own capacitance)")
    log(f"opamp: second stage at gm/ID {choices.gmid_second:g} takes {second * 1e6:.1f} uA a side")
    log(f"opamp: Cc {cc * 1e12:.3f} pF ({choices.cc_ratio} of the load), gm1 {gm1 * 1e3:.3f} mS for "
        f"{ugf / 1e6:.0f} MHz with feedback factor {feedback:.3f}")
    density = hot[PFET_LVT].lookup("id_w", choices.l_input_um, 18.0)
    log(f"opamp: input pair at gm/ID {choices.gmid_input:g} takes {half * 1e6:.1f} uA a side, "
        f"tail {2 * half * 1e6:.1f} uA; gm/ID 18 would need {half / density:.0f} um of width at ss 85 C "
        f"({density * 1e9:.0f} nA/um at L {choices.l_input_um} um), whose gate would load the virtual ground")

    # Size every transistor from the tables
    ibias = load["ibias_a"]
    w_bias = width_for(cold[PFET], ibias, choices.l_source_um, choices.gmid_source)
    # The tail is whole copies of MB, rounded down, so that it never carries more current than the pair and
    # the loads are sized for: loads over their current lose gain where the swing pulls their drain down,
    # and a UGF short of the floor raises gm1 on the next pass
    ratio_tail = max(1, math.floor(2 * half / ibias + 1e-9))
    ratio_second = second / ibias
    cmfb = choices.cmfb_ratio * ibias
    w_input = width_for(hot[PFET_LVT], half, choices.l_input_um, choices.gmid_input)
    w_load = width_for(hot[NFET], half, choices.l_load_um, choices.gmid_load)
    w_second = width_for(hot[NFET], second, choices.l_second_um, choices.gmid_second)
    w_cmfb = width_for(hot[PFET_LVT], cmfb / 2, choices.l_cmfb_um, choices.gmid_cmfb)
    w_mirror = max(tech.NFET_W_MIN_UM, snap_up(w_load * (cmfb / 2) / half))

    def pair(names, model, drains, gates, source, body, width, length):
        return [Device(name, model, drain, gate, source, body, width, length)
                for name, drain, gate in zip(names, drains, gates)]

    devices = [
        Device("MB", PFET, "ibias", "ibias", "vdd", "vdd", w_bias, choices.l_source_um),
        Device("MT", PFET, "tail", "ibias", "vdd", "vdd", snap_up(w_bias * ratio_tail), choices.l_source_um),
    ]
    devices += pair(("M1", "M2"), PFET_LVT, ("d1", "d2"), ("inp", "inn"), "tail", "tail", w_input,
                    choices.l_input_um)
    devices += pair(("M3", "M4"), NFET, ("d1", "d2"), ("cmfb", "cmfb"), "vss", "vss", w_load, choices.l_load_um)
    devices += pair(("M5", "M6"), NFET, ("outp", "outn"), ("d1", "d2"), "vss", "vss", w_second,
                    choices.l_second_um)
    devices += pair(("M7", "M8"), PFET, ("outp", "outn"), ("ibias", "ibias"), "vdd", "vdd",
                    snap_up(w_bias * ratio_second), choices.l_source_um)
    devices.append(Device("MCT", PFET, "ctail", "ibias", "vdd", "vdd", snap_up(w_bias * cmfb / ibias),
                          choices.l_source_um))
    devices += pair(("M9", "M10"), PFET_LVT, ("cmfb", "cdump"), ("cms", "vcm"), "ctail", "ctail", w_cmfb,
                    choices.l_cmfb_um)
    devices += pair(("M11", "M12"), NFET, ("cmfb", "cdump"), ("cmfb", "cdump"), "vss", "vss", w_mirror,
                    choices.l_load_um)
    log(f"opamp: PMOS sources at L {choices.l_source_um} um and gm/ID {choices.gmid_source:g} at ss -40 C "
        f"for headroom, mirrored from a {w_bias} um diode carrying {ibias * 1e6:g} uA; the tail is "
        f"{ratio_tail} copies of it, {ratio_tail * ibias * 1e6:g} uA against the pair's {2 * half * 1e6:.1f} uA")
    log(f"opamp: CMFB pair at gm/ID {choices.gmid_cmfb:g} with {cmfb * 1e6:g} uA, diode loads scaled "
        f"{(cmfb / 2) / half:.3f} of the first-stage loads so the CMFB sets their current")

    # Put the Miller zero on the second pole
    c_first = gm2 / (2 * math.pi * ft_second)
    rz = nulling_resistor(gm2, cc, c_load, choices.rz_factor)

    # Draw the compensation and sense network from kit passives
    side = snap_up(math.sqrt(cc / MIM_CAP_F_PER_UM2))
    sense = choices.sense_ratio * load["load_resistor_ohm"]
    passives = []
    for tag, (first, top) in (("1", ("d1", "outp")), ("2", ("d2", "outn"))):
        passives.append(Passive(f"RZ{tag}", tech.RES_GENERIC, first, f"z{tag}", "", choices.rz_w_um,
                                generic_po_length(rz, choices.rz_w_um)))
        passives.append(Passive(f"CC{tag}", tech.MIM_CAP, f"z{tag}", top, "", side, side))
    passives.append(Passive("RS1", tech.RES_XHIGH, "outp", "cms", "vss", tech.XHIGH_WIDTH_UM, xhigh_po_length(sense)))
    passives.append(Passive("RS2", tech.RES_XHIGH, "outn", "cms", "vss", tech.XHIGH_WIDTH_UM, xhigh_po_length(sense)))
    sense_side = snap_up(math.sqrt(choices.sense_cap_f / MIM_CAP_F_PER_UM2))
    passives.append(Passive("CS1", tech.MIM_CAP, "cms", "outp", "", sense_side, sense_side))
    passives.append(Passive("CS2", tech.MIM_CAP, "cms", "outn", "", sense_side, sense_side))
    zero = 1 / (2 * math.pi * sense * choices.sense_cap_f)
    log(f"opamp: {choices.sense_cap_f * 1e15:.0f} fF across each sense resistor puts a zero at "
        f"{zero / 1e6:.1f} MHz in the CMFB loop, ahead of the pole at the load gates")
    log(f"opamp: Rz {rz:.0f} ohm ({choices.rz_factor:g} x (1 + CL/Cc) / gm2) puts the Miller zero on p2, "
        f"Cc drawn {side} x {side} um, sense resistors {sense / 1e3:.0f} kOhm ({choices.sense_ratio:g} x the load)")
    log(f"opamp: Rz drawn {choices.rz_w_um:g} um wide, because at 0.5 um its mismatch (5.6 % sigma) moved the UGF "
        f"over mismatch samples as much as the bias mirrors did")

    # Predict the unity-gain frequency and phase margin
    predicted_ugf, predicted_pm = predict(gm1, gm2, cc, rz, feedback, c_first, c_load)

    return OpampSizes(
        ibias_a=ibias, tail_a=2 * half, second_stage_a=second, cmfb_a=cmfb, gm1_s=gm1, gm2_s=gm2,
        cc_f=cc, rz_ohm=rz, load_cap_f=load["load_cap_f"], load_resistor_ohm=load["load_resistor_ohm"],
        integrator_cap_f=c_int, virtual_ground_cap_f=c_x, predicted_ugf_hz=predicted_ugf,
        predicted_pm_deg=predicted_pm, devices=tuple(devices), passives=tuple(passives))


CMFB_PM_TARGET_DEG = 50.0
GMID_SECOND_MAX = 20.0
CURRENT_MARGIN_DEG = 2.0
CURRENT_PASSES = 3
CURRENT_STEP = 0.75

# The architecture's share of the front end's current for opamp, CMFB and bias
CURRENT_BUDGET_A = 0.5e-3


def with_bias(amplifier, design, work, log=print, folder=None):
    """The opamp with its constant-gm bias cell in place of an outside bias current."""
    bias = size_bias(amplifier, design, work, log=log, folder=folder)
    log(f"opamp: the bias cell sinks {bias.ibias_a * 1e6:.3f} uA from MB at tt 27 C through a "
        f"{bias.resistor_ohm / 1e3:.2f} kOhm res_xhigh_po (K = {bias.width_ratio:g})")
    whole = replace(amplifier, devices=amplifier.devices + tuple(bias.devices),
                    passives=amplifier.passives + tuple(bias.passives))
    return fingers.quantise(whole, log=log)


@dataclass(frozen=True)
class Target:
    """The targets of the verification loop: gain and UGF from the loop, the phase-margin band from the design."""
    dc_gain_target_db: float
    ugf_target_hz: float
    pm_low_deg: float
    pm_high_deg: float


def size_opamp(design, dac, bank, targets, measure, work, log=print, folder=None):
    """Size from the tables, then adjust on the in-circuit benches until every target holds.

    measure(sizes, point, folder) runs the in-circuit benches at one corner point and returns the worst of
    each figure; the sizing runs it at the design's extreme points.
    """
    points = design.limits.extremes()
    hot, cold = (SLOW, design.limits.hottest), (SLOW, design.limits.coldest)
    target = Target(dc_gain_target_db=targets.dc_gain_target_db, ugf_target_hz=targets.ugf_target_hz,
                    pm_low_deg=design.opamp.pm_low_deg, pm_high_deg=design.opamp.pm_high_deg)
    inputs = design.opamp
    smallest = bank.capacitance(0)
    load = {"ibias_a": inputs.ibias_a, "load_resistor_ohm": inputs.load_resistor_ohm,
            "load_cap_f": inputs.load_cap_f, "integrator_cap_f": smallest,
            "virtual_ground_cap_f": inputs.virtual_ground_cap_f}
    choices = Choices(ugf_target_hz=target.ugf_target_hz)
    log(f"opamp: bank from {smallest * 1e12:.3f} pF (code 0) to {bank.capacitance(2**bank.bits - 1) * 1e12:.3f} pF, "
        f"{inputs.virtual_ground_cap_f * 1e12:g} pF of DAC, switches and wiring at the virtual ground besides "
        f"the input pair, next stage {inputs.load_resistor_ohm / 1e3:g} kOhm and {inputs.load_cap_f * 1e12:g} pF")
    ugf_floor = target.ugf_target_hz / 1.1

    best = None
    saving = 0
    for attempt in range(10):
        first = size(load, choices, hot, cold, folder=folder, log=log)
        amplifier = with_bias(first, design, f"{work}/bias_{attempt}", log, folder)
        sizes = Sizes(design=design.name, dac=dac, opamp=amplifier, bank=bank)
        runs = [(sizes, point, f"{work}/opamp_{attempt}_{'_'.join(map(str, point))}") for point in points]
        results = jobs.thread_map(lambda job: measure(*job), runs)
        for point, figures in zip(points, results):
            log(f"opamp: pass {attempt + 1} {' '.join(map(str, point)):>13}: gain {figures['dc_gain_db']:.2f} dB "
                f"({figures['swing_gain_db']:.2f} at swing, {figures['cm_gain_db']:.2f} off vcm), "
                f"UGF {figures['ugf_mhz']:.1f} MHz, PM {figures['pm_deg']:.1f} deg, "
                f"CMFB PM {figures['cmfb_pm_deg']:.1f} deg")
        step = decide(results, target, choices, ugf_floor)
        if step is None:
            worst = summary(results)
            log(f"opamp: every point holds: gain at least {worst['gain']:.2f} dB, UGF at least "
                f"{worst['ugf'] / 1e6:.1f} MHz, PM {worst['pm_low']:.1f} to {worst['pm_high']:.1f} deg, "
                f"CMFB PM at least {worst['cmfb']:.1f} deg, second stage {amplifier.second_stage_a * 1e6:.0f} uA a side")
            best = (amplifier, dict(zip(points, results)))

            # Trade phase margin above the band's floor for second-stage current
            estimate = current_estimate(amplifier)
            log(f"opamp: about {estimate * 1e3:.3f} mA at tt 27 C with the bias cell, against a "
                f"{CURRENT_BUDGET_A * 1e3:g} mA budget")
            if worst["pm_low"] - target.pm_low_deg < CURRENT_MARGIN_DEG or saving >= CURRENT_PASSES \
                    or estimate <= CURRENT_BUDGET_A:
                return best
            saving += 1
            choices = replace(choices, p2_ratio=choices.p2_ratio * CURRENT_STEP)
            log(f"opamp: worst PM {worst['pm_low']:.1f} deg leaves room over {target.pm_low_deg:g} deg, so p2 moves "
                f"in ({CURRENT_STEP:g} x gm2) to save second-stage current")
            continue
        if best is not None:
            log(f"opamp: the saving broke a target ({step[1].split(',')[0]}), so the last sizing that held stands")
            return best
        choices, reason = step
        log(f"opamp: {reason}")
    if best is not None:
        return best
    raise OpampSizingError(f"no sizing met the targets in {attempt + 1} passes")


def summary(results):
    """Worst figures over the verification points."""
    return {
        "gain": min(min(figures[name] for name in ("dc_gain_db", "swing_gain_db", "cm_gain_db"))
                    for figures in results),
        "swing": min(figures["swing_gain_db"] for figures in results),
        "ugf": min(figures["ugf_mhz"] for figures in results) * 1e6,
        "pm_low": min(figures["pm_deg"] for figures in results),
        "pm_high": max(figures["pm_deg"] for figures in results),
        "cmfb": min(figures["cmfb_pm_deg"] for figures in results),
    }


def decide(results, target, choices, ugf_floor):
    """The next change of the sizing, most binding first, or None when every target holds."""
    worst = summary(results)
    if worst["swing"] < target.dc_gain_target_db and choices.gmid_second < GMID_SECOND_MAX:
        changed = replace(choices, gmid_second=min(choices.gmid_second + 1.5, GMID_SECOND_MAX))
        return changed, (f"gain at swing {worst['swing']:.2f} dB under {target.dc_gain_target_db:g} dB, so the second "
                         f"stage runs at gm/ID {changed.gmid_second:g} for a lower VDSAT at the output extremes")
    if worst["gain"] < target.dc_gain_target_db:
        changed = replace(choices, l_second_um=snap_up(choices.l_second_um * 1.15), l_load_um=snap_up(choices.l_load_um * 1.15))
        return changed, (f"gain {worst['gain']:.2f} dB under {target.dc_gain_target_db:g} dB, so the second stage and the "
                         f"first-stage loads get longer (L {changed.l_second_um} and {changed.l_load_um} um), while the "
                         "input pair keeps its length because its gate loads the virtual ground")
    if worst["ugf"] < ugf_floor:
        changed = replace(choices, ugf_target_hz=choices.ugf_target_hz * ugf_floor / worst["ugf"] * 1.02)
        return changed, f"UGF {worst['ugf'] / 1e6:.1f} MHz under {ugf_floor / 1e6:.0f} MHz, so gm1 is raised"
    if worst["cmfb"] < CMFB_PM_TARGET_DEG:
        changed = replace(choices, cmfb_ratio=choices.cmfb_ratio * 1.5)
        return changed, (f"CMFB PM {worst['cmfb']:.1f} deg under {CMFB_PM_TARGET_DEG:g} deg, so the CMFB current "
                         f"rises 50 % to move the pole at the load gates out")
    if worst["pm_low"] < target.pm_low_deg:
        changed = replace(choices, cc_ratio=choices.cc_ratio * 1.15)
        return changed, (f"worst PM {worst['pm_low']:.1f} deg under {target.pm_low_deg:g} deg, so Cc rises 15 % (and gm1 "
                         "with it), which lowers Rz and moves the pole at the first-stage output out; a wider second "
                         "stage would add its own gate there")
    if worst["pm_low"] > target.pm_high_deg:
        changed = replace(choices, p2_ratio=choices.p2_ratio * 0.9)
        return changed, (f"worst PM {worst['pm_low']:.1f} deg over {target.pm_high_deg:g} deg wastes current, so p2 "
                         f"moves in (gm2 down 10 %)")
    return None

