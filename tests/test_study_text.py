"""Stability wording of the study."""

import pytest

from leida.report import study_cell
from leida.system.synthesis import stable_text


def test_stable_loop_at_the_floor_reads_stable():
    assert stable_text(0.0, 56.0, 56.0) == "stable to 0 dBFS"


@pytest.mark.parametrize("sndr", [55.99, -18.0])
def test_stable_loop_under_the_floor_says_so(sndr):
    text = stable_text(0.0, sndr, 56.0)
    print(text)
    assert text.startswith("stable to 0 dBFS, but") and "under the 56 dB floor" in text
    assert f"{sndr:.1f} dB" in text


def test_stable_loop_without_sndr_says_so():
    assert "no SNDR" in stable_text(-3.0, None, 56.0)


def cell(sndr, stable=True, stable_to=-0.5):
    return {"sndr_peak_db": sndr, "stable": stable, "stable_to_dbfs": stable_to}


@pytest.mark.parametrize("sndr, text", [
    (56.0, "56.0"),
    (55.99, "56.0, under the 56 dB floor"),
    (-18.0, "-18.0, under the 56 dB floor"),
])
def test_study_cell_marks_the_floor(sndr, text):
    assert study_cell(cell(sndr), 56.0) == text


def test_study_cell_of_a_partly_stable_column():
    assert study_cell(cell(50.0, stable=False, stable_to=-6.0), 56.0) == \
        "50.0, under the 56 dB floor (stable only to -6 dBFS)"


@pytest.mark.parametrize("stable_to, sndr", [(None, None), (-3.0, None)])
def test_study_cell_without_a_stable_run_reads_unstable(stable_to, sndr):
    assert study_cell(cell(sndr, stable=False, stable_to=stable_to), 56.0) == "unstable"
