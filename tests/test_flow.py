import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "reports.py"
CASE = ROOT / "tests" / "cases" / "flow"
STAGE = Path("sky130hd") / "adc_logic" / "base"
sys.path.insert(0, str(SCRIPT.parent))

import reports  # noqa: E402


@pytest.fixture
def work(tmp_path):
    copy = tmp_path / "flow"
    shutil.copytree(CASE, copy)
    return copy


def run(work):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(work),
         "--timing", f"slow={work / 'time_slow.log'}", f"fast={work / 'time_fast.log'}"],
        capture_output=True, text=True)


def test_known_reports(work):
    result = run(work)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert printed["route_drc"] == "2"
    assert printed["antenna_nets"] == "1"
    assert printed["klayout_drc"] == "3"
    assert printed["electrical"] == "3"
    assert printed["violations"] == "9"
    assert printed["setup_slack_ns"] == "31.250"
    assert printed["hold_slack_ns"] == "-0.061"
    assert printed["hold_slack_slow_ns"] == "0.412"
    assert printed["cells"] == "140"
    assert printed["die_width_um"] == "61.180"
    assert printed["die_height_um"] == "52.640"


def test_clean_route_leaves_empty_report(work):
    log = work / "logs" / STAGE / "5_2_route.log"
    log.write_text(log.read_text().replace("Number of violations = 2.", "Number of violations = 0."))
    metrics = work / "logs" / STAGE / "5_2_route.json"
    metrics.write_text(metrics.read_text().replace('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 0'))
    (work / "reports" / STAGE / "5_route_drc.rpt").write_text("")
    values = dict(reports.figures(work, {"slow": work / "time_slow.log", "fast": work / "time_fast.log"}))
    assert values["route_drc"] == 0
    assert values["violations"] == 7


def remove(path):
    path.unlink()


def empty(path):
    path.write_text("")


def replace(old, new):
    def change(path):
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    return change


BROKEN = [
    ("logs/STAGE/5_2_route.log", remove, "5_2_route.log"),
    ("logs/STAGE/5_2_route.log", replace("Number of violations = 2.", "Number of violations = two."), "routing violations"),
    ("logs/STAGE/5_2_route.json", replace('"detailedroute__route__drc_errors": 2,', '"detailedroute__route__drc_errors": 2'), "not JSON"),
    ("logs/STAGE/5_2_route.json", replace('"detailedroute__antenna__violating__nets": 1', '"detailedroute__antenna__violating__nets": 4'), "antenna"),
    ("reports/STAGE/5_route_drc.rpt", remove, "5_route_drc.rpt"),
    ("reports/STAGE/5_route_drc.rpt", replace("violation type: Short", "Short"), "lists 1 violations"),
    ("reports/STAGE/drt_antennas.log", remove, "drt_antennas.log"),
    ("reports/STAGE/6_drc_count.rpt", empty, "empty"),
    ("reports/STAGE/6_drc_count.rpt", replace("3", "3 errors"), "no count"),
    ("reports/STAGE/6_drc.lyrdb", replace("<report-database>", "<database>"), "report database"),
    ("logs/STAGE/6_report.json", replace('"finish__timing__drv__max_cap": 0', '"finish__timing__drv__max_cap": "0"'), "max_cap"),
    ("results/STAGE/6_final.def", replace("DIEAREA", "DIE"), "die area"),
    ("time_slow.log", remove, "time_slow.log"),
    ("time_slow.log", replace("hold_slack_ns 0.4120000001", "hold_slack_ns INF"), "no timed path"),
    ("time_fast.log", replace("setup_slack_ns 37.5", "setup_slack_ns 37.5.1"), "setup_slack_ns"),
    ("time_fast.log", replace("check_setup_lines 0", "check_setup_lines 2"), "unconstrained"),
    ("time_fast.log", replace("hold_slack_ns -0.061\n", ""), "hold_slack_ns"),
]


@pytest.mark.parametrize("name,damage,message", BROKEN, ids=[f"{name}-{damage.__name__}-{message}" for name, damage, message in BROKEN])
def test_broken_reports_fail(work, name, damage, message):
    damage(work / name.replace("STAGE", str(STAGE)))
    result = run(work)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


def test_one_corner_is_not_enough(work):
    with pytest.raises(reports.ReportError, match="slow and fast"):
        reports.figures(work, {"slow": work / "time_slow.log"})
