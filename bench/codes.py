#!/usr/bin/env python3
import argparse
import sys

import numpy as np

FULL_SCALE = 1.0
CODES = 256
APERTURE_MAX_NS = 5.0
APERTURE_STEP_NS = 0.1
CORRECT_LSB = 1.0


class MeasureError(Exception):
    pass


def read_wave(path, names, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    lines = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0][1].split()
    wanted = [scale, *names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'")
    if len(rows) < 2:
        raise MeasureError(f"{path} has fewer than two rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    columns = {name: table[:, header.index(name)] for name in wanted}
    if np.any(np.diff(columns[scale]) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    return columns


def crossings(time, value, level, rising):
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sampling_edges(time, ph1e):
    """Falling edges of ph1e that follow a rising edge in the file, so a run that starts high adds none."""
    level = 0.5 * ph1e.max()
    rises = crossings(time, ph1e, level, True)
    falls = crossings(time, ph1e, level, False)
    if len(rises) == 0:
        return falls[:0]
    return falls[falls > rises[0]]


def preset_cycles(time, clk, preset):
    """CLK rising edges between the one rise and the one fall of the preset."""
    level = 0.5 * clk.max()
    if preset[0] > level:
        raise MeasureError("the preset is high at the start")
    rises = crossings(time, preset, level, True)
    falls = crossings(time, preset, level, False)
    if len(rises) != 1:
        raise MeasureError(f"the preset rises {len(rises)} times where once is due")
    if len(falls) != 1 or falls[0] < rises[0]:
        raise MeasureError("the preset does not fall once after it rises")
    edges = crossings(time, clk, level, True)
    return int(np.count_nonzero((edges > rises[0]) & (edges < falls[0])))


def ideal_code(vdiff):
    return (vdiff / FULL_SCALE + 0.5) * CODES - 0.5


class Codes:
    """Codes read at CLK falling edges while DVALID is high, with the CLK edge that put each on D."""

    def __init__(self, wave):
        time = wave["time"]
        clk = wave["clk"]
        self.level = 0.5 * clk.max()
        rises = crossings(time, clk, self.level, True)
        falls = crossings(time, clk, self.level, False)
        if len(rises) < 2:
            raise MeasureError("CLK has fewer than two rising edges")
        self.period = float(np.median(np.diff(rises)))
        edges = np.sort(np.concatenate([rises, falls]))

        outputs = [wave[f"d{bit}"] for bit in range(8)] + [wave["dvalid"]]
        changes = np.sort(np.concatenate(
            [crossings(time, value, self.level, True) for value in outputs]
            + [crossings(time, value, self.level, False) for value in outputs]))

        self.read, self.code, self.launch = [], [], []
        previous = time[0]
        for read in falls:
            if np.interp(read, time, wave["dvalid"]) > self.level:
                code = sum(int(np.interp(read, time, wave[f"d{bit}"]) > self.level) << bit for bit in range(8))
                # the edge before the last change of the outputs since the
                # last read, or the edge before the read when nothing changed
                window = changes[(changes > previous) & (changes <= read)]
                last = window[-1] if len(window) else read
                before = edges[edges < last] if len(window) else edges[edges < read]
                if len(before) == 0:
                    raise MeasureError(f"code at {read * 1e9:.1f} ns has no CLK edge before it")
                self.read.append(read)
                self.code.append(code)
                self.launch.append(before[-1])
            previous = read
        self.read = np.array(self.read)
        self.code = np.array(self.code)
        self.launch = np.array(self.launch)


def pair(samples, codes, count):
    if len(codes.code) < count:
        raise MeasureError(f"{len(codes.code)} valid codes where {count} are needed")
    if len(samples) < count:
        raise MeasureError(f"{len(samples)} ph1e falling edges where {count} are needed")
    samples = samples[:count]
    if np.any(samples >= codes.read[:count]):
        raise MeasureError("a valid code is read before its sample is taken")
    return samples


def convert(path, count):
    wave = read_wave(path, ["clk", "ph1e", "dvalid", *[f"d{bit}" for bit in range(8)], "srcp", "srcn"])
    codes = Codes(wave)
    samples = pair(sampling_edges(wave["time"], wave["ph1e"]), codes, count)
    code = codes.code[:count]
    vdiff = wave["srcp"] - wave["srcn"]

    best = None
    for step in range(int(round(APERTURE_MAX_NS / APERTURE_STEP_NS)) + 1):
        aperture = step * APERTURE_STEP_NS
        ideal = ideal_code(np.interp(samples - aperture * 1e-9, wave["time"], vdiff))
        worst = float(np.max(np.abs(code - ideal)))
        if best is None or worst < best[0]:
            best = (worst, aperture)

    latency = float(np.mean(codes.launch[:count] - samples)) / codes.period
    print(f"err_lsb = {best[0]:.3f}")
    print(f"aperture_ns = {best[1]:.1f}")
    print(f"latency_cycles = {latency:.3f}")


def wake(path):
    wave = read_wave(path, ["clk", "ph1e", "dvalid", *[f"d{bit}" for bit in range(8)], "srcp", "srcn", "en", "preset"])
    time = wave["time"]
    preset = preset_cycles(time, wave["clk"], wave["preset"])
    enable = crossings(time, wave["en"], 0.5 * wave["en"].max(), True)
    if len(enable) == 0:
        raise MeasureError("EN never rises")
    codes = Codes(wave)
    count = len(codes.code)
    if count == 0:
        raise MeasureError("no valid code")
    samples = pair(sampling_edges(time, wave["ph1e"]), codes, count)

    ideal = ideal_code(np.interp(samples, time, wave["srcp"] - wave["srcn"]))
    wrong = np.nonzero(np.abs(codes.code - ideal) > CORRECT_LSB)[0]
    first = wrong[-1] + 1 if len(wrong) else 0
    if first >= count:
        raise MeasureError(f"the last of {count} valid codes is wrong")
    print(f"t_us = {(codes.launch[first] - enable[0]) * 1e6:.3f}")
    print(f"preset_cycles = {preset}")


def pulse(path):
    wave = read_wave(path, ["clk", "ph1e", "dvalid", *[f"d{bit}" for bit in range(8)], "srcp", "srcn", "en"])
    time = wave["time"]
    level = 0.5 * wave["en"].max()
    rises = crossings(time, wave["en"], level, True)
    falls = crossings(time, wave["en"], level, False)
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise MeasureError("EN does not rise, pulse low once and rise again")
    codes = Codes(wave)
    samples = sampling_edges(time, wave["ph1e"])
    vdiff = wave["srcp"] - wave["srcn"]

    # each stretch of EN high pairs its own samples with its own valid codes in order,
    # and a code marked valid while EN is low counts as wrong
    wrong = int(np.count_nonzero((codes.read > falls[0]) & (codes.read < rises[1])))
    first_correct = None
    counts = []
    for start, stop in [(rises[0], falls[0]), (rises[1], time[-1])]:
        inside = (codes.read > start) & (codes.read <= stop)
        read, code, launch = codes.read[inside], codes.code[inside], codes.launch[inside]
        taken = samples[(samples > start) & (samples <= stop)][:len(code)]
        if len(code) == 0:
            raise MeasureError(f"no valid code between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
        if len(taken) < len(code) or np.any(taken >= read):
            raise MeasureError(f"more valid codes than samples after {start * 1e6:.3f} us")
        bad = np.abs(code - ideal_code(np.interp(taken, time, vdiff))) > CORRECT_LSB
        wrong += int(np.count_nonzero(bad))
        counts.append(len(code))
        if start == rises[1]:
            misses = np.nonzero(bad)[0]
            index = misses[-1] + 1 if len(misses) else 0
            if index >= len(code):
                raise MeasureError("the last valid code after the pulse is wrong")
            first_correct = launch[index]

    print(f"wrong_codes = {wrong}")
    print(f"codes_before = {counts[0]}")
    print(f"codes_after = {counts[1]}")
    print(f"t_us = {(first_correct - rises[1]) * 1e6:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Code error, aperture and latency, wake time, or codes around an EN pulse, from a wrdata file.")
    modes = parser.add_subparsers(dest="mode", required=True)
    convert_mode = modes.add_parser("convert")
    convert_mode.add_argument("file")
    convert_mode.add_argument("--count", type=int, required=True)
    wake_mode = modes.add_parser("wake")
    wake_mode.add_argument("file")
    pulse_mode = modes.add_parser("pulse")
    pulse_mode.add_argument("file")
    args = parser.parse_args(argv)

    try:
        if args.mode == "convert":
            if args.count < 1:
                raise MeasureError("--count must be at least 1")
            convert(args.file, args.count)
        elif args.mode == "wake":
            wake(args.file)
        else:
            pulse(args.file)
    except MeasureError as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
