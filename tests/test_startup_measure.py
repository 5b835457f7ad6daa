# ------------------------------------------------------------------------------
# test_startup_measure.py   start-up lock time on synthetic transients
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_loop_measure import COLUMNS, VFINAL, make_run, time_axis

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "startup_measure.py"
TSTOP  = 50e-6


def write_startup(folder, vctrl, time, t90=1.8e-6, names=COLUMNS, keys=("t90", "tstop"), tstop=TSTOP):
    _, columns = make_run(time, vctrl=vctrl)
    values = {"t90": t90, "tstop": tstop}
    (folder / "startup.par").write_text("".join(f"{key} {values[key]:G}\n" for key in keys))
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / "startup.dat", table, fmt="% .12e", header="  ".join(names), comments="")
    return folder


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


def ramp_to_final(time, reach):
    """vctrl rising linearly from 0 and entering the 1 % band at reach."""
    band_edge = 0.99 * VFINAL
    return np.where(time < reach, band_edge * time / reach, VFINAL)


@pytest.mark.parametrize("reach, t90", [(12e-6, 1.8e-6), (30e-6, 0.9e-6)])
def test_lock_counted_from_supply(tmp_path, reach, t90):
    time = time_axis(stop=TSTOP)
    result, figures = run(write_startup(tmp_path, ramp_to_final(time, reach), time, t90=t90))
    assert result.returncode == 0, result.stderr
    assert figures["lock_us"] == pytest.approx((reach - t90) * 1e6, abs=0.05)


@pytest.mark.parametrize("reach, settle", [(21.4e-6, 0.004), (12e-6, -0.004)])
def test_lock_in_short_run(tmp_path, reach, settle):
    tstop = 34e-6
    time = time_axis(stop=tstop)
    vctrl = ramp_to_final(time, reach)
    tail = time >= reach
    vctrl[tail] = VFINAL * (1.0 + settle * np.exp(-(time[tail] - reach) / 1.6e-6))
    result, figures = run(write_startup(tmp_path, vctrl, time, tstop=tstop))
    assert result.returncode == 0, result.stderr
    assert figures["lock_us"] == pytest.approx((reach - 1.8e-6) * 1e6, abs=0.05)


def test_late_glitch_wins_over_early_lock(tmp_path):
    time = time_axis(stop=TSTOP)
    vctrl = ramp_to_final(time, 10e-6)
    vctrl[(time > 33e-6) & (time < 34e-6)] = 0.5 * VFINAL
    result, figures = run(write_startup(tmp_path, vctrl, time))
    assert result.returncode == 0, result.stderr
    assert figures["lock_us"] == pytest.approx(34.0 - 1.8, abs=0.05)


def test_missing_ramp_time_fails(tmp_path):
    time = time_axis(stop=TSTOP)
    result, _ = run(write_startup(tmp_path, ramp_to_final(time, 10e-6), time, keys=("tstop",)))
    assert result.returncode != 0
    assert "t90" in result.stderr


def test_missing_data_fails(tmp_path):
    (tmp_path / "startup.par").write_text("t90 1.8e-06\ntstop 5e-05\n")
    result, _ = run(tmp_path)
    assert result.returncode != 0
