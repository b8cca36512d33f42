"""Constant-gm bias cell."""

import itertools
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from leida import kit, spice, tech
from leida.limits import SLOW
from leida.records import Device, Passive
from leida.sizing import gmid
from leida.sizing.gmid import width_for
from leida.spice import elements, instance
from leida.tech import NFET, PFET, PFET_LVT, SIZE_GRID_UM, high_po_length, snap, snap_up, xhigh_po_length

PORTS = ("ibias", "vdd", "vss")

# The input pair's drain sits about a VGS of the second stage over ground
FIRST_STAGE_V = 0.55

# Resistor search and checks
SOLVE_RUNS = 12
SOLVE_TOLERANCE = 1e-3
CHECK_TOLERANCE = 0.01
DENSITY_PASSES = 3
DENSITY_TOLERANCE = 0.02

SATURATED = ("MBP2", "MBN1", "MBO")
OPERATING_FIGURES = ("ibias", "ohms", "core", "wide", "gm_core", "gm_core_r", "pair", "gm1", "gm1_r",
                     "pair_fixed", "gm1_fixed", "bleed", "kick", "kick_vgs",
                     *(f"margin_{name.lower()}" for name in SATURATED))


class BiasError(RuntimeError):
    pass


RESISTOR_LENGTHS = {tech.RES_HIGH: high_po_length, tech.RES_XHIGH: xhigh_po_length}


@dataclass(frozen=True)
class BiasChoices:
    """The free choices of the bias sizing, each printed with its reason when it is used."""
    width_ratio: float = 8.0
    core_fraction: float = 1.0
    resistor_model: str = tech.RES_HIGH
    resistor_w_um: float = 0.69
    mirror_l_um: float = 4.0
    mirror_gm_id: float = 10.0
    bleed_w_um: float = 0.42
    bleed_l_um: float = 20.0
    kick_w_um: float = 1.0
    kick_l_um: float = 0.5


@dataclass(frozen=True)
class BiasSizes:
    ibias_a: float
    core_current_a: float
    width_ratio: float
    output_ratio: float
    resistor_ohm: float
    devices: tuple = field(default_factory=tuple)
    passives: tuple = field(default_factory=tuple)
    figures: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Replica:
    """The opamp devices that the bias cell drives, taken from the opamp's sizes."""
    ibias_a: float
    diode: Device
    tail: Device
    input: Device

    @property
    def pair_current_a(self):
        return self.ibias_a * self.tail.w_um / self.diode.w_um / 2

    @property
    def um_per_a(self):
        return self.input.w_um / self.pair_current_a


def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def replica_of(amplifier):
    """The bias diode MB, the tail source MT and the input device M1 of an opamp's sizes."""
    ibias = getattr(amplifier, "ibias_a", None)
    if not positive(ibias):
        raise BiasError(f"opamp bias current {ibias!r} A is not a positive number")
    found = {device.name: device for device in getattr(amplifier, "devices", ())}
    missing = [name for name in ("MB", "MT", "M1") if name not in found]
    if missing:
        raise BiasError(f"the opamp's sizes hold no {', '.join(missing)}")
    diode, tail, first = found["MB"], found["MT"], found["M1"]
    for device in (diode, tail, first):
        if not (positive(device.w_um) and positive(device.l_um)):
            raise BiasError(f"{device.name} has W {device.w_um!r} um and L {device.l_um!r} um")
    if diode.drain != "ibias" or diode.gate != "ibias":
        raise BiasError("MB is not the diode on the node ibias")
    if tail.gate != "ibias" or tail.model != diode.model or tail.l_um != diode.l_um:
        raise BiasError(f"MT ({tail.model}, L {tail.l_um} um) is not a mirror of MB ({diode.model}, "
                        f"L {diode.l_um} um)")
    return Replica(float(ibias), diode, tail, first)


def check_choices(choices):
    for name in ("width_ratio", "core_fraction", "resistor_w_um", "mirror_l_um", "mirror_gm_id", "bleed_w_um",
                 "bleed_l_um", "kick_w_um", "kick_l_um"):
        if not positive(getattr(choices, name)):
            raise BiasError(f"bias choice {name} {getattr(choices, name)!r} is not a positive number")
    if choices.resistor_model not in RESISTOR_LENGTHS:
        raise BiasError(f"bias resistor {choices.resistor_model!r} is not one of {', '.join(RESISTOR_LENGTHS)}")
    widths = tech.HIGH_WIDTHS_UM if choices.resistor_model == tech.RES_HIGH else (tech.XHIGH_WIDTH_UM,)
    if not any(abs(choices.resistor_w_um - width) < 1e-6 for width in widths):
        raise BiasError(f"bias resistor width {choices.resistor_w_um:g} um is not one the kit draws for "
                        f"{choices.resistor_model} ({', '.join(f'{width:g}' for width in widths)} um)")
    if choices.width_ratio <= 1:
        raise BiasError(f"width ratio {choices.width_ratio:g} must exceed 1, or the core has no state but zero")
    if choices.core_fraction > 1:
        raise BiasError(f"core fraction {choices.core_fraction:g} over 1 would run the core above the opamp's bias")


