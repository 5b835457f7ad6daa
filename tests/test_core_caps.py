# ------------------------------------------------------------------------------
# test_core_caps.py   port capacitance of a known extracted netlist
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "core_caps.py"
KNOWN  = ROOT / "tests" / "cases" / "core_caps" / "known.spice"


def run(*arguments, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, env=env)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


# known sums
def test_known_netlist():
    result, figures = run(KNOWN)
    assert result.returncode == 0, result.stderr
    assert figures["mi_master_ff"] == pytest.approx(2.5)
    assert figures["mi_slave_ff"] == pytest.approx(1.5)
    assert figures["mo_master_ff"] == pytest.approx(3.75)
    assert figures["mo_slave_ff"] == pytest.approx(7.75)
    assert figures["mo_diff_ff"] == pytest.approx(4.0)
    assert figures["lp_diff_ff"] == pytest.approx(1.0)


def test_other_subcircuit_ignored():
    _, figures = run(KNOWN)
    assert figures["mi_master_ff"] < 100


# both orders
def test_difference_has_no_sign(tmp_path):
    swapped = KNOWN.read_text().replace("Cw2 si vss 1.5e-15", "Cw2 si vss 4.5e-15")
    (tmp_path / "swapped.spice").write_text(swapped)
    _, figures = run(tmp_path / "swapped.spice")
    assert figures["mi_diff_ff"] == pytest.approx(2.0)
    _, figures = run(KNOWN)
    assert figures["mi_diff_ff"] == pytest.approx(1.0)


def test_netlist_from_environment():
    environment = {"SIGNOFF_NETLIST": str(KNOWN), "PATH": "/usr/bin:/bin"}
    result, figures = run(env=environment)
    assert result.returncode == 0, result.stderr
    assert figures["mo_diff_ff"] == pytest.approx(4.0)


# broken inputs
@pytest.mark.parametrize("old, new", [
    ("Cw4 so vss 7.5e-15", "Cw4 so vss 7.5e-1x5"),
    ("Cw4 so vss 7.5e-15", "Cw4 so vss"),
    ("Cw2 si vss 1.5e-15\n", ""),
    (".ends section_core", ""),
    (".subckt section_core", ".subckt section_pair"),
    ("Cw4 so vss 7.5e-15", "Cw4 so vss 7.5e-15\n+ m=2"),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    broken = tmp_path / "broken.spice"
    broken.write_text(KNOWN.read_text().replace(old, new))
    result, figures = run(broken)
    assert result.returncode != 0
    assert not figures


def test_missing_netlist_fails(tmp_path):
    result, figures = run(tmp_path / "absent.spice")
    assert result.returncode != 0
    assert not figures
    result, figures = run(env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
