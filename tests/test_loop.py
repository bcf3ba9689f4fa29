import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "bench"
sys.path.insert(0, str(BENCH))

import loop  # noqa: E402

FREQUENCY = np.logspace(4, 10, 241)
CASES = [(ota, phase) for ota in ("full", "scaled") for phase in ("autozero", "amplify")]
NMOS = ["xm1", "xm2", "xm3", "xm4", "xm11"]
PMOS = ["xm5", "xm6", "xm7", "xm8", "xm9", "xm10"]


def two_pole(dc_gain, first, second, frequency=FREQUENCY):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def shaped(unity, margin):
    """Two-pole loop with its first pole three decades below the given unity frequency."""
    first = unity / 1000
    second_phase = 180 - margin - math.degrees(math.atan(1000))
    second = unity / math.tan(math.radians(second_phase))
    dc_gain = math.hypot(1, unity / first) * math.hypot(1, unity / second)
    return two_pole(dc_gain, first, second)


def write_loop(path, gain, frequency=FREQUENCY, names=("frequency", "loop_real", "loop_imag")):
    table = np.column_stack([frequency, gain.real, gain.imag])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<17}" for name in names) + "\n")
        for row in table:
            handle.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")


def write_op(path, common=0.9, headroom=None):
    """Operating point with every device 0.2 V clear of saturation unless headroom says otherwise."""
    headroom = headroom or {}
    lines = [f"outp {common + 0.01}", f"outn {common - 0.01}"]
    for device in NMOS + PMOS:
        sign = -1 if device in PMOS else 1
        vdsat = 0.15
        vds = vdsat + headroom.get(device, 0.2)
        lines += [f"{device}_vds {sign * vds:.6g}", f"{device}_vdsat {sign * vdsat:.6g}"]
    path.write_text("\n".join(lines) + "\n")


def make_run(folder, dm=(70, 70, 70, 70), cm=(80, 80, 80, 80)):
    for (ota, phase), dm_margin, cm_margin in zip(CASES, dm, cm):
        write_op(folder / f"op_{ota}_{phase}.txt")
        write_loop(folder / f"dm_{ota}_{phase}.txt", shaped(1.5e8, dm_margin))
        write_loop(folder / f"cm_{ota}_{phase}.txt", shaped(3e7, cm_margin))


