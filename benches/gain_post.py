import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402

COLUMNS = ["clk", "bit_out", "bit_valid", "we", "int_out"]


def main():
    table = measure.read_table(os.path.join(measure.run_dir(), "gain.txt"), COLUMNS)
    threshold = float(os.environ.get("SIGNOFF_DVDD", "1.8")) / 2
    delay, charge = measure.read_calibration(os.path.join(measure.run_dir(), "calibration.txt"))
    feedback = measure.feedback_from_pulse(table, threshold, delay, charge)
    figures = {"feedback_pf": feedback * 1e12}
    figures.update(measure.window_charge_figures(table, feedback, threshold))
    measure.print_figures(figures)


if __name__ == "__main__":
    measure.main_guard(main)
