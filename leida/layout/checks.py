"""Layout checks."""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import klayout.db as db

from leida.tech import DIFF, LICON, NWELL, POLY, PSDM, TAP, TAP_WIDTH_MIN

GDS_HEADER = b"\x00\x06\x00\x02"


@dataclass
class GuardRingReport:
    ok: bool
    message: str
    cell: str | None = None
    outer_box: tuple[float, float, float, float] | None = None
    width: float | None = None
    device_shapes: int = 0
    enclosed_shapes: int = 0
    contacts: int = 0

    @property
    def size(self) -> tuple[float, float] | None:
        if self.outer_box is None:
            return None
        left, bottom, right, top = self.outer_box
        return right - left, top - bottom


class GuardRingError(Exception):
    pass


@dataclass
class _Ring:
    polygon: db.Polygon
    region: db.Region
    interior: db.Region


def _quiet(_: str) -> None:
    pass


def _load(path: Path) -> db.Layout:
    if not path.exists():
        raise GuardRingError(f"file not found: {path}")
    if not path.is_file():
        raise GuardRingError(f"not a file: {path}")
    with path.open("rb") as stream:
        header = stream.read(len(GDS_HEADER))
    if header != GDS_HEADER:
        raise GuardRingError(f"not a GDS file: {path}")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardRingError(f"cannot read {path}: {error}") from error
    return layout


def _top_cell(layout: db.Layout, name: str | None) -> db.Cell:
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise GuardRingError(f"cell {name} not found")
        return cell

    tops = layout.top_cells()
    if not tops:
        raise GuardRingError("layout is empty (no top cell)")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise GuardRingError(f"layout has {len(tops)} top cells ({names}), name one with --cell")
    return tops[0]


