import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "bench"
sys.path.insert(0, str(BENCH))

import codes  # noqa: E402

PERIOD = 100e-9
EDGE = 1e-9
VDD = 1.8
FIRST_RISE = 100e-9
SAMPLE_LEAD = 1e-9
OUTPUT_DELAY = 0.8e-9
LAUNCH_CYCLES = 4
TONE_HZ = 10e6 * 7 / 16
AMPLITUDE = 0.45


def ramp(times, events, width, initial):
    """Piecewise-linear logic level: events are (crossing time, new level)."""
    value = np.full_like(times, initial, dtype=float)
    level = initial
    for instant, new in events:
        start, stop = instant - width / 2, instant + width / 2
        value[times >= stop] = new
        inside = (times > start) & (times < stop)
        value[inside] = level + (new - level) * (times[inside] - start) / width
        level = new
    return value


def breakpoints(events, width):
    return [instant + side * width / 2 for instant, _ in events for side in (-1, 1)]


def write_wave(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<16}" for name in names) + "\n")
        for row in table:
            handle.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")


def quantise(vdiff):
    return np.clip(np.floor((vdiff + 0.5) * 256), 0, 255).astype(int)


def logic_columns(stop, clk_events, ph1e_events, valid_events, enable_events, code_events):
    """Time grid with every edge on it, and the logic columns that the decks write."""
    bit_events = [[(t, VDD * ((code >> bit) & 1)) for t, code in code_events] for bit in range(8)]
    grid = np.arange(0.0, stop, 0.5e-9)
    extra = breakpoints(clk_events, EDGE) + breakpoints(ph1e_events, EDGE) \
        + breakpoints(valid_events, 0.5e-9) + breakpoints(enable_events, EDGE) \
        + [t for events in bit_events for t in breakpoints(events, 0.5e-9)]
    times = np.unique(np.concatenate([grid, np.array(extra)]))
    times = times[(times >= 0) & (times <= stop)]
    columns = {"time": times,
               "clk": ramp(times, clk_events, EDGE, 0.0),
               "ph1e": ramp(times, ph1e_events, EDGE, 0.0),
               "dvalid": ramp(times, valid_events, 0.5e-9, 0.0)}
    for bit in range(8):
        columns[f"d{bit}"] = ramp(times, bit_events[bit], 0.5e-9, 0.0)
    return times, columns


