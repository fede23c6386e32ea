import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import simulated  # noqa: E402

NETLIST = """* block, extracted by Magic
.subckt block vdda vss in out
X0 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X2 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X3 vss vss vss vdda sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X4 vss vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 out out vss sky130_fd_pr__res_high_po_0p35 l=20
C0 out vss 1.5f
.ends
"""


def test_only_shorted_transistors_go():
    text, dropped = simulated.without_dummies(NETLIST)
    assert dropped == 2
    names = [line.split()[0] for line in text.splitlines() if line[:1] in "XC"]
    # a transistor with its body on another rail, a capacitor on one net and a
    # resistor with both ends on one net all stay
    assert names == ["X0", "X3", "X4", "X5", "C0"]
    assert ".subckt block vdda vss in out" in text and ".ends" in text


def test_netlist_without_subcircuit_fails():
    with pytest.raises(simulated.NetlistError):
        simulated.without_dummies("X1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1\n")
    with pytest.raises(simulated.NetlistError):
        simulated.without_dummies(".subckt block a b\nX0 a b a b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1\n")


def test_missing_extraction_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "simulated.py"),
                             str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr
    assert not (tmp_path / "out.spice").exists()
