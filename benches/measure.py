import math
import os
import sys

import numpy as np

IREF_NA = 600.0
FULL_SCALE_NA = 600.0
CHARGE_TRANSFER_OHM = 20e6
LOOP_PERIOD_S = 1e-6


class MeasureError(Exception):
    pass


def read_table(path, names):
    """Read an ngspice wrdata file whose columns are time, value pairs in the order of names."""
    if not os.path.exists(path):
        raise MeasureError(f"{path} is missing")
    try:
        raw = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from error
    if raw.shape[0] < 2 or raw.shape[1] != 2 * len(names):
        raise MeasureError(f"{path} has {raw.shape[1]} columns and {raw.shape[0]} rows, expected {2 * len(names)} columns")
    if not np.all(np.isfinite(raw)):
        raise MeasureError(f"{path} holds a value that is not a number")
    table = {"time": raw[:, 0]}
    for index, name in enumerate(names):
        table[name] = raw[:, 2 * index + 1]
    if np.any(np.diff(table["time"]) <= 0):
        raise MeasureError(f"{path} has time running backwards")
    return table


def sample_bits(time, valid, bit, threshold):
    """Sample bit at the middle of every bit_valid pulse; returns pulse start times and bits."""
    high = valid > threshold
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    falls = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    starts, bits = [], []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            break
        middle = (time[rise] + time[later[0]]) / 2
        starts.append(time[rise])
        bits.append(int(np.interp(middle, time, bit) > threshold))
    return np.array(starts), np.array(bits, dtype=int)


def window_mean(time, value, start, stop):
    """Time average of value from start to stop, by the trapezoidal rule."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (stop - start))


def largest_excursion(time, value, first_start, periods_before, periods_after):
    """Largest distance of value from its own mean over any one loop period, on the
    simulator's time points, for the periods around first_start."""
    worst = 0.0
    for index in range(-periods_before, periods_after):
        start = first_start + index * LOOP_PERIOD_S
        stop = start + LOOP_PERIOD_S
        mean = window_mean(time, value, start, stop)
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"no time points in the period from {start:g} s")
        worst = max(worst, float(np.max(np.abs(value[inside] - mean))))
    return worst


def bitstream_current_na(bits, gated_periods=32):
    """The channel's estimate I = Iref (2 N1 / N - 1) g / 32."""
    if len(bits) == 0:
        raise MeasureError("no bits")
    return IREF_NA * (2.0 * np.sum(bits) / len(bits) - 1.0) * gated_periods / 32.0


KICK_HOLD_PERIODS = 60


def loop_figures(table, cycles, threshold):
    """Bitstream against the faradaic current over the first `cycles` valid bits.

    The excursion of we is taken over the counted periods and the last
    KICK_HOLD_PERIODS periods of the hold before them.
    """
    starts, bits = sample_bits(table["time"], table["bit_valid"], table["bit_out"], threshold)
    if len(bits) < cycles:
        raise MeasureError(f"only {len(bits)} valid bits, {cycles} needed")
    # each bit steers the copy for the period that its bit_valid opens
    start = starts[0]
    stop = start + cycles * LOOP_PERIOD_S
    faradaic_a = table["i_faradaic"] + (table["we"] - table["cell_mid"]) / CHARGE_TRANSFER_OHM
    faradaic_na = window_mean(table["time"], faradaic_a, start, stop) * 1e9
    estimate_na = bitstream_current_na(bits[:cycles])
    we_start = float(np.interp(start, table["time"], table["we"]))
    we_stop = float(np.interp(stop, table["time"], table["we"]))
    inside = (table["time"] >= start) & (table["time"] <= stop)
    return {
        "ones": int(np.sum(bits[:cycles])),
        "estimate_na": estimate_na,
        "faradaic_na": faradaic_na,
        "error_pct_fs": 100.0 * (estimate_na - faradaic_na) / FULL_SCALE_NA,
        "we_drift_mv": 1e3 * (we_stop - we_start),
        "int_out_min_v": float(np.min(table["int_out"][inside])),
        "int_out_max_v": float(np.max(table["int_out"][inside])),
        "we_kick_mv": 1e3 * largest_excursion(table["time"], table["we"], start, KICK_HOLD_PERIODS, cycles),
    }


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise MeasureError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def main_guard(function):
    try:
        function()
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)


DOUBLE_LAYER_F = 500e-12
ZERO_PERIODS = 32
SETTLE_S = 64e-6
LEAK_S = 32e-6
CLOCK_S = 31.25e-9
READ_COUNT = 15
READ_OFFSET_S = 24e-9


def charge_in(table, feedback_f, at):
    """Charge that has entered we since time zero: double layer plus feedback capacitor."""
    we = np.interp(at, table["time"], table["we"])
    out = np.interp(at, table["time"], table["int_out"])
    return DOUBLE_LAYER_F * we - feedback_f * (out - we)


