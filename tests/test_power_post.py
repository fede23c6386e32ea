import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import measure  # noqa: E402
import power_post  # noqa: E402

HEADER = """$timescale
\t1ps
$end
$scope module conv_ctrl_cosim $end
$scope module control $end
$var wire 1 ! clk $end
$var wire 5 " count [4:0] $end
$upscope $end
$upscope $end
$enddefinitions $end
"""

# clk toggles every 10 ns; count steps at 20 and 60 ns
BODY = """#0
$dumpvars
x!
bxxxxx "
$end
#10000
1!
#20000
0!
b00001 "
#30000
1!
#40000
0!
#50000
1!
#60000
0!
b00010 "
#70000
1!
"""

REPORT = """Annotated 558 pin activities.
vcd           558
unannotated     0
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           4.566776e-05 1.025420e-06 3.851595e-10 4.669356e-05  49.3%
Combinational        1.083688e-06 2.008733e-06 4.505619e-10 3.092871e-06   3.3%
Clock                2.851194e-05 1.649873e-05 6.631815e-11 4.501074e-05  47.5%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                7.526339e-05 1.953288e-05 9.020398e-10 9.479717e-05 100.0%
                            79.4%        20.6%         0.0%
"""


def body_of(vcd):
    return vcd.partition("$enddefinitions $end\n")[2].split()


def test_window_starts_with_the_values_at_its_start():
    cut = power_post.window_vcd(HEADER + BODY, 25e-9, 65e-9)
    assert cut.startswith(HEADER)
    assert body_of(cut) == ["#25000", "$dumpvars", "0!", "b00001", '"', "$end",
                            "#30000", "1!", "#40000", "0!", "#50000", "1!", "#60000", "0!", "b00010", '"', "#65000"]


def test_window_ending_on_a_change_keeps_it_once():
    cut = power_post.window_vcd(HEADER + BODY, 25e-9, 60e-9)
    assert body_of(cut)[-4:] == ["#60000", "0!", "b00010", '"']


def test_window_beyond_the_dump_fails():
    with pytest.raises(measure.MeasureError, match="does not cover"):
        power_post.window_vcd(HEADER + BODY, 25e-9, 5e-6)
    with pytest.raises(measure.MeasureError, match="does not cover"):
        power_post.window_vcd(HEADER + BODY, 80e-9, 90e-9)


def test_vcd_without_time_scale_fails():
    with pytest.raises(measure.MeasureError, match="time scale"):
        power_post.window_vcd(HEADER.replace("1ps", "one picosecond") + BODY, 25e-9, 65e-9)


def test_total_power_read_in_watts():
    assert power_post.power_w(REPORT) == pytest.approx(9.479717e-05)


def test_unannotated_pins_fail():
    with pytest.raises(measure.MeasureError, match="no activity"):
        power_post.power_w(REPORT.replace("unannotated     0", "unannotated    12"))


def test_missing_total_fails():
    with pytest.raises(measure.MeasureError, match="total"):
        power_post.power_w(REPORT.replace("Total ", "Sum "))


def test_window_and_printed_value():
    assert power_post.read_window("6.7e-05 9.7e-05\n") == (6.7e-05, 9.7e-05)
    with pytest.raises(measure.MeasureError):
        power_post.read_window("6.7e-05\n")
    log = "dvdd_current        =  -1.587e-07 from=  6.7e-05 to=  9.7e-05\ndvdd_uw = 0.285714\n"
    assert power_post.printed_value(log, "dvdd_uw") == pytest.approx(0.285714)
    with pytest.raises(measure.MeasureError):
        power_post.printed_value(log, "analog_uw")
