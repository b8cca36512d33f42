"""SKY130 model data."""

import re
from dataclasses import dataclass
from pathlib import Path

from leida import tables, tech

NFET = tech.model(tech.NFET)
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][+-]?\d+)?"
PASSIVES = Path(__file__).resolve().parents[1] / "data" / "passives" / "passives.csv"
PASSIVE_COLUMNS = ("library", "corner", "section", "temp_c", "r_ohm", "c_f")
SECTIONS = {
    "ngspice": {"typical": "tt", "low": "ll", "high": "hh"},
    "combined": {"typical": "nom", "low": "low", "high": "high"},
    "drifted": {"typical": "nom", "low": "low", "high": "high"},
}

# The combined library with the model card's drift on every res_xhigh_po body, which the design follows
DESIGN_LIBRARY = "drifted"
CORNERS = ("typical", "low", "high")
REFERENCE_TEMP_C = 27.0


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Mismatch:
    avt_v_um: float
    delvto_factor: str

    def sigma_vt(self, w_um, l_um, mult=1):
        """Threshold sigma of one device, with the model's geometry factor."""
        factor = eval(self.delvto_factor, {"__builtins__": {}}, {"w": w_um, "l": l_um})
        return self.avt_v_um * factor / (w_um * l_um * mult) ** 0.5


def _read(path):
    if not path.is_file():
        raise KitError(f"{path}: missing from the kit")
    return path.read_text()


def library(kit_path):
    path = Path(kit_path) / tech.COMBINED_LIBRARY
    if not path.is_file():
        raise KitError(f"{path}: missing from the kit")
    return path


def nfet_mismatch(kit_path):
    continuous = Path(kit_path) / tech.CONTINUOUS_MODELS
    text = _read(continuous / "models_global.spice")
    match = re.search(rf"sw_mm_vth0_{NFET}\s*=\s*({NUMBER})", text)
    if not match:
        raise KitError(f"{NFET}: no VT matching constant in models_global.spice")
    avt = float(match.group(1))

    # Take the geometry factor from the device's own delvto line
    text = _read(continuous / "models_fet.spice")
    start = text.find(f".subckt  {NFET}  d g s b")
    if start < 0:
        raise KitError(f"{NFET}: subcircuit not found in models_fet.spice")
    body = text[start:text.find(".ends", start)]
    match = re.search(r"delvto\s*=\s*\{swx_vth\*(.+)\}", body)
    if not match:
        raise KitError(f"{NFET}: delvto expression not found")
    factor = match.group(1)
    if not re.fullmatch(r"[0-9wl.*/+() ]+", factor):
        raise KitError(f"{NFET}: unexpected delvto expression {factor!r}")
    return Mismatch(avt, factor)


# res_xhigh_po with its body's temperature coefficient
DRIFT_SUFFIX = "_drift"
XHIGH = tech.model(tech.RES_XHIGH)
XHIGH_NAME = re.compile(rf"(?<!\w)({XHIGH}(?:_\dp\d+)?)(?!\w)")


def _subcircuit(text, name, source):
    """The lines of one .subckt of a model file, from its header to its .ends."""
    start = re.search(rf"^\.subckt\s+{re.escape(name)}\s", text, re.M | re.I)
    if not start:
        raise KitError(f"{source}: no subcircuit {name}")
    end = re.compile(rf"^\.ends\s+{re.escape(name)}\s*$", re.M | re.I).search(text, start.end())
    if not end:
        raise KitError(f"{source}: subcircuit {name} has no .ends")
    return text[start.start():end.end()].splitlines()


