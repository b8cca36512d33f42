"""Sizing step."""

import json

from leida.sizing.bank import size_bank
from leida.sizing.dac import size_dac
from leida.sizing.opamp import size_opamp
from leida.sizing.sizes import Sizes
from leida.sizing.targets import opamp_targets


class StepError(RuntimeError):
    pass


def integrator_cap(design, outputs, source, log=print):
    """The first integrator's nominal bank from the scaled loop: R C = Ts / c1."""
    loop = outputs.loop
    if not loop.is_file():
        raise StepError(f"{outputs.shown(loop)} missing, write it with leida system {source}")
    try:
        record = json.loads(loop.read_text())
        c1 = float(record["scaling"]["abcd"][0][design.loop.order])
    except (ValueError, KeyError, IndexError, TypeError) as error:
        raise StepError(f"{outputs.shown(loop)}: no scaled first coefficient ({error!r}), "
                        f"write it again with leida system {source}") from None
    resistor = design.frontend.input_resistor_ohm
    cap = design.loop.clock_period_s / (c1 * resistor)
    log(f"size: first integrator c1 {c1:.4f} /Ts with {resistor / 1e3:g} kOhm gives a {cap * 1e12:.3f} pF bank")
    return cap


def size(design, outputs, source, log=print):
    """Size the DAC and the opamp and write the sizes."""
    log(f"size: {source}")
    cap = integrator_cap(design, outputs, source, log)
    record = json.loads(outputs.loop.read_text())
    tuning = record.get("tuning")
    if not isinstance(tuning, dict) or not {"low", "high", "bits"} <= set(tuning):
        raise StepError(f"{outputs.shown(outputs.loop)}: no tuning range, write it again with leida system {source}")
    targets = opamp_targets(record)
    log(f"size: opamp targets {targets.dc_gain_target_db:g} dB and {targets.ugf_target_hz / 1e6:g} MHz "
        f"from {outputs.shown(outputs.loop)}")
    dac = size_dac(design, outputs.sizing, log)
    bank = size_bank(design, tuning, cap, targets.ugf_target_hz, outputs.sizing, log)
    amplifier, _ = size_opamp(design, dac, bank, targets, outputs.sizing, log)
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
