"""Corners, temperatures and rows of the specification table."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

# Process corners of the kit
TYPICAL = "tt"
SLOW = "ss"
FAST = "ff"
NOMINAL_RC = "nom"


class LimitsError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    rc: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Limits:
    """The corners, the temperatures that the rows name and the bound of each row.

    A point is (process, rc, temp), where rc is the resistor and capacitor corner (high, low or nom).
    """
    path: Path
    corners: tuple
    temps: tuple
    rows: dict
    samples: dict

    @classmethod
    def read(cls, path):
        path = Path(path)
        try:
            with path.open("rb") as stream:
                document = tomllib.load(stream)
        except OSError as error:
            raise LimitsError(f"{path}: cannot read ({error.strerror or error})") from None
        except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise LimitsError(f"{path}: not a TOML specification table ({' '.join(str(error).split())})") from None

        # Read the corners
        corners = []
        for entry in document.get("corner", []):
            corners.append(_corner(path, entry))
        if not corners:
            raise LimitsError(f"{path}: no [[corner]]")
        if sum(corner.process == TYPICAL for corner in corners) != 1:
            raise LimitsError(f"{path}: needs exactly one corner of process {TYPICAL}")

        # Read each row's bounds and the temperatures it is checked at
        rows = {}
        samples = {}
        temps = {corner.temp for corner in corners}
        for entry in document.get("spec", []):
            name = entry.get("name") if isinstance(entry, dict) else None
            if not isinstance(name, str) or not name:
                raise LimitsError(f"{path}: a [[spec]] row has no name")
            rows[name] = {side: float(_number(path, f"{name}.{side}", entry[side])) for side in ("min", "max")
                          if side in entry}
            if "samples" in entry:
                count = entry["samples"]
                if not isinstance(count, int) or isinstance(count, bool) or count < 1:
                    raise LimitsError(f"{path}: {name}.samples must be a whole number of at least 1, got {count!r}")
                samples[name] = count
            at = entry.get("at", {}).get("temp", [])
            for temp in at if isinstance(at, list) else [at]:
                temps.add(_number(path, f"{name}.at.temp", temp))
        return cls(path=path, corners=tuple(corners), temps=tuple(sorted(temps)), rows=rows, samples=samples)

    def bound(self, name, side="min"):
        """The min or max of one row."""
        if side not in self.rows.get(name, {}):
            raise LimitsError(f"{self.path}: no {side} for the row {name}")
        return self.rows[name][side]

    def samples_of(self, name):
        """The number of mismatch samples of one row."""
        if name not in self.samples:
            raise LimitsError(f"{self.path}: the row {name} names no samples")
        return self.samples[name]

    @property
    def coldest(self):
        return self.temps[0]

    @property
    def hottest(self):
        return self.temps[-1]

    @property
    def typical(self):
        return next(corner for corner in self.corners if corner.process == TYPICAL)

    def process(self, name):
        if not any(corner.process == name for corner in self.corners):
            raise LimitsError(f"{self.path}: no corner of process {name}")
        return name

    # Named subsets of points

    def every(self):
        """Every corner at every temperature, corner by corner."""
        return tuple((corner.process, corner.rc, temp) for corner in self.corners for temp in self.temps)

    def extremes(self):
        """Every corner but the typical at the coldest and the hottest temperature, then the typical point."""
        typical = self.typical
        points = [(corner.process, corner.rc, temp) for corner in self.corners if corner is not typical
                  for temp in (self.coldest, self.hottest)]
        return tuple(points + [(typical.process, typical.rc, typical.temp)])

    def startup(self):
        """The slow high-resistance corner when coldest and the fast low-resistance corner when hottest."""
        points = []
        for process, rc, temp in ((SLOW, "high", self.coldest), (FAST, "low", self.hottest)):
            if not any(corner.process == process and corner.rc == rc for corner in self.corners):
                raise LimitsError(f"{self.path}: no corner of process {process} with {rc} resistors")
            points.append((process, rc, temp))
        return tuple(points)

    def process_extremes(self, *processes):
        """(process, temp) of each named process at the coldest and the hottest temperature."""
        return tuple((self.process(name), temp) for name in processes for temp in (self.coldest, self.hottest))


def _corner(path, entry):
    if not isinstance(entry, dict):
        raise LimitsError(f"{path}: a [[corner]] is not a table")
    name = entry.get("name")
    process = entry.get("process")
    if not isinstance(name, str) or not isinstance(process, str):
        raise LimitsError(f"{path}: corner {name!r} needs a name and a process")
    res, cap = entry.get("res", NOMINAL_RC), entry.get("cap", NOMINAL_RC)
    if res != cap:
        raise LimitsError(f"{path}: corner {name} pairs {res} resistors with {cap} capacitors, which the "
                          "benches can't enter")
    return Corner(name=name, process=process, rc=res, vdd=_number(path, f"{name}.vdd", entry.get("vdd")),
                  temp=_number(path, f"{name}.temp", entry.get("temp")))


def _number(path, where, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise LimitsError(f"{path}: {where} must be a finite number, got {value!r}")
    return value


@dataclass(frozen=True)
class OpampRows:
    """The opamp rows that the sizing aims over."""
    dc_gain_db: float
    ugf_hz: float


def opamp_rows(limits):
    return OpampRows(dc_gain_db=limits.bound("opamp_dc_loop_gain"),
                     ugf_hz=limits.bound("opamp_unity_gain_frequency") * 1e6)
