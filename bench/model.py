#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "trim"))
import trim  # noqa: E402

MODEL_SOURCES = ["model/stage.sv", "model/flash.sv", "model/pipeline.sv", "model/model_tb.sv"]
BOLTZMANN = 1.380649e-23
VREF = 0.5
FULL_SCALE = 1.0
CODES = 256
ALL_CODES = range(0, 8)

# stage run: one segment a code, a lead-in cycle and eight conversions, 100 ns a cycle
SEGMENT_CYCLES = 9
FIRST_CYCLE_NS = 300.0
SAMPLE_NS = 340.0
AMPLIFY_NS = 352.5
READ_NS = 397.0
EARLY_NS = (6.0, 12.0)

# flash run: five ramps of 2 mV a strobe, strobes at 51.5 ns + k 100 ns
FLASH_THRESHOLDS = {"f_lo": -0.25, "l": -0.125, "f_mid": 0.0, "h": 0.125, "f_hi": 0.25}
FLASH_SPAN = 0.05
STROBE_FIRST_NS = 51.5

# histogram and tone
RAMP_HITS = 64
TONE_POINTS = 4096
TONE_CYCLES = 2039
TONE_AMPLITUDE = 0.5 * FULL_SCALE * 10 ** (-1 / 20)

SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_PROCESS_INDEX",
             "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def kit_cell(name):
    """One cell's subcircuit from the kit's SPICE, as the whole-macro configuration takes it."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    found = re.search(rf"^\.subckt {name} .*?^\.ends", library.read_text(), re.S | re.M | re.I)
    if not found:
        raise BenchError(f"{library}: no subcircuit {name}")
    return found.group(0)


def compose(deck, header, netlist, extra=""):
    """A run deck: the bench deck's title, the corner's header and cells, then the deck."""
    lines = (ROOT / deck).read_text().split("\n")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{extra}\n{body}"


def simulate(decks, folder):
    """The block runs, one single-threaded ngspice each in its own folder, as many at once as idle cores allow."""
    # Beside a full sign-off run the runs go one at a time, so that they take no core from the longest
    # runs; beside little else, as in the planted-fault runs, they go at once. The figures do not depend on it.
    idle = (os.cpu_count() or 1) - os.getloadavg()[0]
    workers = max(1, min(len(decks), int(idle)))
    waiting = list(decks.items())
    running, done, failed = [], {}, []
    while waiting or running:
        while waiting and len(running) < workers:
            name, text = waiting.pop(0)
            run = folder / name
            run.mkdir(parents=True, exist_ok=True)
            (run / ".spiceinit").write_text(SPICE_INIT)
            (run / "run.sp").write_text(text)
            log = open(run / "run.log", "w")
            running.append((name, run, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                                                             stderr=subprocess.STDOUT)))
        name, run, log, process = running.pop(0)
        status = process.wait()
        log.close()
        output = (run / "run.log").read_text()
        if status != 0 or re.search(r"^\s*(error|fatal)", output, re.M | re.I) or "simulation(s) aborted" in output:
            failed.append(f"{name} run failed, see {run / 'run.log'}")
        done[name] = run
    if failed:
        raise BenchError("; ".join(failed))
    return done


def read_wave(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no waveform written")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise BenchError(f"{path}: garbled waveform")
    return {name: data[:, column] for column, name in enumerate(names)}


def stage_samples(wave, codes=ALL_CODES):
    """Input, decision and residue at three instants, by trim code, skipping each lead-in cycle."""
    time = wave["time"]
    samples = {}
    for code in codes:
        rows = []
        for cycle in range(1, SEGMENT_CYCLES):
            start = (code * SEGMENT_CYCLES + cycle) * 100.0

            def at(name, ns):
                return float(np.interp((start + ns) * 1e-9, time, wave[name]))

            level = 0.5 * max(wave["trim0"])
            read_code = sum(int(at(f"trim{bit}", READ_NS) > level) << bit for bit in range(3))
            if read_code != code:
                raise BenchError(f"trim pins read code {read_code} in the segment of code {code}")
            high, low = at("h", READ_NS) > level, at("l", READ_NS) > level
            rows.append({"vin": at("vin", SAMPLE_NS), "digit": int(high) + int(low) - 1,
                         "early": [at("residue", AMPLIFY_NS + ns) for ns in EARLY_NS],
                         "residue": at("residue", READ_NS)})
        samples[code] = rows
    if time[-1] < ((max(codes) + 1) * SEGMENT_CYCLES * 100.0 + FIRST_CYCLE_NS) * 1e-9:
        raise BenchError("the stage run ended early")
    return samples


def settle(final, tau, slew, time):
    """The model's settling from 0 V: slewing while the error exceeds slew tau, then exponential."""
    final = np.asarray(final, dtype=float)
    size = np.abs(final)
    sign = np.sign(final)
    linear = final * (1 - np.exp(-time / tau))
    slew_time = (size - slew * tau) / slew
    slewing = np.where(slew_time >= time, sign * slew * time,
                       final - sign * slew * tau * np.exp(-(time - np.maximum(slew_time, 0)) / tau))
    return np.where(size <= slew * tau, linear, slewing)


