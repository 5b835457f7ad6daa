#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop_measure.py   closed-loop bench figures from the transient
# ------------------------------------------------------------------------------

import math
import os
import sys
import warnings
from pathlib import Path

import numpy as np

PARAMETERS        = ("fref", "fprobe", "tswitch", "tstop", "vdd")
COLUMNS           = ("time", "si", "so", "vctrl", "isupply")

TRACK_SPAN        = 4e-6     # s, ending at tswitch
RIPPLE_SPAN       = 4e-6     # s, ending at tstop
SETTLE_SPAN       = 5e-6     # s, ending at tstop
LOCK_BAND         = 0.01     # of the final vctrl
POINTS_PER_PERIOD = 64       # of the highest tone in a DFT
CYCLE_TOLERANCE   = 1e-3     # cycles, for whole-period windows
STEP_BEFORE_SPAN  = 1e-6     # s, ending at the step
STEP_MIN_V        = 1e-3     # V, least vctrl step to judge


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------------

def read_parameters(path, names=PARAMETERS):
    if not path.is_file():
        raise MeasureError(f"{path} not found")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path.name} line {number}: expected 'name value', got {line.strip()!r}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: {fields[1]!r} is not a number") from None
    for name in names:
        if name not in values:
            raise MeasureError(f"{path.name}: parameter {name} missing")
        if not math.isfinite(values[name]):
            raise MeasureError(f"{path.name}: parameter {name} is not finite")
    return values


def first_bad_line(path, width):
    with path.open() as stream:
        stream.readline()
        for number, line in enumerate(stream, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                return number, f"{len(fields)} fields instead of {width}"
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    return number, f"{field!r} is not a number"
    return None, "unreadable data"


def read_columns(path):
    if not path.is_file():
        raise MeasureError(f"{path} not found")
    with path.open() as stream:
        names = stream.readline().split()
    if not names:
        raise MeasureError(f"{path.name}: no header line")
    for name in COLUMNS:
        if name not in names:
            raise MeasureError(f"{path.name}: column {name} missing from header")

    # loadtxt is fast but vague about where it failed, so rescan on error
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            table = np.loadtxt(path, skiprows=1, ndmin=2, comments=None)
    except ValueError:
        number, reason = first_bad_line(path, len(names))
        raise MeasureError(f"{path.name} line {number}: {reason}") from None
    if table.shape[0] < 2:
        raise MeasureError(f"{path.name}: fewer than two data rows")
    if table.shape[1] != len(names):
        raise MeasureError(f"{path.name}: {table.shape[1]} data columns under {len(names)} names")

    columns = {name: table[:, names.index(name)] for name in COLUMNS}
    for name, values in columns.items():
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path.name}: column {name} holds a non-finite value")
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path.name}: time is not increasing")
    return columns


# ------------------------------------------------------------------------------
# Windows and tones
# ------------------------------------------------------------------------------

def check_window(time, start, stop, what):
    slack = 1e-6 * (stop - start)
    if stop <= start or start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"data from {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us "
                           f"does not cover the {what} window {start * 1e6:.3f} to {stop * 1e6:.3f} us")


# Sample at cell centres so that no point falls on a window edge
def resample(time, values, start, stop, count):
    grid = start + (stop - start) * (np.arange(count) + 0.5) / count
    return grid, np.interp(grid, time, values)


def tone(grid, samples, frequency):
    ac = samples - samples.mean()
    return 2.0 / len(grid) * np.sum(ac * np.exp(-2j * np.pi * frequency * grid))


def window_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, values)
    return np.sum(0.5 * (levels[1:] + levels[:-1]) * np.diff(points)) / (stop - start)


def wrap_phase(degrees):
    return degrees - 360.0 * math.ceil(degrees / 360.0)


def phase(phasor):
    return math.degrees(np.angle(phasor))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def tracking_error(data, fref, tswitch):
    periods = math.floor(TRACK_SPAN * fref + 1e-9)
    if periods < 1:
        raise MeasureError(f"no whole fref period fits in {TRACK_SPAN * 1e6:g} us")
    start = tswitch - periods / fref
    check_window(data["time"], start, tswitch, "tracking")

    count = periods * POINTS_PER_PERIOD
    grid, si = resample(data["time"], data["si"], start, tswitch, count)
    _, so = resample(data["time"], data["so"], start, tswitch, count)
    phi = wrap_phase(phase(tone(grid, so, fref)) - phase(tone(grid, si, fref)))

    # Beyond -180 degrees no first-order all-pass fits, and the slave's own
    # 90-degree point lies far below fref. Report the range floor instead of failing.
    half = -phi / 2.0
    if half >= 90.0:
        return -100.0
    if half <= 0.0:
        raise MeasureError("slave shows no phase lag at fref")
    f90 = fref / math.tan(math.radians(half))
    return 100.0 * (f90 / fref - 1.0)


def lock_time(data, tstop):
    time, vctrl = data["time"], data["vctrl"]
    check_window(time, tstop - SETTLE_SPAN, tstop, "settling")
    final = window_mean(time, vctrl, tstop - SETTLE_SPAN, tstop)
    band = LOCK_BAND * abs(final)

    used = time <= tstop
    time, vctrl = time[used], vctrl[used]
    outside = np.nonzero(np.abs(vctrl - final) > band)[0]
    if len(outside) == 0:
        return 0.0

    # last sample out of band, then its crossing back into the band
    last = outside[-1]
    if last == len(time) - 1:
        return time[last] * 1e6
    edge = final + band if vctrl[last] > final else final - band
    share = (vctrl[last] - edge) / (vctrl[last] - vctrl[last + 1])
    return (time[last] + share * (time[last + 1] - time[last])) * 1e6


