# ==============================================================================
# test_plot_datasheet.py                datasheet plots from records and values
# ==============================================================================

import pytest

from model import measure, plot_datasheet


def write(path, text):
    path.write_text(text)
    return str(path)


def test_rows_skip_comments(tmp_path):
    path = write(tmp_path / "a.csv", "# generated\ncorner,range\ntt,l\n")
    assert plot_datasheet.read_rows(path) == [{"corner": "tt", "range": "l"}]


def test_figure_by_corner_reads_each_corner(tmp_path):
    path = write(tmp_path / "values.csv",
                 "row,where,value,unit,netlist\n"
                 "supply_shift_l,tt,0.43,%,schematic\n"
                 "supply_shift_l,ff_hot,0.30,%,schematic\n"
                 "supply_shift_h,tt,0.07,%,schematic\n")
    values = plot_datasheet.read_rows(path)
    assert plot_datasheet.figure_by_corner(values, "supply_shift_l") == {
        "tt": 0.43, "ff_hot": 0.30}


def test_missing_row_fails(tmp_path):
    path = write(tmp_path / "values.csv", "row,where,value,unit,netlist\npower,tt,12,uW,x\n")
    with pytest.raises(measure.MeasurementError):
        plot_datasheet.figure_by_corner(plot_datasheet.read_rows(path), "noise")


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(measure.MeasurementError):
        plot_datasheet.read_rows(str(tmp_path / "none.csv"))
    with pytest.raises(measure.MeasurementError):
        plot_datasheet.read_rows(write(tmp_path / "empty.csv", "# only a comment\n"))
