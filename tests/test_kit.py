"""Kit model data tests."""

import shutil

import pytest

from tests import conftest

from leida import kit

KIT = conftest.KIT


def copy_kit(tmp_path):
    continuous = KIT / "libs.tech/combined/continuous"
    target = tmp_path / "nokit/libs.tech/combined/continuous"
    target.mkdir(parents=True)
    for name in ("models_global.spice", "models_fet.spice"):
        shutil.copy(continuous / name, target / name)
    return tmp_path / "nokit", target


def test_nfet_mismatch_constant():
    mismatch = kit.nfet_mismatch(KIT)
    assert mismatch.avt_v_um == pytest.approx(3.356e-3)

    # Check the model's geometry factor by hand on a large and a narrow device
    factor = (0.008 * 8 / 100 + 0.992) * (0.035 * 7 / 100 + 0.965) * (0.001 * 56 / 1e4 + 0.999)
    assert mismatch.sigma_vt(100, 100) == pytest.approx(3.356e-3 * factor / 100, rel=1e-9)
    assert mismatch.sigma_vt(1.01, 8.97) > 1.2 * 3.356e-3 / (1.01 * 8.97) ** 0.5


def test_missing_model_file_fails(tmp_path):
    root, target = copy_kit(tmp_path)
    (target / "models_global.spice").unlink()
    with pytest.raises(kit.KitError, match="missing"):
        kit.nfet_mismatch(root)


def test_garbled_mismatch_line_fails(tmp_path):
    root, target = copy_kit(tmp_path)
    path = target / "models_global.spice"
    path.write_text(path.read_text().replace("sw_mm_vth0_sky130_fd_pr__nfet_01v8 =", "sw_mm_vth0_garbled ="))
    with pytest.raises(kit.KitError, match="VT matching"):
        kit.nfet_mismatch(root)


def test_unexpected_delvto_expression_fails(tmp_path):
    root, target = copy_kit(tmp_path)
    path = target / "models_fet.spice"
    text = path.read_text().replace("(0.008*8/l+0.992)", "(0.008*8/l+__import__)", 1)
    path.write_text(text)
    with pytest.raises(kit.KitError, match="unexpected delvto"):
        kit.nfet_mismatch(root)
