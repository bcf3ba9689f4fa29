#!/usr/bin/env python3
import argparse
import csv
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ALL_CODES = list(range(1, 8))
CORNERS = ["tt", "ss_cold", "ff_hot"]
ROWS = [("residue", "Residue error", "mV"),
        ("stability_dm", "Worst DM phase margin", "deg"),
        ("stability_cm", "Worst CM phase margin", "deg")]


def limits():
    with open(ROOT / "signoff" / "adc.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return {row["name"]: row for row in rows}


def read_values(path):
    """Figures by row, corner and code from signoff's values.csv, and the netlists they came from."""
    figures, netlists = {}, set()
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            netlists.add(record["netlist"])
            where = record["where"].split()
            corner = where[0]
            code = next((int(float(item.split("=")[1])) for item in where[1:]
                         if item.startswith("trim_override=")), None)
            try:
                figures[record["row"], corner, code] = float(record["value"])
            except ValueError:
                pass
    return figures, netlists


def run_figures(out, rows, codes):
    """Each run's own printed figures, from the post log in its folder, and the reason of a run without one.

    signoff leaves a row out of values.csv when any of its runs gives no figure, so the runs that did
    are read here."""
    figures, reasons = {}, {}
    for name in (name for name, _, _ in ROWS):
        bench, figure = rows[name]["figure"].split(".")
        for corner in CORNERS:
            for code in codes:
                found = list((out / "spec" / bench).glob(f"{corner}_trim_override_{code}*/post.log"))
                if not found:
                    continue
                lines = found[0].read_text().splitlines()
                for line in lines:
                    parts = line.split("=")
                    if len(parts) == 2 and parts[0].strip() == figure:
                        figures[name, corner, code] = float(parts[1])
                if (name, corner, code) not in figures:
                    messages = [line.split(":", 1)[1].strip() for line in lines if line.startswith(f"{bench}:")]
                    reasons[name, corner, code] = messages[0] if messages else "no figure in the post log"
    return figures, reasons


def tail_vdsat(out, codes):
    """Tail-device vdsat of ota_full in the amplifying phase at tt, which shows the code took effect."""
    result = {}
    for code in codes:
        found = list((out / "spec" / "loop").glob(f"tt_trim_override_{code}*/op_full_amplify.txt"))
        for line in found[0].read_text().splitlines() if found else []:
            name, value = line.split()
            if name == "xm11_vdsat":
                result[code] = abs(float(value)) * 1000
    return result


def cell(value, row, reason=None):
    if value is None:
        return f"no figure ({reason})" if reason else "no figure"
    text = f"{value:.3f}" if row["unit"] == "mV" else f"{value:.2f}"
    missed = ("max" in row and value > row["max"]) or ("min" in row and value < row["min"])
    return f"**{text} missed**" if missed else text


def write_report(path, codes, figures, netlists, vdsat, command, invocation, reasons=None, commit=None):
    rows = limits()
    lines = ["# Trim-code sweep", "",
             "Stage-one residue and the loop margins of both OTAs at every trim code that the trim "
             "procedure can write, at each corner, on transistors, with stage_full extracted from its layout "
             "as in signoff/adc.toml and every other block from its schematic "
             f"(signoff's netlist column reads {' and '.join(sorted(netlists))}). "
             "The tail currents scale "
             "as (8 + c)/12 with the code c, and every OTA budget must hold at code 1. "
             "A figure outside its row's limit is marked missed, and a run that gave no figure says so.", "",
             *([] if codes == ALL_CODES else
               [f"This record holds codes {', '.join(map(str, codes))} only. The other codes were not run.", ""]),
             f"The table was made by `{invocation}` (`make trim-sweep` runs every code)"
             f"{f' on commit {commit}' if commit else ''}, which runs "
             f"`{command}`. The trim_override given with --at takes the place of the code that "
             "trim/codes.spice gives the process. Where a run gives no figure, signoff leaves its row out of "
             "its table, so the figures of that row's other runs are read from their own post logs.", ""]
    for name, title, unit in ROWS:
        row = rows[name]
        bound = f"at most {row['max']}" if "max" in row else f"at least {row['min']}"
        lines += [f"## {title}", "", f"Limit {bound} {unit}.", "",
                  "| Code | " + " | ".join(CORNERS) + " |",
                  "|---|" + "---|" * len(CORNERS)]
        for code in codes:
            values = [cell(figures.get((name, corner, code)), row, (reasons or {}).get((name, corner, code)))
                      for corner in CORNERS]
            lines.append(f"| {code} | " + " | ".join(values) + " |")
        lines.append("")
    lines += ["## Tail current check", "",
              "The vdsat of ota_full's tail device in the amplifying phase at tt, from the loop runs, "
              "shows that each run took its own code.", "",
              "| Code | Tail vdsat (mV) |", "|---|---|"]
    lines += [f"| {code} | {vdsat[code]:.1f} |" if code in vdsat else f"| {code} | no figure |"
              for code in codes]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Residue and loop at trim codes 1 to 7 at every corner.")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--build", default="build/trim_sweep")
    parser.add_argument("--report", default="doc/trim_sweep.md")
    parser.add_argument("--codes", default=",".join(map(str, ALL_CODES)), help="codes to run, for example 1,7")
    args = parser.parse_args(argv)
    codes = sorted(int(code) for code in args.codes.split(","))
    if not codes or any(code not in ALL_CODES for code in codes):
        parser.error(f"codes must be among {ALL_CODES}")

    out = (ROOT / args.build).resolve() / "run"

    command = ["signoff", "sim", "signoff/adc.toml", "residue", "loop", "--corner", ",".join(CORNERS),
               "--samples", "0", "--at", f"trim_override={','.join(map(str, codes))}", "-j", str(args.jobs), "--out", str(out)]
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    commit = head.stdout.strip() if head.returncode == 0 else None
    status = subprocess.run(command, cwd=ROOT).returncode

    values = out / "spec" / "values.csv"
    if not values.exists():
        print(f"trim sweep: signoff wrote no {values} (exit {status})", file=sys.stderr)
        return 1
    shown = " ".join(command[:-2] + ["--out", "build/trim_sweep/run"])
    invocation = " ".join(["python3 trim/sweep.py"] + list(sys.argv[1:] if argv is None else argv))
    figures, netlists = read_values(values)
    posted, reasons = run_figures(out, limits(), codes)
    figures = {**posted, **figures}
    write_report(ROOT / args.report, codes, figures, netlists, tail_vdsat(out, codes), shown, invocation, reasons, commit)
    print(f"trim sweep: {args.report} written, signoff exit {status}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