def fit_stage(rows, cap_ratio):
    """Static gain error against swing, offset, time constant and slew of one code's conversions."""
    vin = np.array([row["vin"] for row in rows])
    digit = np.array([row["digit"] for row in rows])
    ideal = (1 + cap_ratio) * vin - cap_ratio * digit * VREF
    read = np.array([row["residue"] for row in rows])
    early = np.array([row["early"] for row in rows])
    amplify = (READ_NS - AMPLIFY_NS) * 1e-9
    instants = np.array(EARLY_NS) * 1e-9

    # time constant and slew on a log grid, refined twice about the best point, with the settled
    # value corrected for what is still missing at the read instant
    def grid_fit(final, taus, slews):
        best = None
        for tau in taus:
            for slew in slews:
                model = np.stack([settle(final, tau, slew, instant) for instant in instants], axis=1)
                error = float(np.sum((model - early) ** 2))
                if best is None or error < best[0]:
                    best = (error, tau, slew)
        return best[1], best[2]

    final = read.copy()
    for _ in range(3):
        taus, slews = np.geomspace(0.3e-9, 30e-9, 60), np.geomspace(2e7, 2e10, 60)
        for _ in range(3):
            tau, slew = grid_fit(final, taus, slews)
            tau_step, slew_step = taus[1] / taus[0], slews[1] / slews[0]
            taus = np.geomspace(tau / tau_step, tau * tau_step, 15)
            slews = np.geomspace(slew / slew_step, slew * slew_step, 15)
        final = read + (final - settle(final, tau, slew, amplify))

    # final = ideal (1 - g0 - g2 ideal^2) + offset, linear in g0, g2 and offset
    basis = np.stack([-ideal, -ideal ** 3, np.ones_like(ideal)], axis=1)
    (gain_error0, gain_error2, offset), *_ = np.linalg.lstsq(basis, final - ideal, rcond=None)
    return {"gain_error0": gain_error0, "gain_error2": gain_error2, "offset": offset,
            "tau": tau, "slew": slew, "t_amp": amplify}


def comparator_thresholds(log):
    """Stage one's thresholds from the comparator deck's offsets."""
    text = Path(log).read_text()
    offsets = {}
    for name in ("offset_high_mv", "offset_low_mv"):
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"{log}: no {name}")
        offsets[name] = float(found[0]) * 1e-3
    return VREF / 4 + offsets["offset_high_mv"], -VREF / 4 + offsets["offset_low_mv"]


def ramp_thresholds(wave):
    """Each output's threshold, midway between the inputs at the strobe that flips it and the one before."""
    time = wave["time"]
    strobes = (STROBE_FIRST_NS + 100.0 * np.arange(int(time[-1] * 1e7))) * 1e-9
    # the first two strobes follow the operating point, whose latch state is arbitrary
    strobes = strobes[2:][strobes[2:] + 20e-9 < time[-1]]
    vin = np.interp(strobes, time, wave["vin"])
    level = 0.5 * max(wave["strobe"])
    thresholds = {}
    for name, nominal in FLASH_THRESHOLDS.items():
        state = np.interp(strobes + 20e-9, time, wave[name]) > level
        flips = np.nonzero(state[1:] != state[:-1])[0] + 1
        if len(flips) != 1 or not state[flips[0]]:
            raise BenchError(f"flash run: {name} flips {len(flips)} times where one rising flip was due")
        threshold = 0.5 * (vin[flips[0]] + vin[flips[0] - 1])
        if abs(threshold - nominal) > FLASH_SPAN - 0.002:
            raise BenchError(f"flash run: {name} flips at {threshold:.4f} V, outside its ramp")
        thresholds[name] = threshold
    return thresholds


