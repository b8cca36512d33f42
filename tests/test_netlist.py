"""Netlister tests."""

from dataclasses import replace

import pytest

from leida.cells.dac import array_placement
from leida.netlist import writer
from leida.records import DacSizes
from leida.records import Sizes


def proving_sizes(subunit_w=1.01):
    dac = DacSizes(units=7, subunits=4, unit_current_a=7.142857e-6, largest_current_a=9.754e-6,
                   source_ratio=0.45, source_w_um=4 * subunit_w, source_l_um=8.97, subunit_w_um=subunit_w,
                   switch_w_um=1.0, switch_l_um=0.15, gm_over_id=5.15, avt_mv_um=3.356, sigma_vt_mv=0.676,
                   sigma_pct=0.348, vdsat_hot_v=0.437, vdsat_max_v=0.45)
    return Sizes(design="proving", dac=dac)


def test_unit_devices():
    text = writer.schematic("dac_unit", proving_sizes().dac, "designs/proving.toml")
    lines = text.splitlines()
    assert lines[0].startswith("* dac_unit")
    assert ".subckt dac_unit d db iop ion vbias vss" in lines
    assert "XMS sw vbias vss vss sky130_fd_pr__nfet_01v8 w=1.01 l=8.97" in lines
    assert "XMP iop d sw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15" in lines
    assert "XMN ion db sw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15" in lines


def test_array_counts_and_ports():
    text = writer.schematic("dac_array", proving_sizes().dac, "designs/proving.toml")
    lines = text.splitlines()
    header = next(line for line in lines if line.startswith(".subckt dac_array"))
    assert header.split()[2:] == [f"d{unit}" for unit in range(7)] + [f"db{unit}" for unit in range(7)] + [
        "iop", "ion", "vbias", "vss"]
    units = [line for line in lines if line.startswith("XU")]
    assert len(units) == 28
    for unit in range(7):
        assert sum(1 for line in units if line.split()[1] == f"d{unit}" and line.split()[2] == f"db{unit}") == 4
    assert sum(1 for line in lines if line.startswith("XD")) == 26


def test_netlist_follows_sizes_only():
    wide = writer.schematic("dac_unit", proving_sizes(subunit_w=2.02).dac, "designs/proving.toml")
    assert "w=2.02 l=8.97" in wide


def test_written_files(tmp_path):
    paths = writer.write_all(proving_sizes(), tmp_path, "designs/proving.toml")
    assert sorted(path.name for path in paths) == ["dac_array.spice", "dac_unit.spice"]
    assert ".include dac_unit.spice" in (tmp_path / "dac_array.spice").read_text()


def test_array_counts_come_from_the_placement():
    for units, subunits in ((7, 4), (3, 2), (1, 6)):
        dac = replace(proving_sizes().dac, units=units, subunits=subunits)
        lines = writer.schematic("dac_array", dac, "test").splitlines()
        placement = array_placement(units, subunits)
        dummies = sum(1 for line in lines if line.startswith("XD"))
        subunit_lines = sum(1 for line in lines if line.startswith("XU"))
        print(f"{units} units of {subunits}: {subunit_lines} sub-units, {dummies} dummies")
        assert dummies == len(placement.dummies()) == (units + 2) * (subunits + 2) - units * subunits
        assert subunit_lines == units * subunits


def test_flat_netlist_puts_the_unit_ahead_of_the_array():
    text = writer.flat("dac_array", proving_sizes(), "test")
    print(text[:200])
    assert ".include" not in text
    assert text.index(".subckt dac_unit ") < text.index(".subckt dac_array ")
    assert text.count(".subckt dac_unit ") == 1


# Fingered devices

def test_fingered_device_is_written_as_its_fingers():
    from leida.spice import elements
    from leida.records import Device
    lines = elements([Device("MT", "pfet_01v8", "tail", "ibias", "vdd", "vdd", 124.0, 1.0, 20),
                      Device("MB", "pfet_01v8", "ibias", "ibias", "vdd", "vdd", 6.2, 1.0, 1)], [])
    assert lines == ["XMT tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=1 m=20",
                     "XMB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=1"]


@pytest.mark.kit
def test_one_wide_device_takes_another_model_bin_than_its_fingers(tmp_path):
    # A 124 um PMOS source mirrored from a 6.2 um diode: written as one device it carries about 8 % less
    from leida import spice, tech
    from tests import conftest
    header = tech.corner_header(str(conftest.KIT), "ff", "low", "low", 85, 1.62)
    pfet = tech.model(tech.PFET)
    lines = ["* mirror written three ways", header, "Vdd vdd 0 1.62", "Ib g 0 10u",
             f"XMB g g vdd vdd {pfet} w=6.2 l=1",
             "Vw w 0 0.65", f"XW w g vdd vdd {pfet} w=124 l=1",
             "Vm m 0 0.65", f"XM m g vdd vdd {pfet} w=6.2 l=1 m=20",
             "Vf f 0 0.65"]
    lines += [f"XF{index} f g vdd vdd {pfet} w=6.2 l=1" for index in range(20)]
    lines += [".control", "op", "let wide = i(vw) * 1e6", "let times = i(vm) * 1e6", "let fingers = i(vf) * 1e6",
              "echo wide_ua = $&wide", "echo times_ua = $&times", "echo fingers_ua = $&fingers", ".endc", ".end", ""]
    figures = spice.run("\n".join(lines), tmp_path / "mirror", expect=("wide_ua", "times_ua", "fingers_ua"))
    print(f"ff_rc_low 85 C: one 124 um device {figures['wide_ua']:.2f} uA, m=20 {figures['times_ua']:.2f} uA, "
          f"20 fingers {figures['fingers_ua']:.2f} uA")
    assert figures["times_ua"] == pytest.approx(figures["fingers_ua"], rel=1e-6)
    assert figures["wide_ua"] < 0.95 * figures["fingers_ua"]
