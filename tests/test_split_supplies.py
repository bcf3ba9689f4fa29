import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "bench"
sys.path.insert(0, str(BENCH))

import split_supplies  # noqa: E402

TOP = """.subckt top in out vdda vddd vssa vssd
xone in mid vdda vssa
+ block
xbuf mid vssd vssd vddd vddd out sky130_fd_sc_hd__buf_2
cwire mid vssa 10f
.ends
"""


def test_each_instance_gets_its_own_sources():
    lines = split_supplies.split(TOP, "top", "top_split")
    assert lines[0] == ".subckt top_split in out vdda vddd vssa vssd"
    assert "xone in mid vdda_xone vssa block" in lines
    assert "xbuf mid vssd vssd vddd_xbuf vddd_xbuf out sky130_fd_sc_hd__buf_2" in lines
    assert "vsplit_vdda_xone vdda vdda_xone 0" in lines
    assert lines.count("vsplit_vddd_xbuf vddd vddd_xbuf 0") == 1
    assert "cwire mid vssa 10f" in lines
    assert lines[-1] == ".ends"


def test_missing_subcircuit_fails():
    with pytest.raises(split_supplies.SplitError, match="no subcircuit"):
        split_supplies.split(TOP, "other", "other_split")


def test_unterminated_subcircuit_fails():
    with pytest.raises(split_supplies.SplitError, match="no .ends"):
        split_supplies.split(TOP.replace(".ends", ""), "top", "top_split")


def test_measures_name_each_source(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text(TOP)
    output = tmp_path / "split.spice"
    measures = tmp_path / "measures.spice"
    assert split_supplies.main([str(netlist), "top", str(output), "--measures", str(measures)]) == 0
    text = measures.read_text()
    assert ".save v.xdut.vsplit_vdda_xone#branch" in text
    assert ".meas tran i_vdda_xone avg i(v.xdut.vsplit_vdda_xone) from=0.5u to=1u" in text


def test_missing_file_fails(tmp_path, capsys):
    assert split_supplies.main([str(tmp_path / "none.spice"), "top", str(tmp_path / "out.spice")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_logic_of_the_macro_gets_its_own_source():
    text = (BENCH.parent / "netlist" / "adc_top.spice").read_text()
    lines = split_supplies.split(text, "adc_top", "adc_top_split")
    assert "vsplit_vddd_xlogic vddd vddd_xlogic 0" in lines
    logic = [line for line in lines if line.startswith("xlogic ")]
    assert len(logic) == 1 and logic[0].endswith(" dvalid vddd_xlogic vssd adc_logic")
