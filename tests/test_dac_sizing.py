"""DAC sizing tests."""

import math
from dataclasses import replace

import pytest

from tests import conftest

from leida import kit
from leida.design import load_design
from leida.sizing import dac
from leida.sizing.dac import SizingError, solve_length, unit_current, unit_sigma_pct

KIT = str(conftest.KIT)


@pytest.fixture(scope="module")
def mismatch():
    return kit.nfet_mismatch(KIT)


def test_unit_current_by_hand():
    # 1 V peak differential over 7 units and 20 kOhm: 1 / 140e3 A
    assert unit_current(1.0, 7, 20e3) == pytest.approx(7.142857e-6, rel=1e-6)
    print("unit current 7.143 uA as worked by hand")


@pytest.mark.kit
def test_unit_sigma_by_hand(mismatch):
    # gm/ID 5.15, four sub-units of 1.01 x 8.97 um, A_VT 3.356 mV um
    factor = (0.008 * 8 / 8.97 + 0.992) * (0.035 * 7 / 1.01 + 0.965) * (0.001 * 56 / (1.01 * 8.97) + 0.999)
    sigma_vt = 3.356e-3 * factor / math.sqrt(1.01 * 8.97) / 2
    hand = 100 * 5.15 * sigma_vt
    assert hand == pytest.approx(0.348, abs=0.002)
    assert unit_sigma_pct(5.15, mismatch, 1.01, 8.97, 4) == pytest.approx(hand, rel=1e-9)
    print(f"unit sigma {hand:.4f} % as worked by hand")


@pytest.mark.kit
def test_solve_length_meets_target(mismatch):
    length = solve_length(5.0, mismatch, 0.45, 4, 0.35)
    assert unit_sigma_pct(5.0, mismatch, 0.45 * length / 4, length, 4) == pytest.approx(0.35, rel=1e-6)

    # A tighter target needs a longer device
    assert solve_length(5.0, mismatch, 0.45, 4, 0.30) > length


@pytest.mark.kit
def test_solve_length_refuses_unreachable_target(mismatch):
    with pytest.raises(SizingError):
        solve_length(5.0, mismatch, 0.45, 4, 0.001)


def test_snap_up_keeps_grid():
    assert dac.snap_up(8.961) == pytest.approx(8.97)
    assert dac.snap_up(8.97) == pytest.approx(8.97)


def device_current(deck, index):
    """The current of source I{index} of a deck: Iref of a headroom deck, I0 and on of a characterisation deck."""
    line = next(line for line in deck.splitlines() if line.startswith(f"I{index} "))
    return float(line.split()[-1])


def fake_runs(monkeypatch, vdsat_hot, gmid, point_gmid=None):
    """Replace ngspice with fixed device data: VDSAT falls and gm/ID rises with W/L.

    point_gmid, when given, sets gm/ID of the sized source from the deck's title and the device's current.
    """
    calls = {}

    def run(deck, folder, expect=()):
        calls[folder.name] = deck
        hot = "ss 85" in deck.splitlines()[0] or "ss_hot" in folder.name
        figures = {}
        for key in expect:
            name, index = key.rsplit("_", 1)
            index = int(index)
            if folder.name.startswith("dac_headroom"):
                figures[key] = {"vsw": 0.6, "vdsat": 0.43, "iout": 7e-6}[name]
                continue
            if folder.name.startswith(("dac_check", "dac_points")):
                ratio = None
            else:
                ratio = dac.RATIOS[index]
            if name == "vdsat":
                figures[key] = vdsat_hot(ratio) if hot else 0.3
            elif name == "gmid" and point_gmid is not None and folder.name.startswith("dac_points"):
                figures[key] = point_gmid(deck.splitlines()[0], device_current(deck, index))
            elif name == "gmid":
                figures[key] = gmid(ratio)
            else:
                figures[key] = 7e-6
        return figures

    monkeypatch.setattr(dac.spice, "run", run)
    return calls


