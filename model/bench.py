import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from loop_post import COLUMNS  # noqa: E402
from model import blocks, loop  # noqa: E402

LIBRARY = ("core", "ctrl_amp", "bias")
# One simulator at a time: signoff gives each of its workers a core, and the
# bench's runs side by side put more simulators than cores on the machine.
JOBS = 1
CYCLES = 256
# The range A loops behind the bitstream, kick and agreement rows. The bench
# source runs beside the 50 nA that the 20 Mohm draws at 1 V.
LOOP_SOURCES = {"pos400": 350e-9, "neg400": -450e-9}
INL_POINTS = 41
INL_SPAN_A = 500e-9
INL_PERIODS = 8 * loop.DECIMATION

RUNS = {
    "copies": ".op of the extracted core, we and int_out held at 2.0 V, each copy steered, then both dumped",
    "windows": "transient of the extracted core, long and one-clock windows of each copy from kit cells on dvdd, we held, iref 600 and 300 nA",
    "integrator_ac": ".ac of the extracted core converting, Randles cell to an ideal ce, 100 Mohm across the feedback capacitor",
    "release": "transient of the extracted core releasing its reset through kit cells, Randles cell at -400, 0 and +400 nA",
    "threshold": "transient of the extracted core, int_out - we walked by the comparator's own decisions at 1 MHz strobes",
    "noise": ".noise of the extracted control amplifier, bias and core, Randles cell, copies dumped and then gated",
}
RUN_PARAMETERS = {
    "copies": ["source_copy_na", "sink_copy_na", "leak_pa"],
    "windows": ["filter_ns", "source_edge_a_ns", "sink_edge_a_ns", "source_edge_b_ns", "sink_edge_b_ns",
                "source_on_fc", "source_off_fc", "sink_on_fc", "sink_off_fc"],
    "integrator_ac": ["feedback_pf", "amp_gain_db", "amp_pole_hz", "amp_second_pole_mhz"],
    "release": ["reset_level_mv", "reset_kohm"],
    "threshold": ["threshold_mv"],
    "noise": ["amp_noise_1hz_fa", "amp_noise_white_fa", "amp_noise_1khz_rise_fa", "copy_noise_1hz_fa", "copy_noise_white_fa"],
}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise blocks.BlockError(f"{name} is not set")
    return value


# BLOCK RUNS
def block_parameters(folder, header, netlist, dvdd):
    fills = blocks.window_fills() | blocks.release_fills() | blocks.strobe_fills() | blocks.analog_held(LIBRARY)
    decks = [blocks.write_deck(folder, name, header, netlist, fills) for name in RUNS]
    done = blocks.simulate_all(decks, JOBS)
    found = blocks.copies(done["copies"][0])
    found |= blocks.windows(folder)
    found |= blocks.integrator_ac(folder)
    found |= blocks.release(folder, found["feedback_pf"])
    found["threshold_mv"] = blocks.threshold(folder, dvdd)["threshold_v"] * 1e3 - found["reset_level_mv"]
    found |= blocks.noise(folder)
    return found, sum(cpu for _, cpu in done.values())


# TRANSISTOR LOOPS
def loop_deck(folder, header, netlist, name):
    """benches/channel_loop.inc up to its control, stopped once the 256th bit's period has ended."""
    text = blocks.project_text(ROOT / "benches" / "channel_loop.inc", LIBRARY)
    head, marker, _ = text.partition(".csparam loop_stop")
    if not marker:
        raise blocks.BlockError("benches/channel_loop.inc no longer sets loop_stop")
    columns = "v(bit_out) v(bit_valid) v(overload) v(we) v(cell_mid) v(xchannel.int_out) i(vfaradaic) i(vvdda) i(vdvdd)"
    deck = "\n".join([
        f"Channel loop, range A, {name}",
        f".include {header}",
        f".include {netlist}",
        f".param faradaic_source={LOOP_SOURCES[name]:g}",
        blocks.link_cosim(head, folder),
        f".csparam loop_stop={{first_valid_time + {CYCLES}*loop_period + 50n}}",
        ".control",
        f"save {columns}",
        "tran 10n $&loop_stop",
        f"wrdata loop_{name}.txt {columns}",
        ".endc",
        ".end",
    ])
    path = Path(folder) / f"loop_{name}.sp"
    path.write_text(deck + "\n")
    return path


