"""gm/ID table tests."""

import csv
import math

import pytest

from tests import conftest

from leida import kit, spice
from leida.sizing import gmid
from leida.sizing.gmid import GmidError

KIT = str(conftest.KIT)
DEVICE = "msky130_fd_pr__nfet_01v8"
TARGET_GM_ID = 12.5
L_UM = 0.65


def bisection_deck(l_um, gm_id):
    """Solve the gate voltage for one gm/ID, then measure the gate capacitance in ac."""
    probe = f"@m.xm1.{DEVICE}"
    return "\n".join([
        "* nfet_01v8 gm/ID operating point at tt 27 C",
        f".lib {kit.library(KIT)} tt",
        ".temp 27",
        "Vg g 0 dc 0.6 ac 1",
        "Vd d 0 dc 0.6",
        f"XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w=5 l={l_um}",
        ".control",
        "set low = 0.2",
        "set high = 1.4",
        "repeat 24",
        "  let middle = ($low + $high) / 2",
        "  alter vg dc = $&middle",
        "  op",
        f"  let ratio = {probe}[gm] / {probe}[id]",
        f"  if ratio > {gm_id}",
        "    set low = $&middle",
        "  else",
        "    set high = $&middle",
        "  end",
        "end",
        "echo vgs = $&middle",
        "echo gm_id = $&ratio",
        f"let current = {probe}[id]",
        "echo id = $&current",
        f"let gm = {probe}[gm]",
        "echo gm = $&gm",
        "ac lin 1 1e6 1e6",
        "let cgate = imag(i(vg)) / (-2 * pi * 1e6)",
        "echo cgate = $&cgate",
        ".endc", ".end", ""])


@pytest.fixture(scope="module")
def typical():
    return gmid.load("nfet_01v8", "tt", 27)


