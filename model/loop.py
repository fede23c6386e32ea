import dataclasses
import math
import re

import numpy as np
from scipy.linalg import expm

# CONVERSION TIMING
CLOCK_S = 31.25e-9
PERIOD_CLOCKS = 32
STROBE_CLOCK = 31
PERIOD_S = PERIOD_CLOCKS * CLOCK_S
IREF_A = 600e-9
FULL_SCALE_A = 600e-9
DECIMATION = 1000

# RANDLES CELL AND HELD LEVELS
DOUBLE_LAYER_F = 500e-12
SOLUTION_OHM = 5e3
CHARGE_TRANSFER_OHM = 20e6
VWE_V = 2.0
CE_V = 1.0

# NOISE BAND
# The input-referred spectra are fitted below 1 kHz and synthesised up to
# NOISE_BAND_HZ. Above the cell's zero the amplifier's share keeps rising as
# its voltage noise drives the double layer, which is no current input and
# lies far outside the decimator's band.
NOISE_BAND_HZ = 5e3


class ModelError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Parameters:
    source_copy_na: float
    sink_copy_na: float
    leak_pa: float          # leaving we, as an anodic current
    filter_ns: float
    source_edge_a_ns: float  # lengthening of a range A window
    sink_edge_a_ns: float
    source_edge_b_ns: float  # lengthening of a one-clock window
    sink_edge_b_ns: float
    source_on_fc: float      # into we at each edge, with no copy current
    source_off_fc: float
    sink_on_fc: float
    sink_off_fc: float
    feedback_pf: float
    amp_gain_db: float
    amp_pole_hz: float
    amp_second_pole_mhz: float
    reset_level_mv: float   # int_out - we once the reset has opened at zero current
    reset_kohm: float
    threshold_mv: float     # against the reset level
    amp_noise_1hz_fa: float
    amp_noise_white_fa: float
    amp_noise_1khz_rise_fa: float
    copy_noise_1hz_fa: float
    copy_noise_white_fa: float

    POSITIVE = ("source_copy_na", "sink_copy_na", "filter_ns", "feedback_pf", "amp_gain_db", "amp_pole_hz",
                "amp_second_pole_mhz", "reset_kohm")
    NOT_NEGATIVE = ("amp_noise_1hz_fa", "amp_noise_white_fa", "amp_noise_1khz_rise_fa", "copy_noise_1hz_fa",
                    "copy_noise_white_fa")

    @classmethod
    def names(cls):
        return [field.name for field in dataclasses.fields(cls)]

    @classmethod
    def from_mapping(cls, values):
        missing = [name for name in cls.names() if name not in values]
        if missing:
            raise ModelError(f"parameters missing: {', '.join(missing)}")
        chosen = {}
        for name in cls.names():
            try:
                value = float(values[name])
            except (TypeError, ValueError):
                raise ModelError(f"parameter {name} is not a number: {values[name]!r}") from None
            if not math.isfinite(value):
                raise ModelError(f"parameter {name} is {value}")
            if name in cls.POSITIVE and value <= 0 or name in cls.NOT_NEGATIVE and value < 0:
                raise ModelError(f"parameter {name} = {value:g} is out of its range")
            chosen[name] = value
        return cls(**chosen)

    @classmethod
    def from_text(cls, text):
        """Read `name = number` lines; other lines are ignored, a name given twice is an error."""
        values = {}
        for line in text.splitlines():
            match = re.match(r"\s*(\w+)\s*=\s*(.*?)\s*$", line)
            if not match or match[1] not in cls.names():
                continue
            if match[1] in values:
                raise ModelError(f"parameter {match[1]} is given twice")
            values[match[1]] = match[2]
        return cls.from_mapping(values)

    def text(self):
        return "".join(f"{name} = {getattr(self, name):.8g}\n" for name in self.names())


def faradaic_for(total_a):
    """Bench source that, beside the charge-transfer resistor, makes the cell's total current total_a."""
    total_a = np.asarray(total_a, dtype=float)
    return total_a - (VWE_V - CE_V - SOLUTION_OHM * total_a) / CHARGE_TRANSFER_OHM


