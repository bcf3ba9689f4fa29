#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from codes import MeasureError, read_wave

VCM = 0.9
COMMON_MODE_TOLERANCE = 0.02
SATURATION_HEADROOM = 0.05
OTAS = ["full", "scaled"]
PHASES = ["autozero", "amplify"]
LOOPS = ["dm", "cm"]
DEVICES = [f"xm{number}" for number in range(1, 12)]


def read_values(path):
    """Lines of 'name value' written by the deck's echo."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: '{line.strip()}' is not a name and a value")
        name, text = fields
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'")
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        values[name] = value
    return values


def read_loop(path):
    """Frequency and complex loop gain from a wrdata file of loop_real and loop_imag."""
    columns = read_wave(path, ["loop_real", "loop_imag"], scale="frequency")
    frequency = columns["frequency"]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency is not positive and rising")
    return frequency, columns["loop_real"] + 1j * columns["loop_imag"]


def check_operating_point(values):
    """Reasons the operating point is unfit for a loop measurement, empty when it holds."""
    names = ["outp", "outn"] + [f"{device}_{quantity}" for device in DEVICES for quantity in ("vds", "vdsat")]
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")

    reasons = []
    common = (values["outp"] + values["outn"]) / 2
    if abs(common - VCM) > COMMON_MODE_TOLERANCE:
        reasons.append(f"output common mode {common:.4f} V is more than "
                       f"{COMMON_MODE_TOLERANCE * 1000:.0f} mV from {VCM} V")
    for device in DEVICES:
        vds = abs(values[f"{device}_vds"])
        vdsat = abs(values[f"{device}_vdsat"])
        if vds < vdsat + SATURATION_HEADROOM:
            reasons.append(f"{device} out of saturation, vds {vds:.4f} V, vdsat {vdsat:.4f} V")
    return reasons


def phase_margin(frequency, gain):
    """Unity-gain frequency and phase margin in degrees of a loop gain that is positive at dc.

    The sweep must start above unity with negative feedback (phase within 90 degrees of
    zero), cross unity exactly once, falling, and end below unity. A second crossing means
    the gain comes back above unity, where the margin at one crossing does not settle
    stability, so no figure is given.
    """
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} is below unity at {frequency[0]:.3g} Hz")
    if abs(phase[0]) >= 90:
        raise MeasureError(f"loop phase {phase[0]:.1f} deg at {frequency[0]:.3g} Hz is not negative feedback")

    above = magnitude > 1
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0:
        raise MeasureError(f"loop gain never falls to unity below {frequency[-1]:.3g} Hz")
    if len(crossings) > 1:
        places = ", ".join(f"{frequency[index]:.3g}" for index in crossings)
        raise MeasureError(f"loop gain crosses unity {len(crossings)} times (near {places} Hz)")

    # interpolate in dB against log frequency
    index = crossings[0]
    level = 20 * np.log10(magnitude[index:index + 2])
    decade = np.log10(frequency[index:index + 2])
    fraction = level[0] / (level[0] - level[1])
    unity = 10 ** (decade[0] + fraction * (decade[1] - decade[0]))
    margin = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(unity), float(margin)


def measure(rundir):
    """Worst differential and common-mode margins over every OTA and phase, with a line per case."""
    rundir = Path(rundir)
    margins = {loop: [] for loop in LOOPS}
    failures, summary = [], []
    for ota in OTAS:
        for phase in PHASES:
            case = f"ota_{ota} {phase}"
            try:
                reasons = check_operating_point(read_values(rundir / f"op_{ota}_{phase}.txt"))
            except MeasureError as error:
                reasons = [str(error)]
            failures += [f"{case}: {reason}" for reason in reasons]

            results = []
            for loop in LOOPS:
                try:
                    unity, margin = phase_margin(*read_loop(rundir / f"{loop}_{ota}_{phase}.txt"))
                except MeasureError as error:
                    failures.append(f"{case} {loop} loop: {error}")
                    continue
                margins[loop].append(margin)
                results.append(f"{loop} {margin:.2f} deg at {unity / 1e6:.2f} MHz")
            summary.append(f"{case}: {', '.join(results)}")

    if failures:
        raise MeasureError("\n".join(failures))
    return min(margins["dm"]), min(margins["cm"]), summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="Differential and common-mode phase margin from the loop deck's files.")
    parser.add_argument("rundir")
    args = parser.parse_args(argv)
    try:
        worst_dm, worst_cm, summary = measure(args.rundir)
    except MeasureError as error:
        for line in str(error).splitlines():
            print(f"loop: {line}", file=sys.stderr)
        print("loop: no phase margin reported", file=sys.stderr)
        return 1
    for line in summary:
        print(line)
    print(f"pm_dm_deg = {worst_dm:.2f}")
    print(f"pm_cm_deg = {worst_cm:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
