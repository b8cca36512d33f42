"""DAC reference noise tests."""

from types import SimpleNamespace

import pytest

from tests import conftest

from leida import spice, tech
from leida.benches import REFERENCE_FILTER, reference_noise_deck, reference_share
from leida.netlist.writer import flat
from leida.sizing.noise import BUDGET_UV, budget_total
from tests.test_opamp import final_sizes

KIT = str(conftest.KIT)
BAND_HZ = 625e3


def noise(sizes, point, code, filtered, units_alone, folder):
    header = tech.corner_header(KIT, point[0], point[1], point[1], point[2], 1.62)
    deck = reference_noise_deck(sizes, code, BAND_HZ, 0.65, "test", filtered, units_alone)
    text = tech.with_header(deck, header, flat("dac_array", sizes, "test"))
    return spice.run(text, folder, expect=("noise_uv_rms",))


def shares(sizes, point, code, filtered, tmp_path):
    name = f"{'_'.join(map(str, point))}_{code}_{'filtered' if filtered else 'direct'}"
    total = noise(sizes, point, code, filtered, False, tmp_path / f"{name}_total")
    units = noise(sizes, point, code, filtered, True, tmp_path / f"{name}_units")
    return total, units, reference_share(total["noise_uv_rms"], units["noise_uv_rms"])


@pytest.fixture(scope="module")
def sizes():
    return final_sizes()


@pytest.mark.kit
def test_unfiltered_share_grows_with_the_code_difference(sizes, tmp_path):
    # Code 4 sets one unit of difference between the outputs, code 7 seven, so the common reference reads 7 times
    point = ("tt", "nom", 27)
    _, units4, four = shares(sizes, point, 4, False, tmp_path)
    _, units7, seven = shares(sizes, point, 7, False, tmp_path)
    print(f"tt 27 C, direct gate line: units alone {units4['noise_uv_rms']:.1f} and {units7['noise_uv_rms']:.1f} uV, "
          f"reference share {four:.1f} uV at code 4 and {seven:.1f} uV at code 7, ratio {seven / four:.2f}")
    assert units4["noise_uv_rms"] == pytest.approx(units7["noise_uv_rms"], rel=0.01)
    assert seven / four == pytest.approx(7.0, rel=0.05)
    assert seven > BUDGET_UV["DAC reference at code 7"]


FILTER_POINTS = [("tt", "nom", 27), ("ss", "high", 85), ("ss", "low", 85), ("ff", "high", 85), ("ff", "low", 85),
                 ("ss", "high", -40), ("ff", "low", -40)]


@pytest.mark.kit
@pytest.mark.parametrize("point", FILTER_POINTS)
def test_filter_brings_the_code_7_share_within_its_line(sizes, point, tmp_path):
    total, units, share = shares(sizes, point, 7, True, tmp_path)
    print(f"{' '.join(map(str, point))}: code 7 share {share:.2f} uV filtered ({total['filter_gohm']:.2f} GOhm, line "
          f"{total['filter_offset_uv']:.3f} uV off the diode), units alone {units['noise_uv_rms']:.1f} uV")
    assert share <= BUDGET_UV["DAC reference at code 7"]
    assert abs(total["filter_offset_uv"]) < 100


@pytest.mark.kit
def test_filter_corner_by_hand(sizes, tmp_path):
    # 1 / (2 pi R C) with the simulated stack and 2 fF/um2 of MIM: under 1 kHz by far
    total = noise(sizes, ("ff", "low", 85), 7, True, False, tmp_path / "corner")
    capacitance = REFERENCE_FILTER.cap_side_um**2 * tech.MIM_CAP_F_PER_UM2
    corner = 1 / (2 * 3.141592653589793 * total["filter_gohm"] * 1e9 * capacitance)
    print(f"filter: {total['filter_gohm']:.2f} GOhm and {capacitance * 1e12:.2f} pF, corner {corner:.1f} Hz")
    assert corner < 1e3


def test_budget_lines_by_hand():
    # sqrt(20^2 + 45^2 + 15^2 + 25^2 + 40^2) = sqrt(4875) = 69.82 uV, under the 70 uV row at 85 C
    assert budget_total() == pytest.approx(69.821, abs=1e-3)
    assert budget_total() < 70


@pytest.mark.parametrize("total, units, message", [
    (50.0, 58.0, "make more noise than the whole"),
    (float("nan"), 1.0, "not a finite figure"),
    (-1.0, 0.0, "not a finite figure"),
    ("60", 1.0, "not a finite figure"),
])
def test_garbled_share_inputs_fail(total, units, message):
    with pytest.raises(ValueError, match=message):
        reference_share(total, units)


def test_share_by_hand():
    assert reference_share(62.676, 58.495) == pytest.approx((62.676**2 - 58.495**2) ** 0.5)
    assert reference_share(58.5, 58.5) == 0.0


def test_code_outside_the_array_fails():
    sizes = SimpleNamespace(dac=SimpleNamespace(units=7), bank=None)
    for code in (-1, 8):
        with pytest.raises(ValueError, match="outside 0 to 7"):
            reference_noise_deck(sizes, code, BAND_HZ, 0.65, "test")
