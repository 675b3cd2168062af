# ==============================================================================
# test_datasheet.py
# Characteristics table from sign-off values
# ==============================================================================

import pytest

from figring import datasheet


def test_worst_under_a_maximum_and_over_a_minimum_in_both_orders():
    assert datasheet.worst([3.2, 3.7], None, 3.75) == 3.7
    assert datasheet.worst([3.7, 3.2], None, 3.75) == 3.7
    assert datasheet.worst([4.6, 4.3], 4.25, None) == 4.3
    assert datasheet.worst([4.3, 4.6], 4.25, None) == 4.3
    assert datasheet.worst([3.99, 4.02], 3.975, 4.025) == 4.02
    assert datasheet.worst([4.02, 3.99], 3.975, 4.025) == 4.02
    assert datasheet.worst([4.0, 3.99, 4.01], 3.975, 4.025) == 3.99


def test_values_are_read_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nband_low,ss_cold temp=105 vdd=1.26,3.70,GHz,x\n"
                    "band_low,ss_cold temp=-40 vdd=1.14,3.10,GHz,x\n")
    assert datasheet.read(path) == {("band_low", "ss_cold"): [3.70, 3.10]}


def test_a_garbled_value_is_refused(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nband_low,tt,three,GHz,x\n")
    with pytest.raises(ValueError, match="three"):
        datasheet.read(path)


def test_an_empty_file_is_refused(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError, match="no values"):
        datasheet.read(path)


def test_every_row_has_a_limit():
    bounds = datasheet.limits()
    assert all(row in bounds for row, _, _ in datasheet.ROWS)