def make_run(path, *, count=20, wake_cycle=1, aperture=0.0, tone=True, level=0.1,
             shift=0, errors=None, enable=False, codes_override=None, glitch=False, preset=(0, 3)):
    """A wake and `count` conversions, written as the convert and wake decks write them."""
    preset_end = FIRST_RISE + (wake_cycle + 3) * PERIOD
    first = int(round((preset_end - FIRST_RISE) / PERIOD))
    cycles = first + count + LAUNCH_CYCLES + 3
    rises = FIRST_RISE + PERIOD * np.arange(cycles)
    falls = rises + PERIOD / 2
    stop = rises[-1] + PERIOD / 2

    samples = falls[first:first + count] - SAMPLE_LEAD
    if tone:
        def vdiff(t):
            return AMPLITUDE * np.sin(2 * np.pi * TONE_HZ * t + 0.4)
    else:
        def vdiff(t):
            return np.full_like(np.asarray(t, dtype=float), level)

    # codes taken from shifted samples model a misaligned output
    taken = samples + shift * PERIOD - aperture
    values = quantise(vdiff(taken)) if codes_override is None else np.array(codes_override)
    if errors:
        values = values.copy()
        for index, delta in errors.items():
            values[index] += delta
    launches = rises[first:first + count] + LAUNCH_CYCLES * PERIOD + OUTPUT_DELAY

    clk_events = sorted([(t, VDD) for t in rises] + [(t, 0.0) for t in falls])
    ph1e_events = sorted([(t + 3e-9, VDD) for t in rises[first:first + count + LAUNCH_CYCLES]]
                         + [(t - SAMPLE_LEAD, 0.0) for t in falls[first:first + count + LAUNCH_CYCLES]])
    junk = np.random.default_rng(3).integers(0, 256, first + LAUNCH_CYCLES)
    code_events = [(rises[k] + OUTPUT_DELAY, int(junk[k])) for k in range(first + LAUNCH_CYCLES)]
    code_events += list(zip(launches, values.tolist()))
    if glitch:
        # outputs that settle through a wrong code just around each rising edge
        code_events += [(t - OUTPUT_DELAY - 3e-9, int(code) ^ 0xA5) for t, code in code_events]
        code_events.sort()
    valid_events = [(launches[0], VDD)]
    enable_events = [(FIRST_RISE + (wake_cycle - 2) * PERIOD + 0.4 * PERIOD, VDD)]

    times, columns = logic_columns(stop, clk_events, ph1e_events, valid_events, enable_events, code_events)
    difference = vdiff(times)
    columns["srcp"] = 0.9 + difference / 2
    columns["srcn"] = 0.9 - difference / 2
    if enable:
        columns["en"] = ramp(times, enable_events, EDGE, 0.0)

    # the preset rises and falls just after CLK rising edges, counted from the wake cycle
    preset_events = [(rises[wake_cycle + cycle] + OUTPUT_DELAY, VDD * (index % 2 == 0))
                     for index, cycle in enumerate(preset)]
    columns["preset"] = ramp(times, preset_events, 0.5e-9, 0.0)
    write_wave(path, columns)
    return {"samples": samples, "launches": launches, "enable": enable_events[0][0],
            "values": values, "ideal": (vdiff(samples) + 0.5) * 256 - 0.5}


def run(argv, capsys):
    status = codes.main(argv)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


# conversion


def test_known_tone(tmp_path, capsys):
    make_run(tmp_path / "w.txt", aperture=2.0e-9)
    status, figures, _ = run(["convert", str(tmp_path / "w.txt"), "--count", "16"], capsys)
    assert status == 0
    assert figures["err_lsb"] <= 0.5
    assert abs(figures["aperture_ns"] - 2.0) <= 0.3
    # sampled 1 ns before a falling edge, out at the rising edge 3.5 cycles later
    assert figures["latency_cycles"] == pytest.approx(3.51, abs=0.005)


@pytest.mark.parametrize("aperture", [0.5e-9, 4.0e-9])
def test_aperture_found_at_either_end(tmp_path, capsys, aperture):
    make_run(tmp_path / "w.txt", aperture=aperture)
    status, figures, _ = run(["convert", str(tmp_path / "w.txt"), "--count", "16"], capsys)
    assert status == 0
    assert figures["err_lsb"] <= 0.5
    assert abs(figures["aperture_ns"] - aperture * 1e9) <= 0.3


def test_aperture_beyond_bound_is_error(tmp_path, capsys):
    make_run(tmp_path / "w.txt", aperture=9.0e-9)
    status, figures, _ = run(["convert", str(tmp_path / "w.txt"), "--count", "16"], capsys)
    assert status == 0
    assert figures["aperture_ns"] == pytest.approx(5.0)
    assert figures["err_lsb"] > 5


@pytest.mark.parametrize("shift", [1, -1])
def test_codes_shifted_by_one_sample_fail(tmp_path, capsys, shift):
    make_run(tmp_path / "w.txt", shift=shift)
    status, figures, _ = run(["convert", str(tmp_path / "w.txt"), "--count", "16"], capsys)
    assert status == 0
    assert figures["err_lsb"] > 20


