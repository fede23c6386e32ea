import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402

NETLIST_DIR = "build/flow/results/sky130hd/conv_ctrl/base"
TT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
VCD_SCOPE = "conv_ctrl_cosim/control"
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}/6_final.v
link_design conv_ctrl
read_sdc {netlist}/6_final.sdc
read_spef {netlist}/6_final.spef
read_vcd -scope {scope} {vcd}
report_activity_annotation
report_power -digits 6
"""


def printed_value(log, name):
    values = re.findall(rf"^{name} = ({NUMBER})\s*$", log, re.M)
    if len(values) != 1:
        raise measure.MeasureError(f"the deck printed {len(values)} values of {name}")
    return float(values[0])


def read_window(text):
    try:
        start, stop = (float(word) for word in text.split())
    except ValueError:
        raise measure.MeasureError(f"unreadable averaging window '{text.strip()}'") from None
    if not 0 <= start < stop:
        raise measure.MeasureError(f"averaging window {start} to {stop} s is empty")
    return start, stop


def vcd_tick(header):
    match = re.search(r"\$timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s+\$end", header)
    if not match:
        raise measure.MeasureError("the VCD has no time scale")
    return int(match.group(1)) * UNITS[match.group(2)]


def window_vcd(text, start_s, stop_s):
    """The VCD cut to the averaging window: the values at its start, then its changes."""
    header, found, body = text.partition("$enddefinitions $end")
    if not found:
        raise measure.MeasureError("the VCD has no definitions")
    tick = vcd_tick(header)
    start, stop = round(start_s / tick), round(stop_s / tick)

    values, lines, time, last, inside = {}, [], None, None, False
    for line in body.split("\n"):
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            time = int(line[1:])
            if time > stop:
                break
            if time > start and not inside:
                lines += [f"#{start}", "$dumpvars", *values.values(), "$end"]
                inside = True
            if inside:
                lines.append(line)
                last = time
            continue
        if time is None:
            raise measure.MeasureError("the VCD has a value before its first time")
        ident = line.split()[-1] if line[0] in "bBrR" else line[1:]
        if inside:
            lines.append(line)
        else:
            values[ident] = line

    # The dump ends at its last change, which comes within a clock of the run's end.
    if not inside or time < stop - 2 * measure.CLOCK_S / tick:
        raise measure.MeasureError(f"the VCD does not cover the window {start_s} to {stop_s} s")
    if last != stop:
        lines.append(f"#{stop}")
    return header + found + "\n" + "\n".join(lines) + "\n"


def power_w(report):
    annotation = re.search(r"^unannotated\s+(\d+)\s*$", report, re.M)
    if not annotation:
        raise measure.MeasureError("OpenSTA gave no activity annotation")
    if int(annotation.group(1)):
        raise measure.MeasureError(f"{annotation.group(1)} pins of the netlist have no activity in the VCD")
    total = re.search(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s", report, re.M)
    if not total:
        raise measure.MeasureError("OpenSTA gave no total power")
    return float(total.group(1))


def read(path):
    try:
        with open(path) as file:
            return file.read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error.strerror}") from None


def main():
    folder = measure.run_dir()
    start, stop = read_window(read(os.path.join(folder, "power_window.txt")))
    drivers_uw = printed_value(read(os.path.join(folder, "run.log")), "dvdd_uw")
    window = os.path.join(folder, "conv_ctrl_window.vcd")
    with open(window, "w") as file:
        file.write(window_vcd(read(os.path.join(folder, "conv_ctrl.vcd")), start, stop))

    script = os.path.join(folder, "power.tcl")
    with open(script, "w") as file:
        liberty = os.path.join(os.environ.get("PDK_ROOT", ""), TT_LIBERTY)
        file.write(STA_SCRIPT.format(liberty=liberty, netlist=os.path.abspath(NETLIST_DIR), scope=VCD_SCOPE, vcd=window))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script], capture_output=True, text=True)
    with open(os.path.join(folder, "power_sta.log"), "w") as file:
        file.write(run.stdout + run.stderr)
    if run.returncode:
        raise measure.MeasureError(f"OpenSTA exited with {run.returncode}")

    netlist_uw = power_w(run.stdout) * 1e6
    measure.print_figures({"drivers_uw": drivers_uw, "netlist_uw": netlist_uw, "logic_uw": netlist_uw + drivers_uw})


if __name__ == "__main__":
    measure.main_guard(main)
