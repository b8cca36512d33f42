"""Kit model data tests."""

import shutil

import pytest

from tests import conftest

from leida import kit, spice, tech

KIT = conftest.KIT


def copy_kit(tmp_path):
    continuous = KIT / "libs.tech/combined/continuous"
    target = tmp_path / "nokit/libs.tech/combined/continuous"
    target.mkdir(parents=True)
    for name in ("models_global.spice", "models_fet.spice"):
        shutil.copy(continuous / name, target / name)
    return tmp_path / "nokit", target


@pytest.mark.kit
def test_nfet_mismatch_constant():
    mismatch = kit.nfet_mismatch(KIT)
    assert mismatch.avt_v_um == pytest.approx(3.356e-3)

    # Check the model's geometry factor by hand on a large and a narrow device
    factor = (0.008 * 8 / 100 + 0.992) * (0.035 * 7 / 100 + 0.965) * (0.001 * 56 / 1e4 + 0.999)
    assert mismatch.sigma_vt(100, 100) == pytest.approx(3.356e-3 * factor / 100, rel=1e-9)
    assert mismatch.sigma_vt(1.01, 8.97) > 1.2 * 3.356e-3 / (1.01 * 8.97) ** 0.5


@pytest.mark.kit
def test_missing_model_file_fails(tmp_path):
    root, target = copy_kit(tmp_path)
    (target / "models_global.spice").unlink()
    with pytest.raises(kit.KitError, match="missing"):
        kit.nfet_mismatch(root)


@pytest.mark.kit
def test_garbled_mismatch_line_fails(tmp_path):
    root, target = copy_kit(tmp_path)
    path = target / "models_global.spice"
    path.write_text(path.read_text().replace("sw_mm_vth0_sky130_fd_pr__nfet_01v8 =", "sw_mm_vth0_garbled ="))
    with pytest.raises(kit.KitError, match="VT matching"):
        kit.nfet_mismatch(root)


@pytest.mark.kit
def test_unexpected_delvto_expression_fails(tmp_path):
    root, target = copy_kit(tmp_path)
    path = target / "models_fet.spice"
    text = path.read_text().replace("(0.008*8/l+0.992)", "(0.008*8/l+__import__)", 1)
    path.write_text(text)
    with pytest.raises(kit.KitError, match="unexpected delvto"):
        kit.nfet_mismatch(root)


# The model card's drift on res_xhigh_po

RESISTOR_DECK = """* one res_xhigh_po unit
{header}
Vr r 0 1
XR r 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10
.control
op
let resistance = -v(r) / i(vr)
echo resistance = $&resistance
.endc
.end
"""


def resistance(tmp_path, temp, drifted):
    header = tech.corner_header(str(KIT), "tt", "nom", "nom", temp, 1.62)
    deck = RESISTOR_DECK.format(header=header)
    if drifted:
        deck, moved = kit.with_drift(deck, KIT)
        assert moved == 1
    folder = tmp_path / f"{'drifted' if drifted else 'flat'}_{temp}"
    return spice.run(deck, folder, expect=("resistance",))["resistance"]


@pytest.mark.kit
def test_drift_rewrite_by_hand(tmp_path):
    # The resbody card at tt: tc1 = -1.47e-3 - 5e-7 * 2000 = -2.47e-3 /K, tc2 = 2.7e-6 /K2, about 27 C
    # -40 C: 1 + 2.47e-3 * 67 + 2.7e-6 * 67^2 = 1.177613; 85 C: 1 - 2.47e-3 * 58 + 2.7e-6 * 58^2 = 0.865823
    factors = {-40: 1.177613, 27: 1.0, 85: 0.865823}
    flat = {temp: resistance(tmp_path, temp, False) for temp in factors}
    for temp, factor in factors.items():
        drifted = resistance(tmp_path, temp, True)
        by_hand = flat[temp] * factor
        print(f"{temp:>3} C: flat {flat[temp]:.1f} ohm, drifted {drifted:.1f} ohm, by hand {by_hand:.1f} ohm")
        assert drifted == pytest.approx(by_hand, rel=0.005)
    assert resistance(tmp_path, -40, True) == pytest.approx(86.54e3, rel=0.005)
    assert resistance(tmp_path, 85, True) == pytest.approx(63.67e3, rel=0.005)

    # Hold the sign-off header's flat resistor against the drift
    assert flat[-40] == pytest.approx(flat[85], rel=1e-3)


@pytest.mark.kit
def test_drift_moves_every_width_and_leaves_other_devices():
    deck = "\n".join(["* drift names", "XA a 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=2",
                      "XB a b 0 sky130_fd_pr__res_xhigh_po_0p35 l=2", "XC b 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=9",
                      "XD b 0 0 sky130_fd_pr__res_high_po_0p35 l=2", "* sky130_fd_pr__res_xhigh_po in a comment",
                      ".end"])
    drifted, moved = kit.with_drift(deck, KIT)
    assert moved == 3
    assert "XA a 0 0 sky130_fd_pr__res_xhigh_po_drift w=0.35" in drifted
    assert "XB a b 0 sky130_fd_pr__res_xhigh_po_0p35_drift l=2" in drifted
    assert "XC b 0 0 sky130_fd_pr__res_xhigh_po_1p41_drift l=9" in drifted
    assert "XD b 0 0 sky130_fd_pr__res_high_po_0p35 l=2" in drifted
    assert "* sky130_fd_pr__res_xhigh_po in a comment" in drifted
    assert drifted.rstrip().endswith(".end")
    assert drifted.count(".subckt sky130_fd_pr__res_xhigh_po_0p35_drift ") == 1


@pytest.mark.parametrize("deck, message", [
    ("* no resistor\nR1 a 0 1k\n.end", "no sky130_fd_pr__res_xhigh_po instance"),
    ("* no end\nXA a 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=2", "no .end line"),
])
def test_drift_refuses_a_deck_it_cannot_serve(deck, message):
    with pytest.raises(kit.KitError, match=message):
        kit.with_drift(deck, KIT)


def copy_resistor_models(tmp_path):
    target = tmp_path / "nokit"
    for name in (tech.RESISTOR_MODELS, tech.RESISTOR_WRAPPERS):
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(KIT / name, target / name)
    return target


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("tc2 = 2.7e-6 tnom = 25", "tnom = 25"), "gives no tc2"),
    (lambda text: text.replace(".model resbody r", ".model resother r"), "no .model resbody card"),
    (lambda text: text.replace("rbody t1 t2 resbody", "rbody t1 t2 resother"), "no rbody instance"),
    (lambda text: text.replace(".ends sky130_fd_pr__res_xhigh_po\n", "\n"), "has no .ends"),
    (lambda text: text.replace(".subckt  sky130_fd_pr__res_xhigh_po r0", ".subckt  nokit_res r0"), "no subcircuit"),
])
@pytest.mark.kit
def test_garbled_resistor_model_fails(tmp_path, damage, message):
    root = copy_resistor_models(tmp_path)
    path = root / tech.RESISTOR_MODELS
    path.write_text(damage(path.read_text()))
    with pytest.raises(kit.KitError, match=message):
        kit.drifted_resistor(root)


@pytest.mark.kit
def test_missing_resistor_models_fail(tmp_path):
    root = copy_resistor_models(tmp_path)
    (root / tech.RESISTOR_WRAPPERS).unlink()
    with pytest.raises(kit.KitError, match="missing"):
        kit.drifted_resistor(root)
