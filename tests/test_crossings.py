import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "bench"
sys.path.insert(0, str(BENCH))

import crossings  # noqa: E402

CONFIG = """kind = "models"
kit = "sky130"

[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 1.71
temp = 85

[[corner]]
name = "ff_passives_high"
process = "ff"
vdd = 1.89
temp = 85
res = "high"
cap = "high"
"""

LOG = """signoff 1.6c: crossings (models, sky130)
FAIL  spec         1 of 2 items passed, 20 s
        fail residue: 1 of 2 runs gave no value
        note: bias: simulated from the SPICE netlist
SIGNOFF FAIL crossings (not signed off)
"""


@pytest.fixture
def run(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    out = tmp_path / "out"
    for folder, text in [("residue/ss_hot_low", "err_mv = 1.25\nnoise 3\n"),
                         ("powerdown/ff_passives_high_temp_85", "i_ua = 0.5\n")]:
        (out / "spec" / folder).mkdir(parents=True)
        (out / "spec" / folder / "run.log").write_text(text)
    (out / "spec" / "table.md").write_text("| Row | Limit |\n|---|---|\n| residue | at most 2 |\n")
    log = tmp_path / "run.log"
    log.write_text(LOG)
    return config, out, log


def test_figures_by_crossing(run):
    text = crossings.report(*run, "signoff run signoff/crossings.toml")
    assert "| ss_hot_low | ss | 1.71 V | 85 C | typical |" in text
    assert "| ff_passives_high | ff | 1.89 V | 85 C | high |" in text
    assert "| residue.err_mv | 1.25 |  |" in text
    assert "| powerdown.i_ua |  | 0.5 |" in text
    assert "- fail residue: 1 of 2 runs gave no value" in text
    assert "note: bias" not in text
    assert "whose log ends in SIGNOFF FAIL crossings (not signed off)" in text


def test_missing_table_fails(run):
    config, out, log = run
    (out / "spec" / "table.md").unlink()
    with pytest.raises(crossings.ReportError, match="no table"):
        crossings.report(config, out, log, "x")


def test_log_without_verdict_fails(run):
    config, out, log = run
    log.write_text(LOG.replace("SIGNOFF FAIL crossings (not signed off)\n", ""))
    with pytest.raises(crossings.ReportError, match="no SIGNOFF verdict"):
        crossings.report(config, out, log, "x")


def test_unknown_run_folder_fails(run):
    config, out, log = run
    (out / "spec" / "loop" / "nokit_corner").mkdir(parents=True)
    (out / "spec" / "loop" / "nokit_corner" / "run.log").write_text("pm = 70\n")
    with pytest.raises(crossings.ReportError, match="names no crossing"):
        crossings.report(config, out, log, "x")


def test_report_is_not_written_on_error(run, tmp_path):
    config, out, log = run
    (out / "spec" / "table.md").unlink()
    report = tmp_path / "crossings.md"
    assert crossings.main([str(config), str(out), str(log), str(report), "--command", "x"]) == 1
    assert not report.exists()
