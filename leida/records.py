"""Sized design records."""

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path


class RecordError(ValueError):
    pass


class BankError(ValueError):
    pass


# Kit instances

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w_um: float
    l_um: float
    fingers: int = 1


@dataclass(frozen=True)
class Passive:
    name: str
    model: str
    first: str
    second: str
    body: str
    w_um: float
    l_um: float


# Blocks

@dataclass(frozen=True)
class DacSizes:
    units: int
    subunits: int
    unit_current_a: float
    largest_current_a: float
    source_ratio: float
    source_w_um: float
    source_l_um: float
    subunit_w_um: float
    switch_w_um: float
    switch_l_um: float
    gm_over_id: float
    avt_mv_um: float
    sigma_vt_mv: float
    sigma_pct: float
    vdsat_hot_v: float
    vdsat_max_v: float


@dataclass(frozen=True)
class BankSizes:
    """A fixed MIM capacitor plus binary-weighted units, each switched at its virtual-ground plate.

    An on unit's plate is switched to the virtual ground, an off unit's to the opamp output, so both
    plates of an off unit move together and it loads neither node.
    """
    nominal_f: float
    low: float
    step: float
    bits: int
    fixed_f: float
    unit_f: tuple
    fixed_side_um: float
    unit_side_um: tuple
    switch_model: str
    switch_w_um: tuple
    switch_l_um: float
    switch_ron_ohm_um: float
    input_resistor_ohm: float
    input_resistor_w_um: float
    input_resistor_l_um: float

    def capacitance(self, code):
        if not 0 <= code < 2**self.bits:
            raise BankError(f"code {code} outside 0 to {2**self.bits - 1}")
        return self.fixed_f + sum(value for bit, value in enumerate(self.unit_f) if code >> bit & 1)

    def to_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, record):
        record = dict(record)
        for name in ("unit_f", "unit_side_um", "switch_w_um"):
            record[name] = tuple(record[name])
        return cls(**record)


@dataclass(frozen=True)
class OpampSizes:
    ibias_a: float
    tail_a: float
    second_stage_a: float
    cmfb_a: float
    gm1_s: float
    gm2_s: float
    cc_f: float
    rz_ohm: float
    load_cap_f: float
    load_resistor_ohm: float
    integrator_cap_f: float
    virtual_ground_cap_f: float
    predicted_ugf_hz: float
    predicted_pm_deg: float
    devices: tuple = field(default_factory=tuple)
    passives: tuple = field(default_factory=tuple)

    def to_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, record):
        record = dict(record)
        record["devices"] = tuple(Device(**item) for item in record["devices"])
        record["passives"] = tuple(Passive(**item) for item in record["passives"])
        return cls(**record)


def current_estimate(amplifier, bias_branches=3):
    """Supply current by design: both second stages, the tail, the CMFB, the bias diode and the bias cell's branches."""
    return (2 * amplifier.second_stage_a + amplifier.tail_a + amplifier.cmfb_a
            + (1 + bias_branches) * amplifier.ibias_a)


@dataclass(frozen=True)
class Sizes:
    design: str
    dac: DacSizes
    opamp: OpampSizes | None = None
    bank: BankSizes | None = None

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"{path}: no sizes, run the sizing first")
        record = json.loads(path.read_text())
        opamp = OpampSizes.from_dict(record["opamp"]) if record.get("opamp") else None
        bank = BankSizes.from_dict(record["bank"]) if record.get("bank") else None
        return cls(design=record["design"], dac=DacSizes(**record["dac"]), opamp=opamp, bank=bank)


# Loop record

@dataclass(frozen=True)
class OpampTargets:
    dc_gain_target_db: float
    ugf_target_hz: float


@dataclass(frozen=True)
class LoopRecord:
    """What the sizing takes from the loop record that leida system writes."""
    first_coefficient: float
    tuning: dict
    targets: OpampTargets

    @classmethod
    def read(cls, path, order, rows, command):
        """Read the record, refusing a missing or garbled one and a target under its row.

        rows gives the opamp's DC gain (dB) and UGF (Hz) rows; command is the one that writes the record.
        """
        path = Path(path)
        if not path.is_file():
            raise RecordError(f"{path} missing, write it with {command}")
        rerun = f"write it again with {command}"
        try:
            record = json.loads(path.read_text())
        except (ValueError, UnicodeDecodeError) as error:
            raise RecordError(f"{path}: not a loop record ({error}), {rerun}") from None
        try:
            coefficient = float(record["scaling"]["abcd"][0][order])
        except (ValueError, KeyError, IndexError, TypeError) as error:
            raise RecordError(f"{path}: no scaled first coefficient ({error!r}), {rerun}") from None
        tuning = record.get("tuning")
        if not isinstance(tuning, dict) or not {"low", "high", "bits"} <= set(tuning):
            raise RecordError(f"{path}: no tuning range, {rerun}")
        return cls(first_coefficient=coefficient, tuning=tuning, targets=opamp_targets(record, rows, rerun))


def opamp_targets(record, rows, rerun="write the loop record again with leida system on the design file"):
    """The opamp's DC gain and UGF targets from a loop record, each at least its row."""
    if not isinstance(record, dict):
        raise RecordError(f"loop record must be a table, got {type(record).__name__}; {rerun}")
    targets = record.get("opamp_targets")
    if targets is None:
        raise RecordError(f"loop record holds no opamp_targets; {rerun}")
    if not isinstance(targets, dict):
        raise RecordError(f"loop record's opamp_targets must be a table, got {targets!r}; {rerun}")

    # Read each target and refuse one under its row
    values = []
    for group, key, row in (("dc_gain", "target_db", rows[0]), ("ugf", "target_hz", rows[1])):
        table = targets.get(group)
        value = table.get(key) if isinstance(table, dict) else None
        if not is_number(value):
            raise RecordError(f"loop record's opamp_targets.{group}.{key} must be a finite number, "
                              f"got {value!r}; {rerun}")
        if value < row:
            raise RecordError(f"loop record's opamp_targets.{group}.{key} {value:g} is under the {row:g} row; "
                              f"{rerun}")
        values.append(float(value))
    return OpampTargets(dc_gain_target_db=values[0], ugf_target_hz=values[1])


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