def gm_id_at_density(table, l_um, amperes_per_um):
    """gm/ID at which a table's device carries a current density, by bisection along gm/ID."""
    if not positive(amperes_per_um):
        raise BiasError(f"current density {amperes_per_um!r} A/um is not positive")
    low = max(table.gm_id_range(length)[0] for length in table.lengths)
    high = min(table.gm_id_range(length)[1] for length in table.lengths)
    densest, sparsest = table.lookup("id_w", l_um, low), table.lookup("id_w", l_um, high)
    if not sparsest <= amperes_per_um <= densest:
        raise BiasError(f"{table.path.name}: {amperes_per_um * 1e9:.1f} nA/um outside {sparsest * 1e9:.1f} to "
                        f"{densest * 1e9:.1f} nA/um at L {l_um:g} um")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if table.lookup("id_w", l_um, middle) > amperes_per_um:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def headroom(figures):
    """Smallest margin over VDSAT among the core devices that are not diodes, with its device."""
    return min((figures[f"margin_{name.lower()}"], name) for name in SATURATED)


def cell(replica, choices, core_a, reference_w_um, mirror_w_um, resistor_l_um):
    """Devices and resistor of the cell."""
    ratio = choices.width_ratio
    length = replica.input.l_um
    output_w = snap(mirror_w_um * replica.ibias_a / core_a, SIZE_GRID_UM)
    devices = (
        Device("MBP1", PFET_LVT, "bp", "bp", "vdd", "vdd", reference_w_um, length),
        Device("MBP2", PFET_LVT, "bn", "bp", "br", "br", snap(reference_w_um * ratio, SIZE_GRID_UM), length),
        Device("MBN1", NFET, "bp", "bn", "vss", "vss", mirror_w_um, choices.mirror_l_um),
        Device("MBN2", NFET, "bn", "bn", "vss", "vss", mirror_w_um, choices.mirror_l_um),
        Device("MBO", NFET, "ibias", "bn", "vss", "vss", output_w, choices.mirror_l_um),
        Device("MBS1", PFET, "bs", "vss", "vdd", "vdd", choices.bleed_w_um, choices.bleed_l_um),
        Device("MBS2", NFET, "bs", "bn", "vss", "vss", mirror_w_um, choices.mirror_l_um),
        Device("MBS3", NFET, "bp", "bs", "bn", "vss", choices.kick_w_um, choices.kick_l_um),
    )
    passives = (Passive("RB", choices.resistor_model, "vdd", "br", "vss", choices.resistor_w_um, resistor_l_um),)
    return devices, passives


def without_startup(sizes):
    """The same cell with its start-up branch MBS1 to MBS3 removed."""
    return replace(sizes, devices=tuple(device for device in sizes.devices if not device.name.startswith("MBS")))


def schematic(sizes, name="bias"):
    """The cell as a subcircuit on the ports ibias, vdd and vss."""
    return [f".subckt {name} " + " ".join(PORTS)] + elements(sizes.devices, sizes.passives) + [f".ends {name}"]


def _inside(device, quantity):
    return f"{tech.probe(f'xbias.x{device.name.lower()}', device.model)}[{quantity}]"


