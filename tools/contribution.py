#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# contribution.py   per-device mismatch contributions to one bench figure
# ------------------------------------------------------------------------------
#
#   python3 tools/contribution.py RUN_DIR --figure pair_err_pct --under xdut.xpair
#       [--under PATH ...] [--param NAME=VALUE ...] [--fix PRINTED=NAME ...]
#       [--jobs 2] [--out DIR] [--title TEXT] [--table FILE]
#
# RUN_DIR is a finished run folder of `signoff sim` (run.sp and cells.spice).
# Every subcircuit instance is given its own copy of its definition, so that a
# device of the master and its twin in the slave are told apart. Each MOS device
# below an --under path is then run once with 1 mV in series with its gate, and
# its contribution is the change of the figure times its sigma Vt over 1 mV.
# --fix takes a figure that the finished run printed (a trim result, say) into
# the parameter NAME of every rerun, so that a trim search can be skipped.
# Only the threshold term of the kit's mismatch model is counted.

import argparse
import concurrent.futures
import math
import re
import subprocess
import sys
from pathlib import Path

OFFSET_V = 1e-3

# sigma Vt times sqrt(W L) in mV um, from the kit's hv mismatch parameters
AVT_MV_UM = {"sg13_hv_pmos": 4.5, "sg13_hv_nmos": 7.0}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