def transistor_loops(folder, header, netlist, dvdd):
    decks = [loop_deck(folder, header, netlist, name) for name in LOOP_SOURCES]
    done = blocks.simulate_all(decks, JOBS)
    found = {}
    for name in LOOP_SOURCES:
        table = measure.read_table(Path(folder) / f"loop_{name}.txt", COLUMNS)
        _, bits = measure.sample_bits(table["time"], table["bit_valid"], table["bit_out"], dvdd / 2)
        figures = measure.loop_figures(table, cycles=CYCLES, threshold=dvdd / 2)
        found[name] = {"bits": bits[:CYCLES], "figures": figures}
    return found, sum(cpu for _, cpu in done.values())


# MODEL
def model_figures(parameters, folder, transistors):
    figures = {}
    converter = loop.Loop(parameters)
    for name, source in LOOP_SOURCES.items():
        bits, levels = converter.run(source, CYCLES)
        ones = int(np.sum(bits))
        total = float(loop.total_for(source))
        figures[f"model_ones_{name}"] = ones
        figures[f"error_{name}_pct_fs"] = 100 * (float(loop.estimate_a(bits[0])) - total) / loop.FULL_SCALE_A
        if transistors:
            figures[f"count_diff_{name}"] = ones - transistors[name]["figures"]["ones"]
            figures[f"transistor_ones_{name}"] = transistors[name]["figures"]["ones"]
            figures[f"transistor_error_{name}_pct_fs"] = transistors[name]["figures"]["error_pct_fs"]
            figures[f"we_kick_{name}_mv"] = transistors[name]["figures"]["we_kick_mv"]
            table = np.column_stack((np.arange(1, CYCLES + 1), transistors[name]["bits"], bits[0], levels[0] * 1e3))
            np.savetxt(Path(folder) / f"bits_{name}.txt", table, fmt=["%d", "%d", "%d", "%.4f"],
                       header="bit transistor model model_int_out_minus_we_mv")
    totals = np.linspace(-INL_SPAN_A, INL_SPAN_A, INL_POINTS)
    figures["inl_pct_fs"] = inl(parameters, totals)
    figures["slow_pole_us"] = converter.slow_pole_s() * 1e6
    return figures


def inl(parameters, totals, periods=INL_PERIODS, range_b=False):
    """The largest deviation from the line through the transfer's end points, in %FS."""
    _, _, _, deviation = loop.linearity(parameters, totals, periods, range_b)
    return float(np.max(np.abs(deviation)) / loop.full_scale_a(range_b) * 100)


def main():
    started = time.process_time()
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    dvdd = float(environment("SIGNOFF_DVDD"))
    run_loops = float(os.environ.get("SIGNOFF_LOOPS", "1")) != 0

    found, block_cpu = block_parameters(folder, header, netlist, dvdd)
    parameters = loop.Parameters.from_mapping(found)
    (folder / "parameters.txt").write_text(parameters.text())
    transistors, loop_cpu = transistor_loops(folder, header, netlist, dvdd) if run_loops else ({}, 0.0)
    model_started = time.process_time()
    figures = model_figures(parameters, folder, transistors)
    model_cpu = time.process_time() - model_started

    for name in ("count_diff_pos400", "count_diff_neg400", "inl_pct_fs", "error_pos400_pct_fs", "error_neg400_pct_fs"):
        if name in figures:
            print(f"{name} = {figures.pop(name):.6g}")
    for name, about in RUNS.items():
        print(f"block run {name}: {about} ({name}.log)")
        for parameter in RUN_PARAMETERS[name]:
            print(f"{parameter} = {getattr(parameters, parameter):.6g}")
    print(f"fits: amplifier within {found['amp_fit_nepers']:.3f} nepers, reset level within {found['reset_fit_mv']:.3f} mV of a line")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_blocks_min = {block_cpu / 60:.3f}")
    if run_loops:
        print(f"cpu_loops_min = {loop_cpu / 60:.3f}")
    print(f"cpu_model_s = {model_cpu:.2f}")
    print(f"cpu_python_s = {time.process_time() - started:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, loop.ModelError, measure.MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