def _drifted_body(lines, source):
    """The core subcircuit with the body model's coefficient moved onto the body instance.

    The body's value depends on its own voltage, so ngspice makes it a behavioural resistor and drops the
    coefficient of its model card, while it keeps one given on the instance. Measured against 27 C, the
    simulator's nominal temperature, so every 27 C value stays as it was.
    """
    card = next((line for line in lines if re.match(r"^\.model\s+resbody\s", line, re.I)), None)
    if card is None:
        raise KitError(f"{source}: {XHIGH} has no .model resbody card")
    terms = {}
    for name in ("tc1", "tc2"):
        match = re.search(rf"\b{name}\s*=\s*(\{{[^}}]*\}}|[^\s{{}}]+)", card)
        if not match:
            raise KitError(f"{source}: the resbody card gives no {name}")
        terms[name] = match.group(1)

    # Find the body instance and the continuation lines that end it
    first = next((index for index, line in enumerate(lines) if re.match(r"^rbody\s+\S+\s+\S+\s+resbody\s", line, re.I)),
                 None)
    if first is None:
        raise KitError(f"{source}: {XHIGH} has no rbody instance on the resbody model")
    last = first
    while last + 1 < len(lines) and lines[last + 1].startswith("+"):
        last += 1
    drifted = list(lines)
    drifted[last] = f"{lines[last].rstrip()} tc1={terms['tc1']} tc2={terms['tc2']}"
    return drifted


def drifted_resistor(kit_path):
    """Subcircuits of res_xhigh_po and of its width wrappers, renamed, whose bodies drift as the model card says."""
    kit_path = Path(kit_path)
    models = kit_path / tech.RESISTOR_MODELS
    wrappers_path = kit_path / tech.RESISTOR_WRAPPERS
    core = _drifted_body(_subcircuit(_read(models), XHIGH, models.name), models.name)
    text = _read(wrappers_path)
    names = sorted(set(re.findall(rf"^\.subckt\s+({XHIGH}_\dp\d+)\s", text, re.M | re.I)))
    if not names:
        raise KitError(f"{wrappers_path.name}: no width wrappers of {XHIGH}")
    lines = core
    for name in names:
        lines += _subcircuit(text, name, wrappers_path.name)
    return "\n".join(XHIGH_NAME.sub(lambda match: match.group(1) + DRIFT_SUFFIX, line) for line in lines) + "\n"


def with_drift(deck, kit_path, required=True):
    """The deck with every res_xhigh_po instance on the drifted copy, and how many it moved.

    The copy is defined just ahead of the deck's .end. A deck with no .end is refused, and so is one with
    no such instance unless required is off, because a drift that reaches nothing is then a mistake in
    the bench.
    """
    lines = deck.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise KitError("the deck has no .end line to put the drifted resistor ahead of")
    moved = 0
    rewritten = []
    for line in lines:
        if line.lstrip().startswith("*"):
            rewritten.append(line)
            continue
        line, count = XHIGH_NAME.subn(lambda match: match.group(1) + DRIFT_SUFFIX, line)
        moved += count
        rewritten.append(line)
    if not moved:
        if required:
            raise KitError(f"the deck holds no {XHIGH} instance to drift")
        return deck, 0
    end = ends[-1]
    rewritten[end:end] = drifted_resistor(kit_path).splitlines()
    return "\n".join(rewritten) + "\n", moved


