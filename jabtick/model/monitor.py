"""Monitor accuracy on the loop model"""

import dataclasses

import numpy as np

from jabtick import estimator
from jabtick.model import analysis, core
from jabtick.model.blocks import BlockError

# 25 + 52429/65536 is odd in the fraction word, so 8 / N.f has a phase set of 1,690,829
N_F = (25, 52429)
DIVIDE = 8
SAMPLES = 1_000_000
DELAY = 100e-12
SKEW = 1.5e-12
SETTLE = 20_000
LOOP_SEED = 5
STIMULUS_SEED = 9
WORD_SCALE = 65536

# the three records in the order that they are taken, as (net, swap)
RECORDS = (("dut", 0), ("dut", 1), ("same", 0))


@dataclasses.dataclass(frozen=True)
class Accuracy:
    """The monitor read with the model's noise and with every source off."""
    error_pct: float
    quiet_error_pct: float
    phase_set: int
    reading: object
    quiet_reading: object
    dump: estimator.Dump
    quiet_dump: estimator.Dump


def place(first, deviations, counts, cycles, n_integer, word, period):
    """Sample edges at the oscillator cycles `cycles` as (reference cycle, seconds into it).

    Each divider edge stands at first + count x T + deviation, T being the ideal period at N.f. A sample
    edge takes its deviation linearly in cycles between the divider edges on either side. That keeps the
    loop's phase error from edge to edge but leaves out the oscillator's own phase wander and the ripple of
    vctrl inside one reference cycle.
    """
    deviations = np.asarray(deviations, float)
    counts = np.asarray(counts)
    cycles = np.asarray(cycles)

    # check the model's edges
    if deviations.ndim != 1 or deviations.size < 2 or counts.shape != deviations.shape:
        raise BlockError(f"the model gave {deviations.size} deviations and {counts.size} cycle counts, "
                         "not two or more of each in step")
    if not (np.all(np.isfinite(deviations)) and np.isfinite(first)):
        raise BlockError("the model's divider edges hold values that are not numbers")
    if not np.issubdtype(counts.dtype, np.integer) or np.any(np.diff(counts) <= 0):
        raise BlockError("the model's cycle counts are not whole numbers that rise from edge to edge")
    if cycles.size == 0 or cycles.min() < counts[0] or cycles.max() > counts[-1]:
        raise BlockError(f"sample edges at cycles {cycles.min() if cycles.size else '-'} to "
                         f"{cycles.max() if cycles.size else '-'} lie outside the divider edges at "
                         f"{counts[0]} to {counts[-1]}")

    # Split the ideal time into whole reference cycles in integers, which keeps femtoseconds after
    # millions of cycles.
    modulus = n_integer * WORD_SCALE + word
    whole, rest = np.divmod(cycles.astype(np.int64) * WORD_SCALE, modulus)
    start = np.floor(first / period)
    seconds = rest / modulus * period + (first - start * period) + np.interp(cycles, counts, deviations)
    carry = np.floor(seconds / period)
    return whole + int(start) + carry.astype(np.int64), seconds - carry * period


def levels(index, seconds, rising_delay, falling_delay, rising, falling, first_index, period):
    """The stimulus at the sample edges after a delay of its rising and falling edges.

    The stimulus is high for the first half of each reference cycle. rising and falling hold each
    cycle's own edge noise, from reference cycle first_index on.
    """
    position = index - first_index
    high = seconds >= period + rising[position + 1] + rising_delay
    high |= seconds < falling[position - 1] + falling_delay - period / 2
    high |= (seconds >= rising[position] + rising_delay) & (seconds < period / 2 + falling[position] + falling_delay)
    return high


def tally(x, y):
    """Counts 00, 01, 10 and 11 of the samplers' (x, y)."""
    return (int(np.count_nonzero(~x & ~y)), int(np.count_nonzero(~x & y)), int(np.count_nonzero(x & ~y)),
            int(np.count_nonzero(x & y)))


