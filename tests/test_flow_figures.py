import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))

import figures  # noqa: E402

RULE = "=" * 74
LINE = "-" * 74


def path(group, kind, check, slack):
    endpoint = {
        "recovery": "count[0]$_DFF_PN0_ (recovery check against rising-edge clock clk)",
        "removal": "overload$_DFFE_PN0P_ (removal check against rising-edge clock clk)",
        "flop": "bit_out$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)",
    }[check]
    return f"""Startpoint: reset_pipe[1]$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by clk)
Endpoint: {endpoint}
Path Group: {group}
Path Type: {kind}
Corner: {"slow" if kind == "max" else "fast"}

Fanout     Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------------
                          0.00    0.00   clock clk (rise edge)
                                  0.52   data required time
                                 -0.61   data arrival time
-----------------------------------------------------------------------------
{slack:>38.2f}   slack ({"MET" if slack >= 0 else "VIOLATED"})


"""


def finish_report(min_paths, max_paths, violators=""):
    def section(title, body):
        return f"\n{RULE}\nfinish {title}\n{LINE}\n{body}"

    return (
        section("report_worst_slack", "worst slack max 9.97\n")
        + section("report_checks -path_delay min", "".join(min_paths))
        + section("report_checks -path_delay max", "".join(max_paths))
        + section("report_checks -unconstrained", "".join(max_paths))
        + section("report_check_types -max_slew -max_cap -max_fanout -violators", violators)
        + section("max_slew_check_slack", "0.4775625467300415\n")
    )


GOOD = finish_report(
    [path("asynchronous", "min", "removal", 0.09), path("clk", "min", "flop", 0.15)],
    [path("asynchronous", "max", "recovery", 27.04), path("clk", "max", "flop", 9.97)],
)

SLEW_VIOLATORS = """max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
bit_valid$_DFF_PN0_/RESET_B             0.30    0.43   -0.13 (VIOLATED)
hold20/X                                0.30    0.43   -0.13 (VIOLATED)

max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
place17/X                                12     17     -5 (VIOLATED)

"""

DRC = """violation type: Short
\tsrcs: net:_003_ net:count\\[3\\]
\tbbox = (20.4000, 23.2200) - (20.5400, 23.3750) on Layer met1
violation type: Short
\tsrcs: net:run_length\\[2\\] net:run_length\\[3\\]
\tbbox = (50.7600, 28.3200) - (50.9000, 28.4600) on Layer met1
"""


def test_worst_slacks_over_path_groups():
    assert figures.worst_slack(GOOD, "max") == pytest.approx(9.97)
    assert figures.worst_slack(GOOD, "min") == pytest.approx(0.09)


def test_negative_slack_is_read_with_its_sign():
    report = finish_report(
        [path("asynchronous", "min", "removal", -0.31), path("clk", "min", "flop", 0.15)],
        [path("asynchronous", "max", "recovery", 27.04), path("clk", "max", "flop", 9.97)],
    )
    assert figures.worst_slack(report, "min") == pytest.approx(-0.31)


def test_missing_removal_check_fails():
    report = finish_report([path("clk", "min", "flop", 0.15)], [path("asynchronous", "max", "recovery", 27.04)])
    with pytest.raises(figures.ReportError, match="removal"):
        figures.worst_slack(report, "min")


def test_garbled_slack_fails():
    with pytest.raises(figures.ReportError):
        figures.worst_slack(GOOD.replace("9.97   slack (MET)", "9.97   slack"), "max")


def test_missing_section_fails():
    with pytest.raises(figures.ReportError, match="no section"):
        figures.worst_slack(GOOD.replace("-path_delay min", "-path_delay minimum"), "min")


def test_violators_counted():
    assert figures.violators(GOOD) == 0
    assert figures.violators(finish_report([], [], SLEW_VIOLATORS)) == 3


def test_garbled_violators_fail():
    with pytest.raises(figures.ReportError):
        figures.violators(finish_report([], [], "max slew\n\nPin Limit Slew Slack\nhold20/X 0.30 0.43 -0.13\n"))


def test_route_drc_counted():
    assert figures.route_drc("") == 0
    assert figures.route_drc(DRC) == 2
    with pytest.raises(figures.ReportError):
        figures.route_drc("Short at met1\n")


def test_antenna_takes_the_last_check():
    log = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n[INFO ANT-0002] Found 0 net violations.\n"
    assert figures.antenna(log) == 0
    with pytest.raises(figures.ReportError):
        figures.antenna("[INFO DRT-0199]   Number of violations = 0.\n")


def test_corners_and_derate_required():
    log = "read_liberty -corner slow /kit/ss.lib\nread_liberty -corner fast /kit/ff.lib\n"
    sdc = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    figures.check_corners(log, sdc)
    with pytest.raises(figures.ReportError, match="corners"):
        figures.check_corners("read_liberty /kit/tt.lib\n", sdc)
    with pytest.raises(figures.ReportError, match="late"):
        figures.check_corners(log, "set_timing_derate -early 0.9500\n")


def test_bench_failures():
    assert figures.bench_failures("FAIL at 31000 ns: unknown output 000x000\nfailures = 1\n") == 1
    with pytest.raises(figures.ReportError):
        figures.bench_failures("VCD info: dumpfile opened\n")


def test_missing_report_fails_the_whole_run(tmp_path):
    with pytest.raises(figures.ReportError, match="cannot read"):
        list(figures.figures(tmp_path, tmp_path / "bench.vvp"))


def test_unreadable_figure_prints_no_number(tmp_path, capsys):
    assert figures.main(["figures.py", str(tmp_path), str(tmp_path / "bench.vvp")]) == 1
    assert " = " not in capsys.readouterr().out
