#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from codes import MeasureError, crossings, preset_cycles, read_wave, sampling_edges

# the residue counts as the next stage takes it, just before stage two's early phase opens
# its top plates, because stage two's comparators kick the node as that edge passes
SETTLED_BEFORE_S = 0.2e-9


def residue(path, count):
    wave = read_wave(path, ["clk", "preset", "ph2e", "ph1e", "outp", "outn", "h", "l", "srcp", "srcn", "vrefp", "vrefn"])
    time = wave["time"]
    preset = preset_cycles(time, wave["clk"], wave["preset"])
    samples = sampling_edges(time, wave["ph1e"])
    if len(samples) == 0:
        raise MeasureError("ph1e never falls")
    level = 0.5 * wave["ph2e"].max()
    ends = crossings(time, wave["ph2e"], level, False)
    ends = ends[ends > samples[0]][:count]
    if len(ends) < count:
        raise MeasureError(f"{len(ends)} amplifications where {count} are needed")

    # each amplification belongs to the last sample before it, and no two to one
    owner = np.searchsorted(samples, ends) - 1
    if np.any(np.diff(owner) == 0):
        raise MeasureError("two ph2e falling edges follow one sample")

    def at(name, instants):
        return np.interp(instants, time, wave[name])

    settled = ends - SETTLED_BEFORE_S
    output = at("outp", settled) - at("outn", settled)
    vin = at("srcp", samples[owner]) - at("srcn", samples[owner])
    high = at("h", ends) > level
    low = at("l", ends) > level
    decision = np.where(high & low, 1, np.where(~high & ~low, -1, 0))
    reference = at("vrefp", settled) - at("vrefn", settled)
    ideal = 2 * vin - decision * reference
    error = output - ideal

    # least-squares split of the error into offset and gain, for the records
    terms = np.column_stack([np.ones(count), ideal])
    (offset, gain), *_ = np.linalg.lstsq(terms, error, rcond=None)

    print(f"err_mv = {np.abs(error).max() * 1000:.3f}")
    print(f"offset_mv = {offset * 1000:.3f}")
    print(f"gain_error_pct = {gain * 100:.4f}")
    print(f"inputs = {count}")
    print(f"preset_cycles = {preset}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stage-one residue error from a wrdata file.")
    parser.add_argument("file")
    parser.add_argument("--count", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        if args.count < 1:
            raise MeasureError("--count must be at least 1")
        residue(args.file, args.count)
    except MeasureError as error:
        print(f"residue: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
