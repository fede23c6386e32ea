import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import measure  # noqa: E402

STEP = 5e-9
THRESHOLD = 0.9


def synthetic_table(bits, faradaic_na, first_valid=70e-6, we_slope=0.0):
    """A loop record: one bit_valid pulse of 31.25 ns per microsecond, bit_out changing with it."""
    stop = first_valid + (len(bits) + 2) * 1e-6
    time = np.arange(0.0, stop, STEP)
    valid = np.zeros_like(time)
    bit = np.zeros_like(time)
    for index, value in enumerate(bits):
        start = first_valid + index * 1e-6
        valid[(time >= start) & (time < start + 31.25e-9)] = 1.8
        bit[time >= start] = 1.8 * value
    we = 2.0 + we_slope * time
    cell_mid = we - 1.0
    # the 20 Mohm carries 50 nA, the source the rest
    i_faradaic = np.full_like(time, faradaic_na * 1e-9 - 50e-9)
    int_out = 2.0 + 0.1 * np.sin(time * 1e6)
    return {"time": time, "bit_valid": valid, "bit_out": bit, "we": we, "cell_mid": cell_mid,
            "int_out": int_out, "i_faradaic": i_faradaic}


def test_known_bitstream_and_error_sign():
    bits = [1, 1, 1, 0] * 64  # 3/4 ones: 600 * (1.5 - 1) = 300 nA
    figures = measure.loop_figures(synthetic_table(bits, 250.0), cycles=256, threshold=THRESHOLD)
    assert figures["ones"] == 192
    assert figures["estimate_na"] == pytest.approx(300.0)
    assert figures["faradaic_na"] == pytest.approx(250.0, abs=1e-6)
    assert figures["error_pct_fs"] == pytest.approx(100 * 50.0 / 600.0)


def test_negative_input_gives_negative_estimate():
    bits = [0, 0, 0, 1] * 64
    figures = measure.loop_figures(synthetic_table(bits, -250.0), cycles=256, threshold=THRESHOLD)
    assert figures["estimate_na"] == pytest.approx(-300.0)
    assert figures["error_pct_fs"] == pytest.approx(-100 * 50.0 / 600.0)


def test_bit_taken_from_its_own_pulse_not_the_previous_one():
    bits = [1, 0] * 128
    table = synthetic_table(bits, 0.0)
    starts, sampled = measure.sample_bits(table["time"], table["bit_valid"], table["bit_out"], THRESHOLD)
    assert list(sampled[:4]) == [1, 0, 1, 0]
    assert starts[0] == pytest.approx(70e-6, abs=STEP)


def test_range_b_scales_by_one_thirty_second():
    bits = np.array([1, 1, 1, 0] * 8)
    assert measure.bitstream_current_na(bits, gated_periods=1) == pytest.approx(300.0 / 32)
    assert measure.bitstream_current_na(bits, gated_periods=32) == pytest.approx(300.0)


def test_we_drift_sign_and_output_range():
    table = synthetic_table([1, 0] * 128, 0.0, we_slope=10.0)  # 10 V/s, 2.56 mV over the window
    figures = measure.loop_figures(table, cycles=256, threshold=THRESHOLD)
    assert figures["we_drift_mv"] == pytest.approx(2.56, rel=1e-3)
    assert figures["int_out_min_v"] < figures["int_out_max_v"]
    assert figures["int_out_max_v"] == pytest.approx(2.1, abs=1e-3)


def test_too_few_bits_fails():
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(synthetic_table([1, 0] * 10, 0.0), cycles=256, threshold=THRESHOLD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.txt"), ["a"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("0 1 0 2\n1e-9 1 1e-9 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), ["a", "b"])


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), ["a", "b", "c"])