def operating_deck(sizes, replica, vcm_v):
    """The cell into the opamp's bias diode and a replica of its tail and one input device, beside
    the same replica fed by an ideal current.

    Ideal sources hold the input gate at vcm and the input drain at the gate voltage of the
    second stage. The tail replica is MT at half its width, so it carries one input device's share.
    """
    diode, tail, first = replica.diode, replica.tail, replica.input
    devices = {device.name: device for device in sizes.devices}
    lines = ["* bias: constant-gm cell against a fixed current, each into the opamp's bias diode and input device",
             "* Generated by leida.sizing.bias; ideal: the supply, the fixed current, the input gate and drain",
             "", *schematic(sizes), "",
             "Vdd vdd 0 {vdd}", f"Vcm vcm 0 {vcm_v:g}", f"Vd d 0 {FIRST_STAGE_V:g}",
             "Xbias ibias_c vdd 0 bias", "Vsense ibias_c mb_c 0", f"Ifixed mb_f 0 {replica.ibias_a:.6g}"]
    half = tail.fingers // 2 if tail.fingers % 2 == 0 else 1
    for tag in ("c", "f"):
        lines += [
            instance(f"XMB{tag}", (f"mb_{tag}", f"mb_{tag}", "vdd", "vdd"), tech.model(diode.model), diode.w_um,
                     diode.l_um, diode.fingers),
            instance(f"XMT{tag}", (f"tail_{tag}", f"mb_{tag}", "vdd", "vdd"), tech.model(tail.model),
                     tail.w_um / 2, tail.l_um, half),
            instance(f"XM1{tag}", ("d", "vcm", f"tail_{tag}", f"tail_{tag}"), tech.model(first.model), first.w_um,
                     first.l_um, first.fingers),
        ]

    # Measure the cell and both replicas
    with_cell, with_fixed = tech.probe("xm1c", first.model), tech.probe("xm1f", first.model)
    lines += [
        "", ".control", "op",
        "let ibias = -i(vsense)",
        f"let wide = abs({_inside(devices['MBP2'], 'id')})",
        "let ohms = (v(vdd) - v(xbias.br)) / wide",
        f"let core = abs({_inside(devices['MBP1'], 'id')})",
        f"let gm_core = {_inside(devices['MBP1'], 'gm')}",
        "let gm_core_r = gm_core * ohms",
        f"let pair = abs({with_cell}[id])",
        f"let gm1 = {with_cell}[gm]",
        "let gm1_r = gm1 * ohms",
        f"let pair_fixed = abs({with_fixed}[id])",
        f"let gm1_fixed = {with_fixed}[gm]",
    ]
    lines += [f"let margin_{name.lower()} = abs({_inside(devices[name], 'vds')}) - "
              f"abs({_inside(devices[name], 'vdsat')})" for name in SATURATED]
    if "MBS1" in devices:
        lines += [f"let bleed = abs({_inside(devices['MBS1'], 'id')})",
                  f"let kick = abs({_inside(devices['MBS3'], 'id')})",
                  "let kick_vgs = v(xbias.bs) - v(xbias.bn)"]
    else:
        lines += ["let bleed = 0", "let kick = 0", "let kick_vgs = 0"]
    lines += [f"echo {name} = $&{name}" for name in OPERATING_FIGURES]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def header(design, point):
    """Model includes of one corner point at the bottom of the supply window."""
    process, rc, temp = point
    return tech.corner_header(str(design.kit_path), process, rc, rc, temp, design.supply.vdd_min)


def nominal(design):
    typical = design.limits.typical
    return (typical.process, typical.rc, typical.temp)


def operating_point(sizes, replica, design, point, folder):
    """Operating figures of the cell and of the fixed-current replica at one corner point, any res_xhigh_po
    drifting with the model card's coefficient."""
    deck = tech.with_header(operating_deck(sizes, replica, design.frontend.vcm_v), header(design, point))
    deck, _ = kit.with_drift(deck, design.kit_path, required=False)
    figures = spice.run(deck, folder, expect=OPERATING_FIGURES)
    figures["headroom"], figures["tightest"] = headroom(figures)
    return figures


