"""Design inputs."""

import math
import re
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from leida import tech
from leida.limits import Limits, LimitsError, OpampRows, opamp_rows

VDD_LIMIT_V = 1.98
TOPOLOGIES = ("ciff",)
NAME = re.compile(r"[A-Za-z0-9_-]+")
QUANTIZER_BITS_MAX = 5


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    order: int
    topology: str
    quantizer_bits: int
    osr: int
    clock_hz: float
    excess_loop_delay: float

    @property
    def clock_period_s(self) -> float:
        return 1.0 / self.clock_hz

    @property
    def levels(self) -> int:
        return 2**self.quantizer_bits


@dataclass(frozen=True)
class Supply:
    vdd_min: float
    vdd_max: float


@dataclass(frozen=True)
class Yield:
    samples: int
    passing: int


@dataclass(frozen=True)
class Frontend:
    full_scale_v: float
    input_resistor_ohm: float
    vcm_v: float
    input_cm_window_v: float


@dataclass(frozen=True)
class Dac:
    units: int
    subunits: int
    sigma_target_pct: float
    vdsat_max_v: float
    switch_w_um: float
    switch_l_um: float


@dataclass(frozen=True)
class System:
    h_inf: tuple
    tuning_bits: int
    residual_max_pct: float
    calibration_temp_c: float
    temp_min_c: float
    temp_max_c: float
    state_swing_v: float
    scale_target: float
    opamp_dc_gain_db: float
    opamp_ugf_hz: float
    noise_uv_rms: float
    sndr_min_db: float
    sndr_peak_min_db: float


@dataclass(frozen=True)
class Opamp:
    pm_low_deg: float
    pm_high_deg: float
    ibias_a: float
    load_resistor_ohm: float
    load_cap_f: float
    virtual_ground_cap_f: float
    wiring: Path | None = None


@dataclass(frozen=True)
class Design:
    name: str
    kit: str
    kit_path: Path
    limits: Limits
    rows: OpampRows
    loop: Loop
    supply: Supply
    yield_: Yield
    frontend: Frontend
    dac: Dac
    system: System
    opamp: Opamp


KEYS = {
    "design": ("name", "kit", "limits"),
    "loop": tuple(field.name for field in fields(Loop)),
    "supply": tuple(field.name for field in fields(Supply)),
    "yield": tuple(field.name for field in fields(Yield)),
    "frontend": tuple(field.name for field in fields(Frontend)),
    "dac": tuple(field.name for field in fields(Dac)),
    "system": tuple(field.name for field in fields(System)),
    "opamp": tuple(field.name for field in fields(Opamp)),
}


class _Table:
    def __init__(self, name: str, values: dict):
        self.name = name
        self.values = values

    def fail(self, key: str, message: str):
        raise DesignError(f"{self.name}.{key}: {message}")

    def get(self, key: str):
        if key not in self.values:
            self.fail(key, "missing")
        return self.values[key]

    def text(self, key: str, choices: tuple[str, ...] = ()) -> str:
        value = self.get(key)
        if not isinstance(value, str) or not value.strip():
            self.fail(key, f"must be a non-empty string, got {value!r}")
        if choices and value not in choices:
            self.fail(key, f"must be one of {', '.join(choices)}, got {value!r}")
        return value

    def integer(self, key: str, low: int, high: int | None = None, reason: str = "") -> int:
        value = self.get(key)
        valid = isinstance(value, int) and not isinstance(value, bool)
        if not valid or value < low or (high is not None and value > high):
            span = f"from {low} to {high}" if high is not None else f"of at least {low}"
            self.fail(key, f"must be an integer {span}, got {value!r}" + (f" ({reason})" if reason else ""))
        return value

    def number(self, key: str, above=None, at_least=None, below=None, at_most=None) -> float:
        value = self.get(key)
        valid = isinstance(value, (int, float)) and not isinstance(value, bool)
        if valid:
            valid = math.isfinite(value)
            valid = valid and (above is None or value > above)
            valid = valid and (at_least is None or value >= at_least)
            valid = valid and (below is None or value < below)
            valid = valid and (at_most is None or value <= at_most)
        if not valid:
            limits = []
            if above is not None:
                limits.append(f"above {above}")
            if at_least is not None:
                limits.append(f"at least {at_least}")
            if below is not None:
                limits.append(f"below {below}")
            if at_most is not None:
                limits.append(f"at most {at_most}")
            self.fail(key, f"must be a finite number {' and '.join(limits)}, got {value!r}")
        return float(value)


    def numbers(self, key: str, above: float, below: float) -> tuple:
        value = self.get(key)
        valid = isinstance(value, list) and len(value) > 0
        if valid:
            valid = all(isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item)
                        and above < item < below for item in value)
            valid = valid and list(value) == sorted(set(value))
        if not valid:
            self.fail(key, f"must be a rising list of numbers above {above} and below {below}, got {value!r}")
        return tuple(float(item) for item in value)


