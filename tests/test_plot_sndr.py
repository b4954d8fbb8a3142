# ----------------------------------------------------------------------------
# test_plot_sndr.py  SNDR rows read from signoff's values.csv
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import plot_sndr

HEADER = "row,where,value,unit,netlist\n"


def test_rows_sorted_by_corner_and_seed(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER
                    + "sndr_corners,fast sample 2,49.1,dB,schematic\n"
                    + "sndr_corners,fast sample 1,46.3,dB,schematic\n"
                    + "sndr_typ,typ,48.6,dB,schematic\n"
                    + "sndr_corners,typ sample 1,48.0,dB,schematic\n"
                    + "pd_current,fast,2.15,uA,schematic\n")
    runs = plot_sndr.read_sndr(str(path))
    assert list(runs) == ["typ", "fast"]
    assert runs["typ"] == [48.6, 48.0]
    assert runs["fast"] == [46.3, 49.1]


def test_unknown_corner_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "sndr_corners,hot sample 1,48.0,dB,schematic\n")
    with pytest.raises(ValueError):
        plot_sndr.read_sndr(str(path))


def test_no_sndr_rows_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "pd_current,fast,2.15,uA,schematic\n")
    with pytest.raises(ValueError):
        plot_sndr.read_sndr(str(path))


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "sndr_typ,typ,about 48,dB,schematic\n")
    with pytest.raises(ValueError):
        plot_sndr.read_sndr(str(path))
