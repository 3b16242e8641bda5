"""Figures of the loop model"""

import dataclasses
import sys

import numpy as np
from scipy import optimize
from scipy.signal import windows

from jabtick.logic import accum, lms, seq
from jabtick.model import blocks as figures_of
from jabtick.model import core
from jabtick.model.blocks import BlockError, Choice, Noise

TRIM_K = seq.K

# The force ladder settles jt_lf to 1 mV in 433 ns at tt (lf bench), about five time constants.
FORCE_TAU = 94e-9

# plan budget of the integrated jitter lines (s rms, 10 kHz to 125 MHz) and the oscillator's phase noise
BUDGET_REFERENCE_DTC = 0.8e-12
BUDGET_PUMP = 1.2e-12
BUDGET_VCO_DBC = -88.0
BUDGET_VCO_CARRIER = 6.5e9
JITTER_BAND = (10e3, 125e6)

PUMP_WINDOW = 2e-12


def progress(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def split(n_f):
    """N.f as the integer and the 16-bit fraction word."""
    if isinstance(n_f, tuple):
        n_integer, word = n_f
    else:
        n_integer = int(np.floor(n_f))
        word = int(round((n_f - n_integer) * 65536))
        if word == 65536:
            n_integer, word = n_integer + 1, 0
    if not (20 <= n_integer <= 26 and 0 <= word < 65536):
        raise BlockError(f"N.f {n_f} is outside 20.0 to 26.99")
    return int(n_integer), int(word)


def ratio(n_f):
    n_integer, word = split(n_f)
    return n_integer + word / 65536


@dataclasses.dataclass
class Setup:
    """Arrays of the time-domain kernel for one band and trim."""
    figures: np.ndarray
    knots: np.ndarray
    coefficients: np.ndarray
    size: int
    dtc: np.ndarray
    offsets: np.ndarray
    charges: np.ndarray
    current: float


def analog_figures(blocks, noise=None, modulation=(0.0, 0.0)):
    noise = noise or Noise()
    figures = np.zeros(core.FIGURES)
    figures[core.VDD] = blocks.vdd
    figures[core.R] = blocks.r_filter
    figures[core.C1] = blocks.c1
    figures[core.C2] = blocks.c2
    figures[core.PERIOD] = 1.0 / blocks.reference_hz
    figures[core.DECISION] = blocks.bbpd_offset - blocks.bbpd_code * blocks.bbpd_step
    figures[core.DECISION_STEP] = blocks.bbpd_step
    figures[core.FORCE_TAU] = FORCE_TAU
    figures[core.REF_SIGMA] = noise.reference
    figures[core.DTC_SIGMA] = noise.dtc
    figures[core.PUMP_SIGMA] = noise.pump

    # white FM as sigma^2 = c x time, flicker FM as S_y = h / f
    white = 10 ** (noise.vco_white / 10) * (1e6 / BUDGET_VCO_CARRIER) ** 2
    figures[core.VCO_WHITE] = white
    figures[core.VCO_FLICKER] = 2 * white * noise.vco_flicker
    figures[core.MOD_AMPLITUDE], figures[core.MOD_FREQUENCY] = modulation
    return figures


def setup(blocks, band, trim, noise=None, modulation=(0.0, 0.0)):
    knots, coefficients = figures_of.spline(blocks, band)
    offsets, charges = figures_of.pump_table(blocks, trim)
    return Setup(analog_figures(blocks, noise, modulation), knots, coefficients, knots.size,
                 np.ascontiguousarray(blocks.dtc_delays), np.ascontiguousarray(offsets, float),
                 np.ascontiguousarray(charges, float), float(blocks.pump_currents[trim]))


def choose(blocks, n_f, k=TRIM_K):
    """Band and trim that the sequencer picks from the model's counts at the forced levels."""
    n_integer, word = split(n_f)
    goal = seq.target(n_integer, word)
    low, high = figures_of.column(blocks, 0.4), figures_of.column(blocks, 0.6)

    # band search over 256 cycles
    count06 = np.array([seq.count(hz, seq.SEARCH_WINDOW) for hz in blocks.band_hz[:, high]], np.int64)
    count04 = np.array([seq.count(hz, seq.SEARCH_WINDOW) for hz in blocks.band_hz[:, low]], np.int64)
    band, fail = seq.choose_band(count06, count04, goal)

    # trim from the chosen band over 1024 cycles, on its fine curve where that spans both levels
    knots, coefficients = figures_of.spline(blocks, band)
    if knots[0] <= 0.4 and knots[-1] >= 0.6:
        hz04 = core.frequency(0.4, knots, coefficients, knots.size)[0]
        hz06 = core.frequency(0.6, knots, coefficients, knots.size)[0]
    else:
        hz04, hz06 = blocks.band_hz[band, low], blocks.band_hz[band, high]
    trim_counts = (seq.count(hz04, seq.TRIM_WINDOW), seq.count(hz06, seq.TRIM_WINDOW))
    trim = seq.choose_trim(trim_counts[0] - trim_counts[1], goal, k)
    return Choice(int(band), int(trim), np.stack([count06, count04], axis=1), trim_counts, bool(fail))


def lock_point(blocks, band, n_f):
    """Control (fraction of vdd) where the band runs at N.f x reference, and the slope there (Hz per V)."""
    knots, coefficients = figures_of.spline(blocks, band)
    target = ratio(n_f) * blocks.reference_hz

    def miss(x):
        return core.frequency(x, knots, coefficients, knots.size)[0] - target

    if miss(knots[0]) < 0 or miss(knots[-1]) > 0:
        raise BlockError(f"band {band} does not reach {target / 1e9:.4f} GHz on its measured curve "
                         f"({knots[0]:.2f} to {knots[-1]:.2f} vdd)")
    x = optimize.brentq(miss, knots[0], knots[-1], xtol=1e-12)
    return x, core.frequency(x, knots, coefficients, knots.size)[1] / blocks.vdd


def pump_gain(blocks, trim, window=PUMP_WINDOW):
    """Balance point (s) and the pump's charge a cycle per second of offset around it (A)."""
    offsets, charges = figures_of.pump_table(blocks, trim)
    centre = figures_of.balance_point(offsets, charges)
    charge = [core.pump(centre + side, offsets, charges, blocks.pump_currents[trim]) for side in (-window, window)]
    return centre, (charge[0] - charge[1]) / (2 * window)


def checked(choice):
    if choice.search_fail:
        raise BlockError(f"the band search failed (last band {choice.band})")
    return choice


def loop_gain(blocks, choice, n_f, frequencies):
    """Open-loop gain of the sampled loop: a charge kick at each PFD edge, the filter's exact response,
    and the oscillator integrated to the next edge."""
    checked(choice)
    _, kvco = lock_point(blocks, choice.band, n_f)
    _, gain = pump_gain(blocks, choice.trim)
    period = 1.0 / blocks.reference_hz
    total = blocks.c1 + blocks.c2
    tau = blocks.r_filter * blocks.c1 * blocks.c2 / total
    settled = blocks.c1 * tau / (total * blocks.c2)
    decay = np.exp(-period / tau)
    z = np.exp(-2j * np.pi * np.asarray(frequencies, float) * period)
    phase = period * z / (total * (1 - z) ** 2) + settled * z / (1 - z) - settled * decay * z / (1 - decay * z)
    return abs(kvco) * gain * phase / (ratio(n_f) * blocks.reference_hz)


def linear(blocks, choice, n_f):
    """(bandwidth_hz, phase_margin_deg): unity-gain frequency of the open loop at the model's lock
    point, and its margin, with the sampling of the PFD."""
    def excess(frequency):
        return np.log(abs(loop_gain(blocks, choice, n_f, [frequency])[0]))

    low, high = 1e4, 0.49 * blocks.reference_hz
    if excess(low) < 0 or excess(high) > 0:
        raise BlockError("the open-loop gain does not cross unity between 10 kHz and half the reference")
    bandwidth = optimize.brentq(excess, low, high, xtol=1.0)
    margin = 180.0 + np.degrees(np.angle(loop_gain(blocks, choice, n_f, [bandwidth])[0]))
    return float(bandwidth), float(margin)


def closed_gain(blocks, choice, n_f, frequencies):
    gain = loop_gain(blocks, choice, n_f, frequencies)
    return gain / (1 + gain)


def budget(blocks, choice, n_f):
    """Noise at the plan's budget: the reference and DTC line and the pump line turned into white
    sources at the PFD that give those integrated jitters through this loop, and the oscillator's
    phase noise at 1 MHz as white FM. The plan gives no flicker corner, so none is set."""
    frequencies = np.geomspace(*JITTER_BAND, 4000)
    shaped = 2 / blocks.reference_hz * np.trapezoid(abs(closed_gain(blocks, choice, n_f, frequencies)) ** 2,
                                                     frequencies)
    _, gain = pump_gain(blocks, choice.trim)
    edge = BUDGET_REFERENCE_DTC / np.sqrt(2 * shaped)
    return Noise(reference=edge, dtc=edge, pump=gain * BUDGET_PUMP / np.sqrt(shaped),
                 vco_white=BUDGET_VCO_DBC, vco_flicker=0.0, budget=True)


def ideal_gain(blocks, n_f):
    """Gain word (10 fractional bits) of one oscillator period in DTC LSB."""
    lsb = figures_of.dtc_lsb(blocks)
    return int(round(1024 / (ratio(n_f) * blocks.reference_hz * lsb)))


def unmeasured(blocks, code):
    """Fail on a DTC code whose delay was not measured."""
    if np.isnan(blocks.dtc_delays[code]):
        raise BlockError(f"the loop reached DTC code {code}, whose delay was not measured")


class Run:
    """Closed loop from a start, carried forward a number of reference cycles at a time."""

    def __init__(self, blocks, band, trim, n_f, gain, os, offset=0.0, start=None, noise=None,
                 modulation=(0.0, 0.0), seed=1, lms_gain=None, mu_shift=10):
        self.blocks = blocks
        self.n_integer, self.word = split(n_f)
        self.setup = setup(blocks, band, trim, noise, modulation)
        if start is None:
            start = lock_point(blocks, band, n_f)[0]
        self.gain, self.os, self.mu_shift = int(gain), int(os), int(mu_shift)
        self.lms_state = lms.new_state(reset_gain=int(lms_gain if lms_gain is not None else gain), reset_os=self.os)
        self.lms_from = -1
        self.counts = np.zeros(0, np.int64)
        self.state = np.zeros(core.FLOATS)
        self.integers = np.zeros(core.INTEGERS, np.int64)
        core.seed(seed)
        s = self.setup
        # jt_codereg loads the logic's reset code at the release of reset, and the first edge meets it
        self.accumulator = accum.new((self.n_integer - 16) & 0xF, self.gain)
        code = int(self.accumulator[accum.CODE])
        unmeasured(blocks, code)
        self.bb = core.start(self.state, self.integers, s.figures, s.dtc, s.offsets, s.charges, s.current, code,
                             offset, start * blocks.vdd)

    def cycles(self, count, lms_from=-1):
        """Run count reference cycles; the LMS runs from cycle lms_from of this call (never when negative).

        The oscillator cycles from the start to each divider edge of the call are left in self.counts."""
        s = self.setup
        errors, deviations = np.zeros(count), np.zeros(count)
        codes, gains = np.zeros(count, np.int64), np.zeros(count, np.int64)
        self.counts = np.zeros(count, np.int64)
        done, self.bb = core.run(self.state, self.integers, s.figures, s.knots, s.coefficients, s.size, s.dtc,
                                 s.offsets, s.charges, s.current, self.n_integer, self.word, self.gain, self.os,
                                 self.accumulator, self.lms_state, self.mu_shift, lms_from, self.bb, errors,
                                 deviations, codes, gains, self.counts)
        if done < count:
            unmeasured(self.blocks, codes[done])
            raise BlockError(f"the loop slipped a cycle at cycle {done} (phase error {errors[done] * 1e12:.0f} ps)")
        if lms_from >= 0:
            self.gain, self.os = int(lms.gain(self.lms_state)), int(lms.offset(self.lms_state))
        return errors, deviations, codes, gains

    def retune(self, n_f, band, trim):
        """Write a new N.f in lock, with the band and trim that the sequencer then uses."""
        self.n_integer, self.word = split(n_f)
        figures = self.setup.figures
        self.setup = setup(self.blocks, band, trim)
        self.setup.figures = figures

    def quiet(self):
        """Turn every noise source off."""
        for index in (core.REF_SIGMA, core.DTC_SIGMA, core.PUMP_SIGMA, core.VCO_WHITE, core.VCO_FLICKER):
            self.setup.figures[index] = 0.0


def step(blocks, settings, step_s, cycles, start=None, noise=None, seed=1):
    """Phase error (s, div_r minus ref_d at the PFD) of each reference cycle, from a first divider edge
    step_s after its ref_d edge, with vctrl starting at start x vdd (the lock point when None)."""
    if noise is not None and noise.budget:
        progress("step with noise at the plan's budget values, not device noise")
    run = Run(blocks, settings.band, settings.trim, (settings.n_integer, settings.n_fraction), settings.gain,
              settings.os, offset=step_s, start=start, noise=noise, seed=seed, mu_shift=settings.mu_shift)
    errors, *_ = run.cycles(cycles - 1, lms_from=0 if settings.lms else -1)
    return np.concatenate([[step_s], errors])


def modulation(blocks, choice, n_f, frequencies=None, amplitude=5e-12, cycles=8192, settle=2048):
    """(bandwidth_hz, phase_margin_deg) from a small phase modulation of the reference in the time-domain
    loop: the closed-loop gain at each frequency, the open loop from it, and its unity crossing."""
    checked(choice)
    if frequencies is None:
        frequencies = np.geomspace(1e6, 25e6, 12)
    period = 1.0 / blocks.reference_hz
    gain = ideal_gain(blocks, n_f)
    os = blocks.bbpd_code
    responses = []
    for frequency in frequencies:
        # whole periods of the modulation over the record
        frequency = max(1, round(frequency * cycles * period)) / (cycles * period)
        run = Run(blocks, choice.band, choice.trim, n_f, gain, os, modulation=(amplitude, frequency))
        run.cycles(settle)
        _, deviations, *_ = run.cycles(cycles)
        times = (settle + 1 + np.arange(cycles)) * period
        tone = np.exp(-2j * np.pi * frequency * times)
        drive = amplitude * np.sin(2 * np.pi * frequency * times)
        responses.append((frequency, np.sum(deviations * tone) / np.sum(drive * tone)))
    frequencies, closed = np.array(responses).T
    frequencies = frequencies.real
    opened = closed / (1 - closed)
    magnitude = np.log(abs(opened))
    crossing = np.flatnonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))
    if crossing.size != 1:
        raise BlockError(f"the measured open loop crosses unity {crossing.size} times over "
                         f"{frequencies[0] / 1e6:.1f} to {frequencies[-1] / 1e6:.1f} MHz")
    index = crossing[0]
    weight = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    logs = np.log(frequencies[index:index + 2])
    bandwidth = np.exp(logs[0] + weight * (logs[1] - logs[0]))
    angles = np.unwrap(np.angle(opened[index:index + 2]))
    margin = 180.0 + np.degrees(angles[0] + weight * (angles[1] - angles[0]))
    return float(bandwidth), float(margin)


