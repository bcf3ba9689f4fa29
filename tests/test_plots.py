import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

VDD = 1.8


def write_codes(path, codes, residues=None, digits=None):
    residues = [0.0] * len(codes) if residues is None else residues
    digits = [0] * len(codes) if digits is None else digits
    path.write_text("".join(f"{code} {residue:.9e} {digit}\n" for code, residue, digit in zip(codes, residues, digits)))
    return path


def ideal_tone():
    phase = 2 * np.pi * plots.model.TONE_CYCLES * np.arange(plots.model.TONE_POINTS) / plots.model.TONE_POINTS
    vin = plots.model.TONE_AMPLITUDE * np.sin(phase + 0.3)
    return np.clip(np.floor((vin + 0.5) * 256), 0, 255).astype(int)


def test_dnl_flat_ramp_and_one_wide_code(tmp_path):
    codes = np.repeat(np.arange(256), 8)
    index, dnl = plots.dnl_curve(write_codes(tmp_path / "flat.codes", codes))
    assert index[0] == 1 and index[-1] == 254
    assert np.allclose(dnl, 0)

    # code 100 takes the hits of code 101, so 100 reads +1 and 101 reads -1
    wide = np.where(codes == 101, 100, codes)
    _, dnl = plots.dnl_curve(write_codes(tmp_path / "wide.codes", wide))
    mean = 8 * 254 / 254
    assert dnl[100 - 1] == pytest.approx(16 / mean - 1)
    assert dnl[101 - 1] == pytest.approx(-1)
    assert dnl[99 - 1] == pytest.approx(0)


def test_spectrum_of_ideal_tone(tmp_path):
    frequency, level, sndr = plots.spectrum(write_codes(tmp_path / "tone.codes", ideal_tone()))
    peak = int(np.argmax(level))
    assert frequency[peak] == pytest.approx(plots.model.TONE_CYCLES * plots.SAMPLE_RATE / plots.model.TONE_POINTS)
    # -1 dBFS of a 1 V full scale, so a swapped scale or a factor of 2 shows
    assert level[peak] == pytest.approx(-1, abs=0.1)
    # an ideal 8-bit quantiser at -1 dBFS reads 6.02 N + 1.76 - 1 dB
    assert sndr == pytest.approx(6.02 * 8 + 1.76 - 1, abs=0.5)


def test_spectrum_needs_every_point(tmp_path):
    with pytest.raises(plots.PlotError, match="4096"):
        plots.spectrum(write_codes(tmp_path / "short.codes", ideal_tone()[:4000]))


@pytest.mark.parametrize("text", ["", "12 0.1\n", "12 0.1 0 extra\n", "twelve 0.1 0\n", "256 0.0 0\n", "-1 0.0 0\n"])
def test_garbled_codes_fail(tmp_path, text):
    path = tmp_path / "bad.codes"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_codes(path)


def test_missing_codes_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_codes(tmp_path / "none.codes")


@pytest.mark.parametrize("text, code", [("dnl_lsb = 0.1\ncommitted_code = 3\n", 3), ("committed_code = 5\n", 5)])
def test_committed_code(tmp_path, text, code):
    (tmp_path / "command.log").write_text(text)
    assert plots.committed_code(tmp_path) == code


