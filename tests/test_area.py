import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import area  # noqa: E402

NETLIST = """* two cells
.subckt small a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
XM2 a b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
+ nf=1 mult=2 m=1
XC1 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=5 MF=1 m=1
XR1 a b vss sky130_fd_pr__res_high_po_0p35 L=7.5 mult=1 m=1
x1 a vss vss vdd vdd b sky130_fd_sc_hd__inv_2
x2 a b vss vss vdd vdd c sky130_fd_sc_hd__nand2_1
c1 a vss 5f
.ends
.subckt other a
XM1 a a a a sky130_fd_pr__nfet_01v8 L=100 W=100 nf=1
.ends
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return path


def test_device_area_of_one_subcircuit(netlist):
    # 6 + 2 x 0.3 + 50 + 0.35 x 7.5, and nothing of the other subcircuit
    assert area.device_area(netlist, "small") == pytest.approx(6 + 0.6 + 50 + 2.625)
    assert area.device_area(netlist, "other") == pytest.approx(10000)


def test_device_without_length_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt bad a\nXM1 a a a a sky130_fd_pr__nfet_01v8 W=2\n.ends\n")
    with pytest.raises(area.AreaError, match="length"):
        area.device_area(path, "bad")


def test_missing_subcircuit_fails(netlist):
    with pytest.raises(area.AreaError, match="no subcircuit"):
        area.device_area(netlist, "absent")


def test_kit_cells_and_their_area(netlist, tmp_path):
    names = area.kit_cells(netlist, "small")
    assert names == ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand2_1"]
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO sky130_fd_sc_hd__inv_2\n  CLASS CORE ;\n  SIZE 1.380 BY 2.720 ;\nEND sky130_fd_sc_hd__inv_2\n"
                   "MACRO sky130_fd_sc_hd__nand2_1\n  SIZE 1.380 BY 2.720 ;\nEND sky130_fd_sc_hd__nand2_1\n")
    sizes = area.cell_sizes(lef)
    assert area.cell_area(names, sizes, "small") == pytest.approx(2 * 1.38 * 2.72)
    with pytest.raises(area.AreaError, match="nand2_1"):
        area.cell_area(names, {"sky130_fd_sc_hd__inv_2": 1.0}, "small")


def test_die_from_the_flow_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("cells = 119\ndie_width_um = 50.120\ndie_height_um = 40.000\n")
    assert area.die(log) == (50.12, 40.0)
    log.write_text("die_width_um = 50.120\n")
    with pytest.raises(area.AreaError, match="die"):
        area.die(log)
    with pytest.raises(area.AreaError, match="missing"):
        area.die(tmp_path / "none.log")
