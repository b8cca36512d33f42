"""Opamp sizing and bench tests."""

import functools
import math
import re
from pathlib import Path

import pytest

from tests import conftest

from leida import kit, spice, tech
from leida.benches import (SERVO_HZ, BreakError, Conditions, break_cmfb, cmfb_deck, cold_start, inner_nets,
                           loopgain_deck, mismatch_deck, startup_deck, supply_deck)
from leida.design import load_design
from leida.netlist.writer import flat, schematic
from leida.sizing import opamp as sizing
from leida.sizing.bank import size_bank
from leida.records import Device, OpampSizes, Sizes
from tests.test_netlist import proving_sizes

ROOT = Path(__file__).resolve().parents[1]
KIT = str(conftest.KIT)


@functools.cache
def conditions():
    """The proving case's bench conditions, read when a test first asks, so that the kit-free tests need no PDK."""
    return Conditions.of(load_design(ROOT / "designs/proving.toml"))


@pytest.fixture(scope="module")
def design():
    return load_design(ROOT / "designs/proving.toml")


def committed():
    """The committed opamp schematic with the sizes the benches were written with."""
    return (ROOT / "netlist/opamp.spice").read_text()


def plain_opamp(**changes):
    """Opamp sizes with no devices, for tests of the netlister and the benches' bench-level elements."""
    values = dict(ibias_a=10e-6, tail_a=0, second_stage_a=0, cmfb_a=0, gm1_s=0, gm2_s=0, cc_f=0, rz_ohm=0,
                  load_cap_f=1e-12, load_resistor_ohm=20e3, integrator_cap_f=3.169e-12, virtual_ground_cap_f=0.3e-12,
                  predicted_ugf_hz=0, predicted_pm_deg=0)
    values.update(changes)
    return OpampSizes(**values)


@pytest.fixture(scope="module")
def integrator(design, tmp_path_factory):
    """The first integrator from the sizing's own first pass: tables, bias cell and bank, no bench passes."""
    work = tmp_path_factory.mktemp("integrator")
    bank = size_bank(design, {"low": 0.69, "high": 1.47, "bits": 5}, 4.592e-12, 115e6, work / "bank", log=print)
    load = {"ibias_a": 10e-6, "load_resistor_ohm": 20e3, "load_cap_f": 1e-12,
            "integrator_cap_f": bank.capacitance(0), "virtual_ground_cap_f": 0.3e-12}
    hot, cold = ("ss", design.limits.hottest), ("ss", design.limits.coldest)
    amplifier = sizing.with_bias(sizing.size(load, sizing.Choices(ugf_target_hz=115e6), hot, cold, log=print), design,
                                 work / "bias", log=print)
    return Sizes(design="proving", dac=proving_sizes().dac, opamp=amplifier, bank=bank)


def bench(sizes, deck, folder, expect, point=("tt", "nom", 27), opamp=None, drifted=False):
    """Run a bench deck on the schematics of the sizes at one corner, every printed value kept.

    With drifted set, every res_xhigh_po moves by the model card's coefficient.
    """
    header = tech.corner_header(KIT, point[0], point[1], point[1], point[2], 1.62)
    opamp = schematic("opamp", sizes.opamp, "test") if opamp is None else opamp
    deck = tech.with_header(deck, header, opamp, flat("dac_array", sizes, "test"))
    if drifted:
        deck, _ = kit.with_drift(deck, KIT)
    return spice.run(deck, folder, expect=expect, repeated=True)


# Resistor lengths and widths

HEADS = ("listed miss: the rule leaves out the resistor's heads, so the drawn length reads high on a short body "
         "(20.25 kOhm for 20 kOhm, 338.7 ohm for 300 ohm at tt 27 C); every bench and sign-off simulate the drawn "
         "length, and mending the rule would move every view")


