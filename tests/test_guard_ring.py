"""Guard-ring check tests."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from leida.layout import checks
from leida.layout.checks import check_guard_ring
from leida.tech import DIFF, LICON, MET1, NWELL, POLY, PSDM, TAP

ROOT = Path(__file__).resolve().parents[1]


RING_OUTER = db.DBox(-2.0, -2.0, 9.0, 4.0)
RING_WIDTH = 0.34
DEVICE_ORIGINS = [(0.0, 0.0), (2.0, 0.0), (4.0, 0.0), (6.0, 0.0)]


def add_box(layout, cell, spec, box):
    cell.shapes(layout.layer(*spec)).insert(box)


def add_ring(layout, cell, outer, width, gap=False, psdm=True, contacts=True):
    inner = outer.enlarged(-width, -width)
    sides = [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    ]

    # Cut the right side in two to open the ring
    if gap:
        right = sides.pop()
        middle = right.center().y
        sides.append(db.DBox(right.left, right.bottom, right.right, middle - 0.25))
        sides.append(db.DBox(right.left, middle + 0.25, right.right, right.top))
    for side in sides:
        add_box(layout, cell, TAP, side)

    # Cover the ring with psdm
    if psdm:
        implant = db.Region(outer.enlarged(0.125, 0.125).to_itype(layout.dbu))
        implant -= db.Region(inner.enlarged(-0.125, -0.125).to_itype(layout.dbu))
        layout.cell(cell.cell_index()).shapes(layout.layer(*PSDM)).insert(implant)

    # Place licon squares along the bottom side
    if contacts:
        middle = outer.bottom + width / 2
        x = outer.left + 0.3
        while x + 0.17 < outer.right - 0.3:
            add_box(layout, cell, LICON, db.DBox(x, middle - 0.085, x + 0.17, middle + 0.085))
            x += 0.34


def nfet_cell(layout):
    cell = layout.create_cell("nfet")
    add_box(layout, cell, DIFF, db.DBox(0.0, 0.0, 1.0, 0.65))
    add_box(layout, cell, POLY, db.DBox(0.425, -0.13, 0.575, 0.78))
    return cell


def place(top, device, x, y):
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, y)))


def build(
    path,
    ring=True,
    gap=False,
    psdm=True,
    contacts=True,
    outside_device=False,
    device_rings=False,
    nwell=False,
    width=RING_WIDTH,
):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("dac_array")
    device = nfet_cell(layout)

    # Place the devices
    for x, y in DEVICE_ORIGINS:
        place(top, device, x, y)
    if outside_device:
        place(top, device, 12.0, 0.0)

    # Add the array ring and the per-device rings
    if ring:
        add_ring(layout, top, RING_OUTER, width, gap=gap, psdm=psdm, contacts=contacts)
    if device_rings:
        for x, y in DEVICE_ORIGINS:
            add_ring(layout, top, db.DBox(x - 0.5, y - 0.6, x + 1.5, y + 1.25), 0.26)
    if nwell:
        add_box(layout, top, NWELL, db.DBox(RING_OUTER.right - 0.1, 0.0, RING_OUTER.right + 3.0, 2.0))

    layout.write(str(path))
    return path


def check(path, **options):
    report = check_guard_ring(path, **options)
    print(f"{path.name}: ok={report.ok} {report.message}")
    return report


def run_cli(*args):
    command = [sys.executable, "-m", "leida.layout.checks", "guard-ring", *map(str, args)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    return result


def test_closed_ring_passes(tmp_path):
    report = check(build(tmp_path / "ring.gds"))
    assert report.ok, report.message
    assert report.cell == "dac_array"
    assert report.width == pytest.approx(RING_WIDTH, abs=1e-6)
    assert report.size == pytest.approx((RING_OUTER.width(), RING_OUTER.height()), abs=1e-6)
    assert report.device_shapes == 2 * len(DEVICE_ORIGINS)
    assert report.enclosed_shapes == report.device_shapes
    assert report.contacts > 0


def test_device_rings_inside_array_ring_pass(tmp_path):
    report = check(build(tmp_path / "rings.gds", device_rings=True))
    assert report.ok, report.message
    assert report.size == pytest.approx((RING_OUTER.width(), RING_OUTER.height()), abs=1e-6)
    assert report.device_shapes > 2 * len(DEVICE_ORIGINS)


def test_ring_with_gap_fails(tmp_path):
    report = check(build(tmp_path / "gap.gds", gap=True))
    assert not report.ok
    assert "gap" in report.message


def test_gap_with_device_rings_fails(tmp_path):
    report = check(build(tmp_path / "gap_rings.gds", gap=True, device_rings=True))
    assert not report.ok
    assert "gap" in report.message


def test_missing_ring_fails(tmp_path):
    report = check(build(tmp_path / "bare.gds", ring=False))
    assert not report.ok
    assert "no tap ring" in report.message


def test_device_outside_ring_fails(tmp_path):
    report = check(build(tmp_path / "outside.gds", outside_device=True))
    assert not report.ok
    assert "outside" in report.message
    assert report.device_shapes - report.enclosed_shapes == 2


def test_ring_without_psdm_fails(tmp_path):
    report = check(build(tmp_path / "nopsdm.gds", psdm=False))
    assert not report.ok
    assert "psdm" in report.message


def test_ring_partly_without_psdm_fails(tmp_path):
    path = build(tmp_path / "halfpsdm.gds", psdm=False)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("dac_array")
    add_box(layout, top, PSDM, db.DBox(-2.2, -2.2, 3.0, 4.2))
    layout.write(str(path))

    report = check(path)
    assert not report.ok
    assert "not covered by psdm" in report.message


def test_ring_without_contacts_fails(tmp_path):
    report = check(build(tmp_path / "nolicon.gds", contacts=False))
    assert not report.ok
    assert "licon" in report.message


def test_ring_touching_nwell_fails(tmp_path):
    report = check(build(tmp_path / "nwell.gds", nwell=True))
    assert not report.ok
    assert "nwell" in report.message


def test_narrow_ring_fails(tmp_path):
    report = check(build(tmp_path / "narrow.gds", width=0.1))
    assert not report.ok
    assert "narrowest" in report.message
    assert report.width == pytest.approx(0.1, abs=1e-6)


def test_single_device_ring_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("dac_array")
    device = nfet_cell(layout)
    for x, y in DEVICE_ORIGINS:
        place(top, device, x, y)
    add_ring(layout, top, db.DBox(-0.5, -0.6, 1.5, 1.25), 0.26)
    path = tmp_path / "single.gds"
    layout.write(str(path))

    report = check(path)
    assert not report.ok
    assert "outside" in report.message
    assert report.size == pytest.approx((2.0, 1.85), abs=1e-6)


def test_missing_file_fails(tmp_path):
    report = check(tmp_path / "absent.gds")
    assert not report.ok
    assert "not found" in report.message


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    report = check(path)
    assert not report.ok
    assert "not a GDS" in report.message


def test_truncated_gds_fails(tmp_path):
    path = build(tmp_path / "whole.gds")
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(path.read_bytes()[:200])
    report = check(truncated)
    assert not report.ok


def test_empty_layout_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("dac_array")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    report = check(path)
    assert not report.ok
    assert "no shapes" in report.message


def test_layout_without_devices_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("dac_array")
    add_box(layout, top, MET1, db.DBox(0.0, 0.0, 5.0, 5.0))
    path = tmp_path / "metal.gds"
    layout.write(str(path))
    report = check(path)
    assert not report.ok
    assert "no device shapes" in report.message


def test_ring_alone_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("dac_array")
    add_ring(layout, top, RING_OUTER, RING_WIDTH)
    path = tmp_path / "alone.gds"
    layout.write(str(path))
    report = check(path)
    assert not report.ok
    assert "no device shapes" in report.message


def test_several_top_cells_need_a_name(tmp_path):
    path = build(tmp_path / "tops.gds")
    layout = db.Layout()
    layout.read(str(path))
    spare = layout.create_cell("spare")
    add_box(layout, spare, DIFF, db.DBox(0.0, 0.0, 1.0, 1.0))
    layout.write(str(path))

    report = check(path)
    assert not report.ok
    assert "top cells" in report.message

    report = check(path, cell="dac_array")
    assert report.ok, report.message

    report = check(path, cell="absent_cell")
    assert not report.ok
    assert "not found" in report.message


def test_cli_pass(tmp_path):
    result = run_cli(build(tmp_path / "ring.gds"))
    assert result.returncode == 0
    assert "guard ring: reading" in result.stdout
    assert "guard ring: closed p-tap ring" in result.stdout
    assert result.stdout.rstrip().endswith("guard ring: PASS")


def test_cli_fail(tmp_path):
    result = run_cli(build(tmp_path / "gap.gds", gap=True))
    assert result.returncode == 1
    assert "guard ring: FAIL:" in result.stdout
    assert "PASS" not in result.stdout


def test_cli_internal_error_fails(tmp_path, monkeypatch, capsys):
    def broken(*args, **kwargs):
        raise RuntimeError("simulated fault")

    monkeypatch.setattr(checks, "check_guard_ring", broken)
    assert checks.main(["guard-ring", str(build(tmp_path / "ring.gds"))]) == 1
    assert "guard ring: FAIL:" in capsys.readouterr().out


def test_cli_missing_file_and_cell(tmp_path):
    result = run_cli(tmp_path / "absent.gds")
    assert result.returncode == 1
    assert "guard ring: FAIL:" in result.stdout

    result = run_cli(build(tmp_path / "ring.gds"), "--cell", "absent_cell")
    assert result.returncode == 1
    assert "guard ring: FAIL:" in result.stdout
