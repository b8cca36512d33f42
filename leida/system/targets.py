"""Opamp sizing targets from the loop's needs."""

from leida.records import is_number

DC_GAIN_MARGIN_DB = 2.0
UGF_MARGIN = 1.15
ROW_SOURCE = "specification row"


class TargetsError(ValueError):
    pass


def loop_source(column):
    return f"loop model at {column}"


def from_needs(dc_gain_db, ugf_hz, column, rows):
    """Targets from the loop's needs and the opamp rows: the larger of the two, plus the sizing margin."""
    for name, value in (("DC gain", dc_gain_db), ("UGF", ugf_hz)):
        if not is_number(value) or value <= 0:
            raise TargetsError(f"opamp {name} the loop needs must be a finite number above 0, got {value!r}")
    if not isinstance(column, str) or not column:
        raise TargetsError(f"the column of the loop's needs must be a name, got {column!r}")

    # Pick the binding figure of each pair
    gain_row, ugf_row = rows.dc_gain_db, rows.ugf_hz
    gain_source = loop_source(column) if dc_gain_db > gain_row else ROW_SOURCE
    ugf_source = loop_source(column) if ugf_hz > ugf_row else ROW_SOURCE
    gain_base, ugf_base = max(dc_gain_db, gain_row), max(ugf_hz, ugf_row)
    return {
        "column": column,
        "dc_gain": {"requirement_db": dc_gain_db, "requirement_source": loop_source(column),
                    "row_db": gain_row, "row_source": ROW_SOURCE, "margin_db": DC_GAIN_MARGIN_DB,
                    "base_db": gain_base, "target_db": gain_base + DC_GAIN_MARGIN_DB, "target_source": gain_source},
        "ugf": {"requirement_hz": ugf_hz, "requirement_source": loop_source(column),
                "row_hz": ugf_row, "row_source": ROW_SOURCE, "margin": UGF_MARGIN,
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
