"""Opamp sizing target tests."""

import copy
import math
import tomllib
from pathlib import Path

import pytest

from leida.sizing.targets import (DC_GAIN_ROW_DB, ROW_SOURCE, UGF_ROW_HZ, OpampTargets, TargetsError, from_needs,
                                  opamp_targets, target_lines)

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "frontend.limits.toml"
COLUMN = "x1.445 tuned"
LOOP = f"loop model at {COLUMN}"


@pytest.fixture
def record():
    return {"design": "proving", "opamp_targets": from_needs(30.0, 61.7e6, COLUMN)}


# Rule of the targets

def test_rows_are_the_specification_rows():
    specs = {spec["name"]: spec for spec in tomllib.loads(LIMITS.read_text())["spec"]}
    gain, ugf = specs["opamp_dc_loop_gain"], specs["opamp_unity_gain_frequency"]
    print(f"rows {gain['min']} {gain['unit']} and {ugf['min']} {ugf['unit']}")
    assert (gain["min"], gain["unit"]) == (DC_GAIN_ROW_DB, "dB")
    assert (ugf["min"] * 1e6, ugf["unit"]) == (UGF_ROW_HZ, "MHz")


def test_proving_needs_under_the_rows_give_57_db_and_115_mhz(record):
    targets = record["opamp_targets"]
    assert targets["dc_gain"]["target_db"] == 57.0
    assert targets["ugf"]["target_hz"] == 115e6
    assert targets["dc_gain"]["target_source"] == targets["ugf"]["target_source"] == ROW_SOURCE
    assert opamp_targets(record) == OpampTargets(dc_gain_target_db=57.0, ugf_target_hz=115e6)
    print(opamp_targets(record))


@pytest.mark.parametrize("gain, target, source", [
    (55.01, 57.01, LOOP),
    (55.0, 57.0, ROW_SOURCE),
    (54.99, 57.0, ROW_SOURCE),
    (70.0, 72.0, LOOP),
])
def test_gain_target_follows_the_larger_figure(gain, target, source):
    targets = from_needs(gain, 50e6, COLUMN)["dc_gain"]
    print(f"need {gain} dB: target {targets['target_db']:g} dB from the {targets['target_source']}")
    assert targets["target_db"] == pytest.approx(target)
    assert targets["target_source"] == source


@pytest.mark.parametrize("ugf, target, source", [
    (100.1e6, 115.115e6, LOOP),
    (100e6, 115e6, ROW_SOURCE),
    (99.9e6, 115e6, ROW_SOURCE),
    (200e6, 230e6, LOOP),
])
def test_ugf_target_follows_the_larger_figure(ugf, target, source):
    targets = from_needs(30.0, ugf, COLUMN)["ugf"]
    print(f"need {ugf / 1e6:g} MHz: target {targets['target_hz'] / 1e6:g} MHz from the {targets['target_source']}")
    assert targets["target_hz"] == target
    assert targets["target_source"] == source


@pytest.mark.parametrize("gain, ugf, column", [
    (math.nan, 50e6, COLUMN), (30.0, -1.0, COLUMN), (None, 50e6, COLUMN), (True, 50e6, COLUMN),
    (30.0, math.inf, COLUMN), (30.0, 50e6, ""), (30.0, 50e6, None),
])
def test_garbled_needs_are_refused(gain, ugf, column):
    with pytest.raises(TargetsError) as caught:
        from_needs(gain, ugf, column)
    print(f"refused: {caught.value}")


def test_log_lines_name_their_sources(record):
    lines = target_lines(record["opamp_targets"])
    for line in lines:
        print(line)
    assert len(lines) == 6
    assert [line.endswith(f"({LOOP})") for line in lines] == [True, False, False, True, False, False]
    assert all(line.endswith(f"({ROW_SOURCE})") for line in lines[1:3] + lines[4:])
    assert "57.00 dB, 55.00 dB plus a 2 dB sizing margin" in lines[2]
    assert "115.0 MHz, 100.0 MHz times a 1.15 sizing margin" in lines[5]


# Reading a loop record

def garble(record, path, value):
    changed = copy.deepcopy(record)
    table = changed
    for key in path[:-1]:
        table = table[key]
    if value is KeyError:
        del table[path[-1]]
    else:
        table[path[-1]] = value
    return changed


@pytest.mark.parametrize("path, value", [
    pytest.param(("opamp_targets",), KeyError, id="missing"),
    pytest.param(("opamp_targets",), None, id="null"),
    pytest.param(("opamp_targets",), "57 dB", id="text"),
    pytest.param(("opamp_targets", "dc_gain"), KeyError, id="missing-gain"),
    pytest.param(("opamp_targets", "ugf"), [115e6], id="list-ugf"),
    pytest.param(("opamp_targets", "dc_gain", "target_db"), KeyError, id="missing-gain-target"),
    pytest.param(("opamp_targets", "dc_gain", "target_db"), "57", id="text-gain-target"),
    pytest.param(("opamp_targets", "dc_gain", "target_db"), True, id="bool-gain-target"),
    pytest.param(("opamp_targets", "dc_gain", "target_db"), math.nan, id="nan-gain-target"),
    pytest.param(("opamp_targets", "dc_gain", "target_db"), 54.99, id="gain-target-under-the-row"),
    pytest.param(("opamp_targets", "ugf", "target_hz"), math.inf, id="infinite-ugf-target"),
    pytest.param(("opamp_targets", "ugf", "target_hz"), 99.9e6, id="ugf-target-under-the-row"),
])
def test_garbled_record_is_refused(record, path, value):
    with pytest.raises(TargetsError, match="leida system") as caught:
        opamp_targets(garble(record, path, value))
    print(f"refused: {caught.value}")


@pytest.mark.parametrize("record", [None, [], "loop.json"])
def test_record_that_is_not_a_table_is_refused(record):
    with pytest.raises(TargetsError, match="leida system"):
        opamp_targets(record)


def test_targets_at_the_rows_are_accepted(record):
    changed = garble(record, ("opamp_targets", "dc_gain", "target_db"), 55)
    changed = garble(changed, ("opamp_targets", "ugf", "target_hz"), 100e6)
    assert opamp_targets(changed) == OpampTargets(dc_gain_target_db=55.0, ugf_target_hz=100e6)
