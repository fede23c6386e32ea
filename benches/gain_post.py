import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
from zero_post import feedback_capacitance  # noqa: E402

COLUMNS = ["clk", "bit_out", "bit_valid", "we", "int_out"]


def main():
    folder = measure.run_dir()
    table = measure.read_table(os.path.join(folder, "gain.txt"), COLUMNS)
    dvdd = float(os.environ.get("SIGNOFF_DVDD", "1.8"))
    feedback = feedback_capacitance(os.path.join(folder, "run.log"))
    measure.print_figures(measure.window_charge_figures(table, feedback, threshold=dvdd / 2))


if __name__ == "__main__":
    measure.main_guard(main)
