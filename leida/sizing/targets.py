"""Opamp sizing targets."""

import math
from dataclasses import dataclass

# Rows of the first-stage specification, in signoff/frontend.limits.toml
DC_GAIN_ROW_DB = 55.0
UGF_ROW_HZ = 100e6

DC_GAIN_MARGIN_DB = 2.0
UGF_MARGIN = 1.15
ROW_SOURCE = "specification row"


class TargetsError(ValueError):
    pass


@dataclass(frozen=True)
class OpampTargets:
    dc_gain_target_db: float
    ugf_target_hz: float


def loop_source(column):
    return f"loop model at {column}"


def from_needs(dc_gain_db, ugf_hz, column):
    """Targets from the loop's needs and the rows: the larger of the two, plus the sizing margin."""
    for name, value in (("DC gain", dc_gain_db), ("UGF", ugf_hz)):
        if not _is_number(value) or value <= 0:
            raise TargetsError(f"opamp {name} the loop needs must be a finite number above 0, got {value!r}")
    if not isinstance(column, str) or not column:
        raise TargetsError(f"the column of the loop's needs must be a name, got {column!r}")

    # Pick the binding figure of each pair
    gain_source = loop_source(column) if dc_gain_db > DC_GAIN_ROW_DB else ROW_SOURCE
    ugf_source = loop_source(column) if ugf_hz > UGF_ROW_HZ else ROW_SOURCE
    gain_base, ugf_base = max(dc_gain_db, DC_GAIN_ROW_DB), max(ugf_hz, UGF_ROW_HZ)
    return {
        "column": column,
        "dc_gain": {"requirement_db": dc_gain_db, "requirement_source": loop_source(column),
                    "row_db": DC_GAIN_ROW_DB, "row_source": ROW_SOURCE, "margin_db": DC_GAIN_MARGIN_DB,
                    "base_db": gain_base, "target_db": gain_base + DC_GAIN_MARGIN_DB, "target_source": gain_source},
        "ugf": {"requirement_hz": ugf_hz, "requirement_source": loop_source(column),
                "row_hz": UGF_ROW_HZ, "row_source": ROW_SOURCE, "margin": UGF_MARGIN,
                "base_hz": ugf_base, "target_hz": float(round(ugf_base * UGF_MARGIN)), "target_source": ugf_source},
    }


def target_lines(targets):
    """One line for each need, row and target of the opamp, with its source."""
    gain, ugf = targets["dc_gain"], targets["ugf"]
    gain_base, ugf_base = gain["base_db"], ugf["base_hz"]
    return [
        f"opamp DC gain the loop needs: {gain['requirement_db']:.2f} dB ({gain['requirement_source']})",
        f"opamp DC gain row: at least {gain['row_db']:g} dB ({gain['row_source']})",
        f"opamp DC gain target: {gain['target_db']:.2f} dB, {gain_base:.2f} dB plus a {gain['margin_db']:g} dB "
        f"sizing margin ({gain['target_source']})",
        f"opamp UGF the loop needs: {ugf['requirement_hz'] / 1e6:.1f} MHz ({ugf['requirement_source']})",
        f"opamp UGF row: at least {ugf['row_hz'] / 1e6:g} MHz ({ugf['row_source']})",
        f"opamp UGF target: {ugf['target_hz'] / 1e6:.1f} MHz, {ugf_base / 1e6:.1f} MHz times a {ugf['margin']:g} "
        f"sizing margin ({ugf['target_source']})",
    ]


def opamp_targets(record):
    """The opamp's DC gain and UGF targets from a loop record written by leida system."""
    rerun = "write the loop record again with leida system on the design file"
    if not isinstance(record, dict):
        raise TargetsError(f"loop record must be a table, got {type(record).__name__}; {rerun}")
    targets = record.get("opamp_targets")
    if targets is None:
        raise TargetsError(f"loop record holds no opamp_targets; {rerun}")
    if not isinstance(targets, dict):
        raise TargetsError(f"loop record's opamp_targets must be a table, got {targets!r}; {rerun}")

    # Read each target and refuse one under its row
    values = []
    for group, key, row in (("dc_gain", "target_db", DC_GAIN_ROW_DB), ("ugf", "target_hz", UGF_ROW_HZ)):
        table = targets.get(group)
        value = table.get(key) if isinstance(table, dict) else None
        if not _is_number(value):
            raise TargetsError(f"loop record's opamp_targets.{group}.{key} must be a finite number, "
                               f"got {value!r}; {rerun}")
        if value < row:
            raise TargetsError(f"loop record's opamp_targets.{group}.{key} {value:g} is under the {row:g} row; "
                               f"{rerun}")
        values.append(float(value))
    return OpampTargets(dc_gain_target_db=values[0], ugf_target_hz=values[1])


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
