"""Tests of tools/well_junctions.py: the layout script's well lines to junctions on the core's nodes."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import well_junctions as wj  # noqa: E402

LINES = ["tia_core: 80.00 x 40.00 um",
         "well nd: area = 120.5 um2, perimeter = 60 um",
         "well nl: area = 64 um2, perimeter = 40 um",
         "well vdd: area = 30 um2, perimeter = 30 um"]


def test_signal_wells_become_junctions_in_both_receivers():
    wells = wj.read_wells(LINES)
    assert wells == {"nd": (120.5, 60.0), "nl": (64.0, 40.0)}
    text = wj.include_text(wells)
    assert "xwell_xh_nd xh.xrx.xcore.xtia.nd 0 ddnwpsub ab=120.5p pb=60u" in text
    assert "xwell_xl_nl xl.xrx.xcore.xtia.nl 0 ddnwpsub ab=64p pb=40u" in text
    assert "vdd" not in text.split("\n", 1)[1]
    assert text.count("ddnwpsub") == 4


@pytest.mark.parametrize("bad", ["well nd: area = 12 um2", "well nd: area = x um2, perimeter = 40 um",
                                 "well nd: area = 12 um2, perimeter = 40"])
def test_garbled_well_line_fails(bad):
    with pytest.raises(wj.WellError):
        wj.read_wells([bad])


def test_no_signal_well_fails():
    with pytest.raises(wj.WellError):
        wj.read_wells(["tia_core: 80 x 40 um", "well vdd: area = 30 um2, perimeter = 30 um"])


def test_perimeter_too_short_for_its_area_fails():
    """A square of 100 um2 needs 40 um of perimeter; 20 um (a swapped or halved figure) cannot be."""
    with pytest.raises(wj.WellError):
        wj.read_wells(["well nd: area = 100 um2, perimeter = 20 um"])
    assert wj.read_wells(["well nd: area = 100 um2, perimeter = 40 um"]) == {"nd": (100.0, 40.0)}


def test_zero_area_and_duplicates_fail():
    with pytest.raises(wj.WellError):
        wj.read_wells(["well nd: area = 0 um2, perimeter = 40 um"])
    with pytest.raises(wj.WellError):
        wj.read_wells(["well nd: area = 100 um2, perimeter = 40 um"] * 2)
