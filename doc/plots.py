"""Datasheet plots, written by `make plots` into doc/ from the runs it names."""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

LOOP_COLUMNS = ["bit_out", "bit_valid", "overload", "we", "cell_mid", "int_out", "i_faradaic", "i_vdda", "i_dvdd"]
SIZE = (6.4, 3.6)
DPI = 110


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def loop_waveforms(loop_txt, source, path, periods=24):
    """Integrator output, we and the bitstream over the first counted periods."""
    table = measure.read_table(loop_txt, LOOP_COLUMNS)
    threshold = 0.9
    starts, bits = measure.sample_bits(table["time"], table["bit_valid"], table["bit_out"], threshold)
    if len(bits) < periods:
        raise measure.MeasureError(f"only {len(bits)} valid bits, {periods} needed")
    start = starts[0] - 4e-6
    stop = starts[0] + periods * measure.LOOP_PERIOD_S
    inside = (table["time"] >= start) & (table["time"] <= stop)
    time_us = (table["time"][inside] - starts[0]) * 1e6

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.2),
                                                 gridspec_kw={"height_ratios": [3, 2, 1]})
    top.plot(time_us, table["int_out"][inside], lw=0.8)
    top.set_ylabel("int_out (V)")
    middle.plot(time_us, 1e3 * (table["we"][inside] - np.mean(table["we"][inside])), lw=0.6, color="tab:green")
    middle.set_ylabel("we - mean (mV)")
    bit_times = (starts[:periods] - starts[0]) * 1e6
    bottom.step(np.append(bit_times, periods), np.append(bits[:periods], bits[periods - 1]), where="post",
                color="tab:red")
    bottom.set_ylabel("bit_out")
    bottom.set_yticks([0, 1])
    bottom.set_xlabel("time from the first bit_valid (us)")
    top.set_title(f"+250 nA, range A\n{source}", fontsize=10)
    for axis in (top, middle, bottom):
        axis.grid(alpha=0.3)
    save(figure, path)


def read_table(path, columns):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    if table.shape[1] != columns or table.shape[0] < 3 or not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"{path} is not a table of {columns} numbers a row")
    return table.T


def transfer(tables, source, path):
    """Range A transfer and its deviation from the end-point line, from the model."""
    inputs, readings, deviation = read_table(os.path.join(tables, "transfer_a.txt"), 3)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), gridspec_kw={"height_ratios": [3, 2]})
    top.plot(inputs, readings, marker=".", lw=0.8)
    top.set_ylabel("reading (nA)")
    top.set_title(f"Range A transfer, model\n{source}", fontsize=10)
    bottom.plot(inputs, deviation, marker=".", lw=0.8, color="tab:red")
    bottom.axvspan(-600, -500, color="0.9")
    bottom.axvspan(500, 600, color="0.9")
    bottom.set_ylabel("INL (%FS)")
    bottom.set_xlabel("input current (nA)")
    bottom.set_xlim(-600, 600)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    save(figure, path)


def noise(tables, source, path):
    """Range B noise after the sinc-squared decimator, from the model's seeded sequences."""
    frequency, density = read_table(os.path.join(tables, "noise_b.txt"), 2)
    inside = frequency > 0
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(frequency[inside], np.sqrt(density[inside]), lw=0.8)
    axis.axvspan(1, 100, color="0.92")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise (pA/sqrt(Hz))")
    axis.set_title(f"Range B at zero input, 1 kS/s samples, model\n{source}", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    save(figure, path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--loop", required=True, help="loop.txt of a loop_pos250 run")
    parser.add_argument("--loop-source", required=True, help="words naming that run")
    parser.add_argument("--tables", required=True, help="folder of the model records' tables")
    parser.add_argument("--model-source", required=True, help="words naming the model's block run")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    arguments = parser.parse_args()
    loop_waveforms(arguments.loop, arguments.loop_source, os.path.join(arguments.out, "loop_pos250.png"))
    transfer(arguments.tables, arguments.model_source, os.path.join(arguments.out, "transfer_a.png"))
    noise(arguments.tables, arguments.model_source, os.path.join(arguments.out, "noise_b.png"))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        sys.exit(1)