@pytest.mark.parametrize("text", ["dnl_lsb = 0.1\n", "committed_code = 3\ncommitted_code = 4\n"])
def test_committed_code_must_be_single(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(plots.PlotError, match="committed_code"):
        plots.committed_code(tmp_path)


def step(time, start, stop=None):
    high = time >= start
    if stop is not None:
        high &= time < stop
    return np.where(high, VDD, 0.0)


def write_wake(path, codes_by_cycle):
    """CLK rising at k 100 ns + 50 ns, D changing at each rising edge, read at the falling edges;
    EN at 20 ns, the preset from 150 to 250 ns, DVALID from 350 ns, ph1e high from each
    rising edge to 0.7 ns after the falling edge."""
    time = np.arange(0, len(codes_by_cycle) * 100e-9, 0.1e-9)
    clk = np.where((time % 100e-9) >= 50e-9, VDD, 0.0)
    ph1e = np.where(((time - 0.7e-9) % 100e-9) >= 50e-9, VDD, 0.0)
    cycle = np.minimum(((time - 50e-9) // 100e-9 + 1).astype(int), len(codes_by_cycle) - 1)
    cycle = np.maximum(cycle, 0)
    code = np.array(codes_by_cycle)[cycle]
    columns = {"time": time, "clk": clk, "ph1e": ph1e, "dvalid": step(time, 350e-9), "en": step(time, 20e-9),
               "preset": step(time, 150e-9, 250e-9), "srcp": np.full_like(time, 1.0), "srcn": np.full_like(time, 0.8)}
    for bit in range(8):
        columns[f"d{bit}"] = VDD * ((code >> bit) & 1)
    names = list(columns)
    with open(path / "wave.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack([columns[name] for name in names]):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_wake_reads_codes_at_falling_edges(tmp_path):
    write_wake(tmp_path, [0, 17, 200, 201, 255])
    wave, falls, code, ideal = plots.wake_traces(tmp_path)
    assert list(code) == [17, 200, 201, 255]
    assert falls[0] == pytest.approx(100e-9, abs=1e-9)
    assert ideal == pytest.approx((0.2 + 0.5) * 256 - 0.5)


def test_wake_steps(tmp_path):
    write_wake(tmp_path, [0, 17, 200, 201, 255])
    steps = plots.wake_steps(plots.wake_traces(tmp_path)[0])
    assert steps["preset_rise_us"] == pytest.approx(0.130, abs=1e-3)
    assert steps["preset_fall_us"] == pytest.approx(0.230, abs=1e-3)
    assert steps["dvalid_us"] == pytest.approx(0.330, abs=1e-3)
    assert steps["clk_to_ph1e_ns"] == pytest.approx(0.7, abs=0.06)


def test_wake_steps_need_one_preset(tmp_path):
    write_wake(tmp_path, [0, 17, 200, 201, 255])
    wave = plots.wake_traces(tmp_path)[0]
    wave["preset"] = np.zeros_like(wave["preset"])
    with pytest.raises(plots.PlotError, match="preset"):
        plots.wake_steps(wave)


def test_wake_without_column_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("time clk\n0 0\n1e-9 1.8\n")
    with pytest.raises(plots.PlotError, match="no column"):
        plots.wake_traces(tmp_path)


class Figure:
    def __init__(self, size):
        self.size = size

    def savefig(self, path, **options):
        Path(path).write_bytes(b"x" * self.size)


def test_save_keeps_old_plots_when_one_is_too_large(tmp_path):
    (tmp_path / "a.png").write_bytes(b"old")
    with pytest.raises(plots.PlotError, match="over"):
        plots.save({"a.png": Figure(10), "b.png": Figure(plots.SIZE_LIMIT)}, tmp_path, "test")
    assert (tmp_path / "a.png").read_bytes() == b"old"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["a.png"]

    plots.save({"a.png": Figure(10), "b.png": Figure(20)}, tmp_path, "test")
    assert (tmp_path / "a.png").stat().st_size == 10
    assert (tmp_path / "b.png").stat().st_size == 20


def test_missing_run_folder_fails_without_writing(tmp_path, capsys):
    out = tmp_path / "out"
    assert plots.main(["--model", str(tmp_path / "none"), "--wake", str(tmp_path / "none"), "--out", str(out)]) == 1
    assert "missing" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_stage_wave_fails(tmp_path):
    (tmp_path / "command.log").write_text("committed_code = 4\n")
    (tmp_path / "stage").mkdir()
    (tmp_path / "stage" / "wave.txt").write_text("time vin residue\n0 0.1 x\n1e-9 0.1 0.2\n")
    with pytest.raises(plots.PlotError):
        plots.residue_errors(tmp_path)