def total_for(faradaic_a):
    faradaic_a = np.asarray(faradaic_a, dtype=float)
    return (faradaic_a + (VWE_V - CE_V) / CHARGE_TRANSFER_OHM) / (1 + SOLUTION_OHM / CHARGE_TRANSFER_OHM)


# STATE
# filter: copy current arriving at we through the steering filter
# feedback: voltage on the feedback capacitor, int_out - we
# double_layer: we - cell_mid
# stage, out: the integrator amplifier's two poles, out absolute
# gate, faradaic, one: held over a segment, set between segments
FILTER, FEEDBACK, DOUBLE_LAYER, STAGE, OUT, GATE, FARADAIC, ONE = range(8)
STATES = 8

SOURCE, SINK = 1, -1


class Loop:
    """The first-order loop, segment by segment, from the integrator's release.

    Time zero is the clock edge that ends the hold. The first strobe comes at
    count 31 of the period that follows, and bit k steers its copy over the
    period that starts k loop periods after the release: all 32 clocks in
    range A, where windows of equal bits join, the first clock in range B.
    """

    def __init__(self, parameters, range_b=False):
        self.parameters = parameters
        self.range_b = range_b
        p = parameters
        self.copy_a = {SOURCE: p.source_copy_na * 1e-9, SINK: p.sink_copy_na * 1e-9}
        self.on_c = {SOURCE: p.source_on_fc * 1e-15, SINK: p.sink_on_fc * 1e-15}
        self.off_c = {SOURCE: p.source_off_fc * 1e-15, SINK: p.sink_off_fc * 1e-15}
        edge = (p.source_edge_b_ns, p.sink_edge_b_ns) if range_b else (p.source_edge_a_ns, p.sink_edge_a_ns)
        self.edge_s = {SOURCE: edge[0] * 1e-9, SINK: edge[1] * 1e-9}
        self.filter_s = p.filter_ns * 1e-9
        self.threshold_v = (p.reset_level_mv + p.threshold_mv) * 1e-3
        self.dynamics = self._dynamics()
        self.step = {clocks: expm(self.dynamics * clocks * CLOCK_S) for clocks in (1, 30, 31)}

    def _dynamics(self):
        p = self.parameters
        feedback_f = p.feedback_pf * 1e-12
        gain = 10 ** (p.amp_gain_db / 20)
        first = 2 * math.pi * p.amp_pole_hz
        second = 2 * math.pi * p.amp_second_pole_mhz * 1e6
        a = np.zeros((STATES, STATES))

        # we = out - feedback; the solution resistor carries mid - ce
        we = np.zeros(STATES)
        we[OUT], we[FEEDBACK] = 1, -1
        solution = (we - np.eye(STATES)[DOUBLE_LAYER] - CE_V * np.eye(STATES)[ONE]) / SOLUTION_OHM

        # STEERING FILTER
        a[FILTER, GATE] = 1 / self.filter_s
        a[FILTER, FILTER] = -1 / self.filter_s

        # DOUBLE LAYER
        a[DOUBLE_LAYER] = solution / DOUBLE_LAYER_F
        a[DOUBLE_LAYER, DOUBLE_LAYER] -= 1 / (CHARGE_TRANSFER_OHM * DOUBLE_LAYER_F)
        a[DOUBLE_LAYER, FARADAIC] -= 1 / DOUBLE_LAYER_F

        # FEEDBACK CAPACITOR
        # takes what leaves we through the cell and the leakage, less the copy
        a[FEEDBACK] = solution / feedback_f
        a[FEEDBACK, ONE] += p.leak_pa * 1e-12 / feedback_f
        a[FEEDBACK, FILTER] -= 1 / feedback_f

        # AMPLIFIER
        a[STAGE] = -first * gain * we
        a[STAGE, ONE] += first * gain * VWE_V
        a[STAGE, STAGE] -= first
        a[OUT, STAGE] = second
        a[OUT, ONE] = second * VWE_V
        a[OUT, OUT] = -second
        return a

    def slow_pole_s(self):
        """Time constant of the loop's slowest real pole besides the integrator itself."""
        roots = np.linalg.eigvals(self.dynamics[:GATE, :GATE])
        real = sorted(-root.real for root in roots if abs(root.imag) < 1e-6 * abs(root) and -root.real > 1 / 1e-3)
        return 1 / real[0]

    def hold_state(self, faradaic_a):
        """The cell settled with the integrator in reset, carrying its current through the reset path."""
        p = self.parameters
        faradaic_a = np.atleast_1d(np.asarray(faradaic_a, dtype=float))
        gain = 10 ** (p.amp_gain_db / 20)
        double_layer = (VWE_V - CE_V - SOLUTION_OHM * faradaic_a) / (1 + SOLUTION_OHM / CHARGE_TRANSFER_OHM)
        current = double_layer / CHARGE_TRANSFER_OHM + faradaic_a
        feedback = p.reset_level_mv * 1e-3 + p.reset_kohm * 1e3 * current
        stage = feedback * gain / (gain + 1)
        x = np.zeros((STATES, faradaic_a.size))
        x[FEEDBACK] = feedback
        x[DOUBLE_LAYER] = double_layer
        x[STAGE] = stage
        x[OUT] = VWE_V + stage
        x[FARADAIC] = faradaic_a
        x[ONE] = 1
        return x

    def _edge(self, x, previous, chosen):
        """Charge into the filter where a gate toggles; range A windows of equal bits join."""
        charge = np.zeros(x.shape[1])
        for copy in (SOURCE, SINK):
            closing = (previous == copy) & (chosen != copy)
            opening = (chosen == copy) & (previous != copy)
            charge += closing * (self.off_c[copy] + copy * self.copy_a[copy] * self.edge_s[copy])
            charge += opening * self.on_c[copy]
        x[FILTER] += charge / self.filter_s

    def _gate(self, x, chosen, copy_noise, period, white):
        current = np.where(chosen == SOURCE, self.copy_a[SOURCE], 0.0) - np.where(chosen == SINK, self.copy_a[SINK], 0.0)
        if copy_noise is not None:
            source, sink = copy_noise
            current = current + np.where(chosen == SOURCE, source.flicker[period] + white * source.white(period), 0.0)
            current = current - np.where(chosen == SINK, sink.flicker[period] + white * sink.white(period), 0.0)
        x[GATE] = current

    def run(self, faradaic_a, periods, noise=None):
        """Bits (batch by periods) and int_out - we at each strobe.

        noise, if given, is a Noise whose sequences cover the batch and the periods.
        """
        x = self.hold_state(faradaic_a)
        batch = x.shape[1]
        faradaic = x[FARADAIC].copy()
        bits = np.zeros((batch, periods), dtype=np.int8)
        levels = np.zeros((batch, periods))
        chosen = np.zeros(batch, dtype=int)
        copy_noise = None if noise is None else (noise.source, noise.sink)
        for period in range(periods):
            previous = chosen
            if period > 0:
                chosen = np.where(bits[:, period - 1] == 1, SOURCE, SINK)
            if noise is not None:
                x[FARADAIC] = faradaic + noise.amplifier[period]
            self._edge(x, previous, chosen)
            if self.range_b:
                self._gate(x, chosen, copy_noise, period, 1.0)
                x = self.step[1] @ x
                self._edge(x, chosen, np.zeros(batch, dtype=int))
                x[GATE] = 0
                x = self.step[30] @ x
            else:
                self._gate(x, chosen, copy_noise, period, 1.0)
                x = self.step[31] @ x
            levels[:, period] = x[FEEDBACK]
            bits[:, period] = x[FEEDBACK] > self.threshold_v
            x = self.step[1] @ x
            if self.range_b:
                chosen = np.zeros(batch, dtype=int)
        return bits, levels