def run(folder, capsys):
    status = loop.main([str(folder)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return status, figures, captured.err


def assert_fails(folder, capsys, *words):
    status, figures, message = run(folder, capsys)
    assert status != 0
    assert figures == {}
    for word in words:
        assert word in message


# margin of one loop


def test_two_pole_by_hand():
    # poles at 100 kHz and 200 MHz, unity at 100 MHz: 180 - atan(1000) - atan(0.5) = 63.49 deg
    dc_gain = math.sqrt(1 + 1000 ** 2) * math.sqrt(1 + 0.5 ** 2)
    unity, margin = loop.phase_margin(FREQUENCY, two_pole(dc_gain, 1e5, 2e8))
    assert unity == pytest.approx(1e8, rel=0.01)
    assert margin == pytest.approx(63.49, abs=0.05)


def test_pole_at_unity_gives_45_degrees():
    # second pole at the unity frequency: 180 - atan(1000) - 45 = 45.06 deg
    dc_gain = math.sqrt(1 + 1000 ** 2) * math.sqrt(2)
    unity, margin = loop.phase_margin(FREQUENCY, two_pole(dc_gain, 1e5, 1e8))
    assert unity == pytest.approx(1e8, rel=0.01)
    assert margin == pytest.approx(45.06, abs=0.05)


def test_single_pole_gives_90_degrees():
    unity, margin = loop.phase_margin(FREQUENCY, two_pole(1000, 1e5, 1e15))
    assert unity == pytest.approx(1e8, rel=0.01)
    assert margin == pytest.approx(90.06, abs=0.05)


def test_inverted_loop_is_refused():
    with pytest.raises(loop.MeasureError, match="negative feedback"):
        loop.phase_margin(FREQUENCY, -shaped(1e8, 60))


def test_gain_below_unity_at_start_is_refused():
    with pytest.raises(loop.MeasureError, match="below unity"):
        loop.phase_margin(FREQUENCY, two_pole(0.5, 1e5, 1e8))


def test_no_unity_crossing_is_refused():
    with pytest.raises(loop.MeasureError, match="never falls"):
        loop.phase_margin(FREQUENCY, two_pole(1e9, 1e5, 1e12))


def test_second_crossing_is_refused():
    gain = shaped(1e8, 60)
    gain[(FREQUENCY > 1e9) & (FREQUENCY < 2e9)] *= 1000
    with pytest.raises(loop.MeasureError, match="3 times"):
        loop.phase_margin(FREQUENCY, gain)


# worst case over the four OTA phases


@pytest.mark.parametrize("dm, cm", [
    ((72, 58, 66, 81), (95, 88, 47, 63)),
    ((81, 66, 58, 72), (63, 47, 88, 95)),
])
def test_worst_case_in_either_order(tmp_path, capsys, dm, cm):
    make_run(tmp_path, dm, cm)
    status, figures, _ = run(tmp_path, capsys)
    assert status == 0
    assert figures["pm_dm_deg"] == pytest.approx(58, abs=0.05)
    assert figures["pm_cm_deg"] == pytest.approx(47, abs=0.05)


# operating-point checks


def test_railed_output_fails(tmp_path, capsys):
    make_run(tmp_path)
    write_op(tmp_path / "op_scaled_amplify.txt", common=0.6)
    assert_fails(tmp_path, capsys, "ota_scaled amplify", "common mode")


@pytest.mark.parametrize("common, good", [(0.915, True), (0.885, True), (0.925, False), (0.875, False)])
def test_common_mode_window(tmp_path, capsys, common, good):
    make_run(tmp_path)
    write_op(tmp_path / "op_full_autozero.txt", common=common)
    status, figures, _ = run(tmp_path, capsys)
    assert (status == 0) == good
    assert ("pm_dm_deg" in figures) == good


@pytest.mark.parametrize("device", ["xm2", "xm7", "xm11"])
def test_device_out_of_saturation_fails(tmp_path, capsys, device):
    make_run(tmp_path)
    write_op(tmp_path / "op_full_amplify.txt", headroom={device: 0.03})
    assert_fails(tmp_path, capsys, "ota_full amplify", device, "saturation")


def test_headroom_just_enough_passes(tmp_path, capsys):
    make_run(tmp_path)
    write_op(tmp_path / "op_full_amplify.txt", headroom={"xm7": 0.06, "xm1": 0.06})
    status, _, _ = run(tmp_path, capsys)
    assert status == 0


# missing or garbled input


@pytest.mark.parametrize("name", ["op_full_autozero.txt", "dm_scaled_amplify.txt", "cm_full_amplify.txt"])
def test_missing_file(tmp_path, capsys, name):
    make_run(tmp_path)
    (tmp_path / name).unlink()
    assert_fails(tmp_path, capsys, name)


def test_missing_column(tmp_path, capsys):
    make_run(tmp_path)
    write_loop(tmp_path / "dm_full_amplify.txt", shaped(1e8, 60), names=("frequency", "loop_real", "loop_phase"))
    assert_fails(tmp_path, capsys, "ota_full amplify", "loop_imag")


def test_missing_device(tmp_path, capsys):
    make_run(tmp_path)
    path = tmp_path / "op_scaled_autozero.txt"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("xm9_")]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path, capsys, "ota_scaled autozero", "xm9_vds")


@pytest.mark.parametrize("garble", ["word", "short", "nan"])
def test_garbled_loop_line(tmp_path, capsys, garble):
    make_run(tmp_path)
    path = tmp_path / "cm_scaled_autozero.txt"
    lines = path.read_text().splitlines()
    fields = lines[100].split()
    if garble == "word":
        fields[1] = "1.2.3"
    elif garble == "short":
        fields = fields[:-1]
    else:
        fields[2] = "nan"
    lines[100] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path, capsys, "cm_scaled_autozero.txt")


@pytest.mark.parametrize("line", ["xm4_vds", "xm4_vds 0.4 0.5", "xm4_vds 0.4V", "outp nan"])
def test_garbled_operating_point_line(tmp_path, capsys, line):
    make_run(tmp_path)
    path = tmp_path / "op_full_autozero.txt"
    lines = path.read_text().splitlines()
    if line.startswith("outp"):
        lines[0] = line
    else:
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path, capsys, "op_full_autozero.txt")


def test_command_line_exit_status(tmp_path):
    make_run(tmp_path)
    good = subprocess.run([sys.executable, str(BENCH / "loop.py"), str(tmp_path)], capture_output=True, text=True)
    assert good.returncode == 0
    figures = dict(line.split(" = ") for line in good.stdout.splitlines() if " = " in line)
    assert float(figures["pm_dm_deg"]) == pytest.approx(70, abs=0.05)
    assert float(figures["pm_cm_deg"]) == pytest.approx(80, abs=0.05)
    write_op(tmp_path / "op_full_autozero.txt", common=1.2)
    bad = subprocess.run([sys.executable, str(BENCH / "loop.py"), str(tmp_path)], capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert "ota_full autozero" in bad.stderr
