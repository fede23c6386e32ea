import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402

COLUMNS = ["bit_out", "bit_valid"]


def main():
    table = measure.read_table(os.path.join(measure.run_dir(), "start.txt"), COLUMNS)
    dvdd = float(os.environ.get("SIGNOFF_DVDD", "1.8"))
    measure.print_figures({"first_ones": measure.first_ones(table, 64, threshold=dvdd / 2)})


if __name__ == "__main__":
    measure.main_guard(main)