class ContributionError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ContributionError(f"{text!r} is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2)]
    return value


def logical_lines(text):
    """Joins continuation lines and drops comments and blank lines."""
    lines, control = [], False
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        keyword = line.split()[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif not control:
            line = re.split(r"\s\$\s|\s;", line, maxsplit=1)[0].rstrip()
        if line.lstrip().startswith("+"):
            if not lines:
                raise ContributionError("continuation line before any line")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line)
    return lines


def read_deck(run_dir):
    deck = run_dir / "run.sp"
    if not deck.is_file():
        raise ContributionError(f"{deck} not found")
    raw = deck.read_text().splitlines()
    if not raw:
        raise ContributionError(f"{deck} is empty")
    title, body = raw[0], "\n".join(raw[1:])
    expanded = []
    for line in logical_lines(body):
        match = re.match(r"^\s*\.include\s+\"?([^\s\"]+)\"?\s*$", line, re.I)
        if match and not Path(match.group(1)).is_absolute():
            included = run_dir / match.group(1)
            if not included.is_file():
                raise ContributionError(f"{included} not found")
            expanded.extend(logical_lines(included.read_text()))
        else:
            expanded.append(line)
    return title, expanded


def split_subcircuits(lines):
    """Returns the lines outside any subcircuit and the subcircuits by name."""
    top, subcircuits, current, control = [], {}, None, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
            top.append(line)
        elif control:
            top.append(line)
        elif keyword == ".subckt":
            if current is not None:
                raise ContributionError(f"nested .subckt {words[1]}")
            # ngspice keeps the first of two definitions, and so does this
            current = words[1].lower()
            if current in subcircuits:
                current = f"{current} (ignored)"
            subcircuits[current] = {"header": line, "body": []}
        elif keyword == ".ends":
            if current is None:
                raise ContributionError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            subcircuits[current]["body"].append(line)
        else:
            top.append(line)
    if current is not None:
        raise ContributionError(f"subcircuit {current} has no .ends")
    return top, subcircuits


def instance_model(line):
    """The model or subcircuit name of an X line: its last word without '='."""
    words = line.split()
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise ContributionError(f"instance without a model: {line}")
    return names[-1].lower()


def instance_parameters(line):
    parameters = {}
    for word in line.split()[1:]:
        if "=" in word:
            name, value = word.split("=", 1)
            parameters[name.lower()] = value
    return parameters


# ------------------------------------------------------------------------------
# Uniquified copy
# ------------------------------------------------------------------------------

class Netlist:
    """The deck with one subcircuit definition for every instance path."""

    def __init__(self, title, lines):
        self.title = title
        self.top, self.original = split_subcircuits(lines)
        self.copies = {}        # copy name -> {"header", "body"}
        self.devices = []       # (path, copy name, index in its body)
        control, redirected = False, []
        for line in self.top:
            keyword = line.split()[0].lower()
            if keyword in (".control", ".endc"):
                control = keyword == ".control"
            redirected.append(line if control else self._redirect(line, ""))
        self.top = redirected

    def _redirect(self, line, parent_path):
        if not line.lstrip()[0] in "xX":
            return line
        model = instance_model(line)
        name = line.split()[0].lower()
        path = f"{parent_path}.{name}" if parent_path else name
        if model in self.original:
            copy = self._copy(model, path)
            return re.sub(rf"(\s){re.escape(model)}(\s|$)", rf"\g<1>{copy}\g<2>",
                          line, count=1, flags=re.I)
        if model in AVT_MV_UM:
            self.devices.append((path, None, None))
        return line

    def _copy(self, model, path):
        name = f"u{len(self.copies)}_{model}"
        self.copies[name] = None
        definition = self.original[model]
        body = []
        for line in definition["body"]:
            before = len(self.devices)
            body.append(self._redirect(line, path))
            if len(self.devices) > before and self.devices[-1][1] is None:
                device_path = self.devices[-1][0]
                self.devices[-1] = (device_path, name, len(body) - 1)
        header = definition["header"].split()
        header[1] = name
        self.copies[name] = {"header": " ".join(header), "body": body}
        return name

    def text(self, offset_device=None, offset_v=OFFSET_V, parameters=None):
        copies = {name: {"header": c["header"], "body": list(c["body"])}
                  for name, c in self.copies.items()}
        if offset_device is not None:
            path, copy, index = offset_device
            line = copies[copy]["body"][index]
            words = line.split()
            gate = words[2]
            words[2] = "contribution_gate"
            copies[copy]["body"][index] = " ".join(words)
            copies[copy]["body"].append(f"Vcontribution contribution_gate {gate} {offset_v}")
        lines = [self.title]
        for line in self.top:
            if parameters and line.lower().startswith(".param"):
                line = override_parameters(line, parameters)
            lines.append(line)
            if line.lower().startswith(".end") and line.lower().strip() == ".end":
                lines.pop()
        originals = [d for name, d in self.original.items() if not name.endswith("(ignored)")]
        for definition in originals + list(copies.values()):
            lines.append(definition["header"])
            lines.extend(definition["body"])
            lines.append(".ends")
        lines.append(".end")
        return "\n".join(lines) + "\n"


def override_parameters(line, parameters):
    for name, value in parameters.items():
        line = re.sub(rf"(\b{re.escape(name)}\s*=\s*)(\{{[^}}]*\}}|[^\s]+)",
                      rf"\g<1>{value}", line, flags=re.I)
    return line


def device_sigma_mv(line):
    model = instance_model(line)
    parameters = instance_parameters(line)
    for name in ("w", "l"):
        if name not in parameters:
            raise ContributionError(f"device without {name}: {line}")
    width = spice_number(parameters["w"]) * 1e6
    length = spice_number(parameters["l"]) * 1e6
    copies = spice_number(parameters.get("m", "1"))
    return AVT_MV_UM[model] / math.sqrt(width * length * copies), width, length, copies


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_figure(output, figure):
    values = [float(m.group(2)) for m in map(FIGURE_LINE.match, output.splitlines())
              if m and m.group(1) == figure]
    if not values:
        raise ContributionError(f"figure {figure} not printed")
    value = values[-1]
    if not math.isfinite(value):
        raise ContributionError(f"figure {figure} is not finite")
    return value


def find_spiceinit(run_dir):
    """signoff keeps the OSDI loads in spice/.spiceinit of its run's folder."""
    for parent in run_dir.resolve().parents:
        candidate = parent / "spice" / ".spiceinit"
        if candidate.is_file():
            return candidate.read_text()
    raise ContributionError(f"no spice/.spiceinit above {run_dir}")


def run_deck(folder, text, figure, spiceinit):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ContributionError(f"ngspice exited {result.returncode} in {folder}")
    return read_figure(result.stdout, figure)


def measure(netlist, devices, figure, out, jobs, parameters, spiceinit):
    base = run_deck(out / "base", netlist.text(parameters=parameters), figure, spiceinit)

    def one(number_device):
        number, device = number_device
        path, copy, index = device
        text = netlist.text(device, parameters=parameters)
        try:
            return device, run_deck(out / f"d{number:03d}", text, figure, spiceinit), None
        except ContributionError as error:
            return device, None, str(error)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, enumerate(devices)))
    return base, results


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table_rows(netlist, base, results):
    rows = []
    for (path, copy, index), value, error in results:
        line = netlist.copies[copy]["body"][index]
        sigma, width, length, copies = device_sigma_mv(line)
        if error is None:
            per_mv = (value - base) / (OFFSET_V * 1e3)
            rows.append({"path": path, "w": width, "l": length, "m": copies,
                         "sigma_mv": sigma, "per_mv": per_mv,
                         "share": per_mv * sigma, "error": None})
        else:
            rows.append({"path": path, "w": width, "l": length, "m": copies,
                         "sigma_mv": sigma, "per_mv": None, "share": None,
                         "error": error})
    return rows


