# ------------------------------------------------------------------------------
# test_crossing.py   tests of the corner-crossing rerun
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import crossing  # noqa: E402

HEADER = """* run at tt, 3.3 V, 27 C
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.option seed=1
.temp 27
.param vdd=3.3
.param fref=20e6
"""


def test_header_rewritten():
    text = crossing.rewrite_header(HEADER, "ff", "wcs", -20, 3.6)
    assert "cornerMOShv.lib mos_ff" in text and "cornerMOSlv.lib mos_ff" in text
    assert "res_wcs" in text and "cap_wcs" in text
    assert ".temp -20\n" in text and ".param vdd=3.6\n" in text
    assert ".param fref=20e6" in text


def test_passives_against_transistors_both_ways():
    slow = crossing.rewrite_header(HEADER, "ss", "bcs", 105, 3.0)
    fast = crossing.rewrite_header(HEADER, "ff", "wcs", -20, 3.6)
    assert "mos_ss" in slow and "res_bcs" in slow
    assert "mos_ff" in fast and "res_wcs" in fast


def test_deck_without_corner_lines_fails():
    with pytest.raises(crossing.CrossingError):
        crossing.rewrite_header("title\n.param vdd=3.3\n", "ss", "wcs", 105, 3.0)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(crossing.CrossingError):
        crossing.main([str(tmp_path), "--name", "x", "--process", "ss",
                       "--passives", "wcs", "--temp", "105", "--vdd", "3.0"])
