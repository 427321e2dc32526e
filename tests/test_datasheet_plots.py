"""Tests of the datasheet's results table."""
import pytest

from scripts.datasheet_plots import corner_text, read_values, results_table


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_samples_give_their_range(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                 "inl_raw,tt sample 2,1.5,LSB,extracted\n"
                 "inl_raw,tt sample 1,0.75,LSB,extracted\n"
                 "lsb,ss_cold,12.88,ps,extracted\n")
    values = read_values(path)
    assert corner_text(values, "inl_raw", "tt") == "0.75 to 1.5"
    assert corner_text(values, "lsb", "ss_cold") == "12.88"
    assert corner_text(values, "lsb", "tt") == ""


def test_table_holds_each_corner_in_its_column(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                 "lsb,ff_hot,11.3,ps,extracted\nlsb,tt,12.0,ps,extracted\n")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "lsb"\nfigure = "line.lsb_ps"\nmin = 9\nmax = 30\n'
                      'unit = "ps"\nabout = "LSB"\n')
    table = results_table(read_values(path), limits)
    assert "| lsb | LSB | 9 to 30 | ps | 12 |  | 11.3 |" in table


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nlsb,tt,twelve,ps,extracted\n")
    with pytest.raises(ValueError):
        read_values(path)


def test_empty_file_fails(tmp_path):
    with pytest.raises(ValueError):
        read_values(write(tmp_path, "row,where,value,unit,netlist\n"))
