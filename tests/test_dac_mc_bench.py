"""dac_mc bench against a hand calculation."""

import importlib.util
import math
import os
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from leida import spice
from tests import conftest

pytestmark = pytest.mark.kit

ROOT = Path(__file__).resolve().parents[1]

LIBRARY = f"{conftest.KIT}/libs.tech/combined/sky130.lib.spice"
CONTINUOUS = f"{conftest.KIT}/libs.tech/combined/continuous"
SAMPLES = 40
spec = importlib.util.spec_from_file_location("dac_mc_post", ROOT / "benches/dac_mc_post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def schematic_deck(seed):
    """The committed bench on the committed schematic, with the kit's mismatch models."""
    bench = (ROOT / "benches/dac_mc.sp").read_text().splitlines()
    unit = (ROOT / "netlist/dac_unit.spice").read_text()
    array = (ROOT / "netlist/dac_array.spice").read_text().replace(".include dac_unit.spice", unit)
    # Load only the transistor models, with mismatch on, to keep each run short
    models = [".param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    models += [f".include {CONTINUOUS}/{name}.spice" for name in
               ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet")]
    lines = [bench[0]] + models + [f".option seed={seed}", ".temp 27", ".param vdd=1.62", array]
    return "\n".join(lines + bench[1:])


def hand_sigma_pct():
    """gm/ID times the Pelgrom sigma of one unit's four sub-units."""
    unit = (ROOT / "netlist/dac_unit.spice").read_text()
    line = next(line for line in unit.splitlines() if line.startswith("XMS"))
    w = float(line.split("w=")[1].split()[0])
    l = float(line.split("l=")[1].split()[0])
    factor = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    sigma_vt = 3.356e-3 * factor / math.sqrt(4 * w * l)
    return w, l, sigma_vt


def test_bench_sigma_against_hand(tmp_path):
    w, l, sigma_vt = hand_sigma_pct()

    # Take gm/ID of the same source at the unit current from one operating point
    deck = "\n".join([
        "* gm/ID of the sized source", f".lib {LIBRARY} tt", ".temp 27",
        "I1 0 g 7.142857e-6", f"XR g g 0 0 sky130_fd_pr__nfet_01v8 w={4 * w:g} l={l:g}",
        f"XM d g 0 0 sky130_fd_pr__nfet_01v8 w={4 * w:g} l={l:g}", "V1 d 0 0.6",
        ".control", "op", "let gmid = @m.xm.msky130_fd_pr__nfet_01v8[gm] / @m.xm.msky130_fd_pr__nfet_01v8[id]",
        "echo gmid = $&gmid", ".endc", ".end", ""])
    gm_over_id = spice.run(deck, tmp_path / "gmid", expect=["gmid"])["gmid"]
    hand = 100 * gm_over_id * sigma_vt
    print(f"hand: gm/ID {gm_over_id:.3f} /V, sigma(VT) {sigma_vt * 1e3:.3f} mV, sigma(dI/I) {hand:.3f} %")

    def sample(seed):
        folder = tmp_path / f"seed_{seed}"
        figures = spice.run(schematic_deck(seed), folder, expect=[f"unit_current_{unit}" for unit in range(7)])
        text = "\n".join(f"unit_current_{unit} = {figures[f'unit_current_{unit}']}" for unit in range(7))
        return post.figures(text, seed)["unit_error_pct"]

    workers = max(1, min(SAMPLES, os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        errors = list(pool.map(sample, range(1, SAMPLES + 1)))
    measured = statistics.stdev(errors)
    print(f"bench on the schematic: sigma {measured:.3f} % over {SAMPLES} seeds")

    # 40 samples estimate sigma to about 11 %, so a 30 % band still catches a factor of 2
    assert 0.7 * hand < measured < 1.3 * hand