def estimate_a(bits, range_b=False):
    """I = Iref (2 N1 / N - 1) g / 32 over the last axis."""
    gated = 1 if range_b else PERIOD_CLOCKS
    return IREF_A * (2 * np.mean(bits, axis=-1) - 1) * gated / PERIOD_CLOCKS


def bit_current_a(bits, range_b=False):
    gated = 1 if range_b else PERIOD_CLOCKS
    return IREF_A * (2 * np.asarray(bits, dtype=float) - 1) * gated / PERIOD_CLOCKS


def longest_run(bits):
    """Longest run of equal bits in each row of a batch."""
    bits = np.atleast_2d(np.asarray(bits))
    longest = np.zeros(bits.shape[0], dtype=int)
    for row, values in enumerate(bits):
        ends = np.concatenate(([-1], np.flatnonzero(np.diff(values) != 0), [values.size - 1]))
        longest[row] = np.max(np.diff(ends))
    return longest


def full_scale_a(range_b=False):
    """600 nA in range A, a 32nd of it in range B."""
    return FULL_SCALE_A / (PERIOD_CLOCKS if range_b else 1)


# DECIMATOR
def sinc2(values, ratio=DECIMATION):
    """Two cascaded boxcars of `ratio` samples, one output every `ratio` inputs, unit gain at DC.

    Output k averages inputs k*ratio to k*ratio + 2*ratio - 2 with triangular weights.
    """
    values = np.asarray(values, dtype=float)
    if values.shape[-1] < 2 * ratio - 1:
        raise ModelError(f"{values.shape[-1]} samples are fewer than the decimator's {2 * ratio - 1}")
    total = np.cumsum(np.concatenate((np.zeros(values.shape[:-1] + (1,)), values), axis=-1), axis=-1)
    once = total[..., ratio:] - total[..., :-ratio]
    total = np.cumsum(np.concatenate((np.zeros(once.shape[:-1] + (1,)), once), axis=-1), axis=-1)
    twice = total[..., ratio:] - total[..., :-ratio]
    return twice[..., ::ratio] / ratio**2