def group_sums(rows):
    groups = {}
    for row in rows:
        if row["share"] is None:
            continue
        group = row["path"].rsplit(".", 1)[0]
        groups[group] = groups.get(group, 0.0) + row["share"] ** 2
    return {group: math.sqrt(total) for group, total in groups.items()}


def format_table(title, figure, base, rows):
    lines = [title, "",
             f"Figure {figure}, nominal {base:.4f}. Each share is the change for 1 mV",
             "in series with the gate times the device's sigma Vt.", ""]
    header = f"{'device':44s} {'W um':>7s} {'L um':>6s} {'m':>3s} {'sVt mV':>7s} {'per mV':>9s} {'share':>8s}"
    rule = "=" * 44 + " " + " ".join("=" * n for n in (7, 6, 3, 7, 9, 8))
    lines += [rule, header, rule]
    ordered = sorted(rows, key=lambda r: -abs(r["share"]) if r["share"] is not None else -1e9)
    for row in ordered:
        if row["share"] is None:
            lines.append(f"{row['path']:44s} {row['w']:7.2f} {row['l']:6.2f} {row['m']:3.0f} "
                         f"{row['sigma_mv']:7.3f} {'failed':>9s} {'failed':>8s}")
        else:
            lines.append(f"{row['path']:44s} {row['w']:7.2f} {row['l']:6.2f} {row['m']:3.0f} "
                         f"{row['sigma_mv']:7.3f} {row['per_mv']:9.4f} {row['share']:8.4f}")
    lines.append(rule)
    lines += ["", "Quadrature sum by instance:", ""]
    sums = group_sums(rows)
    width = max([len(g) for g in sums] + [8])
    lines.append("=" * width + " " + "=" * 8)
    for group, total in sorted(sums.items(), key=lambda item: -item[1]):
        lines.append(f"{group:{width}s} {total:8.4f}")
    total = math.sqrt(sum(v ** 2 for v in sums.values()))
    lines.append(f"{'total':{width}s} {total:8.4f}")
    lines.append("=" * width + " " + "=" * 8)
    failed = [row["path"] for row in rows if row["share"] is None]
    if failed:
        lines += ["", f"Runs that failed and are not in the sums: {', '.join(failed)}"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="per-device mismatch contributions")
    parser.add_argument("run_dir", type=Path)
    parser.add_argument("--figure", required=True)
    parser.add_argument("--under", action="append", required=True)
    parser.add_argument("--param", action="append", default=[])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path)
    parser.add_argument("--title", default="Contribution table")
    parser.add_argument("--fix", action="append", default=[])
    parser.add_argument("--table", type=Path)
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= 8:
        parser.error("--jobs takes 1 to 8")
    return arguments


def main(argv=None):
    arguments = parse_arguments(argv)
    parameters = {}
    for item in arguments.param:
        if "=" not in item:
            raise ContributionError(f"--param {item!r} is not NAME=VALUE")
        name, value = item.split("=", 1)
        parameters[name] = value
    for item in arguments.fix:
        if "=" not in item:
            raise ContributionError(f"--fix {item!r} is not PRINTED=NAME")
        printed, name = item.split("=", 1)
        log = arguments.run_dir / "run.log"
        if not log.is_file():
            raise ContributionError(f"{log} not found")
        parameters[name] = repr(read_figure(log.read_text(), printed))
    title, lines = read_deck(arguments.run_dir)
    netlist = Netlist(title, lines)
    prefixes = [p.lower() for p in arguments.under]
    devices = [d for d in netlist.devices
               if d[1] is not None and any(d[0] == p or d[0].startswith(p + ".") for p in prefixes)]
    if not devices:
        raise ContributionError(f"no MOS device below {', '.join(arguments.under)}")
    out = arguments.out or arguments.run_dir / "contribution"
    spiceinit = find_spiceinit(arguments.run_dir)
    base, results = measure(netlist, devices, arguments.figure, out, arguments.jobs,
                            parameters, spiceinit)
    rows = table_rows(netlist, base, results)
    text = format_table(arguments.title, arguments.figure, base, rows)
    (out / "table.txt").write_text(text)
    print(text, end="")
    if arguments.table:
        arguments.table.write_text(text)
    return 1 if any(row["share"] is None for row in rows) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ContributionError as error:
        print(f"contribution: {error}", file=sys.stderr)
        sys.exit(2)