@pytest.mark.kit
def test_sizing_chain_by_hand(monkeypatch, mismatch):
    design = load_design("designs/proving.toml")

    # VDSAT 0.60 - 0.35 W/L: under 0.44 V from W/L 0.475 on; gm/ID fixed at 5
    calls = fake_runs(monkeypatch, lambda ratio: 0.43 if ratio is None else 0.60 - 0.35 * ratio,
                      lambda ratio: 5.0)
    sizes = dac.size_dac(design, "unused", log=print)

    assert sizes.unit_current_a == pytest.approx(1 / 140e3)
    # Lowest res_xhigh_po with the model card's drift: low at 85 C, 54669.64 / 73524.77 = 0.743554, so
    # 7.142857 uA / 0.743554 = 9.60637 uA
    assert sizes.largest_current_a == pytest.approx(9.60637e-6, rel=1e-5)

    # Headroom references: low corner at each temperature, 72936.52 / 73524.77 = 0.991999 at -40 C
    for process in ("ss", "ff"):
        assert device_current(calls[f"dac_headroom_{process}_85"], "ref") == pytest.approx(9.60637e-6, rel=1e-5)
        assert device_current(calls[f"dac_headroom_{process}_-40"], "ref") == pytest.approx(7.20047e-6, rel=1e-5)
    assert sizes.source_ratio == pytest.approx(0.475)

    # Hand: L from sigma = 5 * A_VT * factor / sqrt(W L), W = 0.475 L
    length = solve_length(5.0, mismatch, 0.475, 4, design.dac.sigma_target_pct)
    assert sizes.source_l_um == pytest.approx(math.ceil(round(length / 0.01, 6)) * 0.01)
    assert sizes.subunit_w_um == pytest.approx(math.ceil(round(0.475 * sizes.source_l_um / 4 / 0.01, 6)) * 0.01)
    assert sizes.sigma_pct <= design.dac.sigma_target_pct
    assert "dac_sweep_ss_hot" in calls and any(name.startswith("dac_headroom") for name in calls)

    # gm/ID of the sized source at every corner and temperature, the corners of one process and temperature
    # in one deck
    assert sorted(name for name in calls if name.startswith("dac_points_0")) == sorted(
        f"dac_points_0_{process}_{temp}" for process in ("tt", "ss", "ff") for temp in (-40, 27, 85))


# Hand: res_xhigh_po with the model card's drift against typical at 27 C, from data/passives/passives.csv
UNIT_A = 1 / 140e3
COLD_HIGH_A = UNIT_A / 1.364988    # high corner, -40 C: 100360.4 / 73524.77
COLD_TYPICAL_A = UNIT_A / 1.176990  # typical, -40 C: 86537.93 / 73524.77


@pytest.mark.kit
@pytest.mark.parametrize("worst", ["ff", "ss"])
def test_sizing_takes_the_highest_gm_over_id(monkeypatch, mismatch, worst):
    """gm/ID rises as the current falls, and one process reads 10 % higher, first the fast and then the slow."""
    design = load_design("designs/proving.toml")

    def point_gmid(title, current):
        return 5.0 * (UNIT_A / current) ** 0.5 * (1.1 if f" at {worst} " in title else 1.0)

    calls = fake_runs(monkeypatch, lambda ratio: 0.43 if ratio is None else 0.60 - 0.35 * ratio, lambda ratio: 5.0,
                      point_gmid)
    sizes = dac.size_dac(design, conftest.Path("unused"), log=print)

    # The least current is the high corner at -40 C, in that process's deck
    deck = calls[f"dac_points_0_{worst}_-40"]
    assert min(device_current(deck, index) for index in range(2)) == pytest.approx(COLD_HIGH_A, rel=1e-5)
    assert device_current(calls["dac_points_0_tt_-40"], 0) == pytest.approx(COLD_TYPICAL_A, rel=1e-5)
    highest = 5.0 * 1.364988 ** 0.5 * 1.1
    print(f"highest gm/ID {highest:.4f} /V at {worst} high -40 C, sized to {sizes.gm_over_id:.4f} /V")
    assert sizes.gm_over_id == pytest.approx(highest, rel=1e-5)
    length = solve_length(highest, mismatch, 0.475, 4, design.dac.sigma_target_pct)
    assert sizes.source_l_um == pytest.approx(math.ceil(round(length / 0.01, 6)) * 0.01)


def test_sample_spread_against_the_chi2_table():
    # chi2 quantiles at 39 degrees of freedom from the table: 54.572 at 95 %, 62.428 at 99 %, 72.055 at 99.9 %
    assert dac.sample_spread(40, 0.95) == pytest.approx((54.572 / 39) ** 0.5, rel=1e-3)
    assert dac.sample_spread(40, 0.99) == pytest.approx((62.428 / 39) ** 0.5, rel=1e-3)
    assert dac.sample_spread(40) == pytest.approx((72.055 / 39) ** 0.5, rel=1e-3)
    # 9 degrees of freedom: 21.666 at 99 %
    assert dac.sample_spread(10, 0.99) == pytest.approx((21.666 / 9) ** 0.5, rel=2e-3)
    print(f"spread of 40 samples: {dac.sample_spread(40):.4f} at {dac.SPREAD_CONFIDENCE:.1%}, "
          f"{dac.sample_spread(40, 0.95):.4f} at 95 %")


