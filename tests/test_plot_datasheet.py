# ----------------------------------------------------------------------------
# test_plot_datasheet.py   Readers of the datasheet plot script
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plot_datasheet as plot  # noqa: E402


VALUES = """row,where,value,unit,netlist
tempco,tt vdd=2.0,18.8,ppm/C,schematic
tempco_mismatch,tt vdd=2.0 sample 2,150.0,ppm/C,schematic
tempco_mismatch,tt vdd=2.0 sample 10,40.0,ppm/C,schematic
tempco_mismatch,tt vdd=2.0 sample 1,20.0,ppm/C,schematic
vco_frequency,tt temp=70,91.5,kHz,schematic
vco_frequency,tt temp=0,70.25,kHz,schematic
vco_frequency,tt temp=35,80.0,kHz,schematic
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return str(path)


# ---- wrdata ----------------------------------------------------------------------

def test_wrdata_columns(tmp_path):
    path = write(tmp_path, "tempco.dat",
                 " temp_c vref_curve\n 0.0 0.97\n 70.0 0.98\n")
    data = plot.read_wrdata(path)
    assert data["temp_c"] == [0.0, 70.0]
    assert data["vref_curve"] == [0.97, 0.98]


@pytest.mark.parametrize("text", ["", " temp_c vref_curve\n", " a b\n 1 2\n 3\n", " a b\n 1 x\n"])
def test_wrdata_garbled_fails(tmp_path, text):
    with pytest.raises(ValueError):
        plot.read_wrdata(write(tmp_path, "bad.dat", text))


def test_wrdata_missing_fails(tmp_path):
    with pytest.raises(OSError):
        plot.read_wrdata(str(tmp_path / "none.dat"))


# ---- values.csv --------------------------------------------------------------------

def test_samples_in_sample_order(tmp_path):
    values = plot.read_values(write(tmp_path, "values.csv", VALUES))
    assert plot.samples(values, "tempco_mismatch") == [20.0, 150.0, 40.0]


def test_sweep_sorted_by_parameter(tmp_path):
    values = plot.read_values(write(tmp_path, "values.csv", VALUES))
    assert plot.sweep(values, "vco_frequency", "temp") == [(0.0, 70.25), (35.0, 80.0), (70.0, 91.5)]


def test_missing_row_fails(tmp_path):
    values = plot.read_values(write(tmp_path, "values.csv", VALUES))
    with pytest.raises(ValueError):
        plot.samples(values, "vco_mismatch")
    with pytest.raises(ValueError):
        plot.sweep(values, "vco_frequency", "vddl")


@pytest.mark.parametrize("text", ["", "a,b\n1,2\n", "row,where,value\nx,tt,abc\n"])
def test_values_garbled_fails(tmp_path, text):
    with pytest.raises(ValueError):
        plot.read_values(write(tmp_path, "values.csv", text))


# ---- run folders -------------------------------------------------------------------

def test_corner_file_skips_samples(tmp_path):
    write(tmp_path, "tempco/tt_vdd_2.0/tempco.dat", "x")
    write(tmp_path, "tempco/tt_vdd_2.0_sample_1/tempco.dat", "x")
    path = plot.corner_file(str(tmp_path), "tempco", "tt", "tempco.dat")
    assert path.endswith(os.path.join("tt_vdd_2.0", "tempco.dat"))


def test_corner_file_missing_fails(tmp_path):
    with pytest.raises(ValueError):
        plot.corner_file(str(tmp_path), "line", "slow", "line.dat")


def test_printed_samples_in_sample_order(tmp_path):
    write(tmp_path, "vco/tt_sample_10/run.log", "f_khz = 7.0e+01\n")
    write(tmp_path, "vco/tt_sample_2/run.log", "t_core_ok_us = 99\nf_khz = 8.5e+01\n")
    write(tmp_path, "vco/tt/run.log", "f_khz = 1.0e+02\n")
    write(tmp_path, "vco/slow_sample_1/run.log", "f_khz = 6.0e+01\n")
    assert plot.printed_samples(str(tmp_path), "vco", "f_khz", "tt") == [85.0, 70.0]
    assert plot.printed_samples(str(tmp_path), "vco", "f_khz", "slow") == [60.0]


@pytest.mark.parametrize("text", ["t_core_ok_us = 99\n", "f_khz = abc\n", "f_khz = 1\nf_khz = 2\n"])
def test_printed_samples_garbled_fails(tmp_path, text):
    write(tmp_path, "vco/tt_sample_1/run.log", text)
    with pytest.raises(ValueError):
        plot.printed_samples(str(tmp_path), "vco", "f_khz", "tt")


def test_printed_samples_missing_fails(tmp_path):
    with pytest.raises(ValueError):
        plot.printed_samples(str(tmp_path), "vco", "f_khz", "tt")