def stored_rows(table):
    with open(table.path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


def garble(tmp_path, change):
    source = gmid.FOLDER / "nfet_01v8_tt_27.csv"
    lines = source.read_text().splitlines()
    target = tmp_path / source.name
    target.write_text("\n".join(change(lines)) + "\n")
    return target


@pytest.mark.kit
def test_lookup_matches_operating_point(typical, tmp_path):
    lower = max(length for length in typical.lengths if length < L_UM)
    upper = min(length for length in typical.lengths if length > L_UM)
    print(f"L {L_UM} um lies between table lengths {lower} and {upper} um")

    # Solve the bias in ngspice
    figures = spice.run(bisection_deck(L_UM, TARGET_GM_ID), tmp_path / "op",
                        ["vgs", "gm_id", "id", "gm", "cgate"])
    assert figures["gm_id"] == pytest.approx(TARGET_GM_ID, rel=1e-3)
    direct = {
        "id_w": figures["id"] / 5,
        "ft_hz": figures["gm"] / (2 * math.pi * figures["cgate"]),
        "vgs": figures["vgs"],
    }

    # Compare with the table
    table = {name: typical.lookup(name, L_UM, TARGET_GM_ID) for name in direct}
    for name in direct:
        print(f"{name}: table {table[name]:.5g}, operating point {direct[name]:.5g}")
    assert table["id_w"] == pytest.approx(direct["id_w"], rel=0.1)
    assert table["ft_hz"] == pytest.approx(direct["ft_hz"], rel=0.1)
    assert table["vgs"] == pytest.approx(direct["vgs"], abs=0.02)


def test_missing_table_fails(tmp_path):
    with pytest.raises(GmidError, match="nfet_01v8_tt_26.csv"):
        gmid.load("nfet_01v8", "tt", 26)
    with pytest.raises(GmidError, match="nfet_01v8_tt_m40.csv"):
        gmid.load("nfet_01v8", "tt", -40, folder=tmp_path)
    with pytest.raises(GmidError):
        gmid.load("nfet_01v8", "tt", 27.5)
    print("missing tables are refused")


def with_field(lines, number, index, value):
    lines = list(lines)
    fields = lines[number - 1].split(",")
    fields[index] = value
    lines[number - 1] = ",".join(fields)
    return lines


GARBLES = {
    "text value": (lambda lines: with_field(lines, 6, 2, "fast"), r":6: id_w 'fast' is not a number"),
    "truncated line": (lambda lines: lines[:40] + [lines[40][:9]], r":41: \d fields where"),
    "missing column": (lambda lines: [line.rsplit(",", 1)[0] for line in lines],
                       r":2: header lacks vdsat"),
    "no header": (lambda lines: lines[:1] + lines[2:], r":2: header with l_um expected"),
    "no rows": (lambda lines: lines[:2], r"header but no rows"),
    "infinite value": (lambda lines: with_field(lines, 8, 4, "inf"), r":8: ft_hz 'inf' is not finite"),
    "negative current": (lambda lines: with_field(lines, 10, 2, "-1e-6"), r":10: id_w -1e-06 is not positive"),
}


@pytest.mark.parametrize("kind", GARBLES)
def test_garbled_table_fails(tmp_path, kind):
    change, message = GARBLES[kind]
    path = garble(tmp_path, change)
    with pytest.raises(GmidError, match=message) as error:
        gmid.read(path)
    assert path.name in str(error.value)
    print(f"{kind}: {error.value}")


def test_lookup_outside_table_fails(typical):
    lengths = typical.lengths
    low, high = typical.gm_id_range(lengths[0])
    for l_um, gm_id in [(0.9 * lengths[0], 10), (1.1 * lengths[-1], 10), (1.0, 3.0),
                        (1.0, 30.0), (lengths[0], low - 0.5), (lengths[0], high + 0.5),
                        (math.nan, 10), (1.0, math.nan), (-1.0, 10)]:
        with pytest.raises(ValueError):
            typical.lookup("id_w", l_um, gm_id)
    with pytest.raises(ValueError, match="no quantity"):
        typical.lookup("gain", 1.0, 10)

    # Refuse a point that only one of the neighbouring lengths reaches
    hot = gmid.load("nfet_01v8", "tt", 85)
    pairs = [(lower, upper) for lower, upper in zip(hot.lengths, hot.lengths[1:])
             if hot.gm_id_range(lower)[1] != hot.gm_id_range(upper)[1]]
    assert pairs
    lower, upper = pairs[0]
    reach = sorted([hot.gm_id_range(lower)[1], hot.gm_id_range(upper)[1]])
    with pytest.raises(ValueError):
        hot.lookup("vgs", math.sqrt(lower * upper), reach[1])
    print(f"L {lower} to {upper} um at gm/ID {reach[1]:g} /V is refused at 85 C")


def test_table_points_are_exact(typical):
    rows = stored_rows(typical)
    for row in rows:
        for name in gmid.QUANTITIES:
            assert typical.lookup(name, float(row["l_um"]), float(row["gm_id"])) == float(row[name])
    print(f"{len(rows)} table points return their stored values")


def test_interpolation_order(typical):
    lengths = typical.lengths
    lower, upper = lengths[3], lengths[4]
    l_um = 0.3 * lower + 0.7 * upper
    across = math.log(l_um / lower) / math.log(upper / lower)

    for name in gmid.QUANTITIES:
        def at(length, gm_id):
            return typical.lookup(name, length, gm_id)

        def blend(low, high, fraction):
            if name in gmid.LOGARITHMIC:
                return math.exp((1 - fraction) * math.log(low) + fraction * math.log(high))
            return (1 - fraction) * low + fraction * high

        # Interpolate along L first and along gm/ID first
        first_l = blend(blend(at(lower, 12), at(upper, 12), across),
                        blend(at(lower, 13), at(upper, 13), across), 0.25)
        first_gm_id = blend(blend(at(lower, 12), at(lower, 13), 0.25),
                            blend(at(upper, 12), at(upper, 13), 0.25), across)
        value = at(l_um, 12.25)
        assert value == pytest.approx(first_l, rel=1e-12)
        assert value == pytest.approx(first_gm_id, rel=1e-12)

        # Stay on a table line in either direction
        assert at(lower, 12.25) == pytest.approx(blend(at(lower, 12), at(lower, 13), 0.25), rel=1e-12)
        assert at(l_um, 12) == pytest.approx(blend(at(lower, 12), at(upper, 12), across), rel=1e-12)
    print(f"L {l_um:.3f} um, gm/ID 12.25 /V agrees in both interpolation orders")
