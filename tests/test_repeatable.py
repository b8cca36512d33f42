"""Repeatable leaf and array files."""

import os
import re
import struct
import subprocess
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from tests import conftest

from leida.flow import layout as layout_step
from leida.layout.leaves import LeafError, clear_gds_dates, magic_command
from leida.outputs import Outputs
from leida.tech import MET1
from tests.test_netlist import proving_sizes

KIT = str(conftest.KIT)
CASES = Path(__file__).resolve().parent / "cases"


def build(folder):
    """Run the layout step on the proving sizes."""
    print(f"building into {folder}")
    design = SimpleNamespace(name="proving", kit_path=KIT)
    layout_step.build(proving_sizes(), design, Outputs(folder), "tests", log=print)
    return folder


def layout_files(folder):
    return {path.relative_to(folder).as_posix(): path.read_bytes()
            for path in sorted(folder.rglob("*")) if path.suffix in (".gds", ".mag")}


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    first = build(tmp_path_factory.mktemp("first"))
    second = build(tmp_path_factory.mktemp("second"))
    return first, second


@pytest.mark.kit
def test_two_folders_give_the_same_files(builds):
    first, second = layout_files(builds[0]), layout_files(builds[1])
    assert {"leaf/dac_unit.gds", "leaf/dac_unit.mag", "leaf/dac_dummy.mag", "gds/dac_array.gds"} <= set(first)
    assert sorted(first) == sorted(second)
    differ = [name for name in first if first[name] != second[name]]
    print(f"{len(first)} files compared, {len(differ)} differ")
    assert differ == []


@pytest.mark.kit
def test_no_file_holds_its_folder(builds):
    for folder in builds:
        names = {str(folder).encode(), str(folder.resolve()).encode()}
        holders = [path.name for path in folder.rglob("*") if path.is_file()
                   and any(name in path.read_bytes() for name in names)]
        print(f"{folder}: {len(holders)} files hold the folder path")
        assert holders == []


@pytest.mark.kit
def test_rebuild_in_place_gives_the_same_files(builds):
    first, second = builds
    before = layout_files(second)
    build(first)
    after = layout_files(first)
    assert sorted(after) == sorted(before)
    assert [name for name in after if after[name] != before[name]] == []


def gds_dates(path):
    data = path.read_bytes()
    offset = 0
    dates = []
    while offset < len(data):
        length, kind = struct.unpack_from(">HH", data, offset)
        if kind in (0x0102, 0x0502):
            dates.append(struct.unpack_from(">12h", data, offset + 4))
        if kind == 0x0400:
            break
        offset += length
    return dates


@pytest.mark.kit
def test_every_date_is_zero(builds):
    for path in sorted(builds[0].rglob("*.gds")):
        dates = gds_dates(path)
        print(f"{path.name}: {len(dates)} dates")
        assert len(dates) >= 2
        assert set(dates) == {(0,) * 12}


@pytest.mark.kit
@pytest.mark.parametrize("cell", ["dac_unit", "dac_dummy"])
def test_magic_reads_the_cells_back(builds, cell, tmp_path):
    target = tmp_path / f"{cell}.gds"
    env = dict(os.environ, LEAF_CELL=cell, READBACK_GDS=str(target))
    result = subprocess.run(magic_command(KIT) + [str(CASES / "leaf_readback.tcl")], cwd=builds[0] / "leaf",
                            env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    print(output[-1500:])
    assert result.returncode == 0
    read = [line.split()[1] for line in output.splitlines() if line.endswith("read from current working directory")]
    assert len(read) == 3 and read[0] == cell
    assert not re.search(r"mismatch|couldn't|failure|error", output, re.IGNORECASE)

    # Compare as layouts, because Magic writes the instances in the order it read them
    built, again = db.Layout(), db.Layout()
    built.read(str(builds[0] / "leaf" / f"{cell}.gds"))
    again.read(str(target))
    assert db.LayoutDiff().compare(built, again)


def klayout_gds(path, timestamps):
    layout = db.Layout()
    top = layout.create_cell("top")
    top.shapes(layout.layer(*MET1)).insert(db.Box(0, 0, 300, 200))
    layout.create_cell("spare")
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = timestamps
    layout.write(str(path), options)
    return path


def test_clearing_dates_leaves_the_rest(tmp_path):
    stamped = klayout_gds(tmp_path / "stamped.gds", True)
    plain = klayout_gds(tmp_path / "plain.gds", False)
    assert stamped.read_bytes() != plain.read_bytes()
    clear_gds_dates(stamped)
    assert stamped.read_bytes() == plain.read_bytes()


def test_clearing_a_missing_file_fails(tmp_path):
    with pytest.raises(LeafError, match="missing"):
        clear_gds_dates(tmp_path / "nothing.gds")


def test_clearing_garbage_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x01garbage" * 20)
    with pytest.raises(LeafError):
        clear_gds_dates(path)


def test_clearing_a_cut_file_fails(tmp_path):
    path = klayout_gds(tmp_path / "cut.gds", True)
    data = path.read_bytes()
    for size in (len(data) - 4, len(data) - 1, 30):
        path.write_bytes(data[:size])
        with pytest.raises(LeafError):
            clear_gds_dates(path)
        assert path.read_bytes() == data[:size]


def test_clearing_an_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(LeafError, match="not a GDS"):
        clear_gds_dates(path)


def record(kind, payload=b""):
    return struct.pack(">HH", 4 + len(payload), kind) + payload


def test_clearing_a_short_date_record_fails(tmp_path):
    path = tmp_path / "short.gds"
    path.write_bytes(record(0x0002, b"\x02\x58") + record(0x0102, bytes(20)) + record(0x0400))
    with pytest.raises(LeafError, match="date record"):
        clear_gds_dates(path)


def test_clearing_a_library_without_structures_fails(tmp_path):
    path = tmp_path / "bare.gds"
    path.write_bytes(record(0x0002, b"\x02\x58") + record(0x0102, bytes(24)) + record(0x0400))
    with pytest.raises(LeafError, match="not a GDS"):
        clear_gds_dates(path)