def records(index, seconds, period, rising_delay=DELAY, falling_delay=DELAY, skew=SKEW, edge_sigma=0.0,
            seed=STIMULUS_SEED):
    """The dut swap 0, dut swap 1 and same swap 0 records from three successive stretches of sample edges.

    Sampler x takes each sample edge and sampler y the same edge skew later. The stimulus's edges carry
    edge_sigma of noise each, drawn once for the whole run.
    """
    if not (0 <= rising_delay < period / 4 and 0 <= falling_delay < period / 4 and abs(skew) < period / 4):
        raise BlockError(f"delays {rising_delay:g} and {falling_delay:g} s and skew {skew:g} s are outside a "
                         "quarter of the stimulus period")
    if index.size % len(RECORDS) or index.size == 0:
        raise BlockError(f"{index.size} sample edges do not split into {len(RECORDS)} records")

    # Draw the stimulus's edge noise
    first_index = int(index.min()) - 2
    span = int(index.max()) - first_index + 4
    generator = np.random.default_rng(seed)
    rising, falling = generator.normal(0.0, edge_sigma, (2, span)) if edge_sigma > 0 else np.zeros((2, span))

    # Time sampler y skew after sampler x
    later = seconds + skew
    carry = np.floor(later / period)
    later_index, later = index + carry.astype(np.int64), later - carry * period

    found = []
    size = index.size // len(RECORDS)
    for number, (net, swap) in enumerate(RECORDS):
        part = slice(number * size, (number + 1) * size)
        x_at, y_at = (index[part], seconds[part]), (later_index[part], later[part])
        into = dict(rising=rising, falling=falling, first_index=first_index, period=period)
        a_x = levels(*x_at, 0.0, 0.0, **into)
        a_y = levels(*y_at, 0.0, 0.0, **into)
        if net == "same":
            x, y = a_x, a_y
        elif swap == 0:
            x, y = a_x, levels(*y_at, rising_delay, falling_delay, **into)
        else:
            x, y = levels(*x_at, rising_delay, falling_delay, **into), a_y
        found.append(estimator.Record(net=net, swap=swap, total=size, counts=tally(x, y)))
    return tuple(found)


def delay_error_pct(reading, rising_delay=DELAY, falling_delay=DELAY):
    """The worse of the rising and falling errors, in percent of each delay."""
    values = (reading.rising_s, reading.falling_s)
    if not all(np.isfinite(value) for value in values):
        raise BlockError(f"the estimator read rising {values[0]} s and falling {values[1]} s")
    return 100 * max(abs(values[0] - rising_delay) / rising_delay, abs(values[1] - falling_delay) / falling_delay)


def read(dump):
    """The estimator's reading of a dump, which fails when the estimator finds the phases degenerate."""
    try:
        reading = estimator.estimate(dump)
    except estimator.EstimatorError as error:
        raise BlockError(f"the estimator refused the model's counts: {error}") from None
    if reading.degenerate:
        raise BlockError(f"N.f {dump.n_integer} + {dump.word}/{WORD_SCALE} is degenerate for the monitor "
                         f"(phase set {reading.phase_set}): " + "; ".join(reading.reasons))
    return reading


def sample_edges(run, samples, divide=DIVIDE):
    """Run the loop on and place the edges of the oscillator divided by divide, from its next divider edge on."""
    period = run.setup.figures[core.PERIOD]
    cycles = -(-divide * samples // run.n_integer) + 2
    _, deviations, *_ = run.cycles(cycles)
    start = -(-int(run.counts[0]) // divide) * divide
    at = start + divide * np.arange(samples, dtype=np.int64)
    return place(run.state[core.FIRST], deviations, run.counts, at, run.n_integer, run.word, period)


def timed_dump(blocks, choice, n_f, noise, quiet, samples, seed, rising_delay, falling_delay, skew):
    """The three records from the locked loop, with its noise or with every source off."""
    gain = analysis.ideal_gain(blocks, analysis.ratio(n_f))
    run = analysis.Run(blocks, choice.band, choice.trim, n_f, gain, blocks.bbpd_code, noise=noise, seed=seed)
    if quiet:
        run.quiet()
    run.cycles(SETTLE)
    index, seconds = sample_edges(run, len(RECORDS) * samples)
    edge_sigma = 0.0 if quiet else run.setup.figures[core.REF_SIGMA]
    found = records(index, seconds, run.setup.figures[core.PERIOD], rising_delay, falling_delay, skew, edge_sigma)
    return estimator.Dump(n_integer=run.n_integer, word=run.word, stimulus_s=float(run.setup.figures[core.PERIOD]),
                          records=found)


def accuracy(blocks, noise, n_f=N_F, samples=SAMPLES, seed=LOOP_SEED, rising_delay=DELAY, falling_delay=DELAY,
             skew=SKEW):
    """Known delays read from the samples of the locked loop at n_f, with the noise and without.

    noise is the model's device noise. The stimulus's edges take its reference edge figure, which lumps
    every edge source at the PFD, the DTC's included.
    """
    if noise is None or noise.budget:
        raise BlockError("the monitor runs on the model's device noise, and none was given")
    choice = analysis.checked(analysis.choose(blocks, n_f))
    dumps, readings = {}, {}
    for quiet in (False, True):
        dumps[quiet] = timed_dump(blocks, choice, n_f, noise, quiet, samples, seed, rising_delay, falling_delay, skew)
        readings[quiet] = read(dumps[quiet])
    return Accuracy(error_pct=delay_error_pct(readings[False], rising_delay, falling_delay),
                    quiet_error_pct=delay_error_pct(readings[True], rising_delay, falling_delay),
                    phase_set=int(readings[False].phase_set), reading=readings[False],
                    quiet_reading=readings[True], dump=dumps[False], quiet_dump=dumps[True])
