"""dac_mc bench against a hand calculation."""

import math
import os
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from leida import spice
from leida.benches import unit_figures
from tests import conftest

pytestmark = pytest.mark.kit

ROOT = Path(__file__).resolve().parents[1]

LIBRARY = f"{conftest.KIT}/libs.tech/combined/sky130.lib.spice"
CONTINUOUS = f"{conftest.KIT}/libs.tech/combined/continuous"
SAMPLES = 40


def schematic_deck(seed):
    """The committed bench on the committed schematic, with the kit's mismatch models."""
    bench = (ROOT / "benches/dac_mc.sp").read_text().splitlines()
    unit = (ROOT / "netlist/dac_unit.spice").read_text()
    array = (ROOT / "netlist/dac_array.spice").read_text().replace(".include dac_unit.spice", unit)
    # Load only the continuous models, with mismatch on, to keep each run short
    models = [".param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    models += [f".include {CONTINUOUS}/{name}.spice" for name in
               ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet",
                "models_resistors", "models_capacitors")]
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
    units = [f"unit_current_{unit}" for unit in range(7)]

    def sample(seed):
        folder = tmp_path / f"seed_{seed}"
        figures = spice.run(schematic_deck(seed), folder, expect=units + ["reference_current"])
        currents = [figures[name] for name in units]
        return figures["reference_current"], unit_figures(currents, seed)["unit_error_pct"]

    workers = max(1, min(SAMPLES, os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        samples = list(pool.map(sample, range(1, SAMPLES + 1)))
    reference = statistics.mean(current for current, _ in samples)
    measured = statistics.stdev(error for _, error in samples)
    print(f"bench on the schematic: sigma {measured:.3f} % over {SAMPLES} seeds, "
          f"reference {reference * 1e6:.3f} uA on average")

    # Take gm/ID of the same source at the bench's reference current from one operating point
    deck = "\n".join([
        "* gm/ID of the sized source", f".lib {LIBRARY} tt", ".temp 27",
        f"I1 0 g {reference:.6e}", f"XR g g 0 0 sky130_fd_pr__nfet_01v8 w={4 * w:g} l={l:g}",
        f"XM d g 0 0 sky130_fd_pr__nfet_01v8 w={4 * w:g} l={l:g}", "V1 d 0 0.6",
        ".control", "op", "let gmid = @m.xm.msky130_fd_pr__nfet_01v8[gm] / @m.xm.msky130_fd_pr__nfet_01v8[id]",
        "echo gmid = $&gmid", ".endc", ".end", ""])
    gm_over_id = spice.run(deck, tmp_path / "gmid", expect=["gmid"])["gmid"]
    hand = 100 * gm_over_id * sigma_vt
    print(f"hand: gm/ID {gm_over_id:.3f} /V, sigma(VT) {sigma_vt * 1e3:.3f} mV, sigma(dI/I) {hand:.3f} %")

    # 40 samples estimate sigma to about 11 %, so a 30 % band still catches a factor of 2
    assert 0.7 * hand < measured < 1.3 * hand