@pytest.mark.parametrize("model, ohms, width", [
    (tech.RES_XHIGH, 200e3, tech.XHIGH_WIDTH_UM),
    pytest.param(tech.RES_XHIGH, 20e3, tech.XHIGH_WIDTH_UM, marks=pytest.mark.xfail(reason=HEADS, strict=True)),
    (tech.RES_HIGH, 20e3, 0.69),
    pytest.param(tech.RES_GENERIC, 300.0, 0.5, marks=pytest.mark.xfail(reason=HEADS, strict=True)),
])
@pytest.mark.kit
def test_resistor_lengths_against_the_kit(model, ohms, width, tmp_path):
    # Run the drawn length in ngspice and compare the resistance with the one asked for
    rules = {tech.RES_XHIGH: tech.xhigh_po_length, tech.RES_HIGH: tech.high_po_length,
             tech.RES_GENERIC: tech.generic_po_length}
    length = rules[model](ohms, width)
    body = f"XR a 0 0 {tech.model(model)} w={width:g} l={length:g}" if model != tech.RES_GENERIC else \
        f"XR a 0 {tech.model(model)} w={width:g} l={length:g}"
    deck = "\n".join(["* resistor length check", tech.corner_header(KIT, "tt", "nom", "nom", 27, 1.8),
                      "Va a 0 1", body, ".control", "op", "let ohms = 1 / -i(va)", "echo ohms = $&ohms",
                      ".endc", ".end", ""])
    measured = spice.run(deck, tmp_path / "run", expect=("ohms",))["ohms"]
    print(f"{model} {width:g} x {length:g} um: {measured:.1f} ohm against {ohms:g} ohm")
    assert measured == pytest.approx(ohms, rel=0.01)


def test_generic_resistor_has_a_least_length():
    assert tech.generic_po_length(10.0) == 1.0


def test_width_from_table():
    from leida.sizing import gmid
    table = gmid.load("nfet_01v8", "ss", 85)
    density = table.lookup("id_w", 0.5, 12.0)
    assert gmid.width_for(table, 100e-6, 0.5, 12.0) == pytest.approx(100e-6 / density, abs=0.011)


# Decisions of the verification loop

TARGET = type("Target", (), {"dc_gain_target_db": 57.0, "pm_low_deg": 58.0, "pm_high_deg": 68.0})


def point(gain=60.0, ugf=120.0, pm=62.0, cmfb=60.0, swing=60.0, common=60.0):
    return {"dc_gain_db": gain, "ugf_mhz": ugf, "pm_deg": pm, "cmfb_pm_deg": cmfb, "swing_gain_db": swing,
            "cm_gain_db": common}


