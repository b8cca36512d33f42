"""Opamp sizing target tests."""

import copy
import json
import math
import tomllib
from pathlib import Path

import pytest

from leida.limits import Limits, opamp_rows
from leida.records import LoopRecord, OpampTargets, RecordError, opamp_targets as read_targets
from leida.system.targets import DC_GAIN_MARGIN_DB, ROW_SOURCE, UGF_MARGIN, TargetsError, from_needs, target_lines

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "frontend.limits.toml"
ROWS = opamp_rows(Limits.read(LIMITS))
GAIN_ROW, UGF_ROW = ROWS.dc_gain_db, ROWS.ugf_hz
GAIN_TARGET, UGF_TARGET = GAIN_ROW + DC_GAIN_MARGIN_DB, round(UGF_ROW * UGF_MARGIN)
COLUMN = "x1.445 tuned"
LOOP = f"loop model at {COLUMN}"


def opamp_targets(record):
    return read_targets(record, (GAIN_ROW, UGF_ROW))


@pytest.fixture
def record():
    return {"design": "proving", "opamp_targets": from_needs(30.0, 61.7e6, COLUMN, ROWS)}


# Rule of the targets

def test_rows_are_the_specification_rows():
    specs = {spec["name"]: spec for spec in tomllib.loads(LIMITS.read_text())["spec"]}
    gain, ugf = specs["opamp_dc_loop_gain"], specs["opamp_unity_gain_frequency"]
    print(f"rows {gain['min']} {gain['unit']} and {ugf['min']} {ugf['unit']}")
    assert (gain["min"], gain["unit"]) == (GAIN_ROW, "dB")
    assert (ugf["min"] * 1e6, ugf["unit"]) == (UGF_ROW, "MHz")


def test_proving_needs_under_the_rows_give_the_rows_plus_margin(record):
    targets = record["opamp_targets"]
    print(f"targets {GAIN_TARGET:g} dB and {UGF_TARGET / 1e6:g} MHz")
    assert targets["dc_gain"]["target_db"] == GAIN_TARGET
    assert targets["ugf"]["target_hz"] == UGF_TARGET
    assert targets["dc_gain"]["target_source"] == targets["ugf"]["target_source"] == ROW_SOURCE
    assert opamp_targets(record) == OpampTargets(dc_gain_target_db=GAIN_TARGET, ugf_target_hz=UGF_TARGET)
    print(opamp_targets(record))


@pytest.mark.parametrize("gain, source", [
    (GAIN_ROW + 0.01, LOOP),
    (GAIN_ROW, ROW_SOURCE),
    (GAIN_ROW - 0.01, ROW_SOURCE),
    (GAIN_ROW + 15.0, LOOP),
])
def test_gain_target_follows_the_larger_figure(gain, source):
    targets = from_needs(gain, 50e6, COLUMN, ROWS)["dc_gain"]
    print(f"need {gain} dB: target {targets['target_db']:g} dB from the {targets['target_source']}")
    assert targets["target_db"] == pytest.approx(max(gain, GAIN_ROW) + DC_GAIN_MARGIN_DB)
    assert targets["target_source"] == source


@pytest.mark.parametrize("ugf, source", [
    (UGF_ROW + 0.1e6, LOOP),
    (UGF_ROW, ROW_SOURCE),
    (UGF_ROW - 0.1e6, ROW_SOURCE),
    (2 * UGF_ROW, LOOP),
])
def test_ugf_target_follows_the_larger_figure(ugf, source):
    targets = from_needs(30.0, ugf, COLUMN, ROWS)["ugf"]
    print(f"need {ugf / 1e6:g} MHz: target {targets['target_hz'] / 1e6:g} MHz from the {targets['target_source']}")
    assert targets["target_hz"] == round(max(ugf, UGF_ROW) * UGF_MARGIN)
    assert targets["target_source"] == source


@pytest.mark.parametrize("gain, ugf, column", [
    (math.nan, 50e6, COLUMN), (30.0, -1.0, COLUMN), (None, 50e6, COLUMN), (True, 50e6, COLUMN),
    (30.0, math.inf, COLUMN), (30.0, 50e6, ""), (30.0, 50e6, None),
])
def test_garbled_needs_are_refused(gain, ugf, column):
    with pytest.raises(TargetsError) as caught:
        from_needs(gain, ugf, column, ROWS)
    print(f"refused: {caught.value}")


