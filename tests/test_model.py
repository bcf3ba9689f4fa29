import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "model_ideal.params"
VREF = 0.5


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    subprocess.run(["make", "-s", "model", f"BUILD={build}"], cwd=ROOT, check=True)
    return build / "model" / "model_tb.vvp"


def run(model, tmp_path, inputs, params=IDEAL, seed=None):
    """Runs the model on input lines; returns the process and the parsed code lines."""
    if isinstance(inputs, Path):
        inputs_path = inputs
    else:
        inputs_path = tmp_path / "inputs.txt"
        inputs_path.write_text("".join(f"{line}\n" for line in inputs))
    codes_path = tmp_path / "codes.txt"
    command = ["vvp", "-n", str(model), f"+params={params}", f"+inputs={inputs_path}",
               f"+codes={codes_path}"]
    if seed is not None:
        command.append(f"+seed={seed}")
    process = subprocess.run(command, capture_output=True, text=True)
    rows = []
    if process.returncode == 0:
        for line in codes_path.read_text().splitlines():
            code, residue, digit = line.split()
            rows.append((int(code), float(residue), int(digit)))
    return process, rows


def with_values(tmp_path, **values):
    """The ideal parameter file with some values replaced."""
    lines = []
    for line in IDEAL.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in values:
            line = f"{fields[0]} {values[fields[0]]}"
        lines.append(line)
    path = tmp_path / "model.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def ideal_code(vin):
    # Unrolling r_i = 2 r_(i-1) - D_i vref gives vin = vref sum(D_i 2^-i) + r6 / 64, and
    # the flash gives F = floor(2 r6 / vref + 2) while |r6| < vref. The code
    # sum(d_i 2^(7-i)) + F with d = D + 1 is then floor(128 vin / vref + 128), because
    # 128 vin / vref - 2 r6 / vref is an integer. For vref = 0.5 V that is
    # floor((vin + 0.5) / (1/256)), clipped to 0..255 outside full scale.
    return min(255, max(0, math.floor((vin + 0.5) * 256)))


def test_ramp_gives_every_code_at_code_centres(model, tmp_path):
    centres = [(code + 0.5) / 256 - 0.5 for code in range(256)]
    ramp = [-0.6 + 1.2 * step / 4095 for step in range(4096)]
    process, rows = run(model, tmp_path, [f"{vin:.9f}" for vin in centres + ramp])
    assert process.returncode == 0, process.stdout + process.stderr
    assert len(rows) == len(centres) + len(ramp)
    assert [row[0] for row in rows[:256]] == list(range(256))
    assert [row[0] for row in rows[256:]] == [ideal_code(vin) for vin in ramp]
    assert ideal_code(-0.6) == 0 and ideal_code(0.6) == 255


def test_forced_digit_gives_twice_vin_less_the_reference(model, tmp_path):
    cases = [(vin, digit) for vin in (-0.3, -0.1, 0.0, 0.05, 0.2, 0.3) for digit in (-1, 0, 1)]
    process, rows = run(model, tmp_path, [f"{vin} {digit}" for vin, digit in cases])
    assert process.returncode == 0, process.stdout + process.stderr
    for (vin, digit), (_, residue, decided) in zip(cases, rows):
        assert decided == digit
        assert residue == pytest.approx(2 * vin - digit * VREF, abs=1e-9)


def test_free_decision_follows_the_thresholds(model, tmp_path):
    process, rows = run(model, tmp_path, ["-0.2", "-0.1", "0.1", "0.2"])
    assert process.returncode == 0, process.stdout + process.stderr
    assert [row[2] for row in rows] == [-1, 0, 0, 1]


def test_gain_error_of_one_percent(model, tmp_path):
    # a factor of 2 would give 0.392 V and a wrong sign 0.404 V for the 0.4 V residue
    params = with_values(tmp_path, full_gain_error0="0.01")
    cases = [(0.2, 0), (0.2, 1), (-0.15, -1), (0.05, 0)]
    process, rows = run(model, tmp_path, [f"{vin} {digit}" for vin, digit in cases], params)
    assert process.returncode == 0, process.stdout + process.stderr
    for (vin, digit), (_, residue, _) in zip(cases, rows):
        assert residue == pytest.approx(0.99 * (2 * vin - digit * VREF), abs=1e-9)


