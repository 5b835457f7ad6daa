#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossing.py   rerun a bench at a crossing of the corner ranges
# ------------------------------------------------------------------------------
#
#   python3 tools/crossing.py RUN_DIR --name fast_hot_low --process ff
#       --passives bcs --temp 105 --vdd 3.0 [--out DIR]
#
# RUN_DIR is a finished run folder of `signoff sim`. Its deck is copied with
# the kit's corner libraries, temperature and supply replaced, and run again.
# The figures it prints are passed through with the crossing's name in front.

import argparse
import re
import subprocess
import sys
from pathlib import Path

from contribution import ContributionError, find_spiceinit

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES  = {"typ": ("res_typ", "cap_typ"), "wcs": ("res_wcs", "cap_wcs"),
             "bcs": ("res_bcs", "cap_bcs")}
FIGURE    = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class CrossingError(Exception):
    pass


def rewrite_header(text, process, passives, temp, vdd):
    """Replaces the corner lines that signoff writes at the top of a deck."""
    resistor, capacitor = PASSIVES[passives]
    replacements = [
        (r"(cornerMOS[hl]v\.lib\s+)mos_\w+", rf"\g<1>mos_{process}"),
        (r"(cornerRES\.lib\s+)res_\w+", rf"\g<1>{resistor}"),
        (r"(cornerCAP\.lib\s+)cap_\w+", rf"\g<1>{capacitor}"),
        (r"^\.temp\s+\S+", f".temp {temp:g}"),
        (r"^\.param vdd=\S+", f".param vdd={vdd:g}"),
    ]
    for pattern, replacement in replacements:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count == 0:
            raise CrossingError(f"deck has no line matching {pattern}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="rerun a bench at a crossing")
    parser.add_argument("run_dir", type=Path)
    parser.add_argument("--name", required=True)
    parser.add_argument("--process", choices=PROCESSES, required=True)
    parser.add_argument("--passives", choices=sorted(PASSIVES), required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--out", type=Path)
    arguments = parser.parse_args(argv)

    deck = arguments.run_dir / "run.sp"
    if not deck.is_file():
        raise CrossingError(f"{deck} not found")
    out = arguments.out or arguments.run_dir.parent / f"crossing_{arguments.name}"
    out.mkdir(parents=True, exist_ok=True)
    for name in ("cells.spice",):
        source = arguments.run_dir / name
        if source.is_file():
            (out / name).write_text(source.read_text())
    try:
        (out / ".spiceinit").write_text(find_spiceinit(arguments.run_dir))
    except ContributionError as error:
        raise CrossingError(str(error)) from None
    (out / "run.sp").write_text(rewrite_header(deck.read_text(), arguments.process,
                                               arguments.passives, arguments.temp,
                                               arguments.vdd))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True)
    (out / "run.log").write_text(result.stdout + result.stderr)
    figures = [m.groups() for m in map(FIGURE.match, result.stdout.splitlines()) if m]
    if result.returncode != 0 or not figures:
        raise CrossingError(f"run failed or printed no figure, see {out / 'run.log'}")
    for name, value in figures:
        print(f"{arguments.name} {name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        print(f"crossing: {error}", file=sys.stderr)
        sys.exit(2)
