"""Parasitics table tests."""

import pytest

from leida.parasitics import ParasiticsError, node_capacitance, read_values, table, worst
from tests.test_wiring import EXTRACTED, SCHEMATIC

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_a_point_keeps_the_worst_of_its_values(tmp_path):
    values = read_values(write(tmp_path, ["opamp_phase_margin,tt temp=27,61,deg,layout",
                                          "opamp_phase_margin,tt temp=27,58,deg,layout",
                                          "frontend_current,tt temp=27,0.4,mA,layout",
                                          "frontend_current,tt temp=27,0.5,mA,layout"]))
    print(values)
    assert values["opamp_phase_margin"]["tt temp=27"] == 58
    assert values["frontend_current"]["tt temp=27"] == 0.5


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_point_in_either_order(order):
    figures = {"a": 61.0, "b": 55.0}
    values = {point: figures[point] for point in order}
    assert worst(values, min) == ("b", 55.0)
    assert worst(values, max) == ("a", 61.0)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ParasiticsError, match="reads 'nan-ish'"):
        read_values(write(tmp_path, ["opamp_phase_margin,tt temp=27,nan-ish,deg,layout"]))


def test_missing_values_fail(tmp_path):
    with pytest.raises(ParasiticsError, match="no values"):
        read_values(tmp_path / "absent.csv")


def test_row_missing_from_a_run_fails():
    with pytest.raises(ParasiticsError, match="missing from a run"):
        table({}, {}, {}, {}, "test")


def test_node_capacitance_adds_both_ends():
    nodes = node_capacitance(EXTRACTED, SCHEMATIC, nodes=("d1", "tail"))
    assert nodes["d1"] == pytest.approx(4.0e-14) and nodes["tail"] == pytest.approx(1.5e-14)
