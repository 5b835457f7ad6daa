# ------------------------------------------------------------------------------
# test_loop_measure.py   closed-loop figures on synthetic transients
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT     = Path(__file__).resolve().parents[1] / "benches" / "loop_measure.py"
COLUMNS    = ("time", "si", "so", "vctrl", "isupply")
PARAMETERS = ("fref", "fprobe", "tswitch", "tstop", "vdd")

FREF       = 5e6
TSWITCH    = 40e-6
TSTOP      = 50e-6
STEP       = 1e-9
LEVEL      = 2.4      # V, si and so DC
SWING      = 0.03     # V, tone amplitude
VFINAL     = 1.6      # V, locked vctrl


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def allpass(frequency, f90):
    return -2.0 * np.arctan(frequency / f90)


def time_axis(stop=TSTOP, step=STEP, jitter=0.0, start=0.0, seed=7):
    count = int(1.2 * (stop - start) / step) + 2
    steps = step * (1.0 + jitter * np.random.default_rng(seed).uniform(-1.0, 1.0, count))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def settled(time, final=VFINAL):
    return np.full_like(time, final)


def make_run(time, fref=FREF, fprobe=None, tswitch=TSWITCH, tstop=TSTOP, vdd=3.3,
             f90=None, f90_early=None, track_phase=None,
             ripple_pct=0.0, am_index=0.0, vctrl=None, isupply=None):
    fprobe = 0.8 * fref if fprobe is None else fprobe
    f90 = fref if f90 is None else f90
    f90_early = 1.3 * f90 if f90_early is None else f90_early
    wref, wprobe = 2 * np.pi * fref, 2 * np.pi * fprobe

    # tracking, with a different slave before the tracking window
    before = time < tswitch if fprobe else np.full(time.shape, True)
    early = time < tswitch - 4e-6
    phase = np.where(early, allpass(fref, f90_early), allpass(fref, f90))
    if track_phase is not None:
        phase = np.where(early, phase, track_phase)
    si = np.where(before, np.cos(wref * time), np.cos(wprobe * time))

    # probe with PM and AM at 2 fref
    probe_phase = allpass(fprobe, f90)
    beta = ripple_pct / 100.0 / 2.0 * np.sin(-probe_phase)
    envelope = 1.0 + am_index * np.cos(2 * wref * time - 1.1)
    probe = envelope * np.cos(wprobe * time + probe_phase + beta * np.sin(2 * wref * time + 0.7))
    so = np.where(before, np.cos(wref * time + phase), probe)

    columns = {
        "time":    time,
        "si":      LEVEL + SWING * si,
        "so":      LEVEL + SWING * so,
        "vctrl":   settled(time) if vctrl is None else vctrl,
        "isupply": np.full_like(time, 0.8e-3) if isupply is None else isupply,
    }
    parameters = {"fref": fref, "fprobe": fprobe, "tswitch": tswitch, "tstop": tstop, "vdd": vdd}
    return parameters, columns


def write_run(folder, parameters, columns, names=COLUMNS):
    lines = [f"{name} {value:G}" for name, value in parameters.items()]
    (folder / "loop.par").write_text("\n".join(lines) + "\n")
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / "loop.dat", table, fmt="% .12e", delimiter="  ",
               header="  ".join(names), comments="")
    return folder


def measure(folder, environment=None):
    arguments = [sys.executable, str(SCRIPT)] + ([] if folder is None else [str(folder)])
    result = subprocess.run(arguments, capture_output=True, text=True, env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return result, figures


def figures_of(folder, parameters, columns):
    result, figures = measure(write_run(folder, parameters, columns))
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"track_err_pct", "lock_us", "ripple_pct", "power_mw"}
    return figures


def assert_fails(folder):
    result, _ = measure(folder)
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr


# ------------------------------------------------------------------------------
# Tracking error
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, expected", [(1.02, 2.0), (0.97, -3.0)])
@pytest.mark.parametrize("fref", [5e6, 6.3e6, 20e6])
def test_tracking_error(tmp_path, fref, ratio, expected):
    figures = figures_of(tmp_path, *make_run(time_axis(step=STEP * 5e6 / fref), fref=fref, f90=ratio * fref))
    assert figures["track_err_pct"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("ratio, expected", [(1.02, 2.0), (0.97, -3.0)])
def test_tracking_error_jittered_steps(tmp_path, ratio, expected):
    time = time_axis(jitter=0.6)
    assert np.ptp(np.diff(time)) > 0.5 * STEP
    figures = figures_of(tmp_path, *make_run(time, f90=ratio * FREF))
    assert figures["track_err_pct"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("ratio, expected", [(1.02, 2.0), (0.97, -3.0)])
@pytest.mark.parametrize("fref", [5e6, 20e6])
def test_tracking_without_probe(tmp_path, fref, ratio, expected):
    time = time_axis(stop=10e-6, step=STEP * 5e6 / fref)
    parameters, columns = make_run(time, fref=fref, fprobe=0.0, tswitch=10e-6, tstop=10e-6,
                                   f90=ratio * fref, f90_early=fref / ratio)
    result, figures = measure(write_run(tmp_path, parameters, columns))
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"track_err_pct", "lock_us", "power_mw"}
    assert figures["track_err_pct"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("degrees", [-200.0, 10.0])
def test_tracking_beyond_half_turn(tmp_path, degrees):
    parameters, columns = make_run(time_axis(), track_phase=np.radians(degrees))
    assert figures_of(tmp_path, parameters, columns)["track_err_pct"] == -100.0


# ------------------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------------------

def step_and_settle(time, rail):
    tail = 0.3 * np.exp(-(time - 5e-6) / 4e-6)
    sign = 1.0 if rail > VFINAL else -1.0
    return np.where(time < 5e-6, rail, VFINAL + sign * tail)


def glitches(time, *events):
    vctrl = settled(time)
    for at, size in events:
        vctrl = np.where((time > at - 20e-9) & (time <= at), VFINAL * (1.0 + size), vctrl)
    return vctrl


@pytest.mark.parametrize("rail", [0.0, 3.3])
@pytest.mark.parametrize("jitter", [0.0, 0.6])
def test_lock_time_from_rail(tmp_path, rail, jitter):
    time = time_axis(jitter=jitter)
    expected = 5.0 + 4.0 * np.log(0.3 / (0.01 * VFINAL))
    figures = figures_of(tmp_path, *make_run(time, vctrl=step_and_settle(time, rail)))
    assert figures["lock_us"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("events, expected", [
    (((12e-6, 0.05), (30e-6, 0.02)), 30.0),
    (((12e-6, 0.02), (30e-6, -0.05)), 30.0),
    (((12e-6, -0.05), (30e-6, 0.005)), 12.0),
    (((30e-6, 0.05),), 30.0),
    ((), 0.0),
])
def test_lock_time_picks_last_exit(tmp_path, events, expected):
    time = time_axis()
    figures = figures_of(tmp_path, *make_run(time, vctrl=glitches(time, *events)))
    assert figures["lock_us"] == pytest.approx(expected, abs=0.1)


# ------------------------------------------------------------------------------
# Delay ripple
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("probe_ratio", [0.8, 2.4])
@pytest.mark.parametrize("jitter", [0.0, 0.6])
def test_ripple_with_am(tmp_path, probe_ratio, jitter):
    time = time_axis(step=0.5e-9, jitter=jitter)
    parameters, columns = make_run(time, fprobe=probe_ratio * FREF, f90=1.02 * FREF,
                                   ripple_pct=0.40, am_index=0.004)
    assert figures_of(tmp_path, parameters, columns)["ripple_pct"] == pytest.approx(0.40, abs=0.01)


@pytest.mark.parametrize("probe_ratio", [0.8, 2.4])
def test_ripple_am_alone(tmp_path, probe_ratio):
    time = time_axis(step=0.5e-9)
    parameters, columns = make_run(time, fprobe=probe_ratio * FREF, am_index=0.004)
    assert figures_of(tmp_path, parameters, columns)["ripple_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("early, late", [(0.10, 0.40), (0.40, 0.10)])
def test_ripple_over_last_window(tmp_path, early, late):
    time = time_axis(step=0.5e-9)
    ripple_pct = np.where(time < TSTOP - 4e-6, early, late)
    parameters, columns = make_run(time, f90=1.02 * FREF, ripple_pct=ripple_pct, am_index=0.004)
    assert figures_of(tmp_path, parameters, columns)["ripple_pct"] == pytest.approx(late, abs=0.01)


def test_ripple_untrimmed_periods(tmp_path):
    fref = 6.3e6
    parameters, columns = make_run(time_axis(step=0.5e-9), fref=fref, ripple_pct=0.40, am_index=0.004)
    assert figures_of(tmp_path, parameters, columns)["ripple_pct"] == pytest.approx(0.40, abs=0.01)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("vdd", [3.0, 3.6])
def test_power_over_last_window(tmp_path, vdd):
    time = time_axis()
    isupply = np.where(time < 44.5e-6, 5e-3, 0.8e-3 + 0.2e-3 * np.cos(2 * np.pi * FREF * time))
    figures = figures_of(tmp_path, *make_run(time, vdd=vdd, isupply=isupply))
    assert figures["power_mw"] == pytest.approx(vdd * 0.8, abs=1e-3)


@pytest.mark.parametrize("early, late", [(5e-3, 0.8e-3), (0.4e-3, 1.1e-3)])
def test_power_without_probe(tmp_path, early, late):
    time = time_axis(stop=10e-6)
    isupply = np.where(time < 4.5e-6, early, late)
    parameters, columns = make_run(time, fprobe=0.0, tswitch=10e-6, tstop=10e-6, isupply=isupply)
    result, figures = measure(write_run(tmp_path, parameters, columns))
    assert result.returncode == 0, result.stderr
    assert figures["power_mw"] == pytest.approx(3.3 * late * 1e3, abs=1e-3)


# ------------------------------------------------------------------------------
# Inputs and failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fprobe, tswitch", [(0.0, 6e-6), (-4e6, 10e-6)])
def test_probe_settings_that_disagree(tmp_path, fprobe, tswitch):
    time = time_axis(stop=10e-6)
    parameters, columns = make_run(time, tswitch=10e-6, tstop=10e-6)
    parameters.update({"fprobe": fprobe, "tswitch": tswitch})
    assert_fails(write_run(tmp_path, parameters, columns))


def test_run_folder_from_environment(tmp_path):
    write_run(tmp_path, *make_run(time_axis()))
    result, figures = measure(None, dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert figures["power_mw"] == pytest.approx(3.3 * 0.8, abs=1e-3)


def test_no_run_folder(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result, _ = measure(None, environment)
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1


def test_missing_data_file(tmp_path):
    write_run(tmp_path, *make_run(time_axis()))
    (tmp_path / "loop.dat").unlink()
    assert_fails(tmp_path)


@pytest.mark.parametrize("key", PARAMETERS)
def test_missing_parameter(tmp_path, key):
    parameters, columns = make_run(time_axis())
    del parameters[key]
    assert_fails(write_run(tmp_path, parameters, columns))


def test_missing_column(tmp_path):
    write_run(tmp_path, *make_run(time_axis()), names=COLUMNS[:-1])
    assert_fails(tmp_path)


def test_garbled_data_line(tmp_path):
    write_run(tmp_path, *make_run(time_axis()))
    lines = (tmp_path / "loop.dat").read_text().splitlines()
    lines[1000] = lines[1000].replace("e-", "e-e", 1)
    (tmp_path / "loop.dat").write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path)


def test_short_data_line(tmp_path):
    write_run(tmp_path, *make_run(time_axis()))
    lines = (tmp_path / "loop.dat").read_text().splitlines()
    lines[1000] = lines[1000].rsplit(maxsplit=1)[0]
    (tmp_path / "loop.dat").write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path)


def test_garbled_parameter_line(tmp_path):
    write_run(tmp_path, *make_run(time_axis()))
    text = (tmp_path / "loop.par").read_text().replace("fref 5E+06", "fref 5E+06 Hz")
    (tmp_path / "loop.par").write_text(text)
    assert_fails(tmp_path)


@pytest.mark.parametrize("start, stop", [(0.0, 45e-6), (37e-6, TSTOP)])
def test_data_too_short(tmp_path, start, stop):
    write_run(tmp_path, *make_run(time_axis(start=start, stop=stop)))
    assert_fails(tmp_path)


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

def second_order_step(time, tstep, size, zeta, fn):
    wn = 2 * np.pi * fn
    wd = wn * np.sqrt(1 - zeta ** 2)
    t = np.clip(time - tstep, 0.0, None)
    response = 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    return VFINAL + size * response


@pytest.mark.parametrize("size", [0.02, -0.02])
@pytest.mark.parametrize("zeta", [0.3, 0.6])
def test_step_overshoot(tmp_path, size, zeta):
    time = time_axis()
    tstep = 10e-6
    parameters, columns = make_run(time, vctrl=second_order_step(time, tstep, size, zeta, 200e3))
    parameters.update({"fstep": 0.01, "tstep": tstep})
    result, figures = measure(write_run(tmp_path, parameters, columns))
    assert result.returncode == 0, result.stderr
    expected = 100 * np.exp(-zeta * np.pi / np.sqrt(1 - zeta ** 2))
    assert figures["step_overshoot_pct"] == pytest.approx(expected, rel=0.02)


def test_no_step_no_overshoot_figure(tmp_path):
    parameters, columns = make_run(time_axis())
    parameters.update({"fstep": 0.0, "tstep": 10e-6})
    figures = figures_of(tmp_path, parameters, columns)
    assert "step_overshoot_pct" not in figures


def test_step_too_small_fails(tmp_path):
    time = time_axis()
    parameters, columns = make_run(time, vctrl=second_order_step(time, 10e-6, 1e-4, 0.5, 200e3))
    parameters.update({"fstep": 0.01, "tstep": 10e-6})
    assert_fails(write_run(tmp_path, parameters, columns))