def rising_edges(time, value, threshold):
    high = value > threshold
    return time[np.flatnonzero(~high[:-1] & high[1:]) + 1]


def first_gate_edge(table, threshold):
    """Bit pulses, clock rising edges and the clock edge that raised the first bit_valid."""
    starts, bits = sample_bits(table["time"], table["bit_valid"], table["bit_out"], threshold)
    if len(starts) == 0:
        raise MeasureError("no bit_valid")
    edges = rising_edges(table["time"], table["clk"], threshold)
    before = edges[edges <= starts[0]]
    if before.size == 0:
        raise MeasureError("no clock edge before the first bit_valid")
    return bits, edges, before[-1]


def zero_error_figures(table, feedback_f, threshold):
    """Input-referred error of 32 periods of forced alternating feedback.

    Both charges are read at count READ_COUNT with the clock low, so strobe is
    low and both gates are closed: the first in the period before the first
    gate, the second once the clock, stopped at that count of the 32nd period,
    has let the double layer settle. Leakage over a further interval gives its
    rate, and the leakage of the settling wait is taken out, so it counts for
    the 32 periods alone.
    """
    bits, edges, first_edge = first_gate_edge(table, threshold)
    if len(bits) != ZERO_PERIODS:
        raise MeasureError(f"{len(bits)} gated periods, {ZERO_PERIODS} expected")
    if np.any(bits[1:] == bits[:-1]):
        raise MeasureError("the feedback did not alternate")
    last_edge = edges[-1]
    stopped_at = (last_edge - first_edge) / CLOCK_S - (ZERO_PERIODS - 1) * 32
    if abs(stopped_at - READ_COUNT) > 0.1:
        raise MeasureError(f"the clock stopped at count {stopped_at:.2f} of the last gated period, {READ_COUNT} expected")
    start = first_edge - (32 - READ_COUNT) * CLOCK_S + READ_OFFSET_S
    settled = last_edge + READ_OFFSET_S + SETTLE_S
    later = settled + LEAK_S
    if start < table["time"][0] or later > table["time"][-1]:
        raise MeasureError("the record does not hold both readings and the leakage interval")
    window = ZERO_PERIODS * LOOP_PERIOD_S
    total = charge_in(table, feedback_f, settled) - charge_in(table, feedback_f, start)
    leak_rate = (charge_in(table, feedback_f, later) - charge_in(table, feedback_f, settled)) / LEAK_S
    feedback_charge = total - leak_rate * (settled - start - window)
    return {
        "error_pa": -feedback_charge / window * 1e12,
        "leak_pa": -leak_rate * 1e12,
        "uncorrected_pa": -total / window * 1e12,
    }


def first_ones(table, count, threshold):
    """Ones among the first `count` valid bits."""
    _, bits = sample_bits(table["time"], table["bit_valid"], table["bit_out"], threshold)
    if len(bits) < count:
        raise MeasureError(f"only {len(bits)} valid bits, {count} needed")
    return int(np.sum(bits[:count]))


SEGMENT_GAP_S = 2e-6