@pytest.mark.parametrize("errors", [{3: 3, 12: 1}, {3: 1, 12: 3}, {3: -3, 12: 1}, {3: 1, 12: -3}])
def test_worst_code_in_either_order(tmp_path, capsys, errors):
    make_run(tmp_path / "w.txt", tone=False, level=0.1234, errors=errors)
    status, figures, _ = run(["convert", str(tmp_path / "w.txt"), "--count", "16"], capsys)
    assert status == 0
    assert 2.5 <= figures["err_lsb"] <= 3.5


def test_codes_read_at_falling_edge(tmp_path, capsys):
    make_run(tmp_path / "w.txt", glitch=True)
    status, figures, _ = run(["convert", str(tmp_path / "w.txt"), "--count", "16"], capsys)
    assert status == 0
    assert figures["err_lsb"] <= 0.5
    assert figures["latency_cycles"] == pytest.approx(3.51, abs=0.005)


def test_codes_before_dvalid_are_ignored(tmp_path, capsys):
    info = make_run(tmp_path / "w.txt", tone=False, level=-0.3)
    status, figures, _ = run(["convert", str(tmp_path / "w.txt"), "--count", "16"], capsys)
    assert status == 0
    assert figures["err_lsb"] <= 0.5
    assert info["values"][0] == quantise(np.array([-0.3]))[0]


def test_latency_follows_a_late_output(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "LAUNCH_CYCLES", 5)
    make_run(tmp_path / "w.txt")
    status, figures, _ = run(["convert", str(tmp_path / "w.txt"), "--count", "16"], capsys)
    assert status == 0
    assert figures["err_lsb"] <= 0.5
    assert figures["latency_cycles"] == pytest.approx(4.51, abs=0.005)


# failures


def assert_fails(argv, capsys):
    status, figures, message = run(argv, capsys)
    assert status != 0
    assert figures == {}
    assert message.strip()


def test_too_few_codes(tmp_path, capsys):
    make_run(tmp_path / "w.txt", count=10)
    assert_fails(["convert", str(tmp_path / "w.txt"), "--count", "16"], capsys)


def test_missing_file(tmp_path, capsys):
    assert_fails(["convert", str(tmp_path / "absent.txt"), "--count", "16"], capsys)
    assert_fails(["wake", str(tmp_path / "absent.txt")], capsys)


def test_missing_column(tmp_path, capsys):
    make_run(tmp_path / "w.txt")
    lines = (tmp_path / "w.txt").read_text().splitlines()
    header = lines[0].split()
    drop = header.index("srcn")
    kept = [" ".join(field for index, field in enumerate(line.split()) if index != drop) for line in lines]
    (tmp_path / "w.txt").write_text("\n".join(kept) + "\n")
    assert_fails(["convert", str(tmp_path / "w.txt"), "--count", "16"], capsys)


def test_wake_needs_en(tmp_path, capsys):
    make_run(tmp_path / "w.txt", tone=False)
    assert_fails(["wake", str(tmp_path / "w.txt")], capsys)


@pytest.mark.parametrize("garble", ["word", "short", "nan"])
def test_garbled_line(tmp_path, capsys, garble):
    make_run(tmp_path / "w.txt")
    lines = (tmp_path / "w.txt").read_text().splitlines()
    fields = lines[500].split()
    if garble == "word":
        fields[3] = "1.2.3"
    elif garble == "short":
        fields = fields[:-1]
    else:
        fields[2] = "nan"
    lines[500] = " ".join(fields)
    (tmp_path / "w.txt").write_text("\n".join(lines) + "\n")
    assert_fails(["convert", str(tmp_path / "w.txt"), "--count", "16"], capsys)


