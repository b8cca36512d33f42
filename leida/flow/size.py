"""Sizing step."""

from leida import kit, spice, tech
from leida.benches import Conditions, break_cmfb, cmfb_deck, loopgain_deck
from leida.netlist.wiring import annotate
from leida.netlist.writer import flat, schematic
from leida.records import LoopRecord, RecordError, Sizes
from leida.sizing.bank import size_bank
from leida.sizing.dac import size_dac
from leida.sizing.opamp import size_opamp

LOOPGAIN_FIGURES = ("dc_gain_db", "ugf_mhz", "pm_deg", "swing_gain_db", "cm_gain_db")
CMFB_FIGURES = ("cmfb_pm_deg",)


class StepError(RuntimeError):
    pass


def loop_record(design, outputs, source):
    try:
        return LoopRecord.read(outputs.loop, design.loop.order, (design.rows.dc_gain_db, design.rows.ugf_hz),
                               f"leida system {source}")
    except RecordError as error:
        raise StepError(str(error).replace(str(outputs.loop), str(outputs.shown(outputs.loop)))) from None


def integrator_cap(design, outputs, source, log=print):
    """The first integrator's nominal bank from the scaled loop: R C = Ts / c1."""
    c1 = loop_record(design, outputs, source).first_coefficient
    resistor = design.frontend.input_resistor_ohm
    cap = design.loop.clock_period_s / (c1 * resistor)
    log(f"size: first integrator c1 {c1:.4f} /Ts with {resistor / 1e3:g} kOhm gives a {cap * 1e12:.3f} pF bank")
    return cap


def in_circuit(design, wiring=None):
    """The opamp's in-circuit benches as a measure for the sizing.

    The measure runs the loopgain and cmfb benches on the schematic at one corner point, with the drawn
    opamp's wiring capacitance where a wiring file is given, and returns the worst value of each figure.
    Every res_xhigh_po drifts with the model card's coefficient, which the combined library drops, so the
    bias resistor and the input resistors move with temperature as the design assumes.
    """
    conditions = Conditions.of(design)

    def measure(sizes, point, folder):
        process, rc, temp = point
        header = tech.corner_header(design.kit_path, process, rc, rc, temp, design.supply.vdd_min)
        opamp = schematic("opamp", sizes.opamp, "sizing")
        if wiring is not None:
            opamp = annotate(opamp, wiring)
        dac = flat("dac_array", sizes, "sizing")
        figures = {}
        for name, bench, cell, expect in (("loopgain", loopgain_deck, opamp, LOOPGAIN_FIGURES),
                                          ("cmfb", cmfb_deck, break_cmfb(opamp), CMFB_FIGURES)):
            deck = tech.with_header(bench(sizes, conditions, "sizing"), header, cell, dac)
            deck, _ = kit.with_drift(deck, design.kit_path)
            values = spice.run(deck, f"{folder}_{name}", expect=expect, repeated=True)
            figures.update({figure: min(values[figure]) for figure in expect})
        return figures

    return measure


def size(design, outputs, source, log=print, wiring=None):
    """Size the DAC, the bank and the opamp and write the sizes.

    wiring is the drawn opamp's wiring capacitance that the opamp's benches carry, the design's own
    file when None.
    """
    log(f"size: {source}")
    wiring = design.opamp.wiring if wiring is None else wiring
    cap = integrator_cap(design, outputs, source, log)
    record = loop_record(design, outputs, source)
    targets = record.targets
    log(f"size: opamp targets {targets.dc_gain_target_db:g} dB and {targets.ugf_target_hz / 1e6:g} MHz "
        f"from {outputs.shown(outputs.loop)}")
    dac = size_dac(design, outputs.sizing, log)
    bank = size_bank(design, record.tuning, cap, targets.ugf_target_hz, outputs.sizing, log)
    if wiring is not None:
        log(f"opamp: the benches carry the wiring capacitance of the drawn opamp from {wiring.name}")
    amplifier, _ = size_opamp(design, dac, bank, targets, in_circuit(design, wiring), outputs.sizing, log)
    sizes = Sizes(design=design.name, dac=dac, opamp=amplifier, bank=bank)
    sizes.write(outputs.sizes)
    log(f"size: wrote {outputs.shown(outputs.sizes)}")
    return sizes


def sizes(design, outputs, source, log=print):
    """The sizes written before, or a new sizing when there are none."""
    if outputs.sizes.is_file():
        log(f"size: reusing {outputs.shown(outputs.sizes)}")
        return Sizes.read(outputs.sizes)
    return size(design, outputs, source, log)
