import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402

COLUMNS = ["clk", "bit_out", "bit_valid", "we", "int_out"]


def feedback_capacitance(log_path):
    if not os.path.exists(log_path):
        raise measure.MeasureError(f"{log_path} is missing")
    with open(log_path) as log:
        found = re.findall(r"^feedback_pf = ([-+0-9.eE]+)\s*$", log.read(), re.MULTILINE)
    if len(found) != 1:
        raise measure.MeasureError(f"feedback_pf printed {len(found)} times in {log_path}")
    return float(found[0]) * 1e-12


def main():
    folder = measure.run_dir()
    table = measure.read_table(os.path.join(folder, "zero.txt"), COLUMNS)
    dvdd = float(os.environ.get("SIGNOFF_DVDD", "1.8"))
    feedback = feedback_capacitance(os.path.join(folder, "run.log"))
    figures = measure.zero_error_figures(table, feedback, threshold=dvdd / 2)
    measure.print_figures(figures)


if __name__ == "__main__":
    measure.main_guard(main)