def test_command_line_exit_status(tmp_path):
    make_run(tmp_path / "w.txt")
    good = subprocess.run([sys.executable, str(BENCH / "codes.py"), "convert", str(tmp_path / "w.txt"), "--count", "16"],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert good.stdout.startswith("err_lsb = ")
    bad = subprocess.run([sys.executable, str(BENCH / "codes.py"), "convert", str(tmp_path / "w.txt"), "--count", "99"],
                         capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stdout == ""


# wake

LEVEL = 153.5 / 256 - 0.5


def wake_run(path, offsets, preset=(0, 3)):
    values = np.full(20, 153)
    for index, delta in offsets.items():
        values[index] += delta
    return make_run(path, tone=False, level=LEVEL, enable=True, codes_override=values, preset=preset)


def test_wake_first_code_correct(tmp_path, capsys):
    info = wake_run(tmp_path / "w.txt", {})
    status, figures, _ = run(["wake", str(tmp_path / "w.txt")], capsys)
    assert status == 0
    expected = (info["launches"][0] - OUTPUT_DELAY - info["enable"]) * 1e6
    assert figures["t_us"] == pytest.approx(expected, abs=0.002)


@pytest.mark.parametrize("offsets, first", [({0: 2, 1: -2}, 2), ({0: 1, 1: -1}, 0), ({4: 2}, 5), ({0: 5, 6: -2}, 7)])
def test_wake_counts_from_last_wrong_code(tmp_path, capsys, offsets, first):
    info = wake_run(tmp_path / "w.txt", offsets)
    status, figures, _ = run(["wake", str(tmp_path / "w.txt")], capsys)
    assert status == 0
    expected = (info["launches"][first] - OUTPUT_DELAY - info["enable"]) * 1e6
    assert figures["t_us"] == pytest.approx(expected, abs=0.002)


def test_wake_last_code_wrong_fails(tmp_path, capsys):
    wake_run(tmp_path / "w.txt", {19: 3})
    assert_fails(["wake", str(tmp_path / "w.txt")], capsys)


def test_wake_preset_three_cycles(tmp_path, capsys):
    wake_run(tmp_path / "w.txt", {})
    status, figures, _ = run(["wake", str(tmp_path / "w.txt")], capsys)
    assert status == 0
    assert figures["preset_cycles"] == 3


@pytest.mark.parametrize("cycles", [2, 4, 5])
def test_wake_preset_wrong_length_counted(tmp_path, capsys, cycles):
    wake_run(tmp_path / "w.txt", {}, preset=(0, cycles))
    status, figures, _ = run(["wake", str(tmp_path / "w.txt")], capsys)
    assert status == 0
    assert figures["preset_cycles"] == cycles


@pytest.mark.parametrize("preset", [(), (0,), (0, 1, 2, 4)])
def test_wake_preset_not_one_pulse_fails(tmp_path, capsys, preset):
    wake_run(tmp_path / "w.txt", {}, preset=preset)
    assert_fails(["wake", str(tmp_path / "w.txt")], capsys)


def test_wake_needs_preset(tmp_path, capsys):
    wake_run(tmp_path / "w.txt", {})
    lines = (tmp_path / "w.txt").read_text().splitlines()
    drop = lines[0].split().index("preset")
    kept = [" ".join(field for index, field in enumerate(line.split()) if index != drop) for line in lines]
    (tmp_path / "w.txt").write_text("\n".join(kept) + "\n")
    assert_fails(["wake", str(tmp_path / "w.txt")], capsys)


# enable pulse

PULSE_LOW = 1330e-9
PULSE_HIGH = 1360e-9
STEP = 1310e-9
BEFORE = 200.5 / 256 - 0.5
AFTER = 60.5 / 256 - 0.5


def pulse_run(path, *, stale=False, offsets=None, valid_in_pulse=False, second_enable=True):
    """Valid codes after a first wake, EN low for 30 ns, and valid codes after a second wake."""
    stop = 2600e-9
    rises = FIRST_RISE + PERIOD * np.arange(int((stop - FIRST_RISE) / PERIOD))
    falls = rises + PERIOD / 2
    clk_events = sorted([(t, VDD) for t in rises] + [(t, 0.0) for t in falls])

    # phases run from the end of each preset until EN falls
    first = falls[(falls > 500e-9) & (falls < PULSE_LOW)]
    second = falls[falls > PULSE_HIGH + 400e-9]
    samples = np.concatenate([first, second]) - SAMPLE_LEAD
    ph1e_events = sorted([(t - PERIOD / 2 + 3e-9, VDD) for t in samples + SAMPLE_LEAD] + [(t, 0.0) for t in samples])

    def level(t):
        return np.where(np.asarray(t) < STEP, BEFORE, AFTER)

    launches, values = [], []
    for batch in (first - SAMPLE_LEAD, second - SAMPLE_LEAD):
        out = batch + (LAUNCH_CYCLES - 0.5) * PERIOD + OUTPUT_DELAY + SAMPLE_LEAD
        keep = (out + PERIOD / 2 < PULSE_LOW) if batch[0] < PULSE_LOW else (out + PERIOD / 2 < stop)
        launches.append(out[keep])
        values.append(quantise(level(batch[keep])))
    if stale:
        # a sample from before the pulse marked valid just after it
        launches[1] = np.concatenate([[launches[1][0] - PERIOD], launches[1]])
        values[1] = np.concatenate([[values[0][-1]], values[1]])
    valid_events = [(launches[0][0], VDD), (PULSE_LOW + 2e-9, 0.0), (launches[1][0], VDD)]
    if valid_in_pulse:
        valid_events[1] = (PULSE_HIGH + 60e-9, 0.0)
    code_events = list(zip(np.concatenate(launches), np.concatenate(values).tolist()))
    if offsets:
        code_events = [(t, code + offsets.get(index, 0)) for index, (t, code) in enumerate(code_events)]
    enable_events = [(40e-9, VDD), (PULSE_LOW, 0.0)] + ([(PULSE_HIGH, VDD)] if second_enable else [])

    times, columns = logic_columns(stop, clk_events, ph1e_events, valid_events, enable_events, code_events)
    columns["srcp"] = 0.9 + level(times) / 2
    columns["srcn"] = 0.9 - level(times) / 2
    columns["en"] = ramp(times, enable_events, EDGE, 0.0)
    write_wave(path, columns)
    return {"launches": launches}


def test_pulse_clean(tmp_path, capsys):
    info = pulse_run(tmp_path / "w.txt")
    status, figures, _ = run(["pulse", str(tmp_path / "w.txt")], capsys)
    assert status == 0
    assert figures["wrong_codes"] == 0
    assert figures["codes_before"] == len(info["launches"][0])
    assert figures["codes_after"] == len(info["launches"][1])
    expected = (info["launches"][1][0] - OUTPUT_DELAY - PULSE_HIGH) * 1e6
    assert figures["t_us"] == pytest.approx(expected, abs=0.002)


def test_pulse_stale_code_is_wrong(tmp_path, capsys):
    pulse_run(tmp_path / "w.txt", stale=True)
    status, figures, _ = run(["pulse", str(tmp_path / "w.txt")], capsys)
    assert status == 0
    assert figures["wrong_codes"] > 0


@pytest.mark.parametrize("index", [0, 3])
def test_pulse_counts_a_wrong_code_before(tmp_path, capsys, index):
    pulse_run(tmp_path / "w.txt", offsets={index: 2})
    status, figures, _ = run(["pulse", str(tmp_path / "w.txt")], capsys)
    assert status == 0
    assert figures["wrong_codes"] == 1


def test_pulse_valid_while_low_is_wrong(tmp_path, capsys):
    pulse_run(tmp_path / "w.txt", valid_in_pulse=True)
    status, figures, _ = run(["pulse", str(tmp_path / "w.txt")], capsys)
    assert status == 0
    assert figures["wrong_codes"] > 0


def test_pulse_needs_second_enable(tmp_path, capsys):
    pulse_run(tmp_path / "w.txt", second_enable=False)
    assert_fails(["pulse", str(tmp_path / "w.txt")], capsys)
