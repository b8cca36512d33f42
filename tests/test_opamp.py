"""Opamp sizing and bench tests."""

import re
from pathlib import Path

import pytest

from tests import conftest

from leida import spice, tech
from leida.benches import BreakError, break_cmfb, cmfb_deck, loopgain_deck, opamp_load_lines
from leida.design import load_design
from leida.netlist.writer import schematic
from leida.sizing import opamp as sizing

ROOT = Path(__file__).resolve().parents[1]
KIT = str(conftest.KIT)


@pytest.fixture(scope="module")
def design():
    return load_design(ROOT / "designs/proving.toml")


def committed():
    """The committed opamp schematic with the sizes the benches were written with."""
    return (ROOT / "netlist/opamp.spice").read_text()


def bench_sizes():
    text = (ROOT / "benches/loopgain.sp").read_text()
    value = lambda pattern: float(re.search(pattern, text, re.M).group(1))
    return sizing.OpampSizes(
        ibias_a=value(r"^Ib ibias_v 0 (\S+)"), tail_a=0, second_stage_a=0, cmfb_a=0, gm1_s=0, gm2_s=0, cc_f=0,
        rz_ohm=0, load_cap_f=value(r"^Clpv lp_v 0 (\S+)"), load_resistor_ohm=value(r"^Rlpv lp_v vcm (\S+)"),
        integrator_cap_f=value(r"^Cipv lp_v xp_v (\S+)"), virtual_ground_cap_f=value(r"^Cxpv xp_v 0 (\S+)"),
        predicted_ugf_hz=0, predicted_pm_deg=0)


def run(deck_lines, folder, expect, point=("tt", "nom", 27)):
    header = tech.corner_header(KIT, point[0], point[1], point[1], point[2], 1.62)
    return spice.run(tech.with_header("\n".join(deck_lines), header), folder, expect=expect)


# Resistor lengths and widths

def test_resistor_lengths_by_hand():
    # res_xhigh_po, w 0.35: weff = 0.35 - 0.056 - 0.0672 * 0.34; L = R weff / 2000 + 0.0592
    assert sizing.xhigh_po_length(200e3) == pytest.approx(200e3 * (0.35 - 0.056 - 0.0672 * 0.34) / 2000 + 0.0592,
                                                          abs=0.01)
    assert sizing.generic_po_length(300.0) == pytest.approx(300 * 0.5 / 48.2, abs=0.01)
    assert sizing.generic_po_length(10.0) == 1.0


def test_width_from_table():
    from leida.sizing import gmid
    table = gmid.load("nfet_01v8", "ss", 85)
    density = table.lookup("id_w", 0.5, 12.0)
    assert sizing.width_for(table, 100e-6, 0.5, 12.0) == pytest.approx(100e-6 / density, abs=0.011)


# Decisions of the verification loop

TARGET = type("Target", (), {"dc_gain_target_db": 57.0, "pm_low_deg": 58.0, "pm_high_deg": 68.0})


def point(gain=60.0, ugf=120.0, pm=62.0, cmfb=60.0):
    return {"dc_gain_db": gain, "ugf_mhz": ugf, "pm_deg": pm, "cmfb_pm_deg": cmfb}


@pytest.mark.parametrize("order", [1, -1])
def test_decisions_pick_the_worst_point_in_either_order(order):
    choices = sizing.Choices(ugf_target_hz=115e6)
    cases = [
        ([point(), point(gain=56.9)], "gain"),
        ([point(), point(ugf=103.0)], "UGF"),
        ([point(), point(cmfb=49.0)], "CMFB"),
        ([point(), point(pm=57.9)], "under 58"),
        ([point(pm=68.1), point(pm=70.0)], "over 68"),
    ]
    for results, word in cases:
        changed, reason = sizing.decide(results[::order], TARGET, choices, 104.5e6)
        print(reason)
        assert word in reason and changed != choices
    assert sizing.decide([point(), point(pm=72.0)][::order], TARGET, choices, 104.5e6) is None


def test_decisions_just_inside_the_limits():
    choices = sizing.Choices(ugf_target_hz=115e6)
    assert sizing.decide([point(gain=57.0, ugf=104.5, pm=58.0, cmfb=50.0)], TARGET, choices, 104.5e6) is None
    assert sizing.decide([point(pm=68.0)], TARGET, choices, 104.5e6) is None


