#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import codes as code_reader  # noqa: E402
import model  # noqa: E402

SAMPLE_RATE = 10e6
SIZE_LIMIT = 100_000


class PlotError(Exception):
    pass


def need(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    return path


def read_codes(path):
    """Codes, stage-one residues and digits of a model run, one conversion a line."""
    rows = []
    for number, line in enumerate(need(path).read_text().splitlines(), 1):
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            rows.append((int(fields[0]), float(fields[1]), int(fields[2])))
        except ValueError:
            raise PlotError(f"{path}:{number}: not 'code residue digit': {line!r}")
    if not rows:
        raise PlotError(f"{path}: no conversion")
    codes = np.array([row[0] for row in rows])
    if codes.min() < 0 or codes.max() >= model.CODES:
        raise PlotError(f"{path}: a code outside 0 to {model.CODES - 1}")
    return codes, np.array([row[1] for row in rows]), np.array([row[2] for row in rows])


def committed_code(run):
    """The trim code at which the model bench took its figures, from its printed log."""
    log = need(Path(run) / "command.log")
    found = re.findall(r"^committed_code = (\d)$", log.read_text(), re.M)
    if len(found) != 1:
        raise PlotError(f"{log}: no single committed_code line")
    return int(found[0])


def residue_errors(run):
    """Stage-one residue error against 2 vin - D Vref, transistors and model, at the committed code."""
    run = Path(run)
    code = committed_code(run)
    try:
        rows = model.stage_samples(model.read_wave(need(run / "stage" / "wave.txt")))[code]
    except (model.BenchError, ValueError) as error:
        raise PlotError(str(error))
    vin = np.array([row["vin"] for row in rows])
    digit = np.array([row["digit"] for row in rows])
    ideal = 2 * vin - digit * model.VREF
    transistors = np.array([row["residue"] for row in rows]) - ideal

    _, residue, model_digit = read_codes(run / "residue.codes")
    if len(residue) != len(rows):
        raise PlotError(f"{run / 'residue.codes'}: {len(residue)} conversions where the stage run has {len(rows)}")
    if np.any(model_digit != digit):
        raise PlotError(f"{run / 'residue.codes'}: the model's digits differ from the transistors' decisions")
    return code, vin, transistors, residue - ideal


def dnl_curve(path):
    """DNL of codes 1 to 254 of a slow-ramp run, the end codes taking the overrange."""
    codes, _, _ = read_codes(path)
    counts = model.histogram(codes)
    inner = counts[1:-1]
    if inner.sum() == 0:
        raise PlotError(f"{path}: no hits between the end codes")
    return np.arange(1, model.CODES - 1), inner / inner.mean() - 1


def spectrum(path):
    """Power spectrum of a tone run in dB below a full-scale sine, with its SNDR."""
    codes, _, _ = read_codes(path)
    if len(codes) != model.TONE_POINTS:
        raise PlotError(f"{path}: {len(codes)} codes where {model.TONE_POINTS} are due")
    values = codes.astype(float)
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    full_scale = (model.CODES / 2 * model.TONE_POINTS / 2) ** 2
    with np.errstate(divide="ignore"):
        level = 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
    frequency = np.arange(len(power)) * SAMPLE_RATE / model.TONE_POINTS
    return frequency[1:], level[1:], float(model.sndr(values))


def wake_traces(run):
    """EN, the preset and DVALID, and the code on D at every CLK falling edge."""
    path = need(Path(run) / "wave.txt")
    names = ["clk", "ph1e", "dvalid", "en", "preset", *[f"d{bit}" for bit in range(8)], "srcp", "srcn"]
    try:
        wave = code_reader.read_wave(path, names)
    except code_reader.MeasureError as error:
        raise PlotError(str(error))
    time = wave["time"]
    level = 0.5 * wave["clk"].max()
    falls = code_reader.crossings(time, wave["clk"], level, False)
    if len(falls) < 2:
        raise PlotError(f"{path}: CLK has fewer than two falling edges")
    code = np.array([sum(int(np.interp(read, time, wave[f"d{bit}"]) > level) << bit for bit in range(8))
                     for read in falls])
    ideal = code_reader.ideal_code(float(np.median(wave["srcp"] - wave["srcn"])))
    return wave, falls, code, ideal


def wake_steps(wave):
    """Times of the wake sequence after EN rises, and the delay from CLK falling to ph1e falling."""
    time = wave["time"]

    def edges(name, rising):
        return code_reader.crossings(time, wave[name], 0.5 * wave[name].max(), rising)

    enable, preset_rise, preset_fall, valid = edges("en", True), edges("preset", True), edges("preset", False), edges("dvalid", True)
    for name, found in (("EN", enable), ("the preset", preset_rise), ("the preset", preset_fall), ("DVALID", valid)):
        if len(found) != 1:
            raise PlotError(f"{name} has {len(found)} edges where one is due")
    falls = edges("clk", False)
    samples = code_reader.sampling_edges(time, wave["ph1e"])
    delays = [sample - falls[falls < sample][-1] for sample in samples if np.any(falls < sample)]
    if not delays:
        raise PlotError("no falling edge of ph1e after a CLK falling edge")
    return {"preset_rise_us": (preset_rise[0] - enable[0]) * 1e6, "preset_fall_us": (preset_fall[0] - enable[0]) * 1e6,
            "dvalid_us": (valid[0] - enable[0]) * 1e6, "clk_to_ph1e_ns": float(np.median(delays)) * 1e9}


def collect(model_run, wake_run):
    model_run = Path(model_run)
    wake = wake_traces(wake_run)
    return {"residue": residue_errors(model_run),
            "dnl": dnl_curve(model_run / "ramp_committed.codes"),
            "spectrum": spectrum(model_run / "tone.codes"),
            "wake": wake,
            "wake_steps": wake_steps(wake[0]),
            "wake_name": Path(wake_run).name}


def draw(data, label):
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is missing; make plots installs it")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    figures = {}

    # stage-one residue error
    code, vin, transistors, modelled = data["residue"]
    figure, axes = plt.subplots(figsize=(5.6, 3.0), dpi=100, layout="constrained")
    axes.plot(vin, transistors * 1e3, "o", label="transistors, stage run")
    axes.plot(vin, modelled * 1e3, "x", label="model")
    for threshold in (-model.VREF / 4, model.VREF / 4):
        axes.axvline(threshold, color="grey", linewidth=0.8, linestyle=":")
    worst = np.max(np.abs(modelled - transistors)) * 1e3
    axes.set(xlabel="differential input (V)", ylabel="error from 2 vin - D Vref (mV)",
             title=f"Stage-one residue error, trim code {code}, {label}; worst difference {worst:.3f} mV")
    axes.legend()
    figures["residue_error.png"] = figure

    # DNL after trim
    index, dnl = data["dnl"]
    figure, axes = plt.subplots(figsize=(5.6, 2.6), dpi=100, layout="constrained")
    axes.step(index, dnl, where="mid", linewidth=0.8)
    for limit in (-0.5, 0.5):
        axes.axhline(limit, color="red", linewidth=0.8, linestyle="--")
    axes.set(xlabel="code", ylabel="DNL (LSB)", xlim=(0, model.CODES - 1),
             title=f"Model DNL, trim code {code}, {label}; worst {np.max(np.abs(dnl)):.3f} LSB")
    figures["model_dnl.png"] = figure

    # spectrum near Nyquist
    frequency, level, sndr = data["spectrum"]
    tone = model.TONE_CYCLES * SAMPLE_RATE / model.TONE_POINTS / 1e6
    figure, axes = plt.subplots(figsize=(5.6, 2.8), dpi=100, layout="constrained")
    axes.plot(frequency / 1e6, level, linewidth=0.6)
    axes.set(xlabel="frequency (MHz)", ylabel="dBFS", xlim=(0, SAMPLE_RATE / 2e6), ylim=(-110, 5),
             title=f"Model spectrum, {tone:.3f} MHz at -1 dBFS, trim code {code}, {label}; SNDR {sndr:.2f} dB")
    figures["model_spectrum.png"] = figure

    # wake sequence
    wave, falls, code_at, ideal = data["wake"]
    time = wave["time"] * 1e6
    figure, rows = plt.subplots(4, 1, sharex=True, figsize=(5.6, 4.0), dpi=100,
                                gridspec_kw={"height_ratios": [1, 1, 1, 2.5]}, layout="constrained")
    for axes, name in zip(rows, ["en", "preset", "dvalid"]):
        axes.plot(time, wave[name], linewidth=0.8)
        axes.set_ylabel(name.upper(), rotation=0, ha="right", va="center")
        axes.set_yticks([])
    rows[3].step(falls * 1e6, code_at, where="post", linewidth=0.8, label="D at CLK falling edges")
    rows[3].axhline(ideal, color="grey", linewidth=0.8, linestyle=":", label=f"input, code {ideal:.0f}")
    rows[3].set(xlabel="time (us)", ylabel="D", ylim=(-5, 260))
    rows[3].legend(loc="lower right")
    rows[0].set_title(f"Wake from power-down, {data['wake_name']}")
    figures["wake.png"] = figure
    return figures


def save(figures, out, source):
    """Every plot to a temporary file first, so that a failure leaves the old plots in place."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = {}
    for name, figure in figures.items():
        temporary = out / f".{name}.tmp"
        figure.savefig(temporary, format="png", metadata={"Software": "doc/plots.py", "Source": source})
        size = temporary.stat().st_size
        if size >= SIZE_LIMIT:
            for path in [temporary, *written.values()]:
                path.unlink()
            raise PlotError(f"{name} takes {size} bytes, over {SIZE_LIMIT}")
        written[name] = temporary
    for name, temporary in written.items():
        os.replace(temporary, out / name)
        print(f"wrote {out / name} ({(out / name).stat().st_size} bytes)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a model bench run and a wake bench run")
    parser.add_argument("--model", required=True, help="run folder of the model bench (stage/, *.codes, command.log)")
    parser.add_argument("--wake", required=True, help="run folder of the wake bench (wave.txt)")
    parser.add_argument("--label", default="tt", help="corner named in the titles")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    try:
        data = collect(arguments.model, arguments.wake)
        figures = draw(data, arguments.label)
        save(figures, arguments.out, f"model {arguments.model}; wake {arguments.wake}")
    except PlotError as error:
        print(f"plots: {error}; no plot written", file=sys.stderr)
        return 1

    code, vin, transistors, modelled = data["residue"]
    _, dnl = data["dnl"]
    print(f"trim code {code}: residue difference {np.max(np.abs(modelled - transistors)) * 1e3:.4f} mV, "
          f"worst DNL {np.max(np.abs(dnl)):.4f} LSB, SNDR {data['spectrum'][2]:.3f} dB")
    print(", ".join(f"{name} = {value:.3f}" for name, value in data["wake_steps"].items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
