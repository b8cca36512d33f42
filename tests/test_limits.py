"""Specification table reader tests."""

from pathlib import Path

import pytest

from leida.limits import Limits, LimitsError, opamp_rows

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "frontend.limits.toml"

CORNERS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.62
temp = 27

[[corner]]
name = "ss_rc_high"
process = "ss"
vdd = 1.62
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "ff_rc_low"
process = "ff"
vdd = 1.62
temp = 27
res = "low"
cap = "low"
"""


def table(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def row(temps):
    return f'\n[[spec]]\nname = "gain"\nfigure = "bench.gain_db"\nmin = 55\nat = {{temp = {temps}}}\n'


def test_proving_table():
    limits = Limits.read(LIMITS)
    print(f"corners {[corner.name for corner in limits.corners]}, temps {limits.temps}")
    assert [corner.name for corner in limits.corners] == ["tt", "ss_rc_high", "ss_rc_low", "ff_rc_high", "ff_rc_low"]
    assert limits.temps == (-40, 27, 85)
    assert len(limits.every()) == 15 and limits.every()[:3] == (("tt", "nom", -40), ("tt", "nom", 27),
                                                                  ("tt", "nom", 85))
    assert limits.extremes() == (("ss", "high", -40), ("ss", "high", 85), ("ss", "low", -40), ("ss", "low", 85),
                                 ("ff", "high", -40), ("ff", "high", 85), ("ff", "low", -40), ("ff", "low", 85),
                                 ("tt", "nom", 27))
    assert limits.startup() == (("ss", "high", -40), ("ff", "low", 85))
    assert limits.process_extremes("ss", "ff") == (("ss", -40), ("ss", 85), ("ff", -40), ("ff", 85))
    rows = opamp_rows(limits)
    assert (rows.dc_gain_db, rows.ugf_hz) == (55.0, 100e6)


@pytest.mark.parametrize("temps", ["[-40, 27, 85]", "[85, -40]", "[85, 27, -40]"])
def test_coldest_and_hottest_in_either_order(tmp_path, temps):
    limits = Limits.read(table(tmp_path, CORNERS + row(temps)))
    print(f"{temps}: coldest {limits.coldest}, hottest {limits.hottest}")
    assert (limits.coldest, limits.hottest) == (-40, 85)


def test_temperatures_of_every_row_count(tmp_path):
    limits = Limits.read(table(tmp_path, CORNERS + row("[0]") + row("100").replace('"gain"', '"other"')))
    assert limits.temps == (0, 27, 100)


def test_bound_of_a_row(tmp_path):
    limits = Limits.read(table(tmp_path, CORNERS + row("[27]")))
    assert limits.bound("gain") == 55.0
    with pytest.raises(LimitsError, match="no max"):
        limits.bound("gain", "max")
    with pytest.raises(LimitsError, match="no min for the row absent"):
        limits.bound("absent")


def test_samples_of_a_row(tmp_path):
    limits = Limits.read(table(tmp_path, CORNERS + row("[27]") + "samples = 40\n"
                                + row("[27]").replace('"gain"', '"other"')))
    print(f"samples {limits.samples}")
    assert limits.samples_of("gain") == 40
    assert Limits.read(LIMITS).samples_of("dac_unit_sigma") == 40
    with pytest.raises(LimitsError, match="the row other names no samples"):
        limits.samples_of("other")


@pytest.mark.parametrize("text, words", [
    ("", "no \\[\\[corner\\]\\]"),
    ("kind = [", "not a TOML"),
    (CORNERS.replace('process = "tt"', 'process = "ss"'), "exactly one corner of process tt"),
    (CORNERS + CORNERS.split("[[corner]]")[1].join(["[[corner]]", ""]), "exactly one corner of process tt"),
    (CORNERS.replace('cap = "low"', 'cap = "high"'), "pairs low resistors with high capacitors"),
    (CORNERS.replace("vdd = 1.62\ntemp = 27\nres", 'vdd = "1.62"\ntemp = 27\nres', 1), "vdd must be a finite number"),
    (CORNERS + '\n[[spec]]\nfigure = "a.b"\n', "has no name"),
    (CORNERS + row('["cold"]'), "at.temp must be a finite number"),
    (CORNERS + row("[27]").replace("min = 55", "min = nan"), "gain.min must be a finite number"),
    (CORNERS + row("[27]") + "samples = 0\n", "gain.samples must be a whole number of at least 1"),
    (CORNERS + row("[27]") + "samples = 40.5\n", "gain.samples must be a whole number"),
    (CORNERS + row("[27]") + 'samples = "40"\n', "gain.samples must be a whole number"),
])
def test_garbled_table_fails(tmp_path, text, words):
    with pytest.raises(LimitsError, match=words) as caught:
        Limits.read(table(tmp_path, text))
    print(f"refused: {caught.value}")


def test_missing_table_fails(tmp_path):
    with pytest.raises(LimitsError, match="cannot read"):
        Limits.read(tmp_path / "absent.toml")


def test_startup_needs_its_corners(tmp_path):
    limits = Limits.read(table(tmp_path, CORNERS.replace('res = "high"\ncap = "high"', 'res = "low"\ncap = "low"')
                                + row("[27]")))
    with pytest.raises(LimitsError, match="no corner of process ss with high resistors"):
        limits.startup()
    with pytest.raises(LimitsError, match="no corner of process sf"):
        limits.process_extremes("sf")