def test_reads_columns_in_order(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    table = measure.read_table(str(path), ["a", "b"])
    assert list(table["a"]) == [1, 3]
    assert list(table["b"]) == [2, 4]


CLOCK = 31.25e-9


def zero_table(feedback_fc, leak_pa, feedback_f=10e-12, stop_count=15, strobe_fc=0.0):
    """32 alternating gates from 20 us, charge into we: a feedback error spread over the
    window plus a steady leakage; the double layer holds we at 2 V. The clock runs from
    the start, with count 0 on the edge that raises each bit_valid, and stops at
    stop_count of the last gated period. strobe_fc is a charge held on we only while
    strobe is high (count 31)."""
    time = np.arange(0.0, 170e-6, 2e-9)
    first = 20e-6 + 1e-9
    edge_times = np.arange(first - 600 * CLOCK, first + (31 * 32 + stop_count + 0.5) * CLOCK, CLOCK)
    clk = np.zeros_like(time)
    for edge in edge_times:
        clk[(time >= edge) & (time < edge + CLOCK / 2)] = 1.8
    valid = np.zeros_like(time)
    bit = np.zeros_like(time)
    strobe = np.zeros_like(time)
    for index in range(33):
        start = first + index * 1e-6
        if index < 32:
            valid[(time >= start + 1e-9) & (time < start + CLOCK)] = 1.8
            bit[time >= start + 1e-9] = 1.8 * (index % 2)
        strobe[(time >= start - CLOCK) & (time < start) & (time < edge_times[-1] + CLOCK)] = 1.0
    window = np.clip((time - first) / 32e-6, 0.0, 1.0)
    charge = feedback_fc * 1e-15 * window + leak_pa * 1e-12 * np.clip(time - first, 0.0, None)
    charge += strobe_fc * 1e-15 * strobe
    we = np.full_like(time, 2.0)
    int_out = we - charge / feedback_f
    return {"time": time, "clk": clk, "bit_valid": valid, "bit_out": bit, "we": we, "int_out": int_out}


@pytest.mark.parametrize("feedback_fc, leak_pa", [(4.0, 20.0), (-4.0, 20.0), (4.0, -20.0), (-4.0, -20.0)])
def test_zero_error_counts_leakage_for_32_periods_only(feedback_fc, leak_pa):
    figures = measure.zero_error_figures(zero_table(feedback_fc, leak_pa), 10e-12, THRESHOLD)
    expected = -(feedback_fc * 1e-15 / 32e-6) * 1e12 - leak_pa
    assert figures["error_pa"] == pytest.approx(expected, abs=0.5)
    assert figures["leak_pa"] == pytest.approx(-leak_pa, abs=0.1)
    assert abs(figures["uncorrected_pa"] - expected) > abs(leak_pa)


def test_zero_error_feedback_capacitor_scales_charge():
    table = zero_table(4.0, 0.0, feedback_f=10e-12)
    right = measure.zero_error_figures(table, 10e-12, THRESHOLD)["error_pa"]
    doubled = measure.zero_error_figures(table, 20e-12, THRESHOLD)["error_pa"]
    assert right == pytest.approx(-125.0, abs=0.5)
    assert doubled == pytest.approx(-250.0, abs=1.0)


@pytest.mark.parametrize("strobe_fc", [3.6, -3.6])
def test_zero_error_ignores_charge_held_only_while_strobed(strobe_fc):
    clean = measure.zero_error_figures(zero_table(4.0, 0.0), 10e-12, THRESHOLD)["error_pa"]
    stepped = measure.zero_error_figures(zero_table(4.0, 0.0, strobe_fc=strobe_fc), 10e-12, THRESHOLD)["error_pa"]
    assert stepped == pytest.approx(clean, abs=0.5)


def test_zero_error_fails_when_the_clock_stops_at_another_count():
    with pytest.raises(measure.MeasureError):
        measure.zero_error_figures(zero_table(0.0, 0.0, stop_count=16), 10e-12, THRESHOLD)


def test_zero_error_needs_32_alternating_gates():
    table = zero_table(0.0, 0.0)
    table["bit_out"] = np.where(table["time"] > 20e-6, 1.8, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.zero_error_figures(table, 10e-12, THRESHOLD)
    table = zero_table(0.0, 0.0)
    table["bit_valid"][table["time"] > 40e-6] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.zero_error_figures(table, 10e-12, THRESHOLD)


def kick_table(kick_mv, period_of_kick):
    """we at 2 V with one 20 ns pulse of kick_mv in one period, on an uneven time grid."""
    time = np.sort(np.concatenate((np.arange(0.0, 400e-6, 7e-9), np.arange(0.0, 400e-6, 3.1e-6))))
    table = synthetic_table([1, 0] * 128, 0.0, first_valid=100e-6)
    table = {name: np.interp(time, table["time"], values) for name, values in table.items()}
    table["time"] = time
    we = np.full_like(time, 2.0)
    start = 100e-6 + period_of_kick * 1e-6 + 300e-9
    we[(time >= start) & (time < start + 20e-9)] += kick_mv * 1e-3
    table["we"] = we
    table["cell_mid"] = we - 1.0
    return table


@pytest.mark.parametrize("kick_mv, period", [(3.0, -30), (-7.0, 200), (7.0, 5)])
def test_we_kick_found_in_hold_and_counted_periods_with_either_sign(kick_mv, period):
    figures = measure.loop_figures(kick_table(kick_mv, period), cycles=256, threshold=THRESHOLD)
    # the 20 ns pulse lifts its period's mean by 2 % of its height
    assert figures["we_kick_mv"] == pytest.approx(abs(kick_mv) * 0.98, rel=0.02)


def test_first_ones_counts_only_the_first_bits():
    table = synthetic_table([1] * 40 + [0] * 24 + [1] * 20, 0.0)
    assert measure.first_ones(table, 64, THRESHOLD) == 40
    with pytest.raises(measure.MeasureError):
        measure.first_ones(table, 100, THRESHOLD)


def segment_table(segments, gate_clocks=None, skip_period=None):
    """Conversion segments, each a (range, bits) pair, 70 us apart. A range A bit gates
    its copy for the whole period, a range B bit for gate_clocks clocks (default one).
    skip_period drops one bit_valid pulse, as a lost period would."""
    step = 1e-9
    starts, bits, names = [], [], []
    time_at = 10e-6
    for name, values in segments:
        for value in values:
            starts.append(time_at)
            bits.append(value)
            names.append(name)
            time_at += 1e-6
        time_at += 70e-6
    time = np.arange(0.0, time_at, step)
    valid, bit, src, snk = (np.zeros_like(time) for _ in range(4))
    for index, (start, value, name) in enumerate(zip(starts, bits, names)):
        if index != skip_period:
            valid[(time >= start) & (time < start + CLOCK)] = 1.8
        bit[time >= start] = 1.8 * value
        width = 1e-6 if name == "A" else (gate_clocks or 1) * CLOCK
        gate = src if value else snk
        gate[(time >= start) & (time < start + width)] = 1.8
    return {"time": time, "bit_valid": valid, "bit_out": bit, "gate_src": src, "gate_snk": snk}


def test_segments_count_against_each_range_ideal():
    # 6 nA: range A ideal 0.505 of 64, range B 0.66 of 64
    segments = [("A", [1, 0] * 32), ("B", [1, 1, 0] * 21 + [1]), ("A", [0, 1] * 32)]
    figures = measure.segment_figures(segment_table(segments), THRESHOLD, 6.0, ["A", "B", "A"])
    assert figures["segment2_ones"] == 43
    assert figures["count_error_max"] == pytest.approx(abs(43 - 64 * (1 + 6 / 18.75) / 2))
    assert figures["period_faults"] == 0
    swapped = measure.segment_figures(segment_table(segments), THRESHOLD, -6.0, ["A", "B", "A"])
    assert swapped["count_error_max"] > 10


def test_segments_find_a_wide_range_b_window_and_a_lost_period():
    segments = [("A", [1, 0] * 8), ("B", [1, 0] * 8), ("A", [1, 1, 0, 0] * 4)]
    wide = measure.segment_figures(segment_table(segments, gate_clocks=2), THRESHOLD, 0.0, ["A", "B", "A"])
    assert wide["period_faults"] == 15
    lost = measure.segment_figures(segment_table(segments, skip_period=20), THRESHOLD, 0.0, ["A", "B", "A"])
    assert lost["period_faults"] == 1


def test_segments_must_match_the_expected_number():
    segments = [("A", [1, 0] * 8), ("B", [1, 0] * 8)]
    with pytest.raises(measure.MeasureError):
        measure.segment_figures(segment_table(segments), THRESHOLD, 0.0, ["A", "B", "A"])


def gain_table(source_fc, sink_fc, leak_pa=0.0, stop_count=15):
    """zero_table's timing with each window's charge given by polarity: bit 1 brings
    source_fc into we over its first clock, bit 0 takes sink_fc out."""
    table = zero_table(0.0, 0.0, stop_count=stop_count)
    time = table["time"]
    first = 20e-6 + 1e-9
    charge = leak_pa * 1e-12 * np.clip(time - first, 0.0, None)
    for index in range(32):
        start = first + index * 1e-6
        ramp = np.clip((time - start) / CLOCK, 0.0, 1.0)
        charge += ramp * (source_fc if index % 2 else -sink_fc) * 1e-15
    table["int_out"] = table["we"] - charge / 10e-12
    return table


@pytest.mark.parametrize("leak_pa", [0.0, 50.0, -50.0])
def test_window_charge_gives_gain_of_both_copies(leak_pa):
    nominal_fc = 600e-9 * CLOCK * 1e15
    figures = measure.window_charge_figures(gain_table(1.02 * nominal_fc, 1.04 * nominal_fc, leak_pa),
                                            10e-12, THRESHOLD)
    assert figures["error_pct"] == pytest.approx(3.0, abs=0.05)
    assert figures["source_fc"] == pytest.approx(1.02 * nominal_fc + leak_pa * 1e-3, abs=0.01)
    assert figures["sink_fc"] == pytest.approx(-1.04 * nominal_fc + leak_pa * 1e-3, abs=0.01)


def test_window_charge_sign_follows_the_bits():
    nominal_fc = 600e-9 * CLOCK * 1e15
    table = gain_table(nominal_fc, nominal_fc)
    table["bit_out"] = 1.8 - table["bit_out"]
    figures = measure.window_charge_figures(table, 10e-12, THRESHOLD)
    assert figures["error_pct"] == pytest.approx(-200.0, abs=0.1)


def test_window_charge_needs_the_clock_through_the_readings():
    table = gain_table(18.75, 18.75, stop_count=15)
    keep = table["time"] < 20e-6 + 14e-6
    table["clk"] = np.where(keep, table["clk"], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.window_charge_figures(table, 10e-12, THRESHOLD)


def calibrated_gain_table(feedback_f, source_fc, sink_fc, cal_fc=40.0):
    """16 alternating windows, the clock stopped at count 15 of the 17th period, then
    cal_fc put into we 18 us after the first window; int_out answers with feedback_f."""
    table = gain_table(source_fc, sink_fc)
    time = table["time"]
    first = 20e-6 + 1e-9
    stop = first + (16 * 32 + 15 + 0.5) * CLOCK
    table["clk"] = np.where(time < stop, table["clk"], 0.0)
    table["bit_valid"] = np.where(time < first + 16e-6 - CLOCK, table["bit_valid"], 0.0)
    charge = np.zeros_like(time)
    for index in range(16):
        start = first + index * 1e-6
        ramp = np.clip((time - start) / CLOCK, 0.0, 1.0)
        charge += ramp * (source_fc if index % 2 else -sink_fc) * 1e-15
    charge += np.clip((time - first - 18e-6) / 2e-6, 0.0, 1.0) * cal_fc * 1e-15
    table["int_out"] = table["we"] - charge / feedback_f
    return table


@pytest.mark.parametrize("feedback_f", [10e-12, 10.5e-12])
def test_feedback_from_pulse_finds_the_capacitor_and_corrects_the_gain(feedback_f):
    nominal_fc = 600e-9 * CLOCK * 1e15
    table = calibrated_gain_table(feedback_f, 1.01 * nominal_fc, 1.01 * nominal_fc)
    found = measure.feedback_from_pulse(table, THRESHOLD, 18e-6, 40e-15)
    assert found == pytest.approx(feedback_f, rel=1e-3)
    assert measure.window_charge_figures(table, found, THRESHOLD)["error_pct"] == pytest.approx(1.0, abs=0.05)


def test_feedback_from_pulse_fails_without_the_pulse():
    nominal_fc = 600e-9 * CLOCK * 1e15
    for cal_fc in (0.0, -40.0):
        table = calibrated_gain_table(10e-12, nominal_fc, nominal_fc, cal_fc=cal_fc)
        with pytest.raises(measure.MeasureError):
            measure.feedback_from_pulse(table, THRESHOLD, 18e-6, 40e-15)


def test_calibration_reads_the_pulse_that_the_deck_wrote(tmp_path):
    path = tmp_path / "calibration.txt"
    path.write_text("cal_delay_s = 0.00013\ncal_charge_c = 4.002E-14\n")
    assert measure.read_calibration(str(path)) == (pytest.approx(130e-6), pytest.approx(40.02e-15))


@pytest.mark.parametrize("text", [
    "",
    "cal_delay_s = 0.00013\n",
    "cal_delay_s = 0.00013\ncal_charge_c = forty\n",
    "cal_delay_s 0.00013\ncal_charge_c = 4e-14\n",
    "cal_delay_s = 0.00013\ncal_charge_c = -4e-14\n",
])
def test_calibration_fails_when_a_value_is_missing_or_garbled(tmp_path, text):
    path = tmp_path / "calibration.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_calibration(str(path))


def test_calibration_fails_without_its_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_calibration(str(tmp_path / "absent.txt"))


def test_calibration_charge_moves_the_capacitor_found():
    """A charge stated 10 % high reads a feedback capacitor that is off by the
    same share of the pulse's swing, so the deck and the post must agree."""
    nominal_fc = 600e-9 * CLOCK * 1e15
    table = calibrated_gain_table(10e-12, nominal_fc, nominal_fc)
    right = measure.feedback_from_pulse(table, THRESHOLD, 18e-6, 40e-15)
    wrong = measure.feedback_from_pulse(table, THRESHOLD, 18e-6, 44e-15)
    assert wrong > right * 1.05