def high_time(time, value, threshold, start, stop):
    """Time that value spends above threshold between start and stop, on linear interpolation."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    above = v > threshold
    total = 0.0
    for index in range(len(t) - 1):
        if above[index] and above[index + 1]:
            total += t[index + 1] - t[index]
        elif above[index] != above[index + 1]:
            crossing = t[index] + (threshold - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])
            total += (t[index + 1] - crossing) if above[index + 1] else (crossing - t[index])
    return total


def segment_figures(table, threshold, input_na, ranges):
    """Counts and gate windows of conversion segments separated by holds.

    ranges lists each segment's range ("A" or "B") in order. A period is at
    fault when it does not start one loop period after the one before, or when
    the copy that its bit chose is not gated for the range's window, or the
    other copy is gated at all.
    """
    starts, bits = sample_bits(table["time"], table["bit_valid"], table["bit_out"], threshold)
    if len(starts) < 2:
        raise MeasureError("fewer than two valid bits")
    breaks = np.flatnonzero(np.diff(starts) > SEGMENT_GAP_S) + 1
    pieces = np.split(np.arange(len(starts)), breaks)
    if len(pieces) != len(ranges):
        raise MeasureError(f"{len(pieces)} segments, {len(ranges)} expected")
    worst, faults, counts = 0.0, 0, []
    for piece, name in zip(pieces, ranges):
        full_scale = FULL_SCALE_NA if name == "A" else FULL_SCALE_NA / 32.0
        ideal = len(piece) * (1.0 + input_na / full_scale) / 2.0
        ones = int(np.sum(bits[piece]))
        counts.append(ones)
        worst = max(worst, abs(ones - ideal))
        for index in piece[:-1]:
            start, stop = starts[index], starts[index + 1]
            if abs(stop - start - LOOP_PERIOD_S) > 2e-9:
                faults += 1
                continue
            chosen, other = ("gate_src", "gate_snk") if bits[index] else ("gate_snk", "gate_src")
            # gates move only on clock edges, so half a clock from each edge is clear of them
            if name == "A":
                inner = (start + CLOCK_S / 2, stop - CLOCK_S / 2)
                opened = high_time(table["time"], table[chosen], threshold, *inner)
                wrong = abs(opened - (inner[1] - inner[0])) > 1e-9
                leaked = high_time(table["time"], table[other], threshold, *inner)
            else:
                span = (start - CLOCK_S / 2, stop - CLOCK_S / 2)
                opened = high_time(table["time"], table[chosen], threshold, *span)
                wrong = abs(opened - CLOCK_S) > 2e-9
                leaked = high_time(table["time"], table[other], threshold, *span)
            if wrong or leaked > 1e-9:
                faults += 1
    figures = {"count_error_max": worst, "period_faults": faults}
    for number, (piece, ones) in enumerate(zip(pieces, counts), start=1):
        figures[f"segment{number}_bits"] = len(piece)
        figures[f"segment{number}_ones"] = ones
    return figures


GAIN_PERIODS = 16
IREF_A = IREF_NA * 1e-9
CAL_SETTLE_S = 10e-6
CALIBRATION_NAMES = ("cal_delay_s", "cal_charge_c")


def read_calibration(path):
    """The calibration pulse as the deck stated it: its delay after the first
    bit_valid and its charge, one `name = value` line each."""
    if not os.path.exists(path):
        raise MeasureError(f"{path} is missing")
    values = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            try:
                values[name.strip()] = float(value if equals else "")
            except ValueError:
                raise MeasureError(f"{path} has an unreadable line: {line.strip()!r}") from None
    missing = [name for name in CALIBRATION_NAMES if name not in values]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    delay, charge = values["cal_delay_s"], values["cal_charge_c"]
    if not (delay > 0 and charge > 0 and math.isfinite(delay) and math.isfinite(charge)):
        raise MeasureError(f"{path} gives a delay of {delay} s and a charge of {charge} C")
    return delay, charge


def feedback_from_pulse(table, threshold, delay, charge):
    """Feedback capacitance from a known charge put into we `delay` after the
    clock edge of the first bit_valid, read half a microsecond before it and
    CAL_SETTLE_S after it."""
    _, edges, first_edge = first_gate_edge(table, threshold)
    start = first_edge + delay
    first, last = start - 0.5e-6, start + CAL_SETTLE_S
    if edges[-1] > first or last > table["time"][-1]:
        raise MeasureError("the calibration charge does not fall after the clock stops and inside the record")
    we = np.interp([first, last], table["time"], table["we"])
    out = np.interp([first, last], table["time"], table["int_out"])
    swing = (out[1] - we[1]) - (out[0] - we[0])
    if abs(swing) < 1e-4:
        raise MeasureError("the calibration charge did not move the integrator")
    feedback = (DOUBLE_LAYER_F * (we[1] - we[0]) - charge) / swing
    if feedback <= 0:
        raise MeasureError("the calibration charge moved the integrator the wrong way")
    return feedback


def window_charge_figures(table, feedback_f, threshold):
    """Range B gain from the charge that each forced window brings into we.

    The charge is read at count READ_COUNT with the clock low in every period
    from the one before the first gate, so each difference holds one window.
    Windows alternate, which cancels a steady leakage in the mean.
    """
    bits, edges, first_edge = first_gate_edge(table, threshold)
    if len(bits) < GAIN_PERIODS:
        raise MeasureError(f"{len(bits)} gated periods, {GAIN_PERIODS} needed")
    bits = bits[:GAIN_PERIODS]
    if np.any(bits[1:] == bits[:-1]):
        raise MeasureError("the feedback did not alternate")
    first_read = first_edge - (32 - READ_COUNT) * CLOCK_S + READ_OFFSET_S
    reads = first_read + np.arange(GAIN_PERIODS + 1) * LOOP_PERIOD_S
    if reads[0] < table["time"][0] or reads[-1] - READ_OFFSET_S > edges[-1] + 0.1 * CLOCK_S:
        raise MeasureError("the clock does not run through every reading")
    charge = np.array([charge_in(table, feedback_f, at) for at in reads])
    steps = np.diff(charge)
    signs = 2 * bits - 1
    nominal = IREF_A * CLOCK_S
    source = float(np.mean(steps[bits == 1]))
    sink = float(np.mean(steps[bits == 0]))
    gain = float(np.mean(steps * signs)) / nominal
    return {
        "source_fc": source * 1e15,
        "sink_fc": sink * 1e15,
        "error_pct": 100.0 * (gain - 1.0),
    }
