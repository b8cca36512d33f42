"""Passive corner table tests."""

import numpy as np
import pytest

from tests import conftest

from leida import kit, report, spice
from leida.design import load_design
from leida.system.targets import from_needs
from leida.system.synthesis import SystemDesign

KIT = conftest.KIT
TEMPS = (-40, 27, 85)


@pytest.fixture(scope="module")
def table():
    return kit.passives()


@pytest.fixture(scope="module")
def proving():
    return SystemDesign(load_design("designs/proving.toml"), log=print)


def write_table(path, resistance, capacitance=None):
    """A table with the given values in the library that the design follows; the others are held at typical."""
    lines = ["# test table", ",".join(kit.PASSIVE_COLUMNS)]
    for library, sections in kit.SECTIONS.items():
        for corner in kit.CORNERS:
            for temp in TEMPS:
                chosen = library == kit.DESIGN_LIBRARY
                ohm = resistance.get((corner, temp), 1000.0) if chosen else 1000.0
                farad = (capacitance or {}).get(corner, 1e-12) if chosen else 1e-12
                lines.append(f"{library},{corner},{sections[corner]},{temp},{ohm},{farad}")
    path.write_text("\n".join(lines) + "\n")
    return path


# Derived figures of the proving case

@pytest.mark.kit
def test_drift_by_hand(proving):
    # tt, model card's coefficient on the body: 63673.4 / 73524.8 = 0.86601 at 85 C, 86537.9 / 73524.8 = 1.17699
    # at -40 C; the card alone gives 0.86582 and 1.17761, and the heads drift less
    assert proving.drift_hot == pytest.approx(0.86601, abs=1e-3)
    assert proving.drift_cold == pytest.approx(1.17699, abs=1e-3)
    print(f"drift x{proving.drift_hot:.4f} at 85 C, x{proving.drift_cold:.4f} at -40 C")


@pytest.mark.kit
def test_rc_span_and_tuning_by_hand(proving):
    # Lowest: low at 85 C, 54669.64 / 73524.77 * 179.9634 / 206.045 = 0.743554 * 0.873418 = 0.649433
    # Highest: high at -40 C, 100360.4 / 73524.77 * 234.0609 / 206.045 = 1.364987 * 1.135970 = 1.550586
    assert proving.span_low == pytest.approx(0.649433, abs=1e-5)
    assert proving.span_high == pytest.approx(1.550586, abs=1e-5)

    # Bank: floor(100 / 1.550586) / 100 = 0.64 and ceil(100 / 0.649433) / 100 = 1.54
    assert (proving.tuning.low, proving.tuning.high) == (0.64, 1.54)
    names = [name for name, _, _ in proving.columns()]
    assert names[:5] == ["x0.649 untuned", "x1", "x1.551 untuned", "x0.649 tuned", "x1.551 tuned"]
    print(f"RC x{proving.span_low:.4f} to x{proving.span_high:.4f}, bank 0.64 to 1.54")


@pytest.mark.kit
def test_signoff_library_holds_resistor_flat(table, proving):
    for temp in TEMPS:
        for corner in kit.CORNERS:
            assert table.resistor_ratio(corner, temp, "combined") == pytest.approx(
                table.resistor_ratio(corner, 27, "combined"), rel=1e-3)
    assert proving.signoff_drift_hot == pytest.approx(1.0, abs=1e-3)
    assert proving.signoff_drift_cold == pytest.approx(1.0, abs=1e-3)
    print(f"combined library drift x{proving.signoff_drift_hot:.5f} hot, x{proving.signoff_drift_cold:.5f} cold")


