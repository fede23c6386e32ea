import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from model.loop import CE_V, CLOCK_S, DOUBLE_LAYER_F, SOLUTION_OHM, CHARGE_TRANSFER_OHM

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

DECKS = Path(__file__).resolve().parent / "decks"

# Lines of an ngspice log that void its results, as signoff reads them.
LOG_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                       r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                       r"Unable to open input file|^Too (few|many) parameters for subcircuit|no such vector", re.M)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)

# WINDOW TIMES
# as the windows deck states them through @WINDOW_TIMES@
EDGE_S = 0.2e-9
LONG_S = 2e-6
SOURCE_LONG_S, SOURCE_SHORT_S = 1e-6, 3.6e-6
SINK_LONG_S, SINK_SHORT_S = 4.2e-6, 6.8e-6
WINDOWS_STOP_S = 7.4e-6
FIT_AFTER_S = 0.4e-6
SETTLED_S = 0.5e-6

# RELEASE AND STROBE TIMES
RELEASE_S = 1.5e-6
RELEASE_STOP_S = 3.5e-6
RELEASE_READ_S = 0.9e-6
COARSE_END_S = 12.5e-6
STROBES = 36
DITHER_STROBES = 16

# FIT BANDS
AC_FIT_HZ = (1.0, 5e5)
FEEDBACK_FIT_HZ = (1e3, 1e4)
NOISE_FIT_HZ = (1.0, 500.0)


class BlockError(Exception):
    pass


def project_text(path, library):
    """A bench file with $ROOT resolved and its includes written out, less the library's own
    cells, which come from signoff's netlist."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if not match:
            lines.append(line.replace("$ROOT", str(ROOT)))
            continue
        target = Path(match[1].replace("$ROOT", str(ROOT)))
        if target.parent == ROOT / "circuits" and target.stem in library:
            continue
        lines.append(project_text(target, library))
    return "\n".join(lines)


def link_cosim(text, folder):
    """ngspice lowers the case of a path in sim_args, so the logic is linked into the run folder."""

    def link(match):
        place = folder / "conv_ctrl_cosim.vvp"
        place.unlink(missing_ok=True)
        place.symlink_to(match[2])
        return f'{match[1]}./{place.name}"'

    return re.sub(r'(sim_args\s*=\s*\[\s*")([^"]+)"', link, text)


def write_deck(folder, name, header, netlist, fills=None):
    text = (DECKS / f"{name}.sp").read_text().replace("@HEADER@", str(header)).replace("@NETLIST@", str(netlist))
    for key, value in (fills or {}).items():
        text = text.replace(key, value)
    if left := re.findall(r"@\w+@", text):
        raise BlockError(f"deck {name} still holds {left[0]}")
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    return path


def simulate(deck):
    """Run one deck in its folder; returns its log and the CPU seconds it took."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if found := LOG_ERROR.search(text):
        raise BlockError(f"{deck.name}: {found.group(0).strip()[:120]}; see {log}")
    if process.returncode != 0:
        raise BlockError(f"{deck.name}: ngspice exit code {process.returncode}; see {log}")
    return text, usage.ru_utime + usage.ru_stime