@pytest.mark.parametrize("samples, confidence", [(1, 0.99), (0, 0.99), ("40", 0.99), (True, 0.99), (40, 1.0),
                                                 (40, 0.3)])
def test_sample_spread_refuses_garbled_input(samples, confidence):
    with pytest.raises(SizingError):
        dac.sample_spread(samples, confidence)


def design_with_target(target, limits=None):
    design = load_design("designs/proving.toml")
    design = replace(design, dac=replace(design.dac, sigma_target_pct=target))
    return design if limits is None else replace(design, limits=limits)


def test_sigma_target_just_inside_and_just_past_the_row():
    edge = 0.5 / dac.sample_spread(40)
    target, limit, samples, spread = dac.sigma_target(design_with_target(edge * 0.999))
    print(f"edge {edge:.4f} %: {target * spread:.4f} % against {limit} % over {samples} samples")
    assert (limit, samples) == (0.5, 40) and target * spread < 0.5
    with pytest.raises(SizingError, match="over the 0.5 % of dac_unit_sigma"):
        dac.sigma_target(design_with_target(edge * 1.001))


def test_sigma_target_needs_the_row_and_its_samples():
    limits = load_design("designs/proving.toml").limits
    without_samples = replace(limits, samples={})
    with pytest.raises(SizingError, match="names no samples"):
        dac.sigma_target(design_with_target(0.39, without_samples))
    without_row = replace(limits, rows={name: row for name, row in limits.rows.items() if name != dac.SIGMA_ROW})
    with pytest.raises(SizingError, match="no max for the row dac_unit_sigma"):
        dac.sigma_target(design_with_target(0.39, without_row))


def point(process, temp):
    return dac.SigmaPoint(process, "high", temp, UNIT_A)


def test_worst_point_in_both_orders():
    cold, hot = point("ff", -40), point("ss", 85)
    for values in ({cold: 6.1, hot: 5.2}, {hot: 5.2, cold: 6.1}):
        print(f"{[(key.label(), value) for key, value in values.items()]}: {dac.worst_point(values)[0].label()}")
        assert dac.worst_point(values) == (cold, 6.1)


@pytest.mark.parametrize("value", [math.nan, -5.0, 0.0, "5"])
def test_worst_point_refuses_garbled_gm_over_id(value):
    with pytest.raises(SizingError, match="not a positive finite figure"):
        dac.worst_point({point("tt", 27): 5.0, point("ff", -40): value})


def test_worst_point_refuses_nothing():
    with pytest.raises(SizingError, match="no gm/ID"):
        dac.worst_point({})


def test_sigma_points_follow_the_resistor():
    design = load_design("designs/proving.toml")
    points = dac.sigma_points(design, kit.passives(), UNIT_A)
    assert len(points) == 15
    by_name = {(point.process, point.rc, point.temp): point.current for point in points}
    print(f"least {min(by_name.values()) * 1e6:.3f} uA, most {max(by_name.values()) * 1e6:.3f} uA")
    assert by_name[("ff", "high", -40)] == pytest.approx(COLD_HIGH_A, rel=1e-5)
    assert by_name[("tt", "nom", -40)] == pytest.approx(COLD_TYPICAL_A, rel=1e-5)
    assert by_name[("tt", "nom", 27)] == pytest.approx(UNIT_A, rel=1e-9)
    assert min(by_name.values()) == by_name[("ss", "high", -40)] == by_name[("ff", "high", -40)]


def test_sigma_points_refuse_an_unknown_resistor_corner():
    design = load_design("designs/proving.toml")
    corners = tuple(replace(corner, rc="odd") if corner.process == "ss" else corner
                    for corner in design.limits.corners)
    design = replace(design, limits=replace(design.limits, corners=corners))
    with pytest.raises(SizingError, match="resistor corner 'odd'"):
        dac.sigma_points(design, kit.passives(), UNIT_A)


@pytest.mark.kit
def test_sizing_refuses_when_no_ratio_fits(monkeypatch):
    design = load_design("designs/proving.toml")
    fake_runs(monkeypatch, lambda ratio: 0.9, lambda ratio: 5.0)
    with pytest.raises(SizingError, match="VDSAT"):
        dac.size_dac(design, "unused", log=print)