def test_gain_error_against_swing_and_offset(model, tmp_path):
    params = with_values(tmp_path, full_gain_error2="0.1", full_offset="0.001")
    process, rows = run(model, tmp_path, ["0.2 0", "-0.1 0"], params)
    assert process.returncode == 0, process.stdout + process.stderr
    assert rows[0][1] == pytest.approx(0.4 * (1 - 0.1 * 0.4**2) + 0.001, abs=1e-9)
    assert rows[1][1] == pytest.approx(-0.2 * (1 - 0.1 * 0.2**2) + 0.001, abs=1e-9)


def test_settling_slews_then_decays(model, tmp_path):
    # slew * tau = 50 mV: a 0.4 V step slews for 35 ns and then decays for 10 ns, or
    # slews for the whole 30 ns; a 20 mV step only decays
    params = with_values(tmp_path, full_tau="5e-9", full_slew="1e7")
    process, rows = run(model, tmp_path, ["0.2 0", "-0.2 0", "0.01 0"], params)
    assert process.returncode == 0, process.stdout + process.stderr
    assert rows[0][1] == pytest.approx(0.4 - 0.05 * math.exp(-2), abs=1e-9)
    assert rows[1][1] == pytest.approx(-0.4 + 0.05 * math.exp(-2), abs=1e-9)
    assert rows[2][1] == pytest.approx(0.02 * (1 - math.exp(-9)), abs=1e-9)

    params = with_values(tmp_path, full_tau="5e-9", full_slew="1e7", full_t_amp="30e-9")
    process, rows = run(model, tmp_path, ["0.2 0"], params)
    assert process.returncode == 0, process.stdout + process.stderr
    assert rows[0][1] == pytest.approx(0.3, abs=1e-9)


def test_noise_repeats_with_its_seed(model, tmp_path):
    params = with_values(tmp_path, full_noise="1e-3")
    inputs = ["0.2 0"] * 200
    _, first = run(model, tmp_path, inputs, params, seed=5)
    _, again = run(model, tmp_path, inputs, params, seed=5)
    _, other = run(model, tmp_path, inputs, params, seed=6)
    residues = [row[1] - 0.4 for row in first]
    assert first == again
    assert first != other
    # input-referred, so the residue moves by twice the input noise
    mean = sum(residues) / len(residues)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in residues) / len(residues))
    assert 1.6e-3 < sigma < 2.4e-3
    assert abs(mean) < 0.5e-3


def test_missing_name_stops_the_run(model, tmp_path):
    process, _ = run(model, tmp_path, ["0.1"], CASES / "model_missing_name.params")
    assert process.returncode != 0
    assert "scaled_tau" in process.stdout + process.stderr


@pytest.mark.parametrize("change, message", [
    ("full_tau 1e-15\nfull_tau 2e-15", "given twice"),
    ("full_tau 1e-15\nfull_tua 1e-15", "unknown parameter"),
    ("full_tau 1e-15x", "not a number"),
    ("full_tau", "expected 'name value'"),
])
def test_bad_parameter_file_stops_the_run(model, tmp_path, change, message):
    text = IDEAL.read_text().replace("full_tau 1e-15", change)
    params = tmp_path / "bad.params"
    params.write_text(text)
    process, _ = run(model, tmp_path, ["0.1"], params)
    assert process.returncode != 0
    assert message in process.stdout + process.stderr


def test_garbled_input_line_stops_the_run(model, tmp_path):
    process, _ = run(model, tmp_path, CASES / "model_garbled.inputs")
    assert process.returncode != 0
    assert "line 3" in process.stdout + process.stderr


def test_missing_inputs_file_stops_the_run(model, tmp_path):
    process, _ = run(model, tmp_path, tmp_path / "absent.txt")
    assert process.returncode != 0
    assert "cannot open" in process.stdout + process.stderr
