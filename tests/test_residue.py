import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "bench"
sys.path.insert(0, str(BENCH))

import residue  # noqa: E402

PERIOD = 100e-9
VDD = 1.8
VREFP = 1.15
VREFN = 0.65
FIRST = 2
INPUTS = [-0.49, -0.3, -0.2, -0.13, -0.12, -0.05, 0.0, 0.05, 0.12, 0.13, 0.2, 0.3, 0.49, -0.4, 0.4, 0.01]
SLOPE = 2e6


def points(events, width, initial):
    """Corners of a piecewise-linear level: events are (crossing time, new level)."""
    corners = [(0.0, initial)]
    level = initial
    for instant, new in events:
        corners += [(instant - width / 2, level), (instant + width / 2, new)]
        level = new
    return corners


def write_wave(path, signals, stop):
    times = np.unique(np.concatenate([np.arange(0.0, stop, 1e-9)]
                                     + [np.array([t for t, _ in corners]) for corners in signals.values()]))
    times = times[(times >= 0) & (times <= stop)]
    columns = {"time": times}
    for name, corners in signals.items():
        x, y = zip(*corners)
        columns[name] = np.interp(times, np.array(x), np.array(y))
    table = np.column_stack(list(columns.values()))
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<16}" for name in columns) + "\n")
        for row in table:
            handle.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")


def decision(vin):
    return 1 if vin > 0.125 else (-1 if vin < -0.125 else 0)


def make_run(path, errors=None, inputs=INPUTS, early_amplification=True, contrary=(), preset=(0, 3)):
    errors = errors or {}
    count = len(inputs)
    rises = 100e-9 + PERIOD * np.arange(FIRST + count + 2)
    falls = rises + PERIOD / 2
    stop = rises[-1]
    samples = falls[FIRST:FIRST + count] - 1e-9

    ph1e = []
    for k in range(FIRST, FIRST + count):
        ph1e += [(rises[k] + 3e-9, VDD), (falls[k] - 1e-9, 0.0)]

    # a ph2e pulse before the first sample carries no residue
    ph2e, difference = [], [(0.0, 0.0)]
    first = FIRST - 1 if early_amplification else FIRST
    for k in range(first, FIRST + count):
        ph2e += [(falls[k] + 2e-9, VDD), (rises[k + 1] - 2e-9, 0.0)]
    for k in range(first, FIRST + count):
        start, end = falls[k] + 2e-9, rises[k + 1] - 2e-9
        if k < FIRST:
            target = 0.3
        else:
            j = k - FIRST
            vin = inputs[j]
            used = 0 if j in contrary else decision(vin)
            target = 2 * vin - used * (VREFP - VREFN) + errors.get(j, 0.0)
        difference += [(start, 0.0), (start + 5e-9, target), (end - 0.2e-9, target), (end + 0.3e-9, 0.0)]

    # the input moves through each sample, so reading it at the wrong instant shows
    source = [(0.0, 0.0)]
    for t, vin in zip(samples, inputs):
        source += [(t - 20e-9, vin - SLOPE * 20e-9), (t, vin), (t + 20e-9, vin + SLOPE * 20e-9)]

    # contrary inputs get h without l, which the stage decodes as D = 0
    high = [(t + 0.5e-9, VDD * (vin > 0.125 or j in contrary)) for j, (t, vin) in enumerate(zip(samples, inputs))]
    low = [(t + 0.5e-9, VDD * (vin > -0.125 and j not in contrary)) for j, (t, vin) in enumerate(zip(samples, inputs))]

    # the preset rises and falls just after CLK rising edges
    clk = sorted([(t, VDD) for t in rises] + [(t, 0.0) for t in falls])
    edges = [(rises[cycle] + 0.8e-9, VDD * (index % 2 == 0)) for index, cycle in enumerate(preset)]

    signals = {
        "clk": points(clk, 1e-9, 0.0),
        "preset": points(edges, 0.5e-9, 0.0),
        "ph2e": points(ph2e, 1e-9, 0.0),
        "ph1e": points(ph1e, 1e-9, 0.0),
        "outp": [(t, 0.9 + v / 2) for t, v in difference],
        "outn": [(t, 0.9 - v / 2) for t, v in difference],
        "h": points(high, 0.5e-9, 0.0),
        "l": points(low, 0.5e-9, VDD),
        "srcp": [(t, 0.9 + v / 2) for t, v in source],
        "srcn": [(t, 0.9 - v / 2) for t, v in source],
        "vrefp": [(0.0, VREFP), (stop, VREFP)],
        "vrefn": [(0.0, VREFN), (stop, VREFN)],
    }
    write_wave(path, signals, stop)


def run(argv, capsys):
    status = residue.main(argv)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