def _tables(document: dict) -> dict[str, _Table]:
    # Refuse unknown names first so a typo is reported as itself
    for name, value in document.items():
        if name not in KEYS:
            kind = "table" if isinstance(value, dict) else "key"
            raise DesignError(f"{name}: unknown {kind}")

    tables = {}
    for name, keys in KEYS.items():
        if name not in document:
            raise DesignError(f"{name}: missing")
        values = document[name]
        if not isinstance(values, dict):
            raise DesignError(f"{name}: must be a table, got {values!r}")
        for key in values:
            if key not in keys:
                raise DesignError(f"{name}.{key}: unknown key")
        tables[name] = _Table(name, values)
    return tables


def _wiring(table: _Table, design_path: Path) -> Path:
    wiring = design_path.parent / table.text("wiring")
    if not wiring.is_file():
        table.fail("wiring", f"{str(wiring)!r} does not exist")
    return wiring


def _kit_path(table: _Table) -> Path:
    kit = table.text("kit")
    if kit != Path(kit).name or kit in (".", ".."):
        table.fail("kit", f"must be a plain folder name, got {kit!r}")

    root = tech.pdk_root()
    path = root / kit
    if not root.is_dir():
        table.fail("kit", f"PDK_ROOT {str(root)!r} is not a directory")
    if not path.is_dir():
        table.fail("kit", f"no kit {kit!r} under PDK_ROOT {str(root)!r}")
    if not (path / "libs.tech").is_dir():
        table.fail("kit", f"{str(path)!r} holds no libs.tech")
    return path


def _subunits(table: _Table) -> int:
    subunits = table.integer("subunits", 2)
    if subunits % 2:
        table.fail("subunits", f"must be even for a common centroid, got {subunits}")
    return subunits


def _limits(table: _Table, design_path: Path) -> tuple[Limits, OpampRows]:
    path = design_path.parent / table.text("limits")
    try:
        limits = Limits.read(path)
        return limits, opamp_rows(limits)
    except LimitsError as error:
        table.fail("limits", str(error))