@pytest.mark.parametrize("order", [1, -1])
def test_decisions_pick_the_worst_point_in_either_order(order):
    choices = sizing.Choices(ugf_target_hz=115e6)
    cases = [
        ([point(), point(gain=56.9)], "gain"),
        ([point(), point(swing=56.9)], "gain"),
        ([point(), point(common=56.9)], "gain"),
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


def test_swing_gain_raises_the_second_stage_gm_id_until_its_limit():
    choices = sizing.Choices(ugf_target_hz=115e6)
    changed, reason = sizing.decide([point(swing=56.9)], TARGET, choices, 104.5e6)
    print(reason)
    assert "swing" in reason and changed.gmid_second == choices.gmid_second + 1.5
    top = sizing.Choices(ugf_target_hz=115e6, gmid_second=sizing.GMID_SECOND_MAX)
    changed, reason = sizing.decide([point(swing=56.9)], TARGET, top, 104.5e6)
    print(reason)
    assert "longer" in reason and changed.l_second_um > top.l_second_um and changed.l_input_um == top.l_input_um


def test_low_phase_margin_raises_cc_and_leaves_the_second_stage():
    choices = sizing.Choices(ugf_target_hz=115e6)
    changed, reason = sizing.decide([point(pm=57.9)], TARGET, choices, 104.5e6)
    print(reason)
    assert changed.cc_ratio == pytest.approx(choices.cc_ratio * 1.15) and changed.p2_ratio == choices.p2_ratio


def test_decisions_just_inside_the_limits():
    choices = sizing.Choices(ugf_target_hz=115e6)
    assert sizing.decide([point(gain=57.0, ugf=104.5, pm=58.0, cmfb=50.0, swing=57.0, common=57.0)], TARGET, choices,
                         104.5e6) is None
    assert sizing.decide([point(pm=68.0)], TARGET, choices, 104.5e6) is None


# First-pass sizing

@pytest.mark.parametrize("ugf_mhz", [115.0, 137.0, 138.2, 150.0])
def test_tail_is_whole_copies_of_the_diode_rounded_down(design, ugf_mhz):
    """The tail never carries more than the pair is sized for; 137.0 and 138.2 MHz put the pair's current on
    both sides of 20.5 copies."""
    load = {"ibias_a": 10e-6, "load_resistor_ohm": 20e3, "load_cap_f": 1e-12, "integrator_cap_f": 2.794e-12,
            "virtual_ground_cap_f": 0.3e-12}
    hot, cold = ("ss", design.limits.hottest), ("ss", design.limits.coldest)
    amplifier = sizing.size(load, sizing.Choices(ugf_target_hz=ugf_mhz * 1e6), hot, cold, log=lambda line: None)
    widths = {device.name: device.w_um for device in amplifier.devices}
    copies = widths["MT"] / widths["MB"]
    pair = amplifier.tail_a / amplifier.ibias_a
    print(f"{ugf_mhz} MHz: the pair's current is {pair:.3f} copies of ibias, the tail {copies:.3f}")
    assert copies == pytest.approx(round(copies), abs=1e-6)
    assert round(copies) == math.floor(pair)


def test_nulling_resistor_by_hand():
    # (1 + 1.69 pF / 0.676 pF) / 3.49 mS = 1002 ohm
    assert sizing.nulling_resistor(3.49e-3, 0.676e-12, 1.69e-12) == pytest.approx(1002.9, rel=1e-3)
    assert sizing.nulling_resistor(3.49e-3, 0.676e-12, 1.69e-12, factor=2.0) == pytest.approx(2005.7, rel=1e-3)
    for gm2, cc, load in ((0.0, 1e-12, 1e-12), (1e-3, 0.0, 1e-12), (1e-3, 1e-12, -1e-12)):
        with pytest.raises(sizing.OpampSizingError):
            sizing.nulling_resistor(gm2, cc, load)


def test_prediction_by_hand():
    # One pole at gm1 beta / 2 pi Cc with p2 and p3 far away and the zero on infinity
    ugf, margin = sizing.predict(1e-3, 1.0, 1e-12, 1.0, 0.8, 1e-18, 1e-18)
    assert ugf == pytest.approx(0.8e-3 / (2 * math.pi * 1e-12))
    assert margin == pytest.approx(90.0, abs=0.1)


# The in-circuit benches

ROWS = ("dc_gain_db", "ugf_mhz", "pm_deg", "swing_gain_db", "cm_gain_db")


@pytest.mark.kit
def test_servo_corner_moves_no_figure(integrator, tmp_path):
    deck = loopgain_deck(integrator, conditions(), "test")
    slow = deck.replace(f"servo_hz={SERVO_HZ:g}", f"servo_hz={SERVO_HZ * 10:g}")
    assert slow != deck
    first = bench(integrator, deck, tmp_path / "servo", ROWS)
    second = bench(integrator, slow, tmp_path / "servo_tenfold", ROWS)
    for name in ROWS:
        print(f"{name}: {first[name]} at {SERVO_HZ:g} Hz, {second[name]} at {SERVO_HZ * 10:g} Hz")
        assert first[name] == pytest.approx(second[name], rel=1e-3, abs=0.01)


@pytest.mark.kit
def test_off_units_tied_to_vcm_load_the_output(integrator, tmp_path):
    # Tying an off unit's plate to vcm instead of the output hangs the unit on the output
    deck = loopgain_deck(integrator, conditions(), "test")
    tied = re.sub(r"^(XSF\S+ \S+ \S+) l[pn]_(\w+) ", r"\1 vcm ", deck, flags=re.M)
    assert tied.count(" vcm 0 ") > deck.count(" vcm 0 ")
    right = bench(integrator, deck, tmp_path / "output", ("pm_deg", "ugf_mhz"))
    wrong = bench(integrator, tied, tmp_path / "vcm", ("pm_deg", "ugf_mhz"))
    print(f"code 0: plates to the output {right['pm_deg'][0]:.1f} deg, to vcm {wrong['pm_deg'][0]:.1f} deg")
    assert wrong["pm_deg"][0] < right["pm_deg"][0] - 5


@pytest.mark.kit
def test_decks_alter_sources_and_read_the_deck_once(integrator):
    for deck in (loopgain_deck(integrator, conditions(), "test"), cmfb_deck(integrator, conditions(), "test")):
        controls = deck[deck.index(".control"):]
        assert "alterparam" not in controls and "reset" not in controls
        assert "alter vcode4 dc = 1" in controls
        assert ".nodeset v(xdutv.cms)=0.65" in deck and ".nodeset v(xduti.cms)=0.65" in deck


@pytest.mark.kit
def test_swing_reads_the_same_gain_at_both_signs(integrator, tmp_path):
    figures = bench(integrator, loopgain_deck(integrator, conditions(), "test"), tmp_path / "swing", ("swing_gain_db",))
    plus, minus = figures["swing_gain_db"]
    print(f"gain at swing {plus:.3f} dB at +0.9 V and {minus:.3f} dB at -0.9 V")
    assert plus == pytest.approx(minus, abs=0.5)


@pytest.mark.kit
def test_code_31_has_the_larger_feedback_factor(integrator, tmp_path):
    figures = bench(integrator, loopgain_deck(integrator, conditions(), "test"), tmp_path / "codes", ("feedback_db",))
    low, high = figures["feedback_db"]
    print(f"feedback factor {low:.2f} dB at code 0, {high:.2f} dB at code 31")
    assert high > low


def lc_deck(sizes, feedback):
    """The loop broken at each opamp output by an inductor, driven on the load side through a capacitor.

    The opamp's pin keeps a replica of its load: the next stage, and the bank at code 0 in series with
    the virtual ground's capacitance that the probe's feedback factor implies, with the input resistor.
    """
    deck = loopgain_deck(sizes, conditions(), "test")
    keep = deck[:deck.index("* Voltage injection")]
    bank = sizes.bank.capacitance(0)
    ground = bank * (1 / feedback - 1)
    from leida.benches import Integrator
    lines = [keep, "Lbp outp_l lp_l 1e9", "Lbn outn_l ln_l 1e9", "Vsp sp 0 dc 0 ac 1", "Vsn sn 0 dc 0 ac -1",
             "Cbp sp lp_l 1", "Cbn sn ln_l 1"]
    for side in ("p", "n"):
        lines += [f"Rrl{side} out{side}_l vcm {sizes.opamp.load_resistor_ohm:g}",
                  f"Crl{side} out{side}_l 0 {sizes.opamp.load_cap_f:g}",
                  f"Crb{side} out{side}_l r{side} {bank:.6g}", f"Crg{side} r{side} 0 {ground:.6g}",
                  f"Rri{side} r{side} vcm {sizes.bank.input_resistor_ohm:g}"]
    lines += Integrator(sizes, conditions()).copy("l")
    lines += [".control", "op", "ac dec 20 1k 10G", "let t = -(v(outp_l) - v(outn_l)) / (v(lp_l) - v(ln_l))",
              "let tdb = db(t)", "let tph = 180 + 180 / pi * ph(t)", "meas ac crossing when tdb=0 fall=1",
              "meas ac margin find tph when tdb=0 fall=1", "let ugf = crossing / 1e6", "echo lc_ugf_mhz = $&ugf",
              "echo lc_pm_deg = $&margin", ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.kit
def test_probe_agrees_with_lc_break(integrator, tmp_path):
    probe = bench(integrator, loopgain_deck(integrator, conditions(), "test"), tmp_path / "probe",
                  ("ugf_mhz", "pm_deg", "feedback_db"))
    feedback = 10 ** (probe["feedback_db"][0] / 20)
    lc = bench(integrator, lc_deck(integrator, feedback), tmp_path / "lc", ("lc_ugf_mhz", "lc_pm_deg"))
    print(f"code 0: probe {probe['ugf_mhz'][0]:.1f} MHz {probe['pm_deg'][0]:.1f} deg, "
          f"LC break with a replica load {lc['lc_ugf_mhz'][0]:.1f} MHz {lc['lc_pm_deg'][0]:.1f} deg")
    assert probe["ugf_mhz"][0] == pytest.approx(lc["lc_ugf_mhz"][0], rel=0.05)
    assert probe["pm_deg"][0] == pytest.approx(lc["lc_pm_deg"][0], abs=3.0)


# The CMFB break

def committed():
    return schematic("opamp", plain_opamp(devices=(
        Device("M3", "nfet_01v8", "d1", "cmfb", "vss", "vss", 5.0, 1.0),
        Device("M4", "nfet_01v8", "d2", "cmfb", "vss", "vss", 5.0, 1.0),
        Device("M11", "nfet_01v8", "cmfb", "cmfb", "vss", "vss", 2.0, 1.0))), "test")


def test_cmfb_break_moves_two_gates():
    broken = break_cmfb(committed())
    assert broken.splitlines()[0].startswith(".subckt opamp_cmfb ")
    assert broken.splitlines()[0].endswith(" cmfb cmfb_break")
    assert sum(1 for line in broken.splitlines() if line.split()[2:3] == ["cmfb_break"]) == 2


def test_cmfb_break_takes_every_finger_of_an_extracted_load():
    # Extraction lists each finger, and may swap a finger's drain and source
    fingers = "\n".join([f"X{index} d1 cmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1" for index in range(3)]
                        + [f"X{index + 3} vss cmfb d2 vss sky130_fd_pr__nfet_01v8 w=1 l=1" for index in range(3)]
                        + ["X6 vss cmfb cmfb vss sky130_fd_pr__nfet_01v8 w=1 l=1"])
    broken = break_cmfb(f".subckt opamp inp inn outp outn vcm vdd vss\n{fingers}\n.ends opamp\n")
    print(broken)
    assert sum(1 for line in broken.splitlines() if line.split()[2:3] == ["cmfb_break"]) == 6
    assert "X6 vss cmfb cmfb" in broken


@pytest.mark.parametrize("damage, word", [
    (lambda text: text.replace(".subckt opamp", ".subckt other"), "no .subckt"),
    (lambda text: text.replace(".ends opamp", ""), "no .ends"),
    (lambda text: re.sub(r"^XM4 d2 cmfb", "XM4 d2 vss", text, flags=re.M), "found 1 on d1"),
    (lambda text: re.sub(r"^XM4 d2 cmfb", "XM4 d1 cmfb", text, flags=re.M), "found 2 on d1$"),
])
def test_garbled_netlist_fails_the_break(damage, word):
    with pytest.raises(BreakError, match=word):
        break_cmfb(damage(committed()))


@pytest.mark.kit
def test_cmfb_bench_runs_in_the_integrator(integrator, tmp_path):
    opamp = break_cmfb(schematic("opamp", integrator.opamp, "test"))
    figures = bench(integrator, cmfb_deck(integrator, conditions(), "test"), tmp_path / "cmfb", ("cmfb_pm_deg",),
                    opamp=opamp)
    print(f"CMFB phase margin {figures['cmfb_pm_deg']} at codes 0 and 31")
    assert len(figures["cmfb_pm_deg"]) == 2 and min(figures["cmfb_pm_deg"]) > 45


def test_netlist_has_every_device():
    text = schematic("opamp", OpampSizes.from_dict({
        **plain_opamp().to_dict(),
        "devices": [{"name": "M1", "model": "pfet_01v8_lvt", "drain": "d1", "gate": "inp", "source": "tail",
                     "body": "tail", "w_um": 10.0, "l_um": 1.0}],
        "passives": [{"name": "CC1", "model": "cap_mim_m3_1", "first": "z1", "second": "outp", "body": "",
                      "w_um": 16.0, "l_um": 16.0}]}), "test")
    assert ".subckt opamp inp inn outp outn vcm vdd vss" in text
    assert "XM1 d1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1" in text
    assert "XCC1 z1 outp sky130_fd_pr__cap_mim_m3_1 w=16 l=16" in text


@pytest.mark.parametrize("command", ["cmfb", "drift", "mismatch"])
def test_command_fails_without_its_inputs(command, tmp_path):
    import os
    import subprocess
    import sys
    script = str(ROOT / f"benches/{command}.py")
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert result.returncode == 1 and "is not set" in result.stderr
    env.update(SIGNOFF_HEADER=str(tmp_path / "none.spice"), SIGNOFF_NETLIST=str(tmp_path / "none.spice"),
               SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert result.returncode == 1 and "missing" in result.stderr

    # Fail on a netlist that ngspice cannot run
    header = tmp_path / "header.spice"
    header.write_text(tech.corner_header(KIT, "tt", "nom", "nom", 27, 1.62) + "\n")
    netlist = tmp_path / "opamp.spice"
    netlist.write_text(".subckt opamp inp inn outp outn vcm vdd vss\nXM1 outp inp vss vss nokit_fet w=1 l=1\n"
                       ".ends opamp\n")
    env.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    result = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    print(f"{command}: {result.stderr.strip()[:200]}")
    assert result.returncode == 1 and f"{command}:" in result.stderr


# One copy for mismatch

@pytest.mark.kit
def test_single_copy_agrees_with_the_probe(integrator, tmp_path):
    figures = ("ugf_mhz", "pm_deg")
    probe = bench(integrator, loopgain_deck(integrator, conditions(), "test"), tmp_path / "probe", figures)
    single = bench(integrator, mismatch_deck(integrator, conditions(), "test"), tmp_path / "single", figures)
    for name in figures:
        print(f"{name}: two copies {probe[name][:2]}, one copy with the injections in turn {single[name]}")
        assert single[name] == pytest.approx(probe[name][:2], rel=1e-4)


@pytest.mark.kit
def test_two_copies_draw_different_mismatch(integrator, tmp_path):
    # Each copy of the double-injection deck is its own sample, so its two opamps differ
    deck = loopgain_deck(integrator, conditions(), "test")
    deck = deck[:deck.index(".control")] + "\n".join([
        ".control", "op", "let offset_v = (v(vgp_v) - v(vgn_v)) * 1e3", "let offset_i = (v(vgp_i) - v(vgn_i)) * 1e3",
        "echo offset_v_mv = $&offset_v", "echo offset_i_mv = $&offset_i", ".endc", ".end", ""])
    header = tech.corner_header(KIT, "tt", "nom", "nom", 27, 1.62).replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
    text = tech.with_header(deck, header, ".option seed=3", schematic("opamp", integrator.opamp, "test"),
                            flat("dac_array", integrator, "test"))
    figures = spice.run(text, tmp_path / "copies", expect=("offset_v_mv", "offset_i_mv"))
    print(f"virtual-ground offset, seed 3: {figures['offset_v_mv']:.3f} mV in the voltage copy, "
          f"{figures['offset_i_mv']:.3f} mV in the current copy")
    assert abs(figures["offset_v_mv"] - figures["offset_i_mv"]) > 0.1
    assert mismatch_deck(integrator, conditions(), "test").count(" opamp\n") == 1


# The DAC reference

@pytest.mark.kit
def test_reference_follows_its_resistor(integrator, tmp_path):
    # iref = V_ref / R_ref, and R_ref is drawn like the input resistor: against tt 27 C it moves as the table's unit
    deck = supply_deck(integrator, conditions(), "test").replace(
        "echo idd_ma = $&idd", "let iref = -i(vrefs) * 1e6\necho iref_ua = $&iref\necho idd_ma = $&idd")
    corners = {"nom": "typical", "low": "low", "high": "high"}
    table = kit.passives()
    currents = {}
    for point in (("tt", "nom", 27), ("ss", "low", 85), ("ff", "high", -40)):
        figures = bench(integrator, deck, tmp_path / "_".join(map(str, point)), ("iref_ua",), point=point, drifted=True)
        currents[point] = figures["iref_ua"][0]
    typical = currents[("tt", "nom", 27)]
    for point, current in currents.items():
        ratio = table.resistor_ratio(corners[point[1]], point[2])
        print(f"{point}: iref {current:.4f} uA, x{current / typical:.4f} of tt 27 C against 1 / {ratio:.4f} = "
              f"x{1 / ratio:.4f}")
        assert current / typical == pytest.approx(1 / ratio, rel=0.01)


# Prediction against the bench

@pytest.mark.kit
@pytest.mark.parametrize("process", ["ss", "ff"])
def test_prediction_against_the_bench(integrator, process, tmp_path):
    figures = bench(integrator, loopgain_deck(integrator, conditions(), "test"), tmp_path / process, ("ugf_mhz", "pm_deg"),
                    point=(process, "nom", 85))
    amplifier = integrator.opamp
    print(f"{process} 85 C, code 0: predicted {amplifier.predicted_ugf_hz / 1e6:.1f} MHz and "
          f"{amplifier.predicted_pm_deg:.1f} deg, bench {figures['ugf_mhz'][0]:.1f} MHz and {figures['pm_deg'][0]:.1f} deg")
    assert figures["ugf_mhz"][0] * 1e6 == pytest.approx(amplifier.predicted_ugf_hz, rel=0.10)
    assert figures["pm_deg"][0] == pytest.approx(amplifier.predicted_pm_deg, abs=5.0)


@pytest.mark.kit
def test_nulling_resistor_from_the_formula_has_the_best_margin(integrator, tmp_path):
    # Halving Rz leaves p2 uncancelled, doubling it drops the zero under p2 and lifts a shelf through the crossing
    margins = {}
    for factor in (0.5, 1.0, 2.0):
        opamp = re.sub(r"^(XRZ\d .* l=)(\S+)$", lambda match: f"{match[1]}{float(match[2]) * factor:.4f}",
                       schematic("opamp", integrator.opamp, "test"), flags=re.M)
        figures = bench(integrator, loopgain_deck(integrator, conditions(), "test"), tmp_path / f"rz_{factor:g}",
                        ("pm_deg", "ugf_mhz"), opamp=opamp)
        margins[factor] = figures["pm_deg"][0]
        print(f"Rz x{factor:g}: {figures['ugf_mhz'][0]:.1f} MHz, {figures['pm_deg'][0]:.1f} deg at code 0, tt 27 C")
    assert margins[1.0] > margins[0.5] and margins[1.0] > margins[2.0]


def final_sizes():
    """The proving case's final opamp, bank and DAC, as the case file holds them."""
    import json
    from leida.records import BankSizes
    from leida.records import DacSizes
    record = json.loads((ROOT / "tests/cases/proving_opamp.json").read_text())
    return Sizes(design="proving", dac=DacSizes(**record["dac"]), opamp=OpampSizes.from_dict(record["opamp"]),
                 bank=BankSizes.from_dict(record["bank"]))


@pytest.mark.kit
@pytest.mark.parametrize("point", [("ss", "high", -40), ("ff", "low", 85)])
@pytest.mark.parametrize("references", [False, True], ids=["references_standing", "references_ramped"])
def test_final_integrator_starts_up_from_a_supply_ramp(point, references, tmp_path):
    # vcm, the input common mode and V_ref come up with the supply when they ramp
    sizes = final_sizes()
    name = "_".join(map(str, point))
    settled = bench(sizes, supply_deck(sizes, conditions(), "test"), tmp_path / f"op_{name}", ("idd_ma", "output_cm_v"),
                    point=point, drifted=True)
    ramp = bench(sizes, startup_deck(sizes, conditions(), "test", references=references), tmp_path / f"ramp_{name}",
                 ("end_idd_ma", "end_output_cm_v"), point=point, drifted=True)
    print(f"{name}, references {'ramped' if references else 'standing'}: after the ramp {ramp['end_idd_ma'][0]:.4f} mA "
          f"and output common mode {ramp['end_output_cm_v'][0]:.4f} V, operating point {settled['idd_ma'][0]:.4f} mA "
          f"and {settled['output_cm_v'][0]:.4f} V")
    assert ramp["end_idd_ma"][0] == pytest.approx(settled["idd_ma"][0], rel=0.02)
    assert ramp["end_output_cm_v"][0] == pytest.approx(settled["output_cm_v"][0], abs=0.01)


@pytest.mark.kit
def test_references_ramp_in_the_start_up_deck():
    sizes = final_sizes()
    deck = startup_deck(sizes, conditions(), "test", references=True)
    assert "Vcm vcm 0 pwl(0 0 1e-06 0.65)" in deck
    assert "Vin vin 0 pwl(0 0 1e-06 {vcm_in})" in deck
    assert re.search(r"^Vrefs nref_s 0 pwl\(0 0 1e-06 [\d.]+\)$", deck, re.M)
    assert "pwl" not in startup_deck(sizes, conditions(), "test").split("Vdd vdd 0 ")[1].split("\n", 1)[1]


@pytest.mark.kit
@pytest.mark.parametrize("point", [("ss", "high", -40), ("ff", "low", 85)])
def test_integrator_starts_up_from_a_supply_ramp(integrator, point, tmp_path):
    # The operating point also has a latched solution with the outputs at ground, which a real start must avoid
    name = "_".join(map(str, point))
    settled = bench(integrator, supply_deck(integrator, conditions(), "test"), tmp_path / f"op_{name}",
                    ("idd_ma", "output_cm_v"), point=point)
    ramp = bench(integrator, startup_deck(integrator, conditions(), "test"), tmp_path / f"ramp_{name}",
                 ("end_idd_ma", "end_output_cm_v"), point=point)
    print(f"{name}: after the ramp {ramp['end_idd_ma'][0]:.4f} mA and output common mode "
          f"{ramp['end_output_cm_v'][0]:.4f} V, operating point {settled['idd_ma'][0]:.4f} mA and "
          f"{settled['output_cm_v'][0]:.4f} V")
    assert ramp["end_idd_ma"][0] == pytest.approx(settled["idd_ma"][0], rel=0.02)
    assert ramp["end_output_cm_v"][0] == pytest.approx(settled["output_cm_v"][0], abs=0.01)


# Starting levels of the loopgain bench

@pytest.mark.kit
def test_cold_start_levels_start_every_inner_net(tmp_path):
    sizes = final_sizes()
    start = cold_start(sizes, conditions(), KIT, 1.62, ("ss", "high", -40), tmp_path / "cold")
    print(start)
    assert set(inner_nets(schematic("opamp", sizes.opamp, "test"))) <= set(start)
    assert {"dref", "vbias"} <= set(start)
    assert all(value == round(value, 2) for value in start.values())
    assert 0.9 < start["tail"] < 1.62

    # Check that the deck takes them with the tighter tolerance, and that a deck without them keeps its guesses
    deck = loopgain_deck(sizes, conditions(), "test", start)
    assert f"v(xdutv.tail)={start['tail']:g}" in deck and "option reltol=1e-5" in deck
    plain = loopgain_deck(sizes, conditions(), "test")
    assert "xdutv.tail" not in plain and "reltol" not in plain
    single = mismatch_deck(sizes, conditions(), "test", start)
    assert f"v(xduts.tail)={start['tail']:g}" in single and "option reltol=1e-5" in single


@pytest.mark.kit
@pytest.mark.parametrize("point", [("ss", "high", -40), ("ff", "low", 85)])
def test_cold_start_gives_the_figures_of_the_plain_deck(point, tmp_path):
    # Run the deck with and without the starts at the coldest and the hottest corner
    sizes = final_sizes()
    start = cold_start(sizes, conditions(), KIT, 1.62, ("ss", "high", -40), tmp_path / "cold")
    expect = ("dc_gain_db", "ugf_mhz", "pm_deg")
    started = bench(sizes, loopgain_deck(sizes, conditions(), "test", start), tmp_path / "started", expect, point)
    plain = bench(sizes, loopgain_deck(sizes, conditions(), "test"), tmp_path / "plain", expect, point)
    tolerance = {"dc_gain_db": dict(abs=0.05, rel=0), "ugf_mhz": dict(rel=0.005), "pm_deg": dict(abs=0.2, rel=0)}
    for figure in expect:
        print(f"{figure}: {started[figure]} started, {plain[figure]} plain")
        for ours, theirs in zip(started[figure], plain[figure]):
            assert ours == pytest.approx(theirs, **tolerance[figure])

    # Check the one-copy deck of the mismatch bench the same way
    expect = ("ugf_mhz", "pm_deg")
    started = bench(sizes, mismatch_deck(sizes, conditions(), "test", start), tmp_path / "single_started", expect,
                    point)
    plain = bench(sizes, mismatch_deck(sizes, conditions(), "test"), tmp_path / "single_plain", expect, point)
    for figure in expect:
        print(f"one copy {figure}: {started[figure]} started, {plain[figure]} plain")
        for ours, theirs in zip(started[figure], plain[figure]):
            assert ours == pytest.approx(theirs, **tolerance[figure])