def size_bias(amplifier, design, work, choices=None, log=print, folder=None):
    """Size a constant-gm bias cell that sinks the opamp's bias current from its node ibias.

    amplifier: the opamp's sizes (an OpampSizes, or any record with ibias_a and devices), whose
    bias diode MB, tail source MT and input device M1 set the reference. design: the kit, the
    supply, vcm and the corners. work: a folder for the ngspice runs. choices: a BiasChoices, whose
    defaults are the cell as sized. folder: the gm/ID tables, data/gmid when None.

    Returns a BiasSizes: ibias_a (the output current at tt 27 C), core_current_a (a core branch
    by design), width_ratio (K), output_ratio, resistor_ohm (at tt 27 C), the devices and the
    resistor as Device and Passive records, and the printed figures keyed by name. The nodes are
    vdd, vss and ibias, and inside bp (the reference diode MBP1), bn (the NMOS diode MBN2), br
    (between the resistor RB and the wide device MBP2) and bs (the start-up sense).
    """
    choices = BiasChoices() if choices is None else choices
    check_choices(choices)
    replica = replica_of(amplifier)
    work = Path(work)
    ratio = choices.width_ratio
    length = replica.input.l_um

    # Take the reference density from the input pair
    core = replica.ibias_a * choices.core_fraction
    reference_w = snap_up(core * replica.um_per_a)
    log(f"bias: input pair {replica.input.w_um:g} um at L {length:g} um carries {replica.pair_current_a * 1e6:.2f} uA "
        f"a side by the MT/MB ratio, so the reference MBP1 is {replica.input.model} at that L and "
        f"{replica.um_per_a * 1e-6:.3f} um/uA, and gm1 is gm of MBP1 times their current ratio at any inversion level")
    log(f"bias: core at {core * 1e6:.3g} uA a branch ({choices.core_fraction:g} of the opamp's "
        f"{replica.ibias_a * 1e6:g} uA), MBP1 {reference_w:g} um, output mirror x{replica.ibias_a / core:g}; "
        f"at x1 the output device MBO is a copy of MBN2, where a wider one sits in another width bin of the "
        f"nfet model and moves the ratio from corner to corner")
    log(f"bias: K = {ratio:g}, MBP2 {snap(reference_w * ratio, SIZE_GRID_UM):g} um with its n-well on its source "
        f"like the input pair; a larger K puts more voltage on the resistor, so the mirrors' channel-length errors "
        f"and VT mismatch count for less, and raises gm R further where the current falls, which offsets part "
        f"of the resistor's corner spread")

    # Size the NMOS mirror for headroom where VGS is highest
    cold = gmid.load(NFET, SLOW, design.limits.coldest, folder=folder)
    mirror_w = max(tech.NFET_W_MIN_UM, width_for(cold, core, choices.mirror_l_um, choices.mirror_gm_id))
    log(f"bias: NMOS mirror MBN1, MBN2 and MBO {mirror_w:g} x {choices.mirror_l_um:g} um at gm/ID "
        f"{choices.mirror_gm_id:g} at ss -40 C, where VGS is highest; the length holds the channel-length error "
        f"between the diode MBN2 and the drains of MBN1 (at bp) and MBO (at ibias), and the area holds their VT "
        f"mismatch, which reaches every current of the opamp")

    # Bracket the resistor from the tables
    typical_corner = design.limits.typical
    typical = gmid.load(PFET_LVT, typical_corner.process, typical_corner.temp, folder=folder)
    gm_id = gm_id_at_density(typical, length, core / reference_w)
    gm_core = gm_id * core
    strong, weak = 2 * (1 - 1 / math.sqrt(ratio)), math.log(ratio)
    guess = math.sqrt(strong * weak) / gm_core
    log(f"bias: the tables give MBP1 gm/ID {gm_id:.2f} /V at tt 27 C, gm {gm_core * 1e6:.1f} uS; gm R lies between "
        f"{strong:.3f} (square law, 2(1 - 1/sqrt K)) and {weak:.3f} (weak inversion, ln K), so R between "
        f"{strong / gm_core / 1e3:.2f} and {weak / gm_core / 1e3:.2f} kOhm, first try {guess / 1e3:.2f} kOhm")
    resistor_l = RESISTOR_LENGTHS[choices.resistor_model](guess, choices.resistor_w_um)
    log(f"bias: RB is a {choices.resistor_model} {choices.resistor_w_um:g} um wide, because every gm follows 1 / RB: "
        f"a res_xhigh_po would carry the model card's -2470 ppm/K into every gm and current, and its matching "
        f"needs about five times the area for the same sigma")

    # Solve the resistor on ngspice, then match the reference density to the simulated pair
    runs = itertools.count()
    for _ in range(DENSITY_PASSES):
        draft = _draft(replica, choices, core, reference_w, mirror_w, resistor_l)
        resistor_l, figures = solve_resistor(draft, replica, design, work, runs, log)
        core_density = figures["core"] / reference_w
        pair_density = figures["pair"] / replica.input.w_um
        log(f"bias: MBP1 at {core_density * 1e9:.1f} nA/um against the input device's {pair_density * 1e9:.1f} "
            f"nA/um at tt 27 C")
        if abs(core_density / pair_density - 1) <= DENSITY_TOLERANCE:
            break
        reference_w = snap(replica.input.w_um * figures["core"] / figures["pair"], SIZE_GRID_UM)
        log(f"bias: MBP1 goes to {reference_w:g} um, because the drain voltages of the mirrors put the pair "
            f"{figures['pair'] / replica.pair_current_a - 1:+.1%} off the MT/MB ratio and the core "
            f"{figures['core'] / core - 1:+.1%} off its design")
    else:
        raise BiasError(f"MBP1 density still {core_density / pair_density - 1:+.1%} off the pair's after "
                        f"{DENSITY_PASSES} passes")
    sizes = _draft(replica, choices, core, reference_w, mirror_w, resistor_l)

    # Check the snapped cell and its start-up branch at the nominal point
    error = figures["ibias"] / replica.ibias_a - 1
    if abs(error) > CHECK_TOLERANCE:
        raise BiasError(f"the snapped resistor gives {figures['ibias'] * 1e6:.3f} uA, {error:+.2%} off "
                        f"{replica.ibias_a * 1e6:g} uA")
    log(f"bias: RB {choices.resistor_model} {choices.resistor_w_um:g} x {resistor_l:g} um is "
        f"{figures['ohms'] / 1e3:.3f} kOhm "
        f"at tt 27 C and sinks {figures['ibias'] * 1e6:.3f} uA from ibias ({error:+.2%}); gm R of MBP1 "
        f"{figures['gm_core_r']:.3f}, gm1 {figures['gm1'] * 1e6:.1f} uS")
    log(f"bias: start-up MBS1 {choices.bleed_w_um:g} x {choices.bleed_l_um:g} um bleeds "
        f"{figures['bleed'] * 1e9:.0f} nA into bs, which MBS2, a copy of MBN2 on bn, pulls down once the core "
        f"runs; MBS3 {choices.kick_w_um:g} x {choices.kick_l_um:g} um pulls bp into bn while bn is low, and sits "
        f"at VGS {figures['kick_vgs']:.3f} V with {figures['kick']:.2g} A once the core runs")
    log(f"bias: MBP2, MBN1 and MBO keep at least {figures['headroom'] * 1e3:.0f} mV over VDSAT at tt 27 C "
        f"({figures['tightest']} the least)")

    printed = {"ibias_a": "ibias", "core_a": "core", "wide_a": "wide", "resistor_ohm": "ohms",
               "gm_core_s": "gm_core", "gm_core_r": "gm_core_r", "pair_a": "pair", "gm1_s": "gm1", "gm1_r": "gm1_r",
               "bleed_a": "bleed", "kick_a": "kick", "kick_vgs_v": "kick_vgs", "headroom_v": "headroom"}
    kept = {key: figures[name] for key, name in printed.items()}
    kept.update(table_gm_id=gm_id, resistor_guess_ohm=guess, runs=next(runs))
    return replace(sizes, resistor_ohm=figures["ohms"], figures=kept)


