import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import model  # noqa: E402


def test_settle_linear_and_slewing():
    assert model.settle(0.1, 2e-9, 1e12, 4e-9) == pytest.approx(0.1 * (1 - np.exp(-2)))
    assert model.settle(-0.1, 2e-9, 1e12, 4e-9) == pytest.approx(-0.1 * (1 - np.exp(-2)))
    # slew 0.1 V/ns with tau 1 ns: 0.4 V of slewing takes 4 ns, then 6 ns of exponential
    assert model.settle(0.5, 1e-9, 1e8, 2e-9) == pytest.approx(0.2)
    assert model.settle(0.5, 1e-9, 1e8, 10e-9) == pytest.approx(0.5 - 0.1 * np.exp(-6))
    assert model.settle(-0.5, 1e-9, 1e8, 10e-9) == pytest.approx(-0.5 + 0.1 * np.exp(-6))


def rows_from(gain_error0, gain_error2, offset, tau, slew, inputs=(-0.48, -0.36, -0.1, -0.02, 0.03, 0.1, 0.36, 0.48)):
    rows = []
    amplify = (model.READ_NS - model.AMPLIFY_NS) * 1e-9
    for vin in inputs:
        digit = 1 if vin > 0.09 else (-1 if vin < -0.09 else 0)
        ideal = 2 * vin - digit * model.VREF
        final = ideal * (1 - gain_error0 - gain_error2 * ideal ** 2) + offset
        rows.append({"vin": vin, "digit": digit,
                     "early": [float(model.settle(final, tau, slew, ns * 1e-9)) for ns in model.EARLY_NS],
                     "residue": float(model.settle(final, tau, slew, amplify))})
    return rows


@pytest.mark.parametrize("gain_error0, gain_error2, offset", [(0.003, -0.002, 2e-4), (-0.001, 0.004, -3e-4)])
def test_fit_recovers_known_stage(gain_error0, gain_error2, offset):
    fit = model.fit_stage(rows_from(gain_error0, gain_error2, offset, 4e-9, 1e10), 1.0)
    assert fit["gain_error0"] == pytest.approx(gain_error0, abs=2e-5)
    assert fit["gain_error2"] == pytest.approx(gain_error2, abs=2e-4)
    assert fit["offset"] == pytest.approx(offset, abs=2e-6)
    assert fit["tau"] == pytest.approx(4e-9, rel=0.06)


def test_fit_finds_slow_settling():
    rows = rows_from(0.0, 0.0, 0.0, 8e-9, 1e10)
    fit = model.fit_stage(rows, 1.0)
    assert fit["tau"] == pytest.approx(8e-9, rel=0.06)
    # the read instant is 5.6 tau in, so the settled value lies beyond what was read
    assert fit["gain_error0"] == pytest.approx(0.0, abs=1e-4)


def test_sndr_of_two_tones():
    index = np.arange(model.TONE_POINTS)
    signal = 100 * np.sin(2 * np.pi * model.TONE_CYCLES * index / model.TONE_POINTS)
    spur = 1 * np.sin(2 * np.pi * 301 * index / model.TONE_POINTS)
    assert model.sndr(signal + spur + 128) == pytest.approx(40.0, abs=1e-6)
    assert model.sndr(signal + 2 * spur + 128) == pytest.approx(40.0 - 20 * np.log10(2), abs=1e-6)


def flash_wave(flips):
    time = np.arange(0, 26e-6, 0.5e-9)
    strobes = model.STROBE_FIRST_NS * 1e-9 + 100e-9 * np.floor((time - model.STROBE_FIRST_NS * 1e-9) / 100e-9)
    vin = np.interp(strobes, [0, 26e-6], [-0.3, 0.3])
    wave = {"time": time, "vin": vin, "strobe": np.where((time - 51e-9) % 100e-9 < 50e-9, 1.8, 0.0)}
    for name, threshold in flips.items():
        wave[name] = np.where(vin > threshold, 1.8, 0.0)
    return wave


def test_ramp_thresholds_known_flips():
    flips = {"f_lo": -0.252, "l": -0.121, "f_mid": 0.004, "h": 0.118, "f_hi": 0.261}
    found = model.ramp_thresholds(flash_wave(flips))
    step = 0.6 / 260
    for name, threshold in flips.items():
        assert found[name] == pytest.approx(threshold, abs=step)


def test_ramp_threshold_falling_or_missing_fails():
    wave = flash_wave({"f_lo": -0.25, "l": -0.125, "f_mid": 0.0, "h": 0.125, "f_hi": 0.25})
    wave["h"] = 1.8 - wave["h"]
    with pytest.raises(model.BenchError, match="h flips"):
        model.ramp_thresholds(wave)
    wave["h"] = np.zeros_like(wave["h"])
    with pytest.raises(model.BenchError, match="h flips 0 times"):
        model.ramp_thresholds(wave)


def test_comparator_thresholds(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("threshold_mv = 35.6\noffset_high_mv = -35.625\noffset_low_mv = 24.875\n")
    high, low = model.comparator_thresholds(log)
    assert high == pytest.approx(0.125 - 0.035625)
    assert low == pytest.approx(-0.125 + 0.024875)
    log.write_text("offset_high_mv = -35.625\n")
    with pytest.raises(model.BenchError, match="no offset_low_mv"):
        model.comparator_thresholds(log)


def test_stage_caps(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt stage_full a b\nX1 xp bcsp sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n"
                       "X2 bcsp xp sky130_fd_pr__cap_mim_m3_1 l=10 w=5\nX3 xp bcfp sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n"
                       "X4 vssa vssa sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n.ends\n")
    assert model.stage_caps(netlist, "stage_full", "xp", "bcsp") == pytest.approx(300e-15)
    assert model.stage_caps(netlist, "stage_full", "xp", "bcfp") == pytest.approx(200e-15)
    with pytest.raises(model.BenchError, match="no capacitor"):
        model.stage_caps(netlist, "stage_full", "xn", "bcsn")
    with pytest.raises(model.BenchError, match="no subcircuit"):
        model.stage_caps(netlist, "stage_scaled", "xp", "bcsp")


def test_garbled_wave_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time vin residue\n0 1\n1 2 3\n")
    with pytest.raises((model.BenchError, ValueError)):
        model.read_wave(path)
    with pytest.raises(model.BenchError, match="no waveform"):
        model.read_wave(tmp_path / "none.txt")


def test_noise_file(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("onoise_total 0.000203652\n")
    assert model.noise_total(path) == pytest.approx(203.652e-6)
    path.write_text("onoise_total\n")
    with pytest.raises(model.BenchError):
        model.noise_total(path)
