"""Long model records outside CI: linearity of both ranges and the noise spectrum after the decimator."""
import argparse
import sys
import time
from pathlib import Path

import numpy as np
from scipy import signal

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402

# RECORD LENGTHS
TRANSFER_PERIODS = 16 * loop.DECIMATION
NOISE_SECONDS = 4
NOISE_SEED = 7
INL_A_LIMIT = 0.05

# OVERLOAD COUNTER
# conv_ctrl raises overload at the OVERLOAD_RUN_A-th or OVERLOAD_RUN_B-th
# equal bit in a row. Inputs are stepped up from these starts towards full
# scale, each held for RUN_PERIODS from a reset integrator, noise off.
OVERLOAD_RUN = {"A": 32, "B": 12}
RUN_SWEEP = {"A": (450e-9, 0.5e-9), "B": (12e-9, 0.025e-9)}
RUN_PERIODS = 4096


def linearity(parameters, span_a, points, range_b):
    """Readings at evenly spaced DC inputs, their gain and offset, and the deviation from the line through the end points."""
    totals = np.linspace(-span_a, span_a, points)
    return (totals,) + loop.linearity(parameters, totals, TRANSFER_PERIODS, range_b)


def noise_spectrum(parameters):
    """Range B at zero input with the seeded noise: spectrum of the 1 kS/s samples and its rms from 1 to 100 Hz."""
    periods = NOISE_SECONDS * round(1 / loop.PERIOD_S) + 2 * loop.DECIMATION
    noise = loop.Noise(parameters, periods, seed=NOISE_SEED, range_b=True)
    bits, _ = loop.Loop(parameters, range_b=True).run(loop.faradaic_for(0.0), periods, noise)
    samples = loop.sinc2(loop.bit_current_a(bits[0], range_b=True))
    rate = 1 / (loop.DECIMATION * loop.PERIOD_S)
    frequency, density = signal.welch(samples - np.mean(samples), fs=rate, nperseg=round(rate), window="hann")
    band = (frequency >= 1) & (frequency <= 100)
    rms = float(np.sqrt(np.trapezoid(density[band], frequency[band])))
    return frequency, density, rms, float(np.mean(samples))


def counter_range(parameters, label):
    """The largest input of each sign below which no stepped input trips the run counter."""
    start, step = RUN_SWEEP[label]
    range_b = label == "B"
    full_scale = loop.full_scale_a(range_b)
    magnitudes = np.arange(start, full_scale + step / 2, step)
    found = []
    for sign in (1, -1):
        bits, _ = loop.Loop(parameters, range_b).run(loop.faradaic_for(sign * magnitudes), RUN_PERIODS)
        trips = loop.longest_run(bits) >= OVERLOAD_RUN[label]
        if trips[0]:
            raise loop.ModelError(f"range {label} trips already at {sign * start * 1e9:g} nA")
        first = int(np.argmax(trips)) if np.any(trips) else magnitudes.size
        found.append(magnitudes[first - 1])
    return found


def write_table(path, header, columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.8g", header=header)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", help="parameters.txt of a model bench run")
    parser.add_argument("--source", required=True, help="words naming that run")
    parser.add_argument("--tables", required=True, help="folder for the plot tables")
    arguments = parser.parse_args()
    parameters = loop.Parameters.from_text(Path(arguments.parameters).read_text())
    tables = Path(arguments.tables)
    tables.mkdir(parents=True, exist_ok=True)
    started = time.process_time()

    lines = []
    for label, span, points, range_b in (("A", 580e-9, 59, False), ("B", 18e-9, 37, True)):
        totals, readings, gain, offset, deviation = linearity(parameters, span, points, range_b)
        full_scale = loop.full_scale_a(range_b)
        write_table(tables / f"transfer_{label.lower()}.txt", "input_na reading_na deviation_pct_fs",
                    [totals * 1e9, readings * 1e9, 100 * deviation / full_scale])
        inside = np.abs(totals) <= (500e-9 if not range_b else 18e-9) + 1e-15
        lines.append((label, span, gain, offset, deviation, inside, full_scale))

    frequency, density, rms, mean = noise_spectrum(parameters)
    write_table(tables / "noise_b.txt", "frequency_hz density_pa2_per_hz", [frequency, density * 1e24])

    print("Model records")
    print("=============")
    print()
    print(f"Written by ``make model-records`` (model/records.py) from the parameters of {arguments.source}.")
    print("Each transfer point is the mean of the sinc-squared samples at 1 kS/s over")
    print(f"{TRANSFER_PERIODS / 1000:.0f} ms of a DC input, noise off; gain and offset come from the end points.")
    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    print("   * - Range")
    print("     - Span")
    print("     - Gain error")
    print("     - Offset")
    print("     - INL")
    print("     - Result")
    for label, span, gain, offset, deviation, inside, full_scale in lines:
        worst = float(np.max(np.abs(deviation[inside]))) / full_scale * 100
        if label == "A":
            result = "met" if worst <= INL_A_LIMIT else "missed"
            result += f", stretch limit {INL_A_LIMIT} %FS over +-500 nA"
        else:
            result = "recorded, no limit"
        print(f"   * - {label}")
        print(f"     - +-{span * 1e9:.0f} nA")
        print(f"     - {100 * (gain - 1):.3f} %")
        print(f"     - {offset * 1e12:.1f} pA")
        print(f"     - {worst:.4f} %FS")
        print(f"     - {result}")
    print()
    print(f"Range B at zero input with the seeded noise sequences (seed {NOISE_SEED}), {NOISE_SECONDS} s of")
    print(f"1 kS/s samples: {rms * 1e12:.2f} pA rms from 1 to 100 Hz (Welch, 1 Hz bins), mean {mean * 1e12:.1f} pA.")
    print("The model's noise is the .noise estimate of the amplifiers and copies, fitted from 1 to 500 Hz.")
    print()
    print("Input range left by the overload counter")
    print("----------------------------------------")
    print()
    print("The counter raises ``overload`` at a run of equal bits, and a first-order loop")
    print("at a duty p of ones makes runs of about p/(1 - p), so the counter trips below")
    print(f"full scale. Each input was held for {RUN_PERIODS} periods from a reset integrator, noise off,")
    print("and stepped up from the start given; the table gives the largest input of each")
    print("sign below the first that tripped.")
    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    print("   * - Range")
    print("     - Trips at")
    print("     - Step")
    print("     - Positive")
    print("     - Negative")
    print("     - Of full scale")
    for label in ("A", "B"):
        positive, negative = counter_range(parameters, label)
        full_scale = loop.full_scale_a(label == "B")
        print(f"   * - {label}")
        print(f"     - {OVERLOAD_RUN[label]} equal bits")
        print(f"     - {RUN_SWEEP[label][1] * 1e9:g} nA")
        print(f"     - +{positive * 1e9:.3f} nA")
        print(f"     - -{negative * 1e9:.3f} nA")
        print(f"     - {100 * min(positive, negative) / full_scale:.1f} %")
    print()
    print(f"The records took {time.process_time() - started:.0f} CPU-seconds of Python.")


if __name__ == "__main__":
    try:
        main()
    except (loop.ModelError, OSError) as error:
        print(f"model records failed: {error}", file=sys.stderr)
        sys.exit(1)