def spur_dbc(deviations, carrier_hz, reference_hz, length=16384, skip=8):
    """Largest line (dBc) in the spectrum of an edge-time deviation sampled once a reference cycle, and its
    frequency (Hz).

    The record is cut into segments of length samples, each detrended and taken through a flat-top window,
    which holds a line's height within 0.1 dB wherever it falls between bins, and their powers are averaged,
    so that the noise floor is smooth and its peaks are not read as lines.
    """
    deviations = np.asarray(deviations, float)
    if deviations.ndim != 1 or deviations.size < length or length < 256 or not np.all(np.isfinite(deviations)):
        raise BlockError(f"a spur needs {length} or more finite samples, got {deviations.size}")
    segments = deviations[:deviations.size // length * length].reshape(-1, length)
    samples = np.arange(length)
    window = windows.flattop(length, sym=False)
    power = np.zeros(length // 2 + 1)
    for segment in segments:
        segment = segment - np.polyval(np.polyfit(samples, segment, 1), samples)
        power += (2 * abs(np.fft.rfft(segment * window)) / window.sum()) ** 2
    amplitude = np.sqrt(power / len(segments))
    amplitude[:skip] = 0.0
    peak = int(np.argmax(amplitude))
    return float(20 * np.log10(np.pi * carrier_hz * amplitude[peak] + 1e-300)), peak * reference_hz / length


CONVERGED_LSB = 1 / 32
CHUNK = 32768
LONGEST = 2_000_000
SETTLE = 2048
RECORD = 65536


def spurs(blocks, n_integer, words, cycles=RECORD, mu_shift=10, noise="budget", seed=1, longest=LONGEST,
          settle=None):
    """Worst line (dBc) of each fraction word, after the LMS has run from an untrained gain (0).

    The loop runs with noise (the plan's budget by default) through the offset servo, any training, and
    then in runs of 32768 cycles until the mean gain of a run moves by less than 1/32 LSB from that of the run
    before, or for the first run from the gain at its start. With settle set, a word in the hold region,
    whose gain stands still from the end of training, runs only that many cycles on its own word instead.
    The record of cycles is then taken with the noise off, so that the spectrum holds the lines and no
    noise floor. Returns (dBc, line frequency, final gain, one period in LSB, cycles run, settled) for each
    word. A word whose gain still moves after longest cycles is recorded where its gain stands, as the
    logic would leave it, and marked unsettled: its line is the loop's line, whatever the reason that the
    gain wanders.
    """
    results = []
    for word in words:
        n_f = (n_integer, int(word))
        choice = checked(choose(blocks, n_f))
        sources = budget(blocks, choice, n_f) if noise == "budget" else noise
        target = 1 / (ratio(n_f) * blocks.reference_hz * figures_of.dtc_lsb(blocks))
        run = Run(blocks, choice.band, choice.trim, n_f, 0, 8, noise=sources, seed=seed, lms_gain=0,
                  mu_shift=mu_shift)
        run.cycles(1000)

        # servo and training
        spent = lms.SERVO_CYCLES + lms.TRAIN_CYCLES
        run.cycles(spent, lms_from=0)
        settled = True

        # settle a held word, or run until the gain stops moving
        if settle is not None and lms.held(int(word)):
            run.cycles(settle, lms_from=0)
            spent += settle
        else:
            previous = run.gain / 1024
            while True:
                *_, gains = run.cycles(CHUNK, lms_from=0)
                spent += CHUNK
                mean = gains.mean() / 1024
                if abs(mean - previous) < CONVERGED_LSB:
                    break
                if spent > longest:
                    settled = False
                    progress(f"word {word}: the LMS did not settle within {longest} cycles (gain {mean:.2f}, "
                             f"period {target:.2f} LSB); its line is recorded where the gain stands")
                    break
                previous = mean

        # record without noise
        run.quiet()
        _, deviations, _, gains = run.cycles(cycles, lms_from=0)
        level, frequency = spur_dbc(deviations, ratio(n_f) * blocks.reference_hz, blocks.reference_hz)
        results.append((level, frequency, gains[-1] / 1024, target, spent, settled))
        progress(f"word {word}: band {choice.band}, trim {choice.trim}, gain {gains[-1] / 1024:.2f} "
                 f"(period {target:.2f} LSB) after {spent} cycles, worst line {level:.1f} dBc at "
                 f"{frequency / 1e6:.3f} MHz" + ("" if settled else ", gain unsettled") + (", noise at the plan's budget values" if sources and sources.budget
                                                 else ""))
    return results


def after_write(blocks, choice, goal):
    """(band, trim, band kept) after a write of goal in lock on choice. The sequencer keeps the band when the
    goal's target lies within its 256-cycle counts and sets the trim from the stored count difference;
    otherwise it searches again."""
    target = seq.target(*split(goal))
    if seq.inside(*choice.counts[choice.band], target):
        return choice.band, int(seq.choose_trim(choice.trim_counts[0] - choice.trim_counts[1], target, TRIM_K)), True
    new = checked(choose(blocks, goal))
    return new.band, new.trim, False


STEP_BEFORE = 1000 + lms.SERVO_CYCLES + lms.TRAIN_CYCLES + 32768
STEP_SETTLE = lms.TRAIN_CYCLES + 16384
STEP_RECORD = 32768


def integer_step(blocks, start, goal, noise="budget", seed=1, mu_shift=10, before=STEP_BEFORE,
                 settle=STEP_SETTLE, cycles=STEP_RECORD):
    """Gain error (LSB) and worst line (dBc) after a write of N.f in lock from start to goal.

    The loop locks at start and the LMS runs from an untrained gain for before cycles, less the first 1000.
    Then goal is written. When its target lies within the band's counts the sequencer keeps the band
    and sets the trim from the stored count difference, and the LMS runs on. Otherwise a new search
    would follow, which the model takes as done at once with the LMS started again. After settle cycles the
    record of cycles is taken with the noise off. Returns (gain minus one period at goal in LSB, dBc,
    line frequency, band kept).
    """
    choice = checked(choose(blocks, start))
    sources = budget(blocks, choice, start) if noise == "budget" else noise
    run = Run(blocks, choice.band, choice.trim, start, 0, 8, noise=sources, seed=seed, lms_gain=0,
              mu_shift=mu_shift)
    run.cycles(1000)
    run.cycles(before - 1000, lms_from=0)
    trained = run.gain / 1024

    # write goal
    n_integer, word = split(goal)
    band, trim, kept = after_write(blocks, choice, goal)
    run.retune(goal, band, trim)
    run.cycles(settle, lms_from=0 if kept else 1)

    # record without noise
    run.quiet()
    _, deviations, _, gains = run.cycles(cycles, lms_from=0)
    period = 1 / (ratio(goal) * blocks.reference_hz * figures_of.dtc_lsb(blocks))
    level, frequency = spur_dbc(deviations, ratio(goal) * blocks.reference_hz, blocks.reference_hz)
    error = gains[-1] / 1024 - period
    progress(f"N.f {start[0]} + {start[1]}/65536 to {n_integer} + {word}/65536: band {choice.band} "
             + ("kept" if kept else "left for a new search") + f", gain {trained:.2f} before the write and "
             f"{gains[-1] / 1024:.2f} after it against {period:.2f} LSB, worst line {level:.1f} dBc at "
             f"{frequency / 1e6:.3f} MHz")
    return error, level, frequency, kept


def frac_spur(blocks, n_integer, words, cycles=RECORD, mu_shift=10, noise="budget", seed=1, longest=LONGEST,
              settle=None):
    """Worst fractional spur (dBc) over the fraction words."""
    return max(result[0] for result in spurs(blocks, n_integer, words, cycles, mu_shift, noise, seed, longest,
                                             settle))
