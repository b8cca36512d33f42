"""SKY130 technology."""

import math
import os
from pathlib import Path

# Kit location
DEFAULT_PDK_ROOT = "/opt/pdk"
DEFAULT_KIT = "sky130A"
COMBINED_LIBRARY = "libs.tech/combined/sky130.lib.spice"
NGSPICE_LIBRARY = "libs.tech/ngspice/sky130.lib.spice"
CONTINUOUS_MODELS = "libs.tech/combined/continuous"
RESISTOR_MODELS = "libs.tech/combined/continuous/models_resistors.spice"
RESISTOR_WRAPPERS = "libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice"


def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)


def kit_path(kit=DEFAULT_KIT):
    return pdk_root() / kit


def magic_rcfile(kit_folder):
    kit_folder = Path(kit_folder)
    return kit_folder / "libs.tech/magic" / f"{kit_folder.name}.magicrc"


# Devices of the kit's primitive library
PRIMITIVES = "sky130_fd_pr__"
NFET = "nfet_01v8"
NFET_LVT = "nfet_01v8_lvt"
PFET = "pfet_01v8"
PFET_LVT = "pfet_01v8_lvt"
RES_XHIGH = "res_xhigh_po"
RES_HIGH = "res_high_po"
RES_GENERIC = "res_generic_po"
MIM_CAP = "cap_mim_m3_1"


def model(device):
    """The kit's subcircuit name of a device."""
    return PRIMITIVES + device


def probe(instance, device):
    """ngspice's name of the model instance inside a kit subcircuit."""
    return f"@m.{instance}.m{PRIMITIVES}{device}"


def magic_device(device):
    """The Magic generator of a kit device."""
    return f"sky130::{PRIMITIVES}{device}"


# Device figures
MIM_CAP_F_PER_UM2 = 2e-15
XHIGH_SHEET_OHM = 2000.0
XHIGH_WIDTH_UM = 0.35
HIGH_SHEET_OHM = 325.0
HIGH_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)
GENERIC_PO_SHEET_OHM = 48.2
SWITCH_L_MIN_UM = 0.15
NFET_W_MIN_UM = 0.42

# Grids in um
GRID_UM = 0.005
SIZE_GRID_UM = 0.01


def snap(value, grid=GRID_UM):
    """Nearest grid point."""
    return round(round(value / grid) * grid, 6)


def snap_up(value, grid=SIZE_GRID_UM):
    """Next grid point up, with a value already on the grid kept."""
    return round(math.ceil(round(value / grid, 6)) * grid, 6)


# Resistor body lengths from the kit models' effective width, length and heads
def xhigh_po_length(ohms, w_um=XHIGH_WIDTH_UM, sheet=XHIGH_SHEET_OHM):
    """Body length of a res_xhigh_po for a resistance."""
    weff = w_um - 0.056 - 0.0672 * max(0.69 - w_um, 0.0)
    return snap_up(ohms * weff / sheet + 0.0592)


def high_po_length(ohms, w_um, sheet=HIGH_SHEET_OHM):
    """Body length of a res_high_po for a resistance."""
    weff = w_um - 0.001 - 0.0672 * max(0.69 - w_um, 0.0)
    head = 345.8312 / (weff + 0.1558)
    return snap_up((ohms - head) * weff / sheet - 0.247)


def generic_po_length(ohms, w_um=0.5, sheet=GENERIC_PO_SHEET_OHM):
    """Length of a plain poly resistor, which has no heads and so reaches a few hundred ohms."""
    return snap_up(max(ohms * w_um / sheet, 1.0))


# Routing slots of the floor router in um, which the cells size their buses by
SLOT_PITCH = 0.8
STUB_WIDTH = 0.4
WIDE_SLOTS = 3
WIDE_CUTS = 5


# GDS layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
MET4_PIN = (71, 16)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
PIN_LAYERS = ((MET1_LABEL, MET1_PIN), (MET2_LABEL, MET2_PIN), (MET3_LABEL, MET3_PIN), (MET4_LABEL, MET4_PIN))
PSDM = (94, 20)

# Rules in um
LICON_SIZE = 0.17
MCON_SIZE = 0.17
VIA1_SIZE = 0.15
VIA2_SIZE = 0.2
VIA3_SIZE = 0.2
VIA1_MET1_ENCLOSURE = 0.055
PSDM_TAP_ENCLOSURE = 0.125
TAP_WIDTH_MIN = 0.15


# Average current limits at a junction temperature of 90 C, from the kit's standard-cell technology LEF
EM_MA_PER_UM = {MET1: 2.8, MET2: 2.8, MET3: 6.8, MET4: 6.8}
EM_MA_PER_CUT = {VIA1: 0.29, VIA2: 0.48, VIA3: 0.48}
EM_SOURCE = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


# Model corners
def corner_header(kit_folder, process, res, cap, temp, vdd):
    """Model includes of one corner, in the order of the kit's own library sections."""
    continuous = f"{kit_folder}/{CONTINUOUS_MODELS}"
    names = [f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}", "models_global",
             "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {continuous}/{name}.spice" for name in names]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines)


def with_header(deck, *parts):
    """The deck with the parts put between its title line and its body."""
    lines = deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError("a deck must begin with its title line")
    return "\n".join([lines[0], *parts] + lines[1:])
