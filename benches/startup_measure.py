#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# startup_measure.py   lock time after a supply ramp
# ------------------------------------------------------------------------------
"""Prints lock_us, the time from the supply reaching 90 % to vctrl staying
within 1 % of its final value, from startup.par and startup.dat."""

import sys

import loop_measure


def measure(folder):
    values = loop_measure.read_parameters(folder / "startup.par", ("t90", "tstop"))
    data = loop_measure.read_columns(folder / "startup.dat")
    return loop_measure.lock_time(data, values["tstop"]) - values["t90"] * 1e6


def main(arguments):
    try:
        lock = measure(loop_measure.run_folder(arguments))
    except (loop_measure.MeasureError, OSError, UnicodeDecodeError) as error:
        print(f"startup_measure: {error}", file=sys.stderr)
        return 1
    print(f"lock_us = {lock:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