@pytest.mark.kit
def test_headroom_margin_just_under_limit_fails(monkeypatch):
    design = load_design("designs/proving.toml")

    def run(deck, folder, expect=()):
        if folder.name.startswith("dac_headroom"):
            # 49 mV of margin at one point only
            low = folder.name == "dac_headroom_ss_85"
            return {key: {"vsw": 0.479 if low else 0.6, "vdsat": 0.43, "iout": 7e-6}[key.rsplit("_", 1)[0]]
                    for key in expect}
        return {key: {"vdsat": 0.3, "gmid": 5.0, "id": 7e-6}[key.rsplit("_", 1)[0]] for key in expect}

    monkeypatch.setattr(dac.spice, "run", run)
    with pytest.raises(SizingError, match="49 mV at ss 85"):
        dac.size_dac(design, "unused", log=print)


@pytest.mark.kit
def test_proving_sizing_on_the_kit(tmp_path):
    design = load_design("designs/proving.toml")
    sizes = dac.size_dac(design, tmp_path, log=print)

    # The headroom rule and the sigma target both hold on the sized device
    assert sizes.vdsat_hot_v < 0.45
    assert sizes.sigma_pct <= design.dac.sigma_target_pct
    assert sizes.unit_current_a == pytest.approx(7.142857e-6, rel=1e-6)
    area = sizes.source_w_um * sizes.source_l_um
    hand = 100 * sizes.gm_over_id * mismatch_factor(sizes) * 3.356e-3 / math.sqrt(area)
    assert sizes.sigma_pct == pytest.approx(hand, rel=1e-6)


def mismatch_factor(sizes):
    w, l = sizes.subunit_w_um, sizes.source_l_um
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


@pytest.mark.kit
def test_switches_widen_until_the_margin_holds(monkeypatch):
    design = load_design("designs/proving.toml")
    widths = []

    # The switch node rises 60 mV for every extra um of switch width
    def run(deck, folder, expect=()):
        if folder.name.startswith("dac_headroom"):
            width = float(next(line for line in deck.splitlines() if line.startswith("XP0")).split("w=")[1].split()[0])
            widths.append(width)
            return {key: {"vsw": 0.44 + 0.06 * (width - 1.0), "vdsat": 0.43, "iout": 7e-6}[key.rsplit("_", 1)[0]]
                    for key in expect}
        return {key: {"vdsat": 0.3, "gmid": 5.0, "id": 7e-6}[key.rsplit("_", 1)[0]] for key in expect}

    monkeypatch.setattr(dac.spice, "run", run)
    sizes = dac.size_dac(design, conftest.Path("unused"), log=print)

    # 1 um gives 10 mV, 1.5 um gives 40 mV and 2.25 um gives 85 mV of margin
    assert sorted(set(widths)) == [1.0, 1.5, 2.25]
    assert sizes.switch_w_um == 2.25


@pytest.mark.kit
def test_switches_that_never_reach_the_margin_fail(monkeypatch):
    design = load_design("designs/proving.toml")

    def run(deck, folder, expect=()):
        if folder.name.startswith("dac_headroom"):
            return {key: {"vsw": 0.47, "vdsat": 0.43, "iout": 7e-6}[key.rsplit("_", 1)[0]] for key in expect}
        return {key: {"vdsat": 0.3, "gmid": 5.0, "id": 7e-6}[key.rsplit("_", 1)[0]] for key in expect}

    monkeypatch.setattr(dac.spice, "run", run)
    with pytest.raises(SizingError, match="40 mV .* with switches of 7.61 um"):
        dac.size_dac(design, conftest.Path("unused"), log=print)


@pytest.mark.kit
def test_one_bit_dac_sizes_on_the_kit(tmp_path):
    # A 1-bit unit carries the whole 50 uA full scale, which no W/L up to 1 could hold under 0.45 V
    text = open("designs/proving.toml").read()
    for old, new in (("quantizer_bits = 3", "quantizer_bits = 1"), ("units = 7", "units = 1"),
                     ("order = 3", "order = 2"), ("h_inf = [1.5, 1.75, 2.0, 2.25, 2.5]", "h_inf = [1.25, 1.5]")):
        assert old in text
        text = text.replace(old, new)
    path = conftest.copy_beside(tmp_path / "onebit.toml")
    path.write_text(text)
    sizes = dac.size_dac(load_design(path), tmp_path / "work", log=print)

    assert sizes.unit_current_a == pytest.approx(50e-6, rel=1e-9)
    assert sizes.source_ratio > 1.0
    assert sizes.vdsat_hot_v < 0.45
    assert sizes.switch_w_um > 1.0