def test_log_lines_name_their_sources(record):
    lines = target_lines(record["opamp_targets"])
    for line in lines:
        print(line)
    assert len(lines) == 6
    assert [line.endswith(f"({LOOP})") for line in lines] == [True, False, False, True, False, False]
    assert all(line.endswith(f"({ROW_SOURCE})") for line in lines[1:3] + lines[4:])
    assert f"{GAIN_TARGET:.2f} dB, {GAIN_ROW:.2f} dB plus a {DC_GAIN_MARGIN_DB:g} dB sizing margin" in lines[2]
    assert f"{UGF_TARGET / 1e6:.1f} MHz, {UGF_ROW / 1e6:.1f} MHz times a {UGF_MARGIN:g} sizing margin" in lines[5]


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
    pytest.param(("opamp_targets", "dc_gain", "target_db"), GAIN_ROW - 0.01, id="gain-target-under-the-row"),
    pytest.param(("opamp_targets", "ugf", "target_hz"), math.inf, id="infinite-ugf-target"),
    pytest.param(("opamp_targets", "ugf", "target_hz"), UGF_ROW - 0.1e6, id="ugf-target-under-the-row"),
])
def test_garbled_record_is_refused(record, path, value):
    with pytest.raises(RecordError, match="leida system") as caught:
        opamp_targets(garble(record, path, value))
    print(f"refused: {caught.value}")


@pytest.mark.parametrize("record", [None, [], "loop.json"])
def test_record_that_is_not_a_table_is_refused(record):
    with pytest.raises(RecordError, match="leida system"):
        opamp_targets(record)


def test_targets_at_the_rows_are_accepted(record):
    changed = garble(record, ("opamp_targets", "dc_gain", "target_db"), GAIN_ROW)
    changed = garble(changed, ("opamp_targets", "ugf", "target_hz"), UGF_ROW)
    assert opamp_targets(changed) == OpampTargets(dc_gain_target_db=GAIN_ROW, ugf_target_hz=UGF_ROW)


# Reading the whole loop record from its file

def loop_file(tmp_path, record):
    path = tmp_path / "loop.json"
    path.write_text(json.dumps(record))
    return path


def whole_record():
    return {"scaling": {"abcd": [[1.0, 0.0, 0.0, 0.5726]]}, "tuning": {"low": 0.64, "high": 1.54, "bits": 5},
            "opamp_targets": from_needs(30.0, 61.7e6, COLUMN, ROWS)}


def test_loop_record_reads_its_file(tmp_path):
    record = LoopRecord.read(loop_file(tmp_path, whole_record()), 3, (GAIN_ROW, UGF_ROW), "leida system case.toml")
    print(record)
    assert record.first_coefficient == 0.5726
    assert record.tuning["bits"] == 5
    assert record.targets == OpampTargets(dc_gain_target_db=GAIN_TARGET, ugf_target_hz=UGF_TARGET)


@pytest.mark.parametrize("change, words", [
    (lambda record: record.pop("tuning"), "no tuning range"),
    (lambda record: record["tuning"].pop("bits"), "no tuning range"),
    (lambda record: record["scaling"].pop("abcd"), "no scaled first coefficient"),
    (lambda record: record["scaling"]["abcd"][0].pop(), "no scaled first coefficient"),
    (lambda record: record.pop("opamp_targets"), "holds no opamp_targets"),
])
def test_garbled_loop_file_is_refused(tmp_path, change, words):
    record = whole_record()
    change(record)
    with pytest.raises(RecordError, match=words) as caught:
        LoopRecord.read(loop_file(tmp_path, record), 3, (GAIN_ROW, UGF_ROW), "leida system case.toml")
    print(f"refused: {caught.value}")
    assert "leida system case.toml" in str(caught.value)


def test_missing_or_unreadable_loop_file_is_refused(tmp_path):
    with pytest.raises(RecordError, match="missing, write it with leida system"):
        LoopRecord.read(tmp_path / "loop.json", 3, (GAIN_ROW, UGF_ROW), "leida system case.toml")
    (tmp_path / "loop.json").write_text("{not json")
    with pytest.raises(RecordError, match="not a loop record"):
        LoopRecord.read(tmp_path / "loop.json", 3, (GAIN_ROW, UGF_ROW), "leida system case.toml")