def test_ideal_residue(tmp_path, capsys):
    make_run(tmp_path / "w.txt")
    status, figures, _ = run([str(tmp_path / "w.txt"), "--count", "16"], capsys)
    assert status == 0
    assert figures["err_mv"] < 0.01
    assert figures["inputs"] == 16
    assert figures["preset_cycles"] == 3


@pytest.mark.parametrize("cycles", [2, 4])
def test_preset_wrong_length_counted(tmp_path, capsys, cycles):
    make_run(tmp_path / "w.txt", preset=(0, cycles))
    status, figures, _ = run([str(tmp_path / "w.txt"), "--count", "16"], capsys)
    assert status == 0
    assert figures["preset_cycles"] == cycles
    assert figures["err_mv"] < 0.01


@pytest.mark.parametrize("errors", [{5: 1.5e-3, 11: -0.7e-3}, {5: 0.7e-3, 11: -1.5e-3},
                                    {0: -1.5e-3, 15: 0.7e-3}, {0: 0.7e-3, 15: 1.5e-3}])
def test_worst_residue_in_either_order(tmp_path, capsys, errors):
    make_run(tmp_path / "w.txt", errors=errors)
    status, figures, _ = run([str(tmp_path / "w.txt"), "--count", "16"], capsys)
    assert status == 0
    assert figures["err_mv"] == pytest.approx(1.5, abs=0.01)


def test_offset_and_gain_split(tmp_path, capsys):
    ideal = [2 * vin - decision(vin) * (VREFP - VREFN) for vin in INPUTS]
    errors = {j: 0.4e-3 - 0.003 * value for j, value in enumerate(ideal)}
    make_run(tmp_path / "w.txt", errors=errors)
    status, figures, _ = run([str(tmp_path / "w.txt"), "--count", "16"], capsys)
    assert status == 0
    assert figures["offset_mv"] == pytest.approx(0.4, abs=0.01)
    assert figures["gain_error_pct"] == pytest.approx(-0.3, abs=0.005)
    assert figures["err_mv"] == pytest.approx(1000 * max(abs(e) for e in errors.values()), abs=0.01)


@pytest.mark.parametrize("contrary", [(1,), (11,)])
def test_h_without_l_is_middle_decision(tmp_path, capsys, contrary):
    make_run(tmp_path / "w.txt", contrary=contrary)
    status, figures, _ = run([str(tmp_path / "w.txt"), "--count", "16"], capsys)
    assert status == 0
    assert figures["err_mv"] < 0.01


def test_count_limits_the_inputs(tmp_path, capsys):
    make_run(tmp_path / "w.txt", errors={12: 3e-3})
    status, figures, _ = run([str(tmp_path / "w.txt"), "--count", "12"], capsys)
    assert status == 0
    assert figures["err_mv"] < 0.01
    assert figures["inputs"] == 12


def assert_fails(argv, capsys):
    status, figures, message = run(argv, capsys)
    assert status != 0
    assert figures == {}
    assert message.strip()


def test_too_few_amplifications(tmp_path, capsys):
    make_run(tmp_path / "w.txt", inputs=INPUTS[:10])
    assert_fails([str(tmp_path / "w.txt"), "--count", "16"], capsys)


def test_missing_file(tmp_path, capsys):
    assert_fails([str(tmp_path / "absent.txt"), "--count", "16"], capsys)


@pytest.mark.parametrize("preset", [(), (0, 1, 2, 4), (1,)])
def test_preset_not_one_pulse_fails(tmp_path, capsys, preset):
    make_run(tmp_path / "w.txt", preset=preset)
    assert_fails([str(tmp_path / "w.txt"), "--count", "16"], capsys)


@pytest.mark.parametrize("column", ["vrefn", "h", "ph2e", "preset", "clk"])
def test_missing_column(tmp_path, capsys, column):
    make_run(tmp_path / "w.txt")
    lines = (tmp_path / "w.txt").read_text().splitlines()
    drop = lines[0].split().index(column)
    kept = [" ".join(field for index, field in enumerate(line.split()) if index != drop) for line in lines]
    (tmp_path / "w.txt").write_text("\n".join(kept) + "\n")
    assert_fails([str(tmp_path / "w.txt"), "--count", "16"], capsys)


@pytest.mark.parametrize("garble", ["word", "long"])
def test_garbled_line(tmp_path, capsys, garble):
    make_run(tmp_path / "w.txt")
    lines = (tmp_path / "w.txt").read_text().splitlines()
    lines[300] = lines[300].replace("e-", "x-", 1) if garble == "word" else lines[300] + " 1.0"
    (tmp_path / "w.txt").write_text("\n".join(lines) + "\n")
    assert_fails([str(tmp_path / "w.txt"), "--count", "16"], capsys)