def stage_caps(netlist, subcircuit, top, bottom):
    """Total MIM capacitance between two nets of a subcircuit, at the kit's 2 fF/um2 (area term only)."""
    text = Path(netlist).read_text()
    found = re.search(rf"^\.subckt {subcircuit}\b.*?^\.ends", text, re.S | re.M | re.I)
    if not found:
        raise BenchError(f"{netlist}: no subcircuit {subcircuit}")
    total = 0.0
    for line in found.group(0).replace("\n+", " ").splitlines():
        fields = line.split()
        if len(fields) < 4 or "cap_mim_m3_1" not in line or set(fields[1:3]) != {top, bottom}:
            continue
        size = {key.lower(): float(value) for key, value in re.findall(r"\b([wlWL])=([\d.]+)", line)}
        total += 2e-15 * size["w"] * size["l"]
    if total == 0:
        raise BenchError(f"{netlist}: no capacitor between {top} and {bottom} in {subcircuit}")
    return total


def noise_total(path):
    text = Path(path).read_text() if Path(path).is_file() else ""
    found = re.fullmatch(r"onoise_total (\S+)\s*", text)
    if not found:
        raise BenchError(f"{path}: no output noise")
    return float(found.group(1))


def params_text(full, scaled, flash):
    lines = [f"vref {VREF}"]
    for prefix, values in (("full", full), ("scaled", scaled)):
        lines += [f"{prefix}_{name} {value:.9e}" for name, value in values.items()]
    lines += [f"flash_threshold_{name} {value:.9e}" for name, value in flash.items()]
    return "\n".join(lines) + "\n"


