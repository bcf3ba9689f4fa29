import sys
from pathlib import Path

TRIM = Path(__file__).resolve().parents[1] / "trim"
sys.path.insert(0, str(TRIM))

import sweep  # noqa: E402

ROWS = {"residue": {"figure": "residue.err_mv", "max": 2, "unit": "mV"},
        "stability_dm": {"figure": "loop.pm_dm_deg", "min": 60, "unit": "deg"},
        "stability_cm": {"figure": "loop.pm_cm_deg", "min": 45, "unit": "deg"}}


def post(out, bench, folder, text):
    path = out / "spec" / bench / folder / "post.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_figures_and_reasons_from_post_logs(tmp_path):
    post(tmp_path, "loop", "tt_trim_override_1.0", "ota_full amplify: dm 89.40 deg\npm_dm_deg = 75.85\npm_cm_deg = 91.40\n")
    post(tmp_path, "loop", "ff_hot_trim_override_5.0",
         "loop: ota_full amplify: output common mode 0.9206 V is more than 20 mV from 0.9 V\n"
         "loop: no phase margin reported\n")
    post(tmp_path, "residue", "tt_trim_override_1.0", "err_mv = 1.159\noffset_mv = 0.3\n")
    figures, reasons = sweep.run_figures(tmp_path, ROWS, [1, 5])
    assert figures["stability_dm", "tt", 1] == 75.85
    assert figures["stability_cm", "tt", 1] == 91.40
    assert figures["residue", "tt", 1] == 1.159
    assert ("stability_dm", "ff_hot", 5) not in figures
    assert reasons["stability_dm", "ff_hot", 5].startswith("ota_full amplify: output common mode")


def test_run_without_figure_says_why(tmp_path):
    post(tmp_path, "loop", "ss_cold_trim_override_2.0", "")
    figures, reasons = sweep.run_figures(tmp_path, ROWS, [2])
    assert reasons["stability_dm", "ss_cold", 2] == "no figure in the post log"


def test_cell_shows_reason_and_miss():
    assert sweep.cell(None, ROWS["stability_dm"], "output common mode off") == "no figure (output common mode off)"
    assert sweep.cell(58.0, ROWS["stability_dm"]) == "**58.00 missed**"
