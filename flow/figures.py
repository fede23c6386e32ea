import re
import subprocess
import sys
from pathlib import Path

DESIGN = "sky130hd/conv_ctrl/base"
CORNERS = {"slow", "fast"}
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def section(report, title):
    match = re.search(r"^=+\n\w+ " + re.escape(title) + r"\n-+\n(.*?)(?=^=+\n|\Z)", report, re.M | re.S)
    if not match:
        raise ReportError(f"no section '{title}' in the finish report")
    return match.group(1)


def worst_slack(report, delay):
    body = section(report, f"report_checks -path_delay {delay}")
    paths = re.split(r"^(?=Startpoint: )", body, flags=re.M)[1:]
    if not paths:
        raise ReportError(f"no {delay} path in the finish report")
    slacks = []
    for path in paths:
        kind = re.search(r"^Path Type: (\w+)$", path, re.M)
        slack = re.search(r"^\s*(" + NUMBER + r")\s+slack \((?:MET|VIOLATED)\)$", path, re.M)
        if not kind or kind.group(1) != delay or not slack:
            raise ReportError(f"unreadable {delay} path in the finish report")
        slacks.append(float(slack.group(1)))

    # the reset synchroniser's recovery and removal checks must be among them
    check = "recovery" if delay == "max" else "removal"
    if not any(f"({check} check against" in path for path in paths):
        raise ReportError(f"no {check} check in the finish report")
    return min(slacks)


def violators(report):
    body = section(report, "report_check_types -max_slew -max_cap -max_fanout -violators")
    lines = [line for line in body.splitlines() if line.strip()]
    count = sum(line.rstrip().endswith("(VIOLATED)") for line in lines)
    if lines and not count:
        raise ReportError("unreadable slew, capacitance and fanout violators")
    return count


def route_drc(text):
    count = len(re.findall(r"^violation type:", text, re.M))
    if text.strip() and not count:
        raise ReportError("unreadable routing DRC report")
    return count


def antenna(log):
    counts = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", log, re.M)
    if not counts:
        raise ReportError("no antenna check in the routing log")
    return int(counts[-1])


def check_corners(log, sdc):
    corners = set(re.findall(r"^read_liberty -corner (\w+) ", log, re.M))
    if corners != CORNERS:
        raise ReportError(f"the finish report times corners {sorted(corners)}, not {sorted(CORNERS)}")
    for side in ("early", "late"):
        if not re.search(rf"^set_timing_derate -{side} {NUMBER}$", sdc, re.M):
            raise ReportError(f"no {side} derate in the final constraints")


def bench_failures(output):
    counts = re.findall(r"^failures = (\d+)$", output, re.M)
    if len(counts) != 1:
        raise ReportError("the gate-level bench printed no failure count")
    return int(counts[0])


def figures(work, gate_bench):
    reports = Path(work, "reports", DESIGN)
    logs = Path(work, "logs", DESIGN)
    finish = read(reports / "6_finish.rpt")
    check_corners(read(logs / "6_report.log"), read(Path(work, "results", DESIGN, "6_final.sdc")))

    yield "setup_slack_ns", worst_slack(finish, "max")
    yield "hold_slack_ns", worst_slack(finish, "min")

    drc = route_drc(read(reports / "5_route_drc.rpt"))
    limits = violators(finish)
    antennas = antenna(read(logs / "5_2_route.log"))
    print(f"violations: routing DRC {drc}, slew, capacitance and fanout {limits}, antenna nets {antennas}")
    yield "violations", drc + limits + antennas

    run = subprocess.run(["vvp", "-n", gate_bench], capture_output=True, text=True)
    if run.returncode:
        raise ReportError(f"the gate-level bench exited with {run.returncode}")
    for line in [line for line in run.stdout.splitlines() if line.startswith("FAIL")][:10]:
        print(f"gate-level {line}")
    yield "gate_failures", bench_failures(run.stdout)


def main(argv):
    if len(argv) != 3:
        print("usage: figures.py WORK_HOME GATE_BENCH", file=sys.stderr)
        return 2
    try:
        for name, value in figures(argv[1], argv[2]):
            print(f"{name} = {value:g}")
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