def run_model(vvp, params, inputs, folder, name):
    (folder / f"{name}.params").write_text(params)
    (folder / f"{name}.inputs").write_text("".join(inputs))
    codes = folder / f"{name}.codes"
    result = subprocess.run(["vvp", "-n", str(vvp), f"+params={name}.params", f"+inputs={name}.inputs",
                             f"+codes={name}.codes", "+seed=1"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not codes.is_file():
        raise BenchError(f"model run {name} failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    rows = [line.split() for line in codes.read_text().splitlines() if line.strip()]
    if len(rows) != len(inputs) or any(len(row) != 3 for row in rows):
        raise BenchError(f"model run {name}: {len(rows)} lines of codes for {len(inputs)} inputs")
    return np.array([int(row[0]) for row in rows]), np.array([float(row[1]) for row in rows])


def ramp_inputs():
    """A slow ramp from half an LSB below full scale to half an LSB above, RAMP_HITS a code."""
    lsb = FULL_SCALE / CODES
    levels = np.linspace(-FULL_SCALE / 2 - lsb / 2, FULL_SCALE / 2 + lsb / 2, RAMP_HITS * CODES + 1)
    return [f"{level:.9e}\n" for level in levels]


def histogram(codes):
    return np.bincount(codes, minlength=CODES)


def sndr(codes):
    """SNDR of a coherent tone, every bin but DC and the tone's counted as noise and distortion."""
    spectrum = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    signal = spectrum[TONE_CYCLES]
    return 10 * np.log10(signal / (np.sum(spectrum[1:]) - signal))


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    process_index = int(float(env["SIGNOFF_PROCESS_INDEX"]))
    search_only = os.environ.get("MODEL_SEARCH_ONLY") == "1"

    # block runs
    runs = simulate({
        "stage": compose("bench/model_stage.spice", header, netlist, kit_cell("sky130_fd_sc_hd__buf_2")),
        "comparator": compose("bench/comparator.spice", header, netlist),
        "flash": compose("bench/model_flash.spice", header, netlist, (ROOT / "netlist/flash2.spice").read_text()),
        "noise": compose("bench/loop.spice", header, netlist)}, folder)
    stage, comparator, flash, noise = runs["stage"], runs["comparator"], runs["flash"], runs["noise"]

    # capacitors from the netlists that the runs simulate
    full_cs = stage_caps(netlist, "stage_full", "xp", "bcsp")
    full_cf = stage_caps(netlist, "stage_full", "xp", "bcfp")
    scaled_cs = stage_caps(ROOT / "netlist/stage_scaled.spice", "stage_scaled", "xp", "bcsp")
    scaled_cf = stage_caps(ROOT / "netlist/stage_scaled.spice", "stage_scaled", "xp", "bcfp")

    # noise estimate: kT/C of both sides at sampling, and the OTA's output noise over the closed-loop gain of 2
    kelvin = float(env["SIGNOFF_TEMP"]) + 273.15
    noise_full = np.sqrt(2 * BOLTZMANN * kelvin / (full_cs + full_cf) + (noise_total(noise / "noise_full.txt") / 2) ** 2)
    noise_scaled = np.sqrt(2 * BOLTZMANN * kelvin / (scaled_cs + scaled_cf) + (noise_total(noise / "noise_scaled.txt") / 2) ** 2)

    samples = stage_samples(read_wave(stage / "wave.txt"))
    high, low = comparator_thresholds(comparator / "run.log")
    ramp = ramp_thresholds(read_wave(flash / "wave.txt"))
    flash_thresholds = {"low": ramp["f_lo"], "mid": ramp["f_mid"], "high": ramp["f_hi"]}

    # the scaled stages take stage one's fitted amplifier figures at the same code: no block run of
    # stage_scaled is made, and their errors reach the code at a quarter of the weight or less
    def parameters(code):
        fit = fit_stage(samples[code], full_cs / full_cf)
        full = {"cap_ratio": full_cs / full_cf, **fit, "threshold_high": high, "threshold_low": low,
                "noise": noise_full}
        scaled = {"cap_ratio": scaled_cs / scaled_cf, **fit, "threshold_high": ramp["h"],
                  "threshold_low": ramp["l"], "noise": noise_scaled}
        return params_text(full, scaled, flash_thresholds)

    params = {code: parameters(code) for code in ALL_CODES}
    (folder / "noise.txt").write_text(f"{noise_full:.6e} {noise_scaled:.6e}\n")

    vvp = folder / "model_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_tb", "-o", str(vvp)]
                           + [str(ROOT / source) for source in MODEL_SOURCES], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"the model does not compile: {build.stdout}{build.stderr}")

    # trim search on slow-ramp histograms at codes 0 to 6
    ramp_lines = ramp_inputs()
    dnl_by_code = {}
    for code in range(0, 7):
        codes, _ = run_model(vvp, params[code], ramp_lines, folder, f"ramp_code{code}")
        counts = histogram(codes)
        (folder / f"hist_code{code}.txt").write_text("".join(f"{index} {count}\n" for index, count in enumerate(counts)))
        dnl_by_code[code] = trim.dnl(list(counts))
        print(f"dnl_code{code}_lsb = {dnl_by_code[code]:.4f}")
    try:
        found = trim.search(dnl_by_code)
    except trim.TrimError as error:
        found = None
        print(f"model: {error}", file=sys.stderr)
    if found is not None:
        print(f"trim_code = {found}")
    if search_only:
        return 0 if found is not None else 1

    # figures at the committed code of this corner's process
    committed = trim.committed_codes()[process_index]
    codes, _ = run_model(vvp, params[committed], ramp_lines, folder, "ramp_committed")
    dnl_committed = trim.dnl(list(histogram(codes)))
    phases = 2 * np.pi * TONE_CYCLES * np.arange(TONE_POINTS) / TONE_POINTS
    tone_lines = [f"{TONE_AMPLITUDE * np.sin(phase + 0.3):.9e}\n" for phase in phases]
    codes, _ = run_model(vvp, params[committed], tone_lines, folder, "tone")
    sndr_db = sndr(codes.astype(float))

    # stage-one residue, model against transistors, each at the decision that the transistors made
    rows = samples[committed]
    forced = [f"{row['vin']:.9e} {row['digit']}\n" for row in rows]
    _, residue = run_model(vvp, params[committed], forced, folder, "residue")
    delta = max(abs(model - row["residue"]) for model, row in zip(residue, rows)) * 1e3

    print(f"noise_estimate_uv = {noise_full * 1e6:.1f}")
    print(f"committed_code = {committed}")
    print(f"dnl_lsb = {dnl_committed:.4f}")
    print(f"sndr_db = {sndr_db:.3f}")
    print(f"residue_delta_mv = {delta:.4f}")

    # the production trim runs at the conditions of tt, so there the search must find the committed
    # code; a search that finds none counts as 8 codes off
    if env["SIGNOFF_CORNER"] == "tt":
        print(f"trim_code_error = {abs(found - committed) if found is not None else 8}")
        if found != committed:
            print(f"model: the search finds code {found} at tt, but trim/codes.spice holds {committed}; "
                  "run make trim", file=sys.stderr)
    return 0

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, trim.TrimError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