# TRANSFER
def linearity(parameters, totals_a, periods, range_b=False):
    """Mean of the sinc-squared samples at each DC total cell current, noise off, with the gain and
    offset of the line through the end points and each reading's deviation from that line."""
    totals_a = np.asarray(totals_a, dtype=float)
    bits, _ = Loop(parameters, range_b).run(faradaic_for(totals_a), periods)
    readings = np.mean(sinc2(bit_current_a(bits, range_b)), axis=-1)
    gain = (readings[-1] - readings[0]) / (totals_a[-1] - totals_a[0])
    offset = readings[0] - gain * totals_a[0]
    return readings, gain, offset, readings - (offset + gain * totals_a)


# NOISE
def shaped_noise(generator, count, rate_hz, density, batch=1):
    """Gaussian sequences whose one-sided spectrum is density(f) in A^2/Hz, up to NOISE_BAND_HZ."""
    white = generator.standard_normal((batch, count))
    spectrum = np.fft.rfft(white, axis=-1)
    frequency = np.fft.rfftfreq(count, 1 / rate_hz)
    shape = np.zeros_like(frequency)
    inside = (frequency > 0) & (frequency <= NOISE_BAND_HZ)
    shape[inside] = np.sqrt(density(frequency[inside]) * rate_hz / 2)
    return np.fft.irfft(spectrum * shape, count, axis=-1).T.astype(np.float32)


class CopyNoise:
    """A copy's noise over each segment: its flicker held per period, its white part drawn per segment."""

    def __init__(self, generator, periods, batch, flicker_a2, white_a2_hz, segment_s):
        self.flicker = shaped_noise(generator, periods + 1, 1 / PERIOD_S, lambda f: flicker_a2 / f, batch)
        self.generator = generator
        self.sigma = math.sqrt(white_a2_hz / (2 * segment_s))
        self.batch = batch

    def white(self, period):
        return self.sigma * self.generator.standard_normal(self.batch)


class Noise:
    """Seeded sequences of the amplifiers' input-referred current and of each copy."""

    def __init__(self, parameters, periods, batch=1, seed=1, range_b=False):
        p = parameters
        generator = np.random.default_rng(seed)
        flicker = (p.amp_noise_1hz_fa * 1e-15) ** 2
        white = (p.amp_noise_white_fa * 1e-15) ** 2
        rise = (p.amp_noise_1khz_rise_fa * 1e-15 / 1e3) ** 2
        self.amplifier = shaped_noise(generator, periods + 1, 1 / PERIOD_S, lambda f: flicker / f + white + rise * f**2, batch)
        segment_s = CLOCK_S if range_b else PERIOD_S
        copy_flicker = (p.copy_noise_1hz_fa * 1e-15) ** 2
        copy_white = (p.copy_noise_white_fa * 1e-15) ** 2
        self.source = CopyNoise(generator, periods, batch, copy_flicker, copy_white, segment_s)
        self.sink = CopyNoise(generator, periods, batch, copy_flicker, copy_white, segment_s)
