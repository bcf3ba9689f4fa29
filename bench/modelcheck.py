#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.IGNORECASE)
MOS = re.compile(r"^sky130_fd_pr__(?:special_)?[np]fet_\w+$", re.IGNORECASE)
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+", re.IGNORECASE)
FATAL = re.compile(r"device instance m\.x(\d+)\.", re.IGNORECASE)


class CheckError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise CheckError(f"{where}: '{text}' is not a plain number")
    value = float(match.group(1))
    suffix = match.group(2)
    return value * SUFFIXES[suffix.lower()] if suffix else value


def logical_lines(text):
    """Netlist lines with their continuations joined, comments dropped."""
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CheckError(f"line {number_}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number_, line))
    return lines


def devices(text, name):
    """(model, W, L, nf) of every MOS instance, W and L in um, with the subcircuit it sits in."""
    found = []
    cell = None
    for number_, line in logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            cell = tokens[1]
            continue
        if head == ".ends":
            cell = None
            continue
        if not head.startswith("x"):
            continue
        models = [token for token in tokens[1:] if "=" not in token and MOS.match(token)]
        if not models:
            continue
        where = f"{name}:{number_}"
        params = {}
        for token in tokens[1:]:
            if "=" in token:
                key, value = token.split("=", 1)
                params[key.lower()] = value
        for key in ("w", "l"):
            if key not in params:
                raise CheckError(f"{where}: {tokens[0]} has no {key.upper()}")
        width = number(params["w"], where)
        length = number(params["l"], where)
        fingers = int(round(number(params.get("nf", "1"), where)))
        if fingers < 1:
            raise CheckError(f"{where}: {tokens[0]} has nf = {fingers}")
        found.append({"model": models[0].lower(), "w": width, "l": length, "nf": fingers,
                      "where": f"{where} {cell or 'top'}.{tokens[0]}"})
    return found


def kit_cells(text):
    return sorted({match.group(0).lower() for match in KIT_CELL.finditer(text)})


def kit_subcircuits(library_text, wanted):
    """The text of each wanted kit cell's subcircuit."""
    found = {}
    current = None
    body = []
    for raw in library_text.splitlines():
        tokens = raw.split()
        if tokens and tokens[0].lower() == ".subckt":
            current = tokens[1].lower()
            body = [raw]
        elif current:
            body.append(raw)
            if tokens and tokens[0].lower() == ".ends":
                if current in wanted:
                    found[current] = "\n".join(body)
                current = None
    missing = sorted(set(wanted) - set(found))
    if missing:
        raise CheckError(f"kit cells not in the kit's library: {', '.join(missing)}")
    return found


def sizes(instances):
    """One entry per model and finger size, with every place that uses it."""
    unique = {}
    for device in instances:
        key = (device["model"], round(device["w"] / device["nf"], 4), round(device["l"], 4))
        unique.setdefault(key, []).append(device["where"])
    return unique


def deck(header, entries):
    lines = ["model check", f".include {header}",
             "vdrain drain 0 0.9",
             "vgate gate 0 0.9",
             "vsupply supply 0 {vdd}"]
    for index, (model, width, length) in entries:
        if "pfet" in model:
            nodes = "drain gate supply supply"
        else:
            nodes = "drain gate 0 0"
        lines.append(f"x{index} {nodes} {model} W={width:g} L={length:g} nf=1")
    lines += [".control", "op", "print v(drain)", ".endc", ".end", ""]
    return "\n".join(lines)


def fatal_instances(log):
    """Indices of the instances that a log names in a fatal parameter check."""
    indices = {int(match.group(1)) for match in FATAL.finditer(log)}
    if re.search(r"^\s*fatal", log, re.IGNORECASE | re.MULTILINE) and not indices:
        raise CheckError("a fatal message names no device of the check")
    return indices


def check(header, unique, folder):
    """Runs the check until no fatal message is left; returns the failing sizes."""
    remaining = list(enumerate(sorted(unique)))
    failing = []
    # signoff's own start-up file turns the parameter check off, so these runs get one without it
    init = folder / "modelcheck_init"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset norefvalue\n")
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(init)}
    for attempt in range(len(remaining) + 1):
        path = folder / f"modelcheck{attempt}.sp"
        path.write_text(deck(header, remaining))
        run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                             env=environment)
        log = run.stdout + run.stderr
        (folder / f"modelcheck{attempt}.log").write_text(log)
        bad = fatal_instances(log)
        if not bad:
            if run.returncode != 0 or not re.search(r"^v\(drain\) = ", log, re.MULTILINE):
                raise CheckError(f"ngspice failed with no fatal parameter message, see {folder / path.name}")
            return failing
        failing += [key for index, key in remaining if index in bad]
        remaining = [(index, key) for index, key in remaining if index not in bad]
    raise CheckError("the check did not settle")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="BSIM parameter check of every MOS size in the simulated cells and hand-written netlists.")
    parser.add_argument("netlists", nargs="*", help="hand-written netlists above the listed cells")
    parser.add_argument("--kit-cells", required=True, help="the kit's standard-cell SPICE library")
    args = parser.parse_args(argv)

    try:
        names = {}
        for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not os.environ.get(variable):
                raise CheckError(f"{variable} is not set; run this through signoff")
            names[variable] = os.environ[variable]
        instances = []
        cells = set()
        for name in [names["SIGNOFF_NETLIST"]] + args.netlists:
            text = read(name)
            instances += devices(text, name)
            cells.update(kit_cells(text))
        for cell, body in kit_subcircuits(read(args.kit_cells), cells).items():
            instances += devices(body, cell)
        if not instances:
            raise CheckError("no MOS device found in the netlists")
        unique = sizes(instances)
        failing = check(names["SIGNOFF_HEADER"], unique, Path(names["SIGNOFF_DIR"]).resolve())
    except CheckError as error:
        print(f"modelcheck: {error}", file=sys.stderr)
        return 1

    print(f"sizes = {len(unique)}")
    print(f"fatal = {len(failing)}")
    for model, width, length in failing:
        places = unique[(model, width, length)]
        print(f"fatal size: {model} W {width:g} L {length:g}, {len(places)} instances, first {places[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