# Delay ripple from the probe tone
#
# A first-order all-pass with time constant RC has phase phi = -2 atan(w RC) and
# group delay tau_g = 2 RC / (1 + (w RC)^2). A small relative change d of RC moves
# the phase by dphi = -2 w RC d / (1 + (w RC)^2) = -w tau_g d. With x = w RC =
# tan(-phi/2), w tau_g = 2 x / (1 + x^2) = sin(-phi).
#
# A ripple d(t) = D sin(2 wref t + theta) thus phase-modulates the probe with index
# beta = D sin(-phi_p). Phase modulation puts sidebands C beta/2 e^(j theta) above
# and -C beta/2 e^(-j theta) below the carrier C, while amplitude modulation gives
# U = conj(L). U - conj(L) = beta e^(j theta) is therefore free of the AM part, and
# the peak-to-peak ripple of RC (and of the low-frequency delay 2 RC) is
# 2 D = 2 beta / sin(-phi_p).

def ripple_window(fref, fprobe):
    for periods in range(math.floor(RIPPLE_SPAN * fref + 1e-9), 0, -1):
        cycles = periods * fprobe / fref
        if abs(cycles - round(cycles)) < CYCLE_TOLERANCE and round(cycles) >= 1:
            return periods / fref
    raise MeasureError(f"no window within {RIPPLE_SPAN * 1e6:g} us holds whole periods of fref and fprobe")


def ripple(data, fref, fprobe, tstop):
    span = ripple_window(fref, fprobe)
    start = tstop - span
    check_window(data["time"], start, tstop, "ripple")

    upper = fprobe + 2.0 * fref
    lower = fprobe - 2.0 * fref
    count = math.ceil(span * upper * POINTS_PER_PERIOD)
    grid, si = resample(data["time"], data["si"], start, tstop, count)
    _, so = resample(data["time"], data["so"], start, tstop, count)

    carrier = tone(grid, so, fprobe)
    if abs(carrier) == 0.0:
        raise MeasureError("no probe tone on so")
    upper_band = tone(grid, so, upper)
    lower_band = tone(grid, so, abs(lower))
    if lower < 0:
        lower_band = np.conj(lower_band)

    beta = abs(upper_band / carrier - np.conj(lower_band / carrier))
    phi_probe = wrap_phase(phase(carrier) - phase(tone(grid, si, fprobe)))
    lag = math.sin(math.radians(-phi_probe))
    if lag <= 0.0:
        raise MeasureError(f"probe phase {phi_probe:.1f} deg is outside the all-pass range")
    return 100.0 * 2.0 * beta / lag


# Overshoot of vctrl after a step of fref, against the step's final size.
# The level before the step is the mean of the span just before it.
def step_overshoot(data, tstep, tstop):
    time, vctrl = data["time"], data["vctrl"]
    check_window(time, tstep - STEP_BEFORE_SPAN, tstop, "step")
    before = window_mean(time, vctrl, tstep - STEP_BEFORE_SPAN, tstep)
    final = window_mean(time, vctrl, tstop - SETTLE_SPAN, tstop)
    size = final - before
    if abs(size) < STEP_MIN_V:
        raise MeasureError(f"vctrl moved {size * 1e3:.3f} mV after the step, too little to judge")
    after = vctrl[(time > tstep) & (time <= tstop)]
    peak = after.max() if size > 0 else after.min()
    return 100.0 * max(0.0, (peak - final) / size)


def power(data, vdd, tstop):
    check_window(data["time"], tstop - SETTLE_SPAN, tstop, "power")
    return vdd * window_mean(data["time"], data["isupply"], tstop - SETTLE_SPAN, tstop) * 1e3


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def run_folder(arguments):
    if len(arguments) > 1:
        raise MeasureError("usage: loop_measure.py [run folder]")
    if arguments:
        return Path(arguments[0])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    raise MeasureError("SIGNOFF_DIR is not set and no run folder was given")


def measure(folder):
    values = read_parameters(folder / "loop.par")
    data = read_columns(folder / "loop.dat")
    fprobe = values["fprobe"]
    if fprobe < 0.0:
        raise MeasureError(f"fprobe {fprobe:g} is negative")
    if fprobe == 0.0 and abs(values["tswitch"] - values["tstop"]) > 1e-9 * values["tstop"]:
        raise MeasureError("a run without the probe must end its tracking window at tstop")

    figures = {
        "track_err_pct": tracking_error(data, values["fref"], values["tswitch"]),
        "lock_us":       lock_time(data, values["tstop"]),
    }
    # fprobe 0 marks a run without the probe
    if fprobe > 0.0:
        figures["ripple_pct"] = ripple(data, values["fref"], fprobe, values["tstop"])
    figures["power_mw"] = power(data, values["vdd"], values["tstop"])
    if values.get("fstep", 0.0) != 0.0:
        figures["step_overshoot_pct"] = step_overshoot(data, values["tstep"], values["tstop"])
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return figures


def main(arguments):
    try:
        figures = measure(run_folder(arguments))
    except (MeasureError, OSError, UnicodeDecodeError) as error:
        print(f"loop_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
