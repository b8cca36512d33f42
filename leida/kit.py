"""SKY130 model data."""

import re
from dataclasses import dataclass
from pathlib import Path

LIBRARY = "libs.tech/combined/sky130.lib.spice"
NFET = "sky130_fd_pr__nfet_01v8"
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][+-]?\d+)?"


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


@dataclass(frozen=True)
class ResistorCorner:
    sheet_nominal: float
    sheet_low: float
    tc1: float
    tc2: float
    tnom: float

    def ratio(self, temp_c, corner="low"):
        """Resistance against typical at 25 C, with the model card's coefficients."""
        sheet = self.sheet_low if corner == "low" else self.sheet_nominal
        dt = temp_c - self.tnom
        return sheet / self.sheet_nominal * (1 + self.tc1 * dt + self.tc2 * dt * dt)


def _read(path):
    if not path.is_file():
        raise KitError(f"{path}: missing from the kit")
    return path.read_text()


def library(kit_path):
    path = Path(kit_path) / LIBRARY
    if not path.is_file():
        raise KitError(f"{path}: missing from the kit")
    return path


def nfet_mismatch(kit_path):
    continuous = Path(kit_path) / "libs.tech/combined/continuous"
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


def xhigh_po(kit_path):
    continuous = Path(kit_path) / "libs.tech/combined/continuous"
    sheets = {}
    for corner in ("nom", "low"):
        text = _read(continuous / f"parameters_res_{corner}.spice")
        match = re.search(
            r"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{([0-9.]+)\+corner_factor\*(-?[0-9.]+)\}", text)
        if not match:
            raise KitError(f"res_xhigh_po sheet resistance not found in parameters_res_{corner}.spice")
        sheets[corner] = float(match.group(1)) + float(match.group(2))

    # Evaluate tc1 at the nominal sheet resistance
    text = _read(continuous / "models_resistors.spice")
    start = text.find(".subckt  sky130_fd_pr__res_xhigh_po ")
    body = text[start:text.find(".ends", start)]
    match = re.search(
        rf"tc1\s*=\s*\{{({NUMBER})-({NUMBER})\*sw_sky130_fd_pr__res_xhigh_po_rs\}}\s*"
        rf"tc2\s*=\s*({NUMBER})\s*tnom\s*=\s*({NUMBER})", body)
    if start < 0 or not match:
        raise KitError("res_xhigh_po temperature coefficients not found")
    tc1 = float(match.group(1)) - float(match.group(2)) * sheets["nom"]
    return ResistorCorner(sheets["nom"], sheets["low"], tc1, float(match.group(3)), float(match.group(4)))
