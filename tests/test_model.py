import dataclasses
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import blocks, loop  # noqa: E402

CYCLES = 256


def ideal(**changes):
    """Equal 600 nA copies, exact windows, no injection or leakage, a fast amplifier."""
    values = dict(
        source_copy_na=600.0, sink_copy_na=600.0, leak_pa=0.0, filter_ns=50.0,
        source_edge_a_ns=0.0, sink_edge_a_ns=0.0, source_edge_b_ns=0.0, sink_edge_b_ns=0.0,
        source_on_fc=0.0, source_off_fc=0.0, sink_on_fc=0.0, sink_off_fc=0.0,
        feedback_pf=10.0, amp_gain_db=100.0, amp_pole_hz=50.0, amp_second_pole_mhz=1.0,
        reset_level_mv=0.0, reset_kohm=60.0, threshold_mv=0.0,
        amp_noise_1hz_fa=300.0, amp_noise_white_fa=120.0, amp_noise_1khz_rise_fa=2000.0,
        copy_noise_1hz_fa=3000.0, copy_noise_white_fa=300.0,
    )
    values.update(changes)
    return loop.Parameters.from_mapping(values)


def ones(parameters, total_na, cycles=CYCLES, range_b=False):
    bits, _ = loop.Loop(parameters, range_b).run(loop.faradaic_for(total_na * 1e-9), cycles)
    return int(np.sum(bits))


# LOOP
def test_known_input_gives_its_count():
    # 256 (1 + 400/600) / 2 = 213.3 ones, within the residue of one count
    assert abs(ones(ideal(), 400.0) - 213.33) <= 1.0
    assert abs(ones(ideal(), 0.0) - 128.0) <= 1.0


def test_input_sign_mirrors_the_count():
    assert ones(ideal(), 400.0) + ones(ideal(), -400.0) == pytest.approx(256, abs=1)
    assert ones(ideal(), 400.0) > 200 > 60 > ones(ideal(), -400.0)


def test_mirror_ratio_of_two_halves_the_gain():
    # copies at 1200 nA: 256 (1 + 400/1200) / 2 = 170.7 ones
    doubled = ideal(source_copy_na=1200.0, sink_copy_na=1200.0)
    assert abs(ones(doubled, 400.0) - 170.67) <= 1.0
    assert abs(ones(doubled, -400.0) - 85.33) <= 1.0


def test_stronger_sink_raises_the_count():
    # a sink 7 % strong needs more source periods at -400 nA
    assert ones(ideal(sink_copy_na=642.0), -400.0) > ones(ideal(), -400.0) + 5


def test_injected_charge_moves_the_count_its_way():
    # Range B at zero input changes polarity every period, so every window
    # has both edges. Charge that adds to the source's moves the balance to
    # fewer ones; of the sink's sign, to more.
    with_source = ideal(source_on_fc=20.0, source_off_fc=20.0, sink_on_fc=20.0, sink_off_fc=20.0)
    with_sink = ideal(source_on_fc=-20.0, source_off_fc=-20.0, sink_on_fc=-20.0, sink_off_fc=-20.0)
    neutral = ones(ideal(), 0.0, range_b=True)
    assert ones(with_source, 0.0, range_b=True) < neutral - 10
    assert ones(with_sink, 0.0, range_b=True) > neutral + 10


def test_longer_windows_lower_the_count():
    longer = ideal(source_edge_b_ns=3.0, sink_edge_b_ns=3.0)
    assert ones(longer, 10.0, range_b=True) < ones(ideal(), 10.0, range_b=True)


def test_leakage_out_of_we_reads_as_anodic_current():
    assert ones(ideal(leak_pa=2000.0), 0.0, range_b=True) > ones(ideal(), 0.0, range_b=True) + 10


# DECIMATOR
def test_longest_run_counts_either_level_in_each_row():
    bits = np.array([[1, 1, 0, 0, 0, 1], [0, 1, 1, 1, 1, 0], [1, 1, 1, 1, 1, 1]])
    assert list(loop.longest_run(bits)) == [3, 4, 6]
    assert list(loop.longest_run([0, 1, 0])) == [1]


def test_runs_lengthen_towards_full_scale():
    # a first-order loop at a duty p of ones makes runs of about p / (1 - p)
    bits, _ = loop.Loop(ideal()).run(loop.faradaic_for(np.array([300e-9, 540e-9, -540e-9])), 1024)
    runs = loop.longest_run(bits)
    assert 2 <= runs[0] <= 4
    assert 17 <= runs[1] <= 21
    assert 17 <= runs[2] <= 21


def test_decimator_passes_dc_with_unit_gain():
    samples = loop.sinc2(np.full(20 * loop.DECIMATION, 0.37))
    assert np.allclose(samples, 0.37, rtol=1e-12)


def test_decimator_nulls_multiples_of_its_output_rate():
    time = np.arange(20 * loop.DECIMATION) * loop.PERIOD_S
    output_rate = 1 / (loop.DECIMATION * loop.PERIOD_S)
    for multiple in (1, 2, 5):
        tone = np.sin(2 * math.pi * multiple * output_rate * time + 0.3)
        assert np.max(np.abs(loop.sinc2(tone))) < 1e-9
    passed = np.sin(2 * math.pi * 0.1 * output_rate * time)
    assert np.max(np.abs(loop.sinc2(passed))) > 0.5


def test_decimator_refuses_a_short_record():
    with pytest.raises(loop.ModelError):
        loop.sinc2(np.zeros(loop.DECIMATION))


# NOISE
def test_noise_is_seeded():
    # the sequences hold only their band, below 5 kHz, so the record is 4 ms
    first = loop.Noise(ideal(), 4096, seed=3).amplifier
    second = loop.Noise(ideal(), 4096, seed=3).amplifier
    other = loop.Noise(ideal(), 4096, seed=4).amplifier
    assert np.std(first) > 0
    assert np.array_equal(first, second)
    assert not np.array_equal(first, other)


# PARAMETERS
def test_missing_parameter_fails():
    values = dataclasses.asdict(ideal())
    del values["sink_copy_na"]
    with pytest.raises(loop.ModelError, match="sink_copy_na"):
        loop.Parameters.from_mapping(values)


@pytest.mark.parametrize("garbled", ["six hundred", "nan", "inf", "", "-600"])
def test_garbled_parameter_fails(garbled):
    values = dataclasses.asdict(ideal())
    values["source_copy_na"] = garbled
    with pytest.raises(loop.ModelError):
        loop.Parameters.from_mapping(values)


def test_parameter_text_round_trips_and_refuses_a_repeat():
    parameters = ideal(source_copy_na=598.5)
    assert loop.Parameters.from_text(parameters.text()) == parameters
    with pytest.raises(loop.ModelError, match="twice"):
        loop.Parameters.from_text(parameters.text() + "leak_pa = 1\n")


# BLOCK RUN READINGS
def test_copy_currents_from_the_operating_points():
    text = "dumped_a = -4e-12\nsource_a = 5.98e-07\nsink_a = -6.02e-07\n"
    found = blocks.copies(text)
    assert found["source_copy_na"] == pytest.approx(598.004)
    assert found["sink_copy_na"] == pytest.approx(601.996)
    assert found["leak_pa"] == pytest.approx(4.0)


def test_copy_currents_missing_a_value_fail():
    with pytest.raises(blocks.BlockError, match="sink_a"):
        blocks.copies("dumped_a = 0\nsource_a = 6e-07\n")


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.read_columns(tmp_path / "absent.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-9 x\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(garbled, 1)
