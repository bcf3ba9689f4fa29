import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "bench"
sys.path.insert(0, str(BENCH))

import modelcheck  # noqa: E402

NETLIST = """* two cells
.subckt pair a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=32 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM2 a b vdd vdd sky130_fd_pr__pfet_01v8
+ L=0.35 W=2
xcap a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xinv a vss vss vdd vdd b sky130_fd_sc_hd__inv_2
.ends
"""

KIT = """.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""

FATAL_LOG = """Checking parameters for BSIM 4.5 model x3:phighvt_model.45
Fatal: Dsub = -0.0586198 is negative.
Fatal: Pclm = -0.145303 is not positive.
Fatal error: detected during BSIM4v5.5.0 parameter checking for
    model x3:phighvt_model.45 of device instance m.x3.msky130_fd_pr__pfet_01v8_hvt
doAnalyses: no such parameter on this device or parameter is missing
"""


def test_devices_reads_sizes_per_instance():
    found = modelcheck.devices(NETLIST, "pair.spice")
    assert [(device["model"], device["w"], device["l"], device["nf"]) for device in found] == [
        ("sky130_fd_pr__nfet_01v8_lvt", 32.0, 0.5, 4),
        ("sky130_fd_pr__pfet_01v8", 2.0, 0.35, 1),
    ]
    assert found[0]["where"].endswith("pair.XM1")


def test_sizes_are_per_finger():
    unique = modelcheck.sizes(modelcheck.devices(NETLIST, "pair.spice"))
    assert ("sky130_fd_pr__nfet_01v8_lvt", 8.0, 0.5) in unique
    assert ("sky130_fd_pr__nfet_01v8_lvt", 32.0, 0.5) not in unique


def test_kit_cell_sizes_take_their_suffix():
    body = modelcheck.kit_subcircuits(KIT, ["sky130_fd_sc_hd__inv_2"])["sky130_fd_sc_hd__inv_2"]
    found = modelcheck.devices(body, "kit")
    assert [(device["w"], device["l"]) for device in found] == [(0.65, 0.15), (1.0, 0.15)]


def test_kit_cells_named_in_a_netlist():
    assert modelcheck.kit_cells(NETLIST) == ["sky130_fd_sc_hd__inv_2"]


def test_missing_kit_cell_fails():
    with pytest.raises(modelcheck.CheckError, match="nand2_1"):
        modelcheck.kit_subcircuits(KIT, ["sky130_fd_sc_hd__nand2_1"])


def test_expression_size_fails():
    with pytest.raises(modelcheck.CheckError, match="not a plain number"):
        modelcheck.devices("XM1 a b c d sky130_fd_pr__nfet_01v8 W={2*w} L=0.15\n", "bad.spice")


def test_missing_length_fails():
    with pytest.raises(modelcheck.CheckError, match="has no L"):
        modelcheck.devices("XM1 a b c d sky130_fd_pr__nfet_01v8 W=2\n", "bad.spice")


def test_fatal_log_names_the_instance():
    assert modelcheck.fatal_instances(FATAL_LOG) == {3}


def test_clean_log_names_none():
    assert modelcheck.fatal_instances("Warning: Pdibl2 = -0.0003 is negative.\nv(drain) = 9.0e-01\n") == set()


def test_fatal_without_instance_fails():
    with pytest.raises(modelcheck.CheckError, match="names no device"):
        modelcheck.fatal_instances("Fatal: Pclm = -1 is not positive.\n")


def test_outside_signoff_fails(monkeypatch, capsys):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(variable, raising=False)
    assert modelcheck.main(["--kit-cells", "kit.spice"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert modelcheck.main(["--kit-cells", "kit.spice"]) == 1
    assert "cannot read" in capsys.readouterr().err
