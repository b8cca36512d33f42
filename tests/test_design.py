"""Design input tests."""

import dataclasses
import math
import re
from pathlib import Path

import pytest

from tests import conftest

from leida import design, tech
from leida.check import checked_design
from leida.design import DesignError, load_design

PROVING = Path(__file__).resolve().parents[1] / "designs" / "proving.toml"
INSTALLED_KIT = Path(tech.DEFAULT_PDK_ROOT) / "sky130A" / "libs.tech"


@pytest.fixture(autouse=True)
def pdk_root(tmp_path, monkeypatch):
    # Point PDK_ROOT at a stand-in kit so the checks do not depend on the installed PDK
    root = tmp_path / "pdk"
    (root / "sky130A" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


def edit(text: str, table: str, key: str, value: str | None) -> str:
    lines = text.splitlines()
    current = None
    for index, line in enumerate(lines):
        header = re.match(r"\s*\[([^\]]+)\]", line)
        if header:
            current = header.group(1).strip()
        elif current == table and re.match(rf"\s*{re.escape(key)}\s*=", line):
            if value is None:
                del lines[index]
            else:
                lines[index] = f"{key} = {value}"
            return "\n".join(lines) + "\n"
    raise AssertionError(f"no {table}.{key} in the proving case")


def write_variant(tmp_path: Path, *changes: tuple[str, str, str | None]) -> Path:
    text = PROVING.read_text()
    for table, key, value in changes:
        text = edit(text, table, key, value)
    path = tmp_path / "variant.toml"
    path.write_text(text)
    return conftest.copy_beside(path)


def expect_error(path: Path, field: str) -> DesignError:
    with pytest.raises(DesignError) as caught:
        checked_design(path)
    message = str(caught.value)
    print(f"refused: {message}")
    assert message.startswith(f"{field}: "), message
    return caught.value


# Proving case

def test_proving_case_loads_with_its_values(pdk_root):
    loaded = load_design(PROVING)

    assert loaded.name == "proving"
    assert loaded.kit == "sky130A"
    assert loaded.kit_path == pdk_root / "sky130A"

    assert loaded.loop.order == 3
    assert loaded.loop.topology == "ciff"
    assert loaded.loop.quantizer_bits == 3
    assert loaded.loop.osr == 16
    assert loaded.loop.clock_hz == 20e6
    assert loaded.loop.excess_loop_delay == 0.5
    assert math.isclose(loaded.loop.clock_period_s, 50e-9)
    assert loaded.loop.levels == 8

    assert loaded.supply.vdd_min == 1.62
    assert loaded.supply.vdd_max == 1.98
    assert loaded.yield_.samples == 40
    assert loaded.yield_.passing == 38

    assert loaded.frontend.full_scale_v == 1.0
    assert loaded.frontend.input_resistor_ohm == 20e3
    assert loaded.frontend.vcm_v == 0.65

    assert loaded.dac.units == 7
    assert loaded.dac.subunits == 4
    assert loaded.dac.sigma_target_pct == 0.33
    assert loaded.dac.vdsat_max_v == 0.45
    assert loaded.dac.switch_w_um == 1.0
    assert loaded.dac.switch_l_um == 0.15


def test_proving_case_loads_against_installed_pdk(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    loaded = load_design(PROVING)
    assert loaded.kit_path == INSTALLED_KIT.parent


def test_unset_pdk_root_falls_back_to_default(pdk_root, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    monkeypatch.setattr(tech, "DEFAULT_PDK_ROOT", str(pdk_root))
    assert load_design(PROVING).kit_path == pdk_root / "sky130A"


def test_design_is_frozen():
    loaded = load_design(PROVING)
    with pytest.raises(dataclasses.FrozenInstanceError):
        loaded.loop.osr = 32
    with pytest.raises(dataclasses.FrozenInstanceError):
        loaded.name = "other"


def test_load_design_writes_nothing(tmp_path):
    path = write_variant(tmp_path)
    before = {item: item.stat().st_mtime_ns for item in tmp_path.rglob("*")}
    load_design(path)
    after = {item: item.stat().st_mtime_ns for item in tmp_path.rglob("*")}
    assert after == before


def test_integer_accepted_for_float_field(tmp_path):
    loaded = load_design(write_variant(tmp_path, ("frontend", "input_resistor_ohm", "20000")))
    assert loaded.frontend.input_resistor_ohm == 20e3
    assert isinstance(loaded.frontend.input_resistor_ohm, float)


# File errors

def test_missing_file_names_the_file(tmp_path):
    path = tmp_path / "absent.toml"
    expect_error(path, str(path))


def test_directory_instead_of_file_names_it(tmp_path):
    expect_error(tmp_path, str(tmp_path))


def test_garbled_toml_names_the_file(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(PROVING.read_text().replace("[loop]", "[loop", 1))
    error = expect_error(path, str(path))
    assert "not valid TOML" in str(error)


# Missing and unknown names

@pytest.mark.parametrize("table, key", [
    ("supply", "vdd_min"),
    ("loop", "osr"),
    ("design", "kit"),
    ("yield", "passing"),
    ("dac", "switch_l_um"),
])
def test_missing_field_is_named(tmp_path, table, key):
    error = expect_error(write_variant(tmp_path, (table, key, None)), f"{table}.{key}")
    assert str(error) == f"{table}.{key}: missing"


def test_missing_table_is_named(tmp_path):
    text = PROVING.read_text()
    start = text.index("[frontend]")
    end = text.index("# Feedback DAC")
    path = conftest.copy_beside(tmp_path / "variant.toml")
    path.write_text(text[:start] + text[end:])
    expect_error(path, "frontend")


def test_unknown_key_is_named(tmp_path):
    path = write_variant(tmp_path, ("loop", "osr", None))
    path.write_text(path.read_text().replace("[loop]\n", "[loop]\nosrr = 16\n"))
    expect_error(path, "loop.osrr")


def test_unknown_table_is_named(tmp_path):
    path = write_variant(tmp_path)
    path.write_text(path.read_text() + "\n[extra]\nvalue = 1\n")
    expect_error(path, "extra")


def test_table_given_as_value_is_named(tmp_path):
    text = PROVING.read_text()
    start = text.index("[yield]")
    end = text.index("# Input stage")
    path = conftest.copy_beside(tmp_path / "variant.toml")
    path.write_text("yield = 38\n" + text[:start] + text[end:])
    expect_error(path, "yield")


# Wrong types

@pytest.mark.parametrize("table, key, value", [
    pytest.param("loop", "osr", "16.0", id="whole-float-for-integer"),
    pytest.param("loop", "osr", "16.5", id="float-for-integer"),
    pytest.param("loop", "order", "true", id="bool-for-integer"),
    pytest.param("yield", "samples", '"40"', id="string-for-integer"),
    pytest.param("loop", "clock_hz", '"20e6"', id="string-for-float"),
    pytest.param("supply", "vdd_min", "true", id="bool-for-float"),
    pytest.param("design", "name", "3", id="integer-for-string"),
    pytest.param("design", "kit", '""', id="empty-string"),
])
def test_wrong_type_is_refused(tmp_path, table, key, value):
    expect_error(write_variant(tmp_path, (table, key, value)), f"{table}.{key}")


def test_osr_message_shows_range_and_value(tmp_path):
    error = expect_error(write_variant(tmp_path, ("loop", "osr", "16.5")), "loop.osr")
    assert str(error) == "loop.osr: must be an integer from 2 to 4096, got 16.5"


# Out of range

@pytest.mark.parametrize("table, key, value", [
    ("loop", "order", "0"),
    ("loop", "order", "61"),
    ("loop", "topology", '"crfb"'),
    ("loop", "quantizer_bits", "0"),
    ("loop", "quantizer_bits", "6"),
    ("loop", "quantizer_bits", "16"),
    ("loop", "osr", "1"),
    ("loop", "osr", "820"),
    ("loop", "osr", "4096"),
    ("loop", "clock_hz", "0"),
    ("loop", "clock_hz", "-20e6"),
    ("loop", "clock_hz", "inf"),
    ("loop", "clock_hz", "nan"),
    ("loop", "excess_loop_delay", "1.0"),
    ("loop", "excess_loop_delay", "-0.01"),
    ("supply", "vdd_max", "1.99"),
    ("supply", "vdd_min", "0"),
    ("supply", "vdd_min", "1.98"),
    ("yield", "samples", "0"),
    ("yield", "passing", "0"),
    ("yield", "passing", "41"),
    ("frontend", "full_scale_v", "0"),
    ("frontend", "input_resistor_ohm", "0"),
    ("frontend", "vcm_v", "0"),
    ("frontend", "vcm_v", "1.62"),
    ("dac", "units", "6"),
    ("dac", "units", "8"),
    ("dac", "subunits", "0"),
    ("dac", "subunits", "1"),
    ("dac", "subunits", "3"),
    ("dac", "sigma_target_pct", "0"),
    ("dac", "vdsat_max_v", "0"),
    ("dac", "vdsat_max_v", "1.62"),
    ("dac", "switch_w_um", "0"),
    ("dac", "switch_l_um", "0.14"),
])
def test_out_of_range_is_refused(tmp_path, table, key, value):
    expect_error(write_variant(tmp_path, (table, key, value)), f"{table}.{key}")


def test_vdd_min_above_vdd_max_is_refused(tmp_path):
    path = write_variant(tmp_path, ("supply", "vdd_min", "1.8"), ("supply", "vdd_max", "1.7"))
    expect_error(path, "supply.vdd_min")


def test_equal_supplies_are_refused(tmp_path):
    path = write_variant(tmp_path, ("supply", "vdd_min", "1.8"), ("supply", "vdd_max", "1.8"))
    expect_error(path, "supply.vdd_min")


# Limit values

@pytest.mark.parametrize("changes", [
    pytest.param([("loop", "osr", "2")], id="osr-2"),
    pytest.param([("loop", "osr", "819")], id="osr-819"),
    pytest.param([("loop", "order", "1"), ("system", "h_inf", "[1.5]")], id="order-1"),
    pytest.param([("loop", "order", "60")], id="order-60"),
    pytest.param([("loop", "quantizer_bits", "1"), ("dac", "units", "1"), ("system", "h_inf", "[1.25, 1.5]")],
                 id="bits-1"),
    pytest.param([("loop", "quantizer_bits", "5"), ("dac", "units", "31")], id="bits-5"),
    pytest.param([("loop", "excess_loop_delay", "0")], id="delay-0"),
    pytest.param([("supply", "vdd_max", "1.98")], id="vdd-max-1.98"),
    pytest.param([("yield", "passing", "40")], id="passing-40"),
    pytest.param([("yield", "passing", "1")], id="passing-1"),
    pytest.param([("dac", "subunits", "2")], id="subunits-2"),
    pytest.param([("dac", "switch_l_um", "0.15")], id="switch-l-0.15"),
])
def test_limit_value_is_accepted(tmp_path, changes):
    loaded = load_design(write_variant(tmp_path, *changes))
    for table, key, value in changes:
        section = loaded.yield_ if table == "yield" else getattr(loaded, table)
        expected = tuple(float(item) for item in value.strip("[]").split(",")) if value.startswith("[") \
            else float(value)
        assert getattr(section, key) == expected


# Kit

def test_unknown_kit_is_named(tmp_path):
    expect_error(write_variant(tmp_path, ("design", "kit", '"nokit"')), "design.kit")


def test_kit_without_libs_tech_is_refused(tmp_path, pdk_root):
    (pdk_root / "nokit").mkdir()
    error = expect_error(write_variant(tmp_path, ("design", "kit", '"nokit"')), "design.kit")
    assert "libs.tech" in str(error)


def test_kit_outside_pdk_root_is_refused(tmp_path):
    expect_error(write_variant(tmp_path, ("design", "kit", '"../pdk/sky130A"')), "design.kit")


def test_missing_pdk_root_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    error = expect_error(PROVING, "design.kit")
    assert "PDK_ROOT" in str(error)


# System study

@pytest.mark.parametrize("value", ["[]", "[2.0, 1.5]", "[1.5, 8.0]", "[1.0]", "1.5", '["2"]'])
def test_garbled_h_inf_list_is_named(tmp_path, value):
    expect_error(write_variant(tmp_path, ("system", "h_inf", value)), "system.h_inf")


@pytest.mark.parametrize("key, value", [("tuning_bits", "0"), ("scale_target", "1.0"),
                                        ("calibration_temp_c", "90"), ("state_swing_v", "3.3")])
def test_system_value_out_of_range_is_named(tmp_path, key, value):
    expect_error(write_variant(tmp_path, ("system", key, value)), f"system.{key}")


# Rules of the first review's repairs

@pytest.mark.parametrize("name", ['"../../escaped"', '"a/b"', '"a b"', '"."', '"proving.toml"', '"name\\n"'])
def test_name_that_is_not_plain_is_refused(tmp_path, name):
    error = expect_error(write_variant(tmp_path, ("design", "name", name)), "design.name")
    assert "plain name" in str(error)


@pytest.mark.parametrize("name", ["proving", "case_2", "order-3", "X"])
def test_plain_name_is_accepted(tmp_path, name):
    assert load_design(write_variant(tmp_path, ("design", "name", f'"{name}"'))).name == name


@pytest.mark.parametrize("h_inf", ["[1.5, 1.75]", "[1.51]", "[2.0]"])
def test_one_bit_design_above_lee_limit_is_refused(tmp_path, h_inf):
    path = write_variant(tmp_path, ("loop", "quantizer_bits", "1"), ("dac", "units", "1"), ("system", "h_inf", h_inf))
    error = expect_error(path, "system.h_inf")
    assert "Lee's rule" in str(error)


def test_multibit_design_above_lee_limit_is_accepted(tmp_path):
    assert load_design(write_variant(tmp_path, ("system", "h_inf", "[2.5]"))).system.h_inf == (2.5,)


def test_odd_subunits_message_names_the_centroid(tmp_path):
    error = expect_error(write_variant(tmp_path, ("dac", "subunits", "3")), "dac.subunits")
    assert "even" in str(error)


def test_osr_without_a_signal_bin_names_the_bound(tmp_path):
    error = expect_error(write_variant(tmp_path, ("loop", "osr", "4096")), "loop.osr")
    assert "at most 819" in str(error)


def test_quantizer_bits_message_gives_the_reason(tmp_path):
    path = write_variant(tmp_path, ("loop", "quantizer_bits", "6"), ("dac", "units", "63"))
    error = expect_error(path, "loop.quantizer_bits")
    assert "from 1 to 5" in str(error) and "segmented" in str(error)


def clock_bound():
    from leida import check
    from leida.sizing import gmid
    return gmid.load(tech.PFET_LVT, "ss", 85).highest("ft_hz") * check.UGF_PER_FT / check.UGF_PER_CLOCK


def test_clock_bound_by_hand():
    # The pfet_01v8_lvt table at ss 85 C peaks at 4.2555 GHz (L 0.35 um, gm/ID 4), so 4.2555e9 x 0.1 / 2
    assert clock_bound() == pytest.approx(212.775e6, rel=1e-6)


def test_clock_the_devices_cannot_follow_is_refused(tmp_path):
    error = expect_error(write_variant(tmp_path, ("loop", "clock_hz", "1e15")), "loop.clock_hz")
    assert "at most 213 MHz" in str(error) and "fT" in str(error)


def test_clock_just_past_the_bound_is_refused(tmp_path):
    expect_error(write_variant(tmp_path, ("loop", "clock_hz", repr(clock_bound() * 1.001))), "loop.clock_hz")


def test_clock_at_the_bound_is_accepted(tmp_path):
    bound = clock_bound()
    assert checked_design(write_variant(tmp_path, ("loop", "clock_hz", repr(bound)))).loop.clock_hz == bound


def test_binary_file_names_the_file(tmp_path):
    path = tmp_path / "binary.toml"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(DesignError) as caught:
        checked_design(path)
    message = str(caught.value)
    print(f"refused: {message}")
    assert message.startswith(f"{path}: ") and "\n" not in message

@pytest.mark.parametrize("key", ["rc_min", "rc_max"])
def test_rc_span_given_as_input_is_refused(tmp_path, key):
    # The span comes from ngspice runs of the kit's passives, not from the design file
    path = write_variant(tmp_path)
    path.write_text(path.read_text().replace("[system]\n", f"[system]\n{key} = 1.0\n"))
    expect_error(path, f"system.{key}")


@pytest.mark.parametrize("key, value", [("ugf_target_hz", "115e6"), ("dc_gain_target_db", "57")])
def test_opamp_target_given_as_input_is_refused(tmp_path, key, value):
    # The targets come from the loop study, so the design file no longer sets them
    path = write_variant(tmp_path)
    path.write_text(path.read_text().replace("[opamp]\n", f"[opamp]\n{key} = {value}\n"))
    error = expect_error(path, f"opamp.{key}")
    assert str(error) == f"opamp.{key}: unknown key"


# Wiring of the drawn opamp

def test_wiring_file_is_found_beside_the_design():
    assert load_design(PROVING).opamp.wiring == PROVING.parent / "proving_opamp_wiring.spice"


def test_missing_wiring_file_is_named(tmp_path):
    path = write_variant(tmp_path, ("opamp", "wiring", '"absent_wiring.spice"'))
    error = expect_error(path, "opamp.wiring")
    assert "absent_wiring.spice" in str(error)


def test_design_without_wiring_sizes_on_the_bare_schematic(tmp_path):
    assert load_design(write_variant(tmp_path, ("opamp", "wiring", None))).opamp.wiring is None


def test_missing_limits_file_is_named(tmp_path):
    error = expect_error(write_variant(tmp_path, ("design", "limits", '"absent.limits.toml"')), "design.limits")
    assert "absent.limits.toml" in str(error) and "cannot read" in str(error)


def test_limits_file_without_the_opamp_rows_is_refused(tmp_path):
    path = write_variant(tmp_path, ("design", "limits", '"bare.limits.toml"'))
    (tmp_path / "bare.limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.62\ntemp = 27\n')
    error = expect_error(path, "design.limits")
    assert "opamp_dc_loop_gain" in str(error)


def test_design_reads_corners_and_rows_from_its_limits():
    loaded = load_design(PROVING)
    print(f"temps {loaded.limits.temps}, rows {loaded.rows}")
    assert loaded.limits.temps == (-40, 27, 85)
    assert (loaded.rows.dc_gain_db, loaded.rows.ugf_hz) == (55.0, 100e6)