class Passives:
    """res_xhigh_po and cap_mim_m3_1 values from ngspice runs, by library, corner and temperature.

    The libraries are the kit's ngspice library, its combined library as the sign-off header includes it,
    and the combined library with the drift of the model card on every res_xhigh_po body (with_drift).
    """

    def __init__(self, path, values):
        self.path = Path(path)
        self._values = values

    @property
    def temperatures(self):
        return tuple(sorted({temp for _, _, temp in self._values}))

    def values(self, corner, temp_c, library=DESIGN_LIBRARY):
        """Resistance in ohm and capacitance in F of one run."""
        if library not in SECTIONS:
            raise KitError(f"{self.path.name}: no library {library!r}, choose from {', '.join(SECTIONS)}")
        if corner not in CORNERS:
            raise KitError(f"{self.path.name}: no corner {corner!r}, choose from {', '.join(CORNERS)}")
        key = (library, corner, float(temp_c))
        if key not in self._values:
            raise KitError(f"{self.path.name}: no {library} {corner} row at {temp_c:g} C, the table holds "
                           + ", ".join(f"{temp:g}" for temp in self.temperatures) + " C")
        return self._values[key]

    def resistor_ratio(self, corner, temp_c, library=DESIGN_LIBRARY):
        """Resistance against the typical corner at 27 C of the same library."""
        return self.values(corner, temp_c, library)[0] / self.values("typical", REFERENCE_TEMP_C, library)[0]

    def capacitor_ratio(self, corner, temp_c, library=DESIGN_LIBRARY):
        return self.values(corner, temp_c, library)[1] / self.values("typical", REFERENCE_TEMP_C, library)[1]

    def drift(self, temp_c, calibration_c, library=DESIGN_LIBRARY):
        """Typical resistance at temp_c against its value at the calibration temperature."""
        reference = self.resistor_ratio("typical", calibration_c, library)
        return self.resistor_ratio("typical", temp_c, library) / reference

    def span_points(self, temp_min_c, temp_max_c):
        """Corners and stored temperatures from temp_min_c to temp_max_c, both ends stored."""
        for temp in (temp_min_c, temp_max_c):
            if float(temp) not in self.temperatures:
                raise KitError(f"{self.path.name}: no rows at {temp:g} C, the table holds "
                               + ", ".join(f"{value:g}" for value in self.temperatures) + " C")
        temps = [temp for temp in self.temperatures if temp_min_c <= temp <= temp_max_c]
        return [(corner, temp) for corner in CORNERS for temp in temps]

    def rc_span(self, temp_min_c, temp_max_c, library=DESIGN_LIBRARY):
        """Smallest and largest RC against typical, with R and C taken at the same corner."""
        products = [self.resistor_ratio(corner, temp, library) * self.capacitor_ratio(corner, temp, library)
                    for corner, temp in self.span_points(temp_min_c, temp_max_c)]
        return min(products), max(products)

    def lowest_resistor(self, temp_min_c, temp_max_c, library=DESIGN_LIBRARY):
        """Smallest resistance ratio with its corner and temperature."""
        return min((self.resistor_ratio(corner, temp, library), corner, temp)
                   for corner, temp in self.span_points(temp_min_c, temp_max_c))


def passives(path=None):
    """Read the passive table, refusing a missing, short or garbled one."""
    path = PASSIVES if path is None else Path(path)
    header = None
    values = {}
    for number, text, fields in tables.rows(path, KitError, "no passive table, run data/passives/generate.py"):
        # Take the header first
        if header is None:
            if tuple(fields) != PASSIVE_COLUMNS:
                raise KitError(f"{path}:{number}: header {', '.join(PASSIVE_COLUMNS)} expected, "
                               f"found {text[:60]!r}")
            header = fields
            continue

        # Check the names of one row
        if len(fields) != len(header):
            raise KitError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        library, corner, section = fields[:3]
        if library not in SECTIONS:
            raise KitError(f"{path}:{number}: unknown library {library!r}")
        if corner not in CORNERS:
            raise KitError(f"{path}:{number}: unknown corner {corner!r}")
        if section != SECTIONS[library][corner]:
            raise KitError(f"{path}:{number}: {library} {corner} runs section "
                           f"{SECTIONS[library][corner]!r}, not {section!r}")

        # Convert the numbers
        numbers = [tables.finite(path, number, name, field, KitError) for name, field in zip(header[3:], fields[3:])]
        temp, resistance, capacitance = numbers
        if resistance <= 0 or capacitance <= 0:
            raise KitError(f"{path}:{number}: r_ohm and c_f must be positive")
        key = (library, corner, temp)
        if key in values:
            raise KitError(f"{path}:{number}: {library} {corner} at {temp:g} C repeats")
        values[key] = (resistance, capacitance)

    if header is None:
        raise KitError(f"{path}: no header line")

    # Require every library and corner at every stored temperature, and the reference
    temps = sorted({temp for _, _, temp in values} | {REFERENCE_TEMP_C})
    missing = [f"{library} {corner} {temp:g} C" for library in SECTIONS for corner in CORNERS
               for temp in temps if (library, corner, temp) not in values]
    if missing:
        raise KitError(f"{path}: rows missing for {', '.join(missing)}")
    return Passives(path, values)
