"""gm/ID lookup tables."""

import bisect
import math
from pathlib import Path

from leida import tables
from leida.tech import snap_up

FOLDER = Path(__file__).resolve().parents[2] / "data" / "gmid"
KEYS = ("l_um", "gm_id")
QUANTITIES = ("gm_id", "id_w", "gds_id", "ft_hz", "vgs", "vdsat")
LOGARITHMIC = ("id_w", "gds_id", "ft_hz")


class GmidError(ValueError):
    pass


def table_name(device, corner, temp):
    if temp != int(temp):
        raise GmidError(f"{device} {corner}: no table at {temp} C, only whole degrees are stored")
    temp = int(temp)
    return f"{device}_{corner}_{'m' if temp < 0 else ''}{abs(temp)}.csv"


def _blend(low, high, fraction, logarithmic):
    # Return the stored value itself at either end, so table points come back exactly
    if fraction == 0:
        return low
    if fraction == 1:
        return high
    if logarithmic:
        return math.exp((1 - fraction) * math.log(low) + fraction * math.log(high))
    return (1 - fraction) * low + fraction * high


def _bracket(points, value):
    """Indices and fraction of value between two sorted points."""
    if not points[0] <= value <= points[-1]:
        return None
    upper = bisect.bisect_left(points, value)
    if points[upper] == value:
        return upper, upper, 0.0
    return upper - 1, upper, (value - points[upper - 1]) / (points[upper] - points[upper - 1])


class Table:
    def __init__(self, path, rows):
        self.path = Path(path)
        self._curves = {}
        for row in sorted(rows, key=lambda row: (row["l_um"], row["gm_id"])):
            self._curves.setdefault(row["l_um"], []).append(row)

    @property
    def lengths(self):
        return tuple(sorted(self._curves))

    def highest(self, quantity):
        """Largest stored value of a quantity over every length and gm/ID."""
        if quantity not in QUANTITIES:
            raise ValueError(f"{self.path.name}: no quantity {quantity!r}")
        return max(row[quantity] for curve in self._curves.values() for row in curve)

    def gm_id_range(self, l_um):
        """gm/ID span stored at one table length."""
        curve = self._curves[l_um]
        return curve[0]["gm_id"], curve[-1]["gm_id"]

    def _along_gm_id(self, quantity, l_um, gm_id):
        curve = self._curves[l_um]
        found = _bracket([row["gm_id"] for row in curve], gm_id)
        if found is None:
            low, high = self.gm_id_range(l_um)
            raise ValueError(f"{self.path.name}: gm/ID {gm_id} /V outside {low:g} to {high:g} /V "
                             f"stored at L {l_um:g} um")
        lower, upper, fraction = found
        return _blend(curve[lower][quantity], curve[upper][quantity], fraction,
                      quantity in LOGARITHMIC)

    def lookup(self, quantity, l_um, gm_id):
        """Interpolate linearly in gm/ID and log(L), geometrically for currents and fT."""
        if quantity not in QUANTITIES:
            raise ValueError(f"{self.path.name}: no quantity {quantity!r}, "
                             f"choose from {', '.join(QUANTITIES)}")
        lengths = self.lengths
        l_um, gm_id = float(l_um), float(gm_id)
        if not (math.isfinite(l_um) and l_um > 0):
            raise ValueError(f"{self.path.name}: L {l_um} um is not a positive length")
        found = _bracket(lengths, l_um)
        if found is None:
            raise ValueError(f"{self.path.name}: L {l_um} um outside {lengths[0]:g} to "
                             f"{lengths[-1]:g} um")

        # Interpolate along gm/ID at both neighbouring lengths, then across log(L)
        lower, upper, fraction = found
        low = self._along_gm_id(quantity, lengths[lower], gm_id)
        if fraction == 0:
            return low
        high = self._along_gm_id(quantity, lengths[upper], gm_id)
        fraction = math.log(l_um / lengths[lower]) / math.log(lengths[upper] / lengths[lower])
        return _blend(low, high, fraction, quantity in LOGARITHMIC)


def read(path):
    """Parse one table file, refusing anything it cannot read in full."""
    path = Path(path)
    header = None
    rows = []
    seen = set()
    for number, text, fields in tables.rows(path, GmidError, "no gm/ID table, run data/gmid/generate.py"):
        # Check the header names every quantity once
        if header is None:
            if "l_um" not in fields:
                raise GmidError(f"{path}:{number}: header with l_um expected, found {text[:40]!r}")
            missing = [name for name in KEYS + QUANTITIES if name not in fields]
            if missing:
                raise GmidError(f"{path}:{number}: header lacks {', '.join(missing)}")
            if len(set(fields)) != len(fields):
                raise GmidError(f"{path}:{number}: header repeats a column")
            header = fields
            header_line = number
            continue

        # Convert one row
        if len(fields) != len(header):
            raise GmidError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        row = {name: tables.finite(path, number, name, field, GmidError) for name, field in zip(header, fields)}

        # Check ranges and repeats
        if row["l_um"] <= 0:
            raise GmidError(f"{path}:{number}: L {row['l_um']:g} um is not positive")
        for name in LOGARITHMIC:
            if row[name] <= 0:
                raise GmidError(f"{path}:{number}: {name} {row[name]:g} is not positive")
        key = (row["l_um"], row["gm_id"])
        if key in seen:
            raise GmidError(f"{path}:{number}: L {key[0]:g} um and gm/ID {key[1]:g} /V repeat")
        seen.add(key)
        rows.append(row)

    if header is None:
        raise GmidError(f"{path}: no header line")
    if not rows:
        raise GmidError(f"{path}:{header_line}: header but no rows")
    return Table(path, rows)


def load(device, corner, temp, folder=None):
    folder = FOLDER if folder is None else Path(folder)
    return read(folder / table_name(device, corner, temp))


def width_for(table, current, l_um, gm_id):
    """Width that carries current at gm/ID in a 5 um reference table."""
    return snap_up(current / table.lookup("id_w", l_um, gm_id))