def _layer(layout: db.Layout, cell: db.Cell, spec: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()

    # Turn off merged semantics to judge each original shape on its own rather than merged islands.
    region = db.Region(cell.begin_shapes_rec(index))
    region.merged_semantics = False
    return region


def _merged(region: db.Region) -> db.Region:
    merged = region.merged()
    merged.merged_semantics = True
    return merged


def _rings(taps: db.Region) -> tuple[list[_Ring], list[db.Polygon]]:
    rings = []
    open_shapes = []
    for polygon in _merged(taps).each():
        if polygon.holes() == 0:
            open_shapes.append(polygon)
            continue
        region = db.Region(polygon)
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        rings.append(_Ring(polygon, region, hull - region))

    # Try the largest ring first because it is most likely the array ring
    rings.sort(key=lambda ring: ring.polygon.bbox().area(), reverse=True)
    return rings, open_shapes


def _box_um(box: db.Box, dbu: float) -> tuple[float, float, float, float]:
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def _describe(box: db.Box, dbu: float) -> str:
    return f"{box.width() * dbu:.2f} x {box.height() * dbu:.2f} um at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f})"


def _min_width(ring: _Ring) -> int:
    box = ring.polygon.bbox()
    limit = min(box.width(), box.height()) // 2 + 1
    pairs = ring.region.width_check(limit, False, db.Metrics.Projection)
    distances = [pair.distance() for pair in pairs.each()]
    if distances:
        return min(distances)

    # Fall back to the side widths when the check reports no pairs.
    inner = ring.interior.bbox()
    return min(inner.left - box.left, box.right - inner.right, inner.bottom - box.bottom, box.top - inner.top)


def _judge(ring: _Ring, layers: dict[str, db.Region], dbu: float) -> GuardRingReport:
    others = layers["tap"].not_inside(ring.region)
    devices = layers["diff"] + layers["poly"] + others
    devices.merged_semantics = False
    total = devices.count()
    outside = devices.not_inside(ring.interior).count()
    width = _min_width(ring) * dbu
    contacts = layers["licon"].overlapping(ring.region).count()
    uncovered = (ring.region - _merged(layers["psdm"])).area() * dbu * dbu
    box = ring.polygon.bbox()

    report = GuardRingReport(
        ok=False,
        message="",
        outer_box=_box_um(box, dbu),
        width=width,
        device_shapes=total,
        enclosed_shapes=total - outside,
        contacts=contacts,
    )
    where = _describe(box, dbu)

    # Apply the ring rules in order
    if total == 0:
        report.message = f"tap ring {where} encloses no device shapes"
    elif outside:
        report.message = f"tap ring {where} leaves {outside} of {total} device shapes outside"
    elif layers["psdm"].is_empty():
        report.message = f"tap ring {where} has no psdm {PSDM[0]}/{PSDM[1]} over it, so it is not a p-tap"
    elif uncovered > 0:
        report.message = f"tap ring {where} is not covered by psdm {PSDM[0]}/{PSDM[1]} ({uncovered:.3f} um2 uncovered)"
    elif contacts == 0:
        report.message = f"tap ring {where} has no licon {LICON[0]}/{LICON[1]} contact"
    elif not ring.region.interacting(_merged(layers["nwell"])).is_empty():
        report.message = f"tap ring {where} touches nwell {NWELL[0]}/{NWELL[1]}"
    elif width < TAP_WIDTH_MIN - 1e-9:
        report.message = f"tap ring {where} is {width:.3f} um wide at its narrowest, below {TAP_WIDTH_MIN} um"
    else:
        report.ok = True
        report.message = (
            f"closed p-tap ring {box.width() * dbu:.1f} x {box.height() * dbu:.1f} um, "
            f"width {width:.2f} um, encloses {total} device shapes"
        )
    return report


def _open_ring(open_shapes: list[db.Polygon], layers: dict[str, db.Region]) -> db.Polygon | None:
    for polygon in sorted(open_shapes, key=lambda shape: shape.bbox().area(), reverse=True):
        region = db.Region(polygon)
        devices = layers["diff"] + layers["poly"] + layers["tap"].not_inside(region)
        if devices.is_empty():
            continue
        if devices.bbox().inside(polygon.bbox()):
            return polygon
    return None


def check_guard_ring(
    gds_path: str | Path,
    cell: str | None = None,
    progress: Callable[[str], None] | None = None,
) -> GuardRingReport:
    say = progress or _quiet
    path = Path(gds_path)
    say(f"reading {path}")

    # Load the layout and pick the cell
    try:
        layout = _load(path)
        top = _top_cell(layout, cell)
    except GuardRingError as error:
        return GuardRingReport(ok=False, message=str(error), cell=cell)
    dbu = layout.dbu
    say(f"cell {top.name}, dbu {dbu} um")

    # Collect the flattened layers
    layers = {
        "diff": _layer(layout, top, DIFF),
        "tap": _layer(layout, top, TAP),
        "poly": _layer(layout, top, POLY),
        "licon": _layer(layout, top, LICON),
        "psdm": _layer(layout, top, PSDM),
        "nwell": _layer(layout, top, NWELL),
    }
    if top.bbox().empty():
        return GuardRingReport(ok=False, message=f"cell {top.name} contains no shapes", cell=top.name)
    if layers["diff"].is_empty() and layers["poly"].is_empty() and layers["tap"].is_empty():
        message = f"cell {top.name} contains no device shapes (diff, poly or tap)"
        return GuardRingReport(ok=False, message=message, cell=top.name)

    # Find the closed tap rings
    rings, open_shapes = _rings(layers["tap"])
    say(f"{len(rings)} closed tap ring(s), {len(open_shapes)} open tap shape(s)")
    reports = []
    for ring in rings:
        report = _judge(ring, layers, dbu)
        report.cell = top.name
        if report.ok:
            return report
        reports.append(report)

    # Explain the failure
    complete = [report for report in reports if report.enclosed_shapes == report.device_shapes]
    if complete:
        return complete[0]
    gap = _open_ring(open_shapes, layers)
    if gap is not None:
        return GuardRingReport(
            ok=False,
            message=f"tap around the array ({_describe(gap.bbox(), dbu)}) is not closed, the ring has a gap",
            cell=top.name,
            outer_box=_box_um(gap.bbox(), dbu),
        )
    if reports:
        return max(reports, key=lambda report: report.enclosed_shapes)
    if layers["tap"].is_empty():
        reason = f"no tap ring found, layer {TAP[0]}/{TAP[1]} is empty"
    else:
        reason = f"no tap ring found, no tap polygon on {TAP[0]}/{TAP[1]} has a hole"
    return GuardRingReport(ok=False, message=reason, cell=top.name)


def _print(text: str) -> None:
    print(f"guard ring: {text}", flush=True)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m leida.layout.checks")
    commands = parser.add_subparsers(dest="command", required=True)
    ring = commands.add_parser("guard-ring", help="check that a closed p-tap ring surrounds the array")
    ring.add_argument("gds", help="GDS file")
    ring.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    # Treat any internal error as a failed check
    try:
        report = check_guard_ring(args.gds, args.cell, progress=_print)
    except Exception as error:
        _print(f"FAIL: check could not run: {type(error).__name__}: {error}")
        return 1

    if report.ok:
        _print(report.message)
        _print("PASS")
        return 0
    _print(f"FAIL: {report.message}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