def _draft(replica, choices, core, reference_w, mirror_w, resistor_l):
    devices, passives = cell(replica, choices, core, reference_w, mirror_w, resistor_l)
    return BiasSizes(ibias_a=replica.ibias_a, core_current_a=core, width_ratio=choices.width_ratio,
                     output_ratio=replica.ibias_a / core, resistor_ohm=0.0, devices=devices, passives=passives)


def _with_length(sizes, resistor_l):
    return replace(sizes, passives=tuple(replace(passive, l_um=resistor_l) for passive in sizes.passives))


def solve_resistor(sizes, replica, design, work, runs, log=print):
    """Resistor length that sets the output current at tt 27 C, by secant steps on log I against log L,
    snapped to the size grid and run once more."""
    target = replica.ibias_a
    resistor_l = sizes.passives[0].l_um
    points = []
    for _ in range(SOLVE_RUNS):
        figures = operating_point(_with_length(sizes, resistor_l), replica, design, nominal(design),
                                  Path(work) / f"bias_solve_{next(runs)}")
        current = figures["ibias"]
        log(f"bias: RB {resistor_l:.4f} um gives {figures['ohms'] / 1e3:.3f} kOhm and {current * 1e6:.3f} uA")
        if not positive(current):
            raise BiasError(f"RB {resistor_l:.4f} um gives no output current ({current!r} A)")
        points.append((math.log(resistor_l), math.log(current)))
        if abs(current / target - 1) <= SOLVE_TOLERANCE:
            break

        # Step on the last two runs, or on I ~ 1/R when they give no usable slope
        slope = -1.0
        if len(points) >= 2 and points[-1][0] != points[-2][0]:
            slope = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
            if not -4.0 < slope < -0.2:
                slope = -1.0
        resistor_l = math.exp(points[-1][0] + (math.log(target) - points[-1][1]) / slope)
    else:
        raise BiasError(f"no resistor length set {target * 1e6:g} uA within {SOLVE_TOLERANCE:.1%} in {SOLVE_RUNS} runs")

    snapped = snap(resistor_l, SIZE_GRID_UM)
    if snapped != resistor_l:
        figures = operating_point(_with_length(sizes, snapped), replica, design, nominal(design),
                                  Path(work) / f"bias_solve_{next(runs)}")
    return snapped, figures