def load_design(path) -> Design:
    path = Path(path)

    # Read and parse the file
    try:
        with path.open("rb") as stream:
            document = tomllib.load(stream)
    except OSError as error:
        raise DesignError(f"{path}: cannot read ({error.strerror or error})") from error
    except UnicodeDecodeError as error:
        raise DesignError(f"{path}: not a TOML text file (byte {error.start} is not UTF-8)") from None
    except tomllib.TOMLDecodeError as error:
        reason = " ".join(str(error).split())
        raise DesignError(f"{path}: not valid TOML ({reason})") from None

    tables = _tables(document)

    # Check the loop
    table = tables["loop"]
    loop = Loop(
        order=table.integer("order", 1, 60),
        topology=table.text("topology", TOPOLOGIES),
        quantizer_bits=table.integer(
            "quantizer_bits", 1, QUANTIZER_BITS_MAX,
            f"the DAC is a thermometer array of one unit a level, so {QUANTIZER_BITS_MAX} bits already need "
            f"{2**QUANTIZER_BITS_MAX - 1} units and {2**QUANTIZER_BITS_MAX - 1} comparators, and LEIDA "
            "draws no segmented DAC"),
        osr=table.integer("osr", 2, 4096),
        clock_hz=table.number("clock_hz", above=0),
        excess_loop_delay=table.number("excess_loop_delay", at_least=0, below=1),
    )

    # Check the supply window
    table = tables["supply"]
    vdd_min = table.number("vdd_min", above=0, below=VDD_LIMIT_V)
    vdd_max = table.number("vdd_max", above=0, at_most=VDD_LIMIT_V)
    if vdd_min >= vdd_max:
        table.fail("vdd_min", f"must be below supply.vdd_max ({vdd_max}), got {vdd_min}")
    supply = Supply(vdd_min=vdd_min, vdd_max=vdd_max)

    # Check the yield target
    table = tables["yield"]
    samples = table.integer("samples", 1)
    yield_ = Yield(samples=samples, passing=table.integer("passing", 1, samples))

    # Check the input stage
    table = tables["frontend"]
    frontend = Frontend(
        full_scale_v=table.number("full_scale_v", above=0),
        input_resistor_ohm=table.number("input_resistor_ohm", above=0),
        vcm_v=table.number("vcm_v", above=0, below=vdd_min),
        input_cm_window_v=table.number("input_cm_window_v", above=0, below=vdd_min),
    )

    # Check the DAC
    table = tables["dac"]
    units = table.integer("units", 1)
    if units != loop.levels - 1:
        table.fail("units", f"must equal 2**loop.quantizer_bits - 1 = {loop.levels - 1}, got {units}")
    dac = Dac(
        units=units,
        subunits=_subunits(table),
        sigma_target_pct=table.number("sigma_target_pct", above=0),
        vdsat_max_v=table.number("vdsat_max_v", above=0, below=vdd_min),
        switch_w_um=table.number("switch_w_um", above=0),
        switch_l_um=table.number("switch_l_um", at_least=tech.SWITCH_L_MIN_UM),
    )

    # Check the system study
    table = tables["system"]
    temp_min_c = table.number("temp_min_c", at_least=-55)
    temp_max_c = table.number("temp_max_c", above=temp_min_c, at_most=150)
    system = System(
        h_inf=table.numbers("h_inf", 1.0, 2.0**loop.order),
        tuning_bits=table.integer("tuning_bits", 1, 10),
        residual_max_pct=table.number("residual_max_pct", above=0, below=50),
        calibration_temp_c=table.number("calibration_temp_c", at_least=temp_min_c, at_most=temp_max_c),
        temp_min_c=temp_min_c,
        temp_max_c=temp_max_c,
        state_swing_v=table.number("state_swing_v", above=0, below=2 * vdd_min),
        scale_target=table.number("scale_target", above=0, below=1),
        opamp_dc_gain_db=table.number("opamp_dc_gain_db", above=0),
        opamp_ugf_hz=table.number("opamp_ugf_hz", above=0),
        noise_uv_rms=table.number("noise_uv_rms", at_least=0),
        sndr_min_db=table.number("sndr_min_db", above=0),
        sndr_peak_min_db=table.number("sndr_peak_min_db", above=0),
    )

    # Check the opamp's phase-margin window and load
    table = tables["opamp"]
    pm_low = table.number("pm_low_deg", above=0, below=90)
    opamp = Opamp(
        pm_low_deg=pm_low,
        pm_high_deg=table.number("pm_high_deg", above=pm_low, below=90),
        ibias_a=table.number("ibias_a", above=0, at_most=1e-3),
        load_resistor_ohm=table.number("load_resistor_ohm", above=0),
        load_cap_f=table.number("load_cap_f", at_least=0, below=1e-9),
        virtual_ground_cap_f=table.number("virtual_ground_cap_f", above=0, below=1e-9),
        wiring=_wiring(table, path) if "wiring" in table.values else None,
    )

    # Check the kit last, after the checks that need no file system
    table = tables["design"]
    name = table.text("name")
    if not NAME.fullmatch(name):
        table.fail("name", f"must be a plain name of letters, digits, '_' and '-', got {name!r}")
    kit_path = _kit_path(table)
    limits, rows = _limits(table, path)
    return Design(
        name=name,
        kit=table.text("kit"),
        kit_path=kit_path,
        limits=limits,
        rows=rows,
        loop=loop,
        supply=supply,
        yield_=yield_,
        frontend=frontend,
        dac=dac,
        system=system,
        opamp=opamp,
    )