def simulate_all(decks, jobs):
    """Run the decks, at most `jobs` at once; returns {name: (log, CPU seconds)} or raises the first failure."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {deck.stem: pool.submit(simulate, deck) for deck in decks}
        failures = [future.exception() for future in futures.values() if future.exception()]
        if failures:
            raise failures[0]
        return {name: future.result() for name, future in futures.items()}


def values(text, names):
    found = dict(VALUE.findall(text))
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"the log prints no {', '.join(missing)}")
    return {name: float(found[name]) for name in names}


def read_columns(path, columns):
    """wrdata columns: time, then one value a column, read as the benches read theirs."""
    names = [f"column_{index}" for index in range(columns)]
    try:
        table = measure.read_table(path, names)
    except measure.MeasureError as error:
        raise BlockError(str(error)) from None
    if len(table["time"]) < 10:
        raise BlockError(f"{path} has {len(table['time'])} rows")
    return table["time"], [table[name] for name in names]


def running_charge(time, current):
    return np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))))


# COPY CURRENTS AND LEAKAGE
def copies(text):
    found = values(text, ["dumped_a", "source_a", "sink_a"])
    return {
        "source_copy_na": (found["source_a"] - found["dumped_a"]) * 1e9,
        "sink_copy_na": -(found["sink_a"] - found["dumped_a"]) * 1e9,
        "leak_pa": -found["dumped_a"] * 1e12,
    }


# WINDOWS
def window_fills():
    return {"@WINDOW_TIMES@": f".param edge={EDGE_S:g} clock={CLOCK_S:g} long={LONG_S:g}\n"
            f".param src_long={SOURCE_LONG_S:g} src_short={SOURCE_SHORT_S:g} snk_long={SINK_LONG_S:g} "
            f"snk_short={SINK_SHORT_S:g} stop={WINDOWS_STOP_S:g}"}


def window_charges(path):
    """For each copy: its current in a long window, the charge offset of the opening edge and of the
    whole long window, and of the one-clock window, all against current times nominal width."""
    time, (current,) = read_columns(path, 1)
    base = np.mean(current[(time > SOURCE_LONG_S / 2) & (time < SOURCE_LONG_S - 0.05e-6)])
    charge = running_charge(time, current - base)

    def at(moment):
        return float(np.interp(moment, time, charge))

    found = {}
    for name, long_start, short_start in (("source", SOURCE_LONG_S, SOURCE_SHORT_S), ("sink", SINK_LONG_S, SINK_SHORT_S)):
        inside = (time > long_start + FIT_AFTER_S) & (time < long_start + LONG_S - 0.05e-6)
        slope, offset = np.polyfit(time[inside] - long_start, charge[inside] - at(long_start), 1)
        whole = at(long_start + LONG_S + SETTLED_S) - at(long_start)
        short = at(short_start + SETTLED_S) - at(short_start - 0.05e-6)
        found[name] = {"current": slope, "opening": offset, "long": whole - slope * LONG_S, "short": short - slope * CLOCK_S}
    rise = (time > SOURCE_LONG_S + 20e-9) & (time < SOURCE_LONG_S + 150e-9)
    gap = found["source"]["current"] - (current[rise] - base)
    if np.any(gap <= 0):
        raise BlockError(f"{path}: the source window overshoots its own current")
    found["filter_s"] = -1 / np.polyfit(time[rise], np.log(gap), 1)[0]
    return found


def windows(folder):
    """Edge charges from windows at 600 and 300 nA. Each offset is q + I t, linear in the copy
    current I; its part at I = 0 is the injected charge, and the window's length error is taken
    at 600 nA with that charge."""
    full, half = window_charges(Path(folder) / "windows_full.txt"), window_charges(Path(folder) / "windows_half.txt")
    found = {"filter_ns": full["filter_s"] * 1e9}
    for name in ("source", "sink"):
        high, low = full[name], half[name]
        span = high["current"] - low["current"]
        if abs(span) < 100e-9:
            raise BlockError(f"the {name} copy moved by {span * 1e9:.1f} nA between the two reference currents")
        opening = high["opening"] - high["current"] * (high["opening"] - low["opening"]) / span
        injected = high["long"] - high["current"] * (high["long"] - low["long"]) / span
        found[f"{name}_on_fc"] = opening * 1e15
        found[f"{name}_off_fc"] = (injected - opening) * 1e15
        found[f"{name}_edge_a_ns"] = (high["long"] - injected) / high["current"] * 1e9
        found[f"{name}_edge_b_ns"] = (high["short"] - injected) / high["current"] * 1e9
    return found


# INTEGRATOR
def integrator_ac(folder):
    """Amplifier gain -v(out)/v(we) fitted with two poles, and the feedback capacitance from the
    current that the cell does not take."""
    frequency, (out_re, out_im, we_re, we_im) = read_columns(Path(folder) / "integrator_ac.txt", 4)
    out, we = out_re + 1j * out_im, we_re + 1j * we_im
    gain = -out / we
    band = (frequency >= AC_FIT_HZ[0]) & (frequency <= AC_FIT_HZ[1])
    omega = 2j * np.pi * frequency[band]

    def misfit(guess):
        dc, first, second = np.exp(guess)
        ratio = np.log(dc / ((1 + omega / first) * (1 + omega / second)) / gain[band])
        return np.concatenate((ratio.real, ratio.imag))

    start = np.log([abs(gain[0]), 2 * np.pi * 20, 2 * np.pi * 1e6])
    fit = least_squares(misfit, start)
    if not fit.success or np.max(np.abs(fit.fun)) > 0.2:
        raise BlockError(f"the two-pole fit misses the amplifier's gain by up to {np.max(np.abs(fit.fun)):.2f} nepers")
    dc, first, second = np.exp(fit.x)
    cell = 1 / (SOLUTION_OHM + 1 / (1 / CHARGE_TRANSFER_OHM + 2j * np.pi * frequency * DOUBLE_LAYER_F))
    through = (1 - we * cell) / (we - out)
    low = (frequency >= FEEDBACK_FIT_HZ[0]) & (frequency <= FEEDBACK_FIT_HZ[1])
    feedback = np.mean(through[low].imag / (2 * np.pi * frequency[low]))
    return {
        "feedback_pf": feedback * 1e12,
        "amp_gain_db": 20 * np.log10(dc),
        "amp_pole_hz": first / (2 * np.pi),
        "amp_second_pole_mhz": second / (2 * np.pi) / 1e6,
        "amp_fit_nepers": float(np.max(np.abs(fit.fun))),
    }


def release_fills():
    return {"@RELEASE_TIMES@": f".param release={RELEASE_S:g} stop={RELEASE_STOP_S:g}"}


def release(folder, feedback_pf):
    """Charge on the feedback capacitor once the reset has opened, less what the cell has sent
    through it since, at -400, 0 and +400 nA, as a level and a resistance against the current
    that the reset carried."""
    feedback = feedback_pf * 1e-12
    currents, levels = [], []
    for name in ("neg", "zero", "pos"):
        time, (out, we, mid) = read_columns(Path(folder) / f"release_{name}.txt", 3)
        cell = (mid - CE_V) / SOLUTION_OHM
        held = (time > RELEASE_S - 0.5e-6) & (time < RELEASE_S - 0.1e-6)
        read = RELEASE_S + RELEASE_READ_S
        charge = running_charge(time, cell)
        sent = np.interp(read, time, charge) - np.interp(RELEASE_S, time, charge)
        currents.append(float(np.mean(cell[held])))
        levels.append((feedback * float(np.interp(read, time, out - we)) - sent) / feedback)
    slope, level = np.polyfit(currents, levels, 1)
    bend = np.max(np.abs(np.polyval([slope, level], currents) - levels))
    return {"reset_level_mv": level * 1e3, "reset_kohm": slope / 1e3, "reset_fit_mv": bend * 1e3}


# COMPARATOR
def strobe_fills():
    return {"@STROBE_TIMES@": f".param coarse_end={COARSE_END_S:g} stop={(STROBES + 1) * 1e-6:g}"}


def threshold(folder, dvdd):
    """Mean of int_out - we over the last strobes, where each decision walks it back across the threshold."""
    time, (control, comp) = read_columns(Path(folder) / "threshold.txt", 2)
    strobes = np.arange(1, STROBES + 1) * 1e-6
    level = np.interp(strobes - 5e-9, time, control)
    decision = np.interp(strobes + 0.5e-6, time, comp) > dvdd / 2
    last = decision[-DITHER_STROBES:]
    if min(np.count_nonzero(last), np.count_nonzero(~last)) < DITHER_STROBES // 4:
        raise BlockError(f"the comparator did not dither about its threshold: {int(np.count_nonzero(last))} of the last {DITHER_STROBES} decisions high")
    return {"threshold_v": float(np.mean(level[-DITHER_STROBES:]))}


# NOISE
def analog_held(library):
    return {"@ANALOG_HELD@": project_text(ROOT / "benches" / "analog_held.inc", library)}


def fit_spectrum(frequency, density_sq, terms):
    """Least squares in log of a/f + b (+ c f^2), every term not negative."""
    band = (frequency >= NOISE_FIT_HZ[0]) & (frequency <= NOISE_FIT_HZ[1])
    f, target = frequency[band], density_sq[band]
    if np.any(target <= 0):
        raise BlockError("a noise density in the fitted band is not positive")

    def model(guess):
        a, b, c = np.exp(guess) if terms == 3 else (*np.exp(guess), 0.0)
        return a / f + b + c * f**2

    start = np.log([target[0] * f[0], np.min(target), target[-1] / f[-1] ** 2][:terms])
    fit = least_squares(lambda guess: np.log(model(guess) / target), start)
    if np.max(np.abs(fit.fun)) > 0.5:
        raise BlockError(f"the noise fit misses the spectrum by up to {np.max(np.abs(fit.fun)):.2f} nepers")
    return list(np.exp(fit.x)) + [0.0] * (3 - terms)


def noise(folder):
    frequency, (dumped,) = read_columns(Path(folder) / "noise_dumped.txt", 1)
    other, (gated,) = read_columns(Path(folder) / "noise_gated.txt", 1)
    if len(other) != len(frequency) or np.any(np.abs(other / frequency - 1) > 1e-6):
        raise BlockError("the two noise runs have different frequencies")
    flicker, white, rise = fit_spectrum(frequency, dumped**2, 3)
    copy_flicker, copy_white, _ = fit_spectrum(frequency, np.maximum(gated**2 - dumped**2, 0) / 2, 2)
    return {
        "amp_noise_1hz_fa": np.sqrt(flicker) * 1e15,
        "amp_noise_white_fa": np.sqrt(white) * 1e15,
        "amp_noise_1khz_rise_fa": np.sqrt(rise) * 1e3 * 1e15,
        "copy_noise_1hz_fa": np.sqrt(copy_flicker) * 1e15,
        "copy_noise_white_fa": np.sqrt(copy_white) * 1e15,
    }
