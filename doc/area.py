#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")
DEVICE = re.compile(r"\bsky130_fd_pr__(\w+)")
NAME_PROPERTY = 61

# kit cells are taken at the utilisation of the logic's own floorplan
CELL_UTILISATION = 0.55


class AreaError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path}: missing")
    return path.read_text()


def subcircuit(text, name, path):
    found = re.search(rf"^\.subckt {name}\b.*?^\.ends", text, re.S | re.M | re.I)
    if not found:
        raise AreaError(f"{path}: no subcircuit {name}")
    return found.group(0).replace("\n+", " ")


def values(line):
    return {key.lower(): float(value) for key, value in re.findall(r"\b(\w+)=([\d.]+)(?=\s|$)", line)}


def device_area(path, name):
    """Gate, plate and resistor area of one subcircuit's own devices, in um2."""
    total = 0.0
    for line in subcircuit(read(path), name, path).splitlines():
        found = DEVICE.search(line)
        if not found or line.lstrip().startswith("*"):
            continue
        size = values(line)
        count = size.get("mult", 1) * size.get("m", 1) * size.get("mf", 1)
        width = size.get("w")
        if width is None:
            resistor = re.search(r"_(\d)p(\d+)$", found.group(1))
            if not resistor or "l" not in size:
                raise AreaError(f"{path}: no size in '{line.strip()[:60]}'")
            width = float(f"{resistor.group(1)}.{resistor.group(2)}")
        if "l" not in size:
            raise AreaError(f"{path}: no length in '{line.strip()[:60]}'")
        total += width * size["l"] * count
    if total == 0:
        raise AreaError(f"{path}: {name} holds no device")
    return total


def kit_cells(path, name):
    """Kit cell names of one subcircuit, one entry an instance."""
    return [found.group(0) for line in subcircuit(read(path), name, path).splitlines()
            if not line.lstrip().startswith("*") and (found := KIT_CELL.search(line))]


def cell_sizes(lef):
    text = read(lef)
    return {name: float(width) * float(height) for name, width, height in
            re.findall(r"^MACRO (\S+)\s.*?^\s*SIZE ([\d.]+) BY ([\d.]+) ;", text, re.S | re.M)}


def cell_area(names, sizes, what):
    missing = sorted({name for name in names if name not in sizes})
    if missing:
        raise AreaError(f"{what}: no kit cell size for {', '.join(missing)}")
    return sum(sizes[name] for name in names)


def layout_groups(gds):
    """Area of the drawn cell and the bounding-box area of its instances by group."""
    try:
        import klayout.db as db
    except ImportError:
        raise AreaError("the klayout module is missing; run with $PYTHON_EXE")
    if not Path(gds).is_file():
        raise AreaError(f"{gds}: missing")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    scale = layout.dbu ** 2
    groups = {"capacitors": 0.0, "ota": 0.0, "comparators": 0.0, "rest": 0.0}
    for instance in top.each_inst():
        properties = dict(layout.properties(instance.prop_id)) if instance.prop_id else {}
        name = str(properties.get(NAME_PROPERTY, ""))
        area = instance.bbox().area() * scale
        if name.startswith("xota"):
            groups["ota"] += area
        elif "cap_mim" in instance.cell.name:
            groups["capacitors"] += area
        elif name.startswith("xcmp"):
            groups["comparators"] += area
        else:
            groups["rest"] += area
    box = top.bbox()
    if groups["capacitors"] == 0 or groups["ota"] == 0 or groups["comparators"] == 0:
        raise AreaError(f"{gds}: instance names missing, so the groups cannot be told apart")
    return box.width() * layout.dbu, box.height() * layout.dbu, groups


def die(log):
    text = read(log)
    sizes = [re.findall(rf"^die_{side}_um = ([\d.]+)$", text, re.M) for side in ("width", "height")]
    if any(len(found) != 1 for found in sizes):
        raise AreaError(f"{log}: no single die_width_um and die_height_um")
    return float(sizes[0][0]), float(sizes[1][0])


def estimate(gds, flow_log, lef, leaves):
    width, height, groups = layout_groups(gds)
    drawn = width * height
    overhead = drawn / sum(groups.values())

    full_caps = device_area(ROOT / "netlist/stage_full.spice", "stage_full")
    scaled_caps = device_area(ROOT / "netlist/stage_scaled.spice", "stage_scaled")
    ota_ratio = device_area(leaves / "ota_scaled.spice", "ota_scaled") / device_area(leaves / "ota_full.spice", "ota_full")
    bias_ratio = device_area(leaves / "bias.spice", "bias") / device_area(leaves / "ota_full.spice", "ota_full")
    # stage_full's own devices are its plates and its two auto-zero switches, whose
    # 3.6 um2 of gate is left in, so the ratio reads the plates alone within 0.5 %
    cap_ratio = scaled_caps / full_caps

    scaled = overhead * (groups["capacitors"] * cap_ratio + groups["ota"] * ota_ratio
                         + groups["comparators"] + groups["rest"])
    flash = overhead * groups["comparators"] * 3 / 2
    bias = overhead * groups["ota"] * bias_ratio

    sizes = cell_sizes(lef)
    clock_cells = cell_area(kit_cells(leaves / "clkgen.spice", "clkgen"), sizes, "clkgen")
    buffers = cell_area(kit_cells(ROOT / "netlist/adc_top.spice", "adc_top"), sizes, "adc_top")
    clock = (clock_cells + buffers) / CELL_UTILISATION
    logic_width, logic_height = die(flow_log)

    rows = [
        ("stage_full, stages 1 and 2", 2, drawn, f"drawn, {width:.2f} x {height:.2f} um"),
        ("stage_scaled, stages 3 to 6", 4, scaled,
         f"stage_full with its capacitor array x {cap_ratio:.3f} and its OTA x {ota_ratio:.3f}"),
        ("flash2", 1, flash, "three comparators of stage_full"),
        ("bias", 1, bias, f"stage_full's OTA x {bias_ratio:.3f}"),
        ("clkgen and output buffers", 1, clock,
         f"{clock_cells + buffers:.0f} um2 of kit cells at {CELL_UTILISATION:.0%} utilisation"),
        ("logic", 1, logic_width * logic_height, f"die of the flow, {logic_width:.2f} x {logic_height:.2f} um"),
    ]
    return overhead, groups, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="macro area estimate from stage_full's layout, the leaf netlists and the logic's flow")
    parser.add_argument("--gds", default=str(ROOT / "build/layout/stage_full.gds"))
    parser.add_argument("--flow-log", required=True, help="printed log of the flow bench (die_width_um, die_height_um)")
    parser.add_argument("--leaves", default=str(ROOT / "build/xschem"), help="folder of the xschem netlists")
    parser.add_argument("--lef", default=None, help="the kit's standard-cell LEF")
    arguments = parser.parse_args(argv)
    lef = arguments.lef or str(Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk"))
                               / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
    try:
        overhead, groups, rows = estimate(arguments.gds, arguments.flow_log, lef, Path(arguments.leaves))
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1

    footprint = ", ".join(f"{name} {area:.0f}" for name, area in groups.items())
    print(f"stage_full instance footprints (um2): {footprint}; cell over footprints {overhead:.2f}")
    print("| Block | Count | Area each (um2) | Total (um2) | Basis |")
    print("|---|---|---|---|---|")
    total = 0.0
    for name, count, area, basis in rows:
        total += count * area
        print(f"| {name} | {count} | {area:,.0f} | {count * area:,.0f} | {basis} |")
    print(f"| Sum of blocks | | | {total:,.0f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
