import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import poly_bodies  # noqa: E402

BARS = """.subckt other vwe we_fb
X9 vwe we_fb vss sky130_fd_pr__res_high_po_0p35 l=5
.ends
.subckt bias vdda vss vredox vwe vdump ib_ctrl ib_int ib_buf we_drive dump_sense
X1 vwe net_a vss sky130_fd_pr__res_high_po_0p35 l=33.53
X2 net_a we_fb vss sky130_fd_pr__res_high_po_0p35 l=33.53
X3 we_fb net_b vss sky130_fd_pr__res_high_po_0p35 l=33.53
X4 vss net_b vss sky130_fd_pr__res_high_po_0p35 l=33.53
X5 vss vss vss sky130_fd_pr__res_high_po_0p35 l=33.53
X6 degen vss vss sky130_fd_pr__res_high_po_0p35 l=69.5
X7 we_zero we_stage1 vss sky130_fd_pr__res_high_po_0p35 l=97.36
X8 dump_stage1 dump_zero vss sky130_fd_pr__res_high_po_0p35 l=489.16
X10 dump_zero vdda sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends
"""


def test_bars_come_in_divider_order_from_the_bias_alone():
    found = poly_bodies.chains(poly_bodies.bias_bars(BARS))
    # top half, bottom half, then the other three; the shorted dummy X5 is no part of any
    assert [sorted(path) for path in found] == [["x1", "x2"], ["x3", "x4"], ["x6"], ["x7"], ["x8"]]
    script = poly_bodies.script(found)
    assert script.startswith("*ng_script\n")
    assert "set bodies = ( xbias.x1.x0 xbias.x2.x0 xbias.x3.x0 xbias.x4.x0 xbias.x6.x0 xbias.x7.x0 xbias.x8.x0 )" in script
    assert "set divider_bodies = 4" in script
    assert "set body_count = 7" in script


def test_missing_block_or_resistor_fails():
    with pytest.raises(poly_bodies.BodyError):
        poly_bodies.bias_bars(BARS.replace("subckt bias", "subckt biased"))
    with pytest.raises(poly_bodies.BodyError):
        poly_bodies.chains(poly_bodies.bias_bars(BARS.replace("X6 degen", "X6 vss")))


def test_unreadable_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "poly_bodies.py"),
                             str(tmp_path / "absent.spice"), str(tmp_path / "bodies.sp")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "bodies.sp").exists()
