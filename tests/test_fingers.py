"""Finger plan tests."""

import pytest

from leida.sizing import fingers
from leida.sizing.fingers import FingerError, Row, plan_row, quantise
from leida.records import Device, OpampSizes
from tests.test_opamp import plain_opamp


def device(name, width, length=1.0, model="pfet_01v8"):
    return Device(name, model, "d", "g", "s", "b", width, length)


def test_matched_row_splits_the_width_into_equal_units():
    row = Row("pair", ("A", "B"), fingers=4, matched=True, reference_units=4)
    finger, units = plan_row(row, {"A": 214.58, "B": 214.58}, {"A": 1.0, "B": 1.0})
    print(finger, units)
    assert finger == pytest.approx(13.41)
    assert units == {"A": 4, "B": 4}


def test_ratioed_row_rounds_to_whole_units_of_the_reference():
    row = Row("source", ("MB", "MT", "M7"), fingers=1, matched=False)
    finger, units = plan_row(row, {"MB": 6.2, "MT": 79.97, "M7": 72.98}, dict.fromkeys(("MB", "MT", "M7"), 1.0))
    print(finger, units)
    assert finger == pytest.approx(6.2)
    assert units == {"MB": 1, "MT": 13, "M7": 12}


@pytest.mark.parametrize("width, fails", [(1.04 * 12.4, False), (1.06 * 12.4, True)])
def test_rounding_past_the_tolerance_fails(width, fails, monkeypatch):
    # 12.4 um is exactly two units of 6.2 um, so these are 4 % and 6 % past it with the reference kept whole
    monkeypatch.setattr(fingers, "REFERENCE_SPLITS", 1)
    row = Row("source", ("MB", "MT"), fingers=1, matched=False)
    lengths = {"MB": 1.0, "MT": 1.0}
    if fails:
        with pytest.raises(FingerError, match="MT moves"):
            plan_row(row, {"MB": 6.2, "MT": width}, lengths)
    else:
        assert plan_row(row, {"MB": 6.2, "MT": width}, lengths)[1]["MT"] == 2


@pytest.mark.parametrize("widths", [{"A": 10.0, "B": 10.5}, {"A": 10.5, "B": 10.0}])
def test_matched_devices_of_unequal_width_fail(widths):
    row = Row("pair", ("A", "B"), fingers=2, matched=True, reference_units=2)
    with pytest.raises(FingerError, match="unequal width"):
        plan_row(row, widths, {"A": 1.0, "B": 1.0})


def test_devices_of_unequal_length_fail():
    row = Row("pair", ("A", "B"), fingers=2, matched=True, reference_units=2)
    with pytest.raises(FingerError, match="unequal length"):
        plan_row(row, {"A": 10.0, "B": 10.0}, {"A": 1.0, "B": 0.5})


def test_a_device_missing_from_its_row_fails():
    row = Row("pair", ("A", "B"), fingers=2, matched=True, reference_units=2)
    with pytest.raises(FingerError, match="no device named B"):
        plan_row(row, {"A": 10.0}, {"A": 1.0})


def test_a_device_in_no_row_fails():
    amplifier = plain_opamp(devices=(device("MX", 5.0),))
    with pytest.raises(FingerError, match="MX belong to no row"):
        quantise(amplifier, log=print)


def test_quantised_widths_are_whole_fingers(proving_amplifier):
    for item in proving_amplifier.devices:
        row = fingers.row_of(item.name)
        finger = item.w_um / item.fingers
        print(item.name, item.fingers, finger)
        assert item.fingers % row.fingers == 0
        assert round(finger / 0.01) * 0.01 == pytest.approx(finger, abs=1e-9)


@pytest.fixture
def proving_amplifier():
    from tests.test_layout_opamp import proving_opamp
    return proving_opamp()


def test_quantising_twice_changes_nothing(proving_amplifier):
    again = quantise(proving_amplifier, log=print)
    assert again.devices == proving_amplifier.devices
    assert isinstance(again, OpampSizes)


def test_ratioed_row_splits_its_reference_until_the_ratio_holds():
    # 2.8 is 7 % from three units of the reference and 4.8 % from 8 units of a third of it
    row = Row("load", ("M11", "M3"), fingers=2, matched=False)
    finger, units = plan_row(row, {"M11": 5.76, "M3": 5.76 * 2.8}, {"M11": 1.0, "M3": 1.0})
    print(finger, units)
    assert finger == pytest.approx(0.96)
    assert units == {"M11": 3, "M3": 8}