@pytest.mark.kit
def test_report_names_the_source(proving, tmp_path):
    # Stand a sine in for the loop output, because only the wording of the tables is checked
    sine = np.round(3 * np.sin(0.01 * np.arange(2**14))).astype(np.int8)
    candidate = proving.synthesize(2.0)
    candidate.scaled, candidate.factors, candidate.max_stable_dbfs = candidate.loop_filter, np.ones(3), -3.0
    cell = {"stable": True, "sndr_peak_db": 60.0, "at_dbfs": -3.0, "stable_to_dbfs": -3.0,
            "sndr": [60.0], "amplitudes": [-3.0], "bitstreams": [sine]}
    candidate.cells = {name: dict(cell, rc=rc) for name, rc, _ in proving.columns()}
    targets = from_needs(30.0, 61.7e6, "x1.445 tuned", proving.design.rows)
    targets["search"] = {"amplitudes_dbfs": [-2.0, -1.5, -1.0], "loss_limit_db": 0.5,
                         "study_opamp_loss_db": {"x1.445 tuned": 0.9, "tuned, 85 C": None},
                         "dc_gain_held_ugf_hz": 640e6, "ugf_held_dc_gain_db": 100.0,
                         "ideal_peak_db": {"x1.445 tuned": 74.77, "tuned, 85 C": 74.31},
                         "near_ideal_opamp": {"dc_gain_db": 100.0, "ugf_hz": 640e6, "peak_db": 74.06}}
    record = {"phase1": {"dynamic_range_db": 80.0, "enob": 13.0}, "ntf": {"infinity_norm": 2.0, "at_fs": 0.5},
              "sndr_ideal_peak_db": 70.0, "opamp_targets": targets}
    text = report.system_section(proving, [candidate], candidate, record, tmp_path, "leida system test")

    assert "kit's ngspice library" not in text
    assert "| x0.649 to x1.551 of typical (res_xhigh_po with the model card's coefficient) | ngspice |" in text
    assert "x0.866 at 85 C, x1.177 at -40 C (res_xhigh_po with the model card's coefficient) | ngspice |" in text
    assert "| R drift in the combined library of the sign-off header | x0.9998 at 85 C, x0.9999 at -40 C |" in text
    assert "| H_inf | x0.649 untuned | x1 | x1.551 untuned | x0.649 tuned | x1.551 tuned |" in text
    assert "ideal integrators, -2, -1.5, -1 dBFS | x1.445 tuned 0.90 dB, tuned, 85 C unstable | simulated |" in text
    assert "| 74.77 dB with ideal integrators, 74.06 dB with a 100 dB, 640 MHz opamp | simulated |" in text
    assert ("| Opamp UGF the loop needs at x1.445 tuned (DC gain held at 100 dB) | 61.7 MHz, under 0.5 dB of peak "
            "SNDR lost against a 100 dB, 640 MHz opamp | simulated |") in text
    assert "| Opamp DC gain target for sizing | 57.00 dB: 55.00 dB (specification row) plus 2 dB | computed |" in text
    assert "| Opamp UGF target for sizing | 115.0 MHz: 100.0 MHz (specification row) times 1.15 | computed |" in text
    print("report rows name the ngspice runs")


# Live run of the instances

@pytest.mark.kit
def test_table_matches_live_run(table, tmp_path):
    deck = "\n".join([
        "* res_xhigh_po and cap_mim_m3_1 at tt 85 C",
        f".lib {KIT}/libs.tech/ngspice/sky130.lib.spice tt",
        ".temp 85",
        "Vr r 0 dc 1",
        "XR r 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10",
        "Vc c 0 dc 0 ac 1",
        "XC c 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        ".control",
        "op",
        "let resistance = -v(r) / i(vr)",
        "echo resistance = $&resistance",
        "ac lin 1 1e6 1e6",
        "let capacitance = -imag(i(vc)) / (2 * pi * 1e6)",
        "echo capacitance = $&capacitance",
        ".endc", ".end", ""])
    print("running ngspice at tt 85 C")
    figures = spice.run(deck, tmp_path / "live", ["resistance", "capacitance"])
    stored = table.values("typical", 85, "ngspice")
    print(f"R {figures['resistance']:.1f} ohm against {stored[0]:.1f}, "
          f"C {figures['capacitance'] * 1e15:.3f} fF against {stored[1] * 1e15:.3f}")
    assert figures["resistance"] == pytest.approx(stored[0], rel=1e-3)
    assert figures["capacitance"] == pytest.approx(stored[1], rel=1e-3)


# Lookups and worst cases

def test_ratios_against_typical_at_27(table):
    assert table.resistor_ratio("typical", 27) == 1.0
    assert table.capacitor_ratio("typical", 27, "combined") == 1.0
    assert table.resistor_ratio("low", 85) < table.resistor_ratio("typical", 85) < table.resistor_ratio("high", 85)


@pytest.mark.parametrize("where", ["low 85", "high -40"])
def test_lowest_resistor_in_either_place(tmp_path, where):
    corner, temp = where.split()
    resistance = {(corner, int(temp)): 600.0, ("low", 27): 800.0}
    passives = kit.passives(write_table(tmp_path / "table.csv", resistance))
    assert passives.lowest_resistor(-40, 85) == (0.6, corner, int(temp))
    print(f"lowest resistor at {where}")


