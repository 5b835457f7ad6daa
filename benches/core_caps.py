#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# core_caps.py   wiring capacitance of the extracted section pair
# ------------------------------------------------------------------------------
"""Prints the extracted wiring capacitance of each port pair of the master and
slave sections, and their difference, from the section_core subcircuit of the
netlist in $SIGNOFF_NETLIST or in the first argument."""

import os
import sys
from pathlib import Path

CELL  = "section_core"
PAIRS = (("mi", "si"), ("mo", "so"), ("xapm_lp", "xaps_lp"))


class NetlistError(Exception):
    pass


def cell_lines(text, cell=CELL):
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
        elif keyword == ".ends" and inside:
            return lines
        elif inside:
            lines.append(words)
    raise NetlistError(f"no complete subcircuit {cell}")


def node_capacitance(lines):
    """Sum of every capacitor on each node, in fF."""
    total = {}
    for words in lines:
        if words[0].startswith("+"):
            raise NetlistError(f"continuation line not read: {' '.join(words)}")
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise NetlistError(f"short capacitor line: {' '.join(words)}")
        try:
            farad = float(words[3])
        except ValueError:
            raise NetlistError(f"unreadable capacitance: {' '.join(words)}") from None
        if farad < 0:
            raise NetlistError(f"negative capacitance: {' '.join(words)}")
        for node in words[1:3]:
            total[node.lower()] = total.get(node.lower(), 0.0) + farad * 1e15
    return total


def figures(text):
    total = node_capacitance(cell_lines(text))
    printed = {}
    for master, slave in PAIRS:
        for node in (master, slave):
            if node not in total:
                raise NetlistError(f"no capacitance on {node}")
        name = master.removeprefix("xapm_")
        printed[f"{name}_master_ff"] = total[master]
        printed[f"{name}_slave_ff"] = total[slave]
        printed[f"{name}_diff_ff"] = abs(total[master] - total[slave])
    return printed


def main(arguments):
    path = arguments[0] if arguments else os.environ.get("SIGNOFF_NETLIST", "")
    try:
        if not path:
            raise NetlistError("no netlist given")
        printed = figures(Path(path).read_text())
    except (NetlistError, OSError, UnicodeDecodeError) as error:
        print(f"core_caps: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
