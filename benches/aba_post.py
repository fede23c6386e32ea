import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402

COLUMNS = ["bit_out", "bit_valid", "gate_src", "gate_snk"]
INPUT_NA = 6.0


def main():
    table = measure.read_table(os.path.join(measure.run_dir(), "aba.txt"), COLUMNS)
    dvdd = float(os.environ.get("SIGNOFF_DVDD", "1.8"))
    measure.print_figures(measure.segment_figures(table, dvdd / 2, INPUT_NA, ["A", "B", "A"]))


if __name__ == "__main__":
    measure.main_guard(main)
