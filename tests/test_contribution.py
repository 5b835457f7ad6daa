# ------------------------------------------------------------------------------
# test_contribution.py   tests of the mismatch contribution tool
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import contribution  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def pair_netlist():
    title, lines = contribution.read_deck(CASES / "contribution_pair")
    return contribution.Netlist(title, lines)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_spice_numbers():
    assert contribution.spice_number("24u") == pytest.approx(24e-6)
    assert contribution.spice_number("0.5u") == pytest.approx(0.5e-6)
    assert contribution.spice_number("3meg") == pytest.approx(3e6)
    assert contribution.spice_number("2") == 2.0
    with pytest.raises(contribution.ContributionError):
        contribution.spice_number("{w}")


def test_dollar_kept_in_control_block():
    lines = contribution.logical_lines(
        "X1 a b c d sg13_hv_nmos w=1u l=1u $ comment\n.control\nalter v1 = $&x\n.endc\n")
    assert lines[0] == "X1 a b c d sg13_hv_nmos w=1u l=1u"
    assert lines[2] == "alter v1 = $&x"


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(contribution.ContributionError):
        contribution.read_deck(tmp_path)


def test_unclosed_subcircuit_fails():
    with pytest.raises(contribution.ContributionError):
        contribution.split_subcircuits([".subckt cell a b", "X1 a b c d sg13_hv_nmos w=1u l=1u"])


def test_missing_include_fails(tmp_path):
    (tmp_path / "run.sp").write_text("title\n.include cells.spice\n.end\n")
    with pytest.raises(contribution.ContributionError):
        contribution.read_deck(tmp_path)


# ------------------------------------------------------------------------------
# Copies and offsets
# ------------------------------------------------------------------------------

def test_master_and_slave_devices_apart():
    netlist = pair_netlist()
    paths = [device[0] for device in netlist.devices]
    assert "xdut.xm.xm1" in paths and "xdut.xs.xm1" in paths
    copies = {device[1] for device in netlist.devices if device[0].endswith(".xm1")}
    assert len(copies) == 2


def test_offset_on_one_device_only():
    netlist = pair_netlist()
    device = next(d for d in netlist.devices if d[0] == "xdut.xs.xm1")
    text = netlist.text(device)
    assert text.count("contribution_gate") == 2
    assert "Vcontribution contribution_gate g 0.001" in text
    assert text.rstrip().endswith(".end")


def test_parameter_override():
    line = contribution.override_parameters(".param fref=20e6 vhold=1.4 trim=1", {"trim": "0"})
    assert line == ".param fref=20e6 vhold=1.4 trim=0"


# ------------------------------------------------------------------------------
# Sigma and sums
# ------------------------------------------------------------------------------

def test_sigma_from_area():
    sigma, *_ = contribution.device_sigma_mv("X1 d g s b sg13_hv_nmos w=4u l=4u")
    assert sigma == pytest.approx(7.0 / 4.0)
    sigma, *_ = contribution.device_sigma_mv("X1 d g s b sg13_hv_pmos w=24u l=1u m=2")
    assert sigma == pytest.approx(4.5 / math.sqrt(48.0))


def test_group_sums_in_quadrature():
    rows = [{"path": "a.x1", "share": 0.3}, {"path": "a.x2", "share": -0.4},
            {"path": "b.x1", "share": 0.1}, {"path": "b.x2", "share": None}]
    sums = contribution.group_sums(rows)
    assert sums["a"] == pytest.approx(0.5)
    assert sums["b"] == pytest.approx(0.1)


def test_figure_read_takes_the_named_value():
    output = "vhold_v = 1.2\npair_err_pct = -0.25\nother = 3\n"
    assert contribution.read_figure(output, "pair_err_pct") == -0.25
    with pytest.raises(contribution.ContributionError):
        contribution.read_figure(output, "missing_pct")
    with pytest.raises(contribution.ContributionError):
        contribution.read_figure("pair_err_pct = nan\n", "pair_err_pct")


def test_first_definition_kept():
    top, subcircuits = contribution.split_subcircuits(
        [".subckt cell a", "X1 a a a a sg13_hv_nmos w=1u l=1u", ".ends",
         ".subckt cell a", "X1 a a a a sg13_hv_nmos w=9u l=1u", ".ends"])
    assert "w=1u" in subcircuits["cell"]["body"][0]