# Prediction against the bench

def test_prediction_against_loopgain(design, tmp_path):
    load = {"ibias_a": 10e-6, "load_resistor_ohm": 20e3, "load_cap_f": 1e-12, "integrator_cap_f": 4.93e-12,
            "virtual_ground_cap_f": 0.3e-12}
    amplifier = sizing.size(load, sizing.Choices(ugf_target_hz=115e6), log=print)
    figures = sizing.loopgain_figures(amplifier, design, ("ss", "nom", 85), str(tmp_path / "run"))
    print(f"predicted {amplifier.predicted_ugf_hz / 1e6:.1f} MHz and {amplifier.predicted_pm_deg:.1f} deg, "
          f"bench {figures['ugf_mhz']:.1f} MHz and {figures['pm_deg']:.1f} deg")
    assert 0.7 < figures["ugf_mhz"] * 1e6 / amplifier.predicted_ugf_hz < 1.4
    assert abs(figures["pm_deg"] - amplifier.predicted_pm_deg) < 15


# The probe against an LC loop break

def lc_deck(amplifier):
    lines = ["* LC loop break of the opamp in unity differential feedback", "Vdd vdd 0 {vdd}", "Vcm vcm 0 0.65",
             f"Ib ibias 0 {amplifier.ibias_a:g}", "Xdut inp inn outp outn vcm ibias vdd 0 opamp"]
    lines += opamp_load_lines("p", "outp", amplifier) + opamp_load_lines("n", "outn", amplifier)
    lines += ["Efp fbn vcm outp outn 0.5", "Efn fbp vcm outn outp 0.5",
              "Lp fbn inn 1e9", "Ln fbp inp 1e9", "Vsp sp 0 dc 0 ac 1", "Vsn sn 0 dc 0 ac -1",
              "Cp sp inn 1e9", "Cn sn inp 1e9", ".control", "op", "ac dec 40 1k 10G",
              "let t = -(v(fbn) - v(fbp)) / (v(inn) - v(inp))", "let tdb = db(t)",
              "let tph = 180 + 180 / pi * cph(t)", "meas ac crossing when tdb=0 fall=1",
              "meas ac margin find tph when tdb=0 fall=1", "meas ac gain find tdb at=1e3",
              "let ugf = crossing / 1e6", "echo lc_gain_db = $&gain", "echo lc_ugf_mhz = $&ugf",
              "echo lc_pm_deg = $&margin", ".endc", ".end", ""]
    return lines


def test_probe_agrees_with_lc_break(tmp_path):
    amplifier = bench_sizes()
    netlist = committed()
    probe = loopgain_deck(amplifier, 0.65, "test").splitlines()
    probe = [probe[0], netlist] + probe[1:]
    lc = lc_deck(amplifier)
    lc = [lc[0], netlist] + lc[1:]
    first = run(probe, tmp_path / "probe", ["dc_gain_db", "ugf_mhz", "pm_deg"])
    second = run(lc, tmp_path / "lc", ["lc_gain_db", "lc_ugf_mhz", "lc_pm_deg"])
    print(f"probe {first}, LC {second}")
    assert first["ugf_mhz"] == pytest.approx(second["lc_ugf_mhz"], rel=0.01)
    assert first["pm_deg"] == pytest.approx(second["lc_pm_deg"], abs=1.0)
    assert first["dc_gain_db"] == pytest.approx(second["lc_gain_db"], abs=0.2)


# The CMFB break

def test_cmfb_break_moves_two_gates():
    broken = break_cmfb(committed())
    assert broken.splitlines()[0].startswith(".subckt opamp_cmfb ")
    assert broken.splitlines()[0].endswith(" cmfb cmfb_break")
    assert sum(1 for line in broken.splitlines() if line.split()[2:3] == ["cmfb_break"]) == 2


@pytest.mark.parametrize("damage, word", [
    (lambda text: text.replace(".subckt opamp", ".subckt other"), "no .subckt"),
    (lambda text: text.replace(".ends opamp", ""), "no .ends"),
    (lambda text: re.sub(r"^XM4 d2 cmfb", "XM4 d2 vss", text, flags=re.M), "found 1"),
])
def test_garbled_netlist_fails_the_break(damage, word):
    with pytest.raises(BreakError, match=word):
        break_cmfb(damage(committed()))