@pytest.mark.parametrize("low, high", [(("low", 85), ("high", -40)), (("high", -40), ("low", 85))])
def test_rc_span_in_either_order(tmp_path, low, high):
    resistance = {low: 500.0, high: 2000.0}
    passives = kit.passives(write_table(tmp_path / "table.csv", resistance))
    assert passives.rc_span(-40, 85) == (0.5, 2.0)

    # Pair R and C at the same corner
    capacitance = {"low": 0.8e-12, "high": 1.25e-12}
    passives = kit.passives(write_table(tmp_path / "paired.csv", {}, capacitance))
    assert passives.rc_span(-40, 85) == (0.8, 1.25)


def test_rc_span_keeps_to_the_temperature_range(tmp_path):
    passives = kit.passives(write_table(tmp_path / "table.csv", {("low", 85): 500.0, ("high", -40): 2000.0}))
    assert passives.rc_span(-40, 27) == (1.0, 2.0)
    assert passives.rc_span(27, 85) == (0.5, 1.0)


@pytest.mark.parametrize("temp_min, temp_max", [(-40, 86), (-41, 85), (-40, 80)])
def test_unstored_temperature_fails(table, temp_min, temp_max):
    with pytest.raises(kit.KitError, match="no rows at"):
        table.rc_span(temp_min, temp_max)
    with pytest.raises(kit.KitError, match="no rows at"):
        table.lowest_resistor(temp_min, temp_max)


@pytest.mark.parametrize("call, message", [
    (lambda table: table.resistor_ratio("slow", 27), "no corner 'slow'"),
    (lambda table: table.capacitor_ratio("typical", 27, "nokit"), "no library 'nokit'"),
    (lambda table: table.resistor_ratio("typical", 26), "no drifted typical row at 26 C"),
    (lambda table: table.drift(85, 28), "no drifted typical row at 28 C"),
])
def test_unknown_lookup_fails(table, call, message):
    with pytest.raises(kit.KitError, match=message):
        call(table)


# Garbled tables

def replace_line(lines, start, new):
    return [new if line.startswith(start) else line for line in lines]


GARBLES = {
    "missing row": (lambda lines: [line for line in lines if not line.startswith("ngspice,low,ll,85,")],
                    r"rows missing for ngspice low 85 C"),
    "missing reference": (lambda lines: [line for line in lines if ",27," not in line],
                          r"rows missing for ngspice typical 27 C"),
    "truncated line": (lambda lines: lines[:-1] + [lines[-1].rsplit(",", 1)[0]],
                       r":30: 5 fields where the header has 6"),
    "text value": (lambda lines: replace_line(lines, "ngspice,typical,tt,85,",
                                              "ngspice,typical,tt,85,high,2.065823e-13"),
                   r"r_ohm 'high' is not a number"),
    "text temperature": (lambda lines: replace_line(lines, "ngspice,typical,tt,85,",
                                                    "ngspice,typical,tt,hot,67942.59,2.065823e-13"),
                         r"temp_c 'hot' is not a number"),
    "infinite value": (lambda lines: replace_line(lines, "combined,low,low,27,",
                                                  "combined,low,low,27,inf,1.799634e-13"),
                       r"r_ohm 'inf' is not finite"),
    "negative value": (lambda lines: replace_line(lines, "combined,low,low,27,",
                                                  "combined,low,low,27,62501.65,-1.799634e-13"),
                       r"must be positive"),
    "unknown library": (lambda lines: [line.replace("combined,", "nokit,", 1) for line in lines],
                        r"unknown library 'nokit'"),
    "unknown corner": (lambda lines: [line.replace(",high,hh,", ",fast,hh,") for line in lines],
                       r"unknown corner 'fast'"),
    "wrong section": (lambda lines: [line.replace(",low,ll,", ",low,hh,") for line in lines],
                      r"ngspice low runs section 'll', not 'hh'"),
    "repeated row": (lambda lines: lines + [lines[3]], r":31: ngspice typical at -40 C repeats"),
    "no header": (lambda lines: lines[:2] + lines[3:], r":3: header library"),
    "empty": (lambda lines: lines[:1], r"no header line"),
}


@pytest.mark.parametrize("kind", GARBLES)
def test_garbled_table_fails(tmp_path, kind):
    change, message = GARBLES[kind]
    lines = kit.PASSIVES.read_text().splitlines()
    path = tmp_path / "passives.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(kit.KitError, match=message) as error:
        kit.passives(path)
    print(f"{kind}: {error.value}")


def test_missing_table_fails(tmp_path):
    with pytest.raises(kit.KitError, match="no passive table"):
        kit.passives(tmp_path / "passives.csv")
