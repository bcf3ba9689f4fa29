#!/usr/bin/env python3
import argparse
import re
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)$")
FAILURE = re.compile(r"^ +(fail|error) ")
PASSIVES = {None: "typical", "low": "low", "high": "high"}


class ReportError(Exception):
    pass


def corners(config):
    with open(config, "rb") as handle:
        table = tomllib.load(handle)
    found = table.get("corner", [])
    if not found:
        raise ReportError(f"{config} lists no [[corner]]")
    return found


def figures(spec, names):
    """Every 'name = number' that a run printed, keyed by bench.name, then by crossing."""
    values, order = {}, []
    for log in sorted(spec.glob("*/*/run.log")) + sorted(spec.glob("*/*/post.log")):
        bench, folder = log.parent.parent.name, log.parent.name
        crossing = next((name for name in names if folder == name or folder.startswith(name + "_")), None)
        if crossing is None:
            raise ReportError(f"run folder {log.parent} names no crossing of the configuration")
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if not match:
                continue
            key = f"{bench}.{match.group(1)}"
            if key not in values:
                values[key] = {}
                order.append(key)
            values[key][crossing] = match.group(2)
    return values, order


def report(config, out, log, command, commit=None):
    if not log.is_file():
        raise ReportError(f"no run log {log}")
    table = out / "spec" / "table.md"
    if not table.is_file() or not table.read_text().strip():
        raise ReportError(f"signoff wrote no table {table}")
    lines = log.read_text(errors="replace").splitlines()
    verdict = next((line for line in reversed(lines) if line.startswith("SIGNOFF ")), None)
    if verdict is None:
        raise ReportError(f"{log} ends with no SIGNOFF verdict")

    found = corners(config)
    names = [corner["name"] for corner in found]
    values, order = figures(out / "spec", names)
    failures = [line.strip() for line in lines if FAILURE.match(line)]

    text = ["# Crossings", "",
            "The shortest bench of each block runs once, outside CI, at the crossings that the "
            "specification's ranges of process, supply, temperature and passives allow. Each figure is on "
            "transistors, with stage_full extracted from its layout and every other block from its schematic, "
            "and with the trim code that trim/codes.spice gives the process.", "",
            f"This file was written by `python3 bench/crossings.py` from the run `{command}`"
            + (f" on commit {commit}" if commit else "") + f", whose log ends in {verdict}", "",
            "## Corners", "",
            "| Crossing | Process | Supply | Temperature | Resistors and capacitors |",
            "|---|---|---|---|---|"]
    for corner in found:
        text.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | "
                    f"{PASSIVES[corner.get('res')]} |")
    text += ["", "The power-down row runs every crossing at 85 C, as in the locked rows.", "",
             "## Figures by crossing", "",
             "Every figure that a bench printed, by crossing. A blank cell is a figure that the run did not "
             "print. A run that signoff voided (listed under Failures) can still have printed figures, which "
             "are then not judged.", "",
             "| Figure | " + " | ".join(names) + " |",
             "|---|" + "---|" * len(names)]
    for key in order:
        text.append(f"| {key} | " + " | ".join(values[key].get(name, "") for name in names) + " |")
    text += ["", "## Failures", ""]
    text += [f"- {failure}" for failure in failures] or ["None."]
    text += ["", "## Rows", "", table.read_text().rstrip(), ""]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the crossings record from a signoff run.")
    parser.add_argument("config", type=Path)
    parser.add_argument("out", type=Path, help="signoff's folder of the run")
    parser.add_argument("log", type=Path, help="the run's printed output")
    parser.add_argument("report", type=Path)
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--commit", help="the commit that the run simulated")
    args = parser.parse_args(argv)
    try:
        text = report(args.config, args.out, args.log, args.command, args.commit)
    except (ReportError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    args.report.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