def test_cmfb_loop_gain_is_the_same_at_another_break(tmp_path):
    # A single loop has one loop gain wherever it is broken
    amplifier = bench_sizes()
    deck = cmfb_deck(amplifier, 0.65, "test").splitlines()
    first = run([deck[0], break_cmfb(committed())] + deck[1:], tmp_path / "gates", ["cmfb_pm_deg", "cmfb_ugf_mhz"])

    # Break the same loop between the outputs and the sense network instead
    broken = break_cmfb(committed()).splitlines()
    header = broken[0].replace(" cmfb cmfb_break", " outp_s outn_s")
    body = []
    for line in broken[1:]:
        fields = line.split()
        if fields and fields[2:3] == ["cmfb_break"]:
            fields[2] = "cmfb"
        if fields and fields[0] in ("XRS1", "XRS2", "XCS1", "XCS2"):
            fields = [{"outp": "outp_s", "outn": "outn_s"}.get(field, field) for field in fields]
        body.append(" ".join(fields))
    sense = "\n".join([header] + body)
    block = ["Xdut inp inn lp ln vcm ibias vdd 0 outp_s outn_s opamp_cmfb"]
    block += opamp_load_lines("p", "lp", amplifier) + opamp_load_lines("n", "ln", amplifier)
    block += ["Efp inn vcm lp ln 0.5", "Efn inp vcm ln lp 0.5"]
    from leida.benches import LOOP_GAIN_CONTROL, _copy
    lines = ["* CMFB loop broken at the sense network", sense, "Vdd vdd 0 {vdd}", "Vcm vcm 0 0.65",
             f"Ib ibias_v 0 {amplifier.ibias_a:g}", "Vsp outp_s_v lp_v dc 0 ac 1", "Vsn outn_s_v ln_v dc 0 ac 1"]
    lines += _copy(block, "v")
    lines += [f"Ibi ibias_i 0 {amplifier.ibias_a:g}", "Vspi outp_s_i lp_i dc 0", "Vsni outn_s_i ln_i dc 0",
              "Ispi 0 outp_s_i dc 0 ac 1", "Isni 0 outn_s_i dc 0 ac 1"]
    lines += _copy(block, "i")
    lines += [line.format(a="(v(outp_s_v) + v(outn_s_v)) / 2", d="(i(vspi) + i(vsni)) / 2", prefix="cmfb_")
              for line in LOOP_GAIN_CONTROL]
    second = run(lines, tmp_path / "sense", ["cmfb_pm_deg", "cmfb_ugf_mhz"])
    print(f"at the load gates {first}, at the sense network {second}")
    assert first["cmfb_pm_deg"] == pytest.approx(second["cmfb_pm_deg"], abs=2.0)
    assert first["cmfb_ugf_mhz"] == pytest.approx(second["cmfb_ugf_mhz"], rel=0.03)


def test_netlist_has_every_device():
    text = schematic("opamp", sizing.OpampSizes.from_dict({
        **bench_sizes().to_dict(),
        "devices": [{"name": "M1", "model": "pfet_01v8_lvt", "drain": "d1", "gate": "inp", "source": "tail",
                     "body": "tail", "w_um": 10.0, "l_um": 1.0}],
        "passives": [{"name": "CC1", "model": "cap_mim_m3_1", "first": "z1", "second": "outp", "body": "",
                      "w_um": 16.0, "l_um": 16.0}]}), "test")
    assert ".subckt opamp inp inn outp outn vcm ibias vdd vss" in text
    assert "XM1 d1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1" in text
    assert "XCC1 z1 outp sky130_fd_pr__cap_mim_m3_1 w=16 l=16" in text


def test_cmfb_command_fails_without_its_inputs(tmp_path):
    import os
    import subprocess
    import sys
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches/cmfb.py")], env=env, capture_output=True, text=True)
    assert result.returncode == 1 and "is not set" in result.stderr
    env.update(SIGNOFF_HEADER=str(tmp_path / "none.spice"), SIGNOFF_NETLIST=str(tmp_path / "none.spice"),
               SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches/cmfb.py")], env=env, capture_output=True, text=True)
    assert result.returncode == 1 and "missing" in result.stderr
