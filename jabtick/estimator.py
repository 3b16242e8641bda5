"""Delay monitor estimator"""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np

WORD_STEPS = 65536
DIVIDE = 8
COUNTER_LIMIT = 2**24 - 1
NETS = ("dut", "same")
COUNT_NAMES = ("COUNT00", "COUNT01", "COUNT10", "COUNT11")
SMALL_PHASE_SET = 2000
GAP_FRACTION = 0.03
INTEGER = re.compile(r"[+-]?\d+")


class EstimatorError(ValueError):
    """A counter dump that cannot be read, or arguments outside the monitor's range."""


@dataclasses.dataclass(frozen=True)
class Record:
    """One counter readout. counts are (COUNT00, COUNT01, COUNT10, COUNT11), the digits being (x, y)."""
    net: str
    swap: int
    total: int
    counts: tuple
    line: int = dataclasses.field(default=0, compare=False)


@dataclasses.dataclass(frozen=True)
class Dump:
    n_integer: int
    word: int
    stimulus_s: float
    records: tuple


@dataclasses.dataclass(frozen=True)
class Reading:
    """Delays of the delay under test, corrected for the samplers' skew.

    skew_s is positive when the x sampler samples later than the y sampler. A swap-0 record then reads
    d + skew on both edges and a swap-1 record d - skew, so the delays are the swap-0 readings less skew_s.
    pair_skew_s is the skew that the two role-swapped records give on their own, (swap 0 - swap 1) / 2.
    The errors are one standard error of the binomial counts. The lattice figures are the largest error
    that the sample phases alone can give a delay of that length, wherever the stimulus edge falls.
    """
    rising_s: float
    falling_s: float
    skew_s: float
    phase_set: int
    largest_gap_s: float
    degenerate: bool
    reasons: tuple
    rising_error_s: float
    falling_error_s: float
    skew_error_s: float
    pair_skew_s: float
    rising_lattice_s: float
    falling_lattice_s: float


# Dump text

def _integer(text, name, line, what, low=0, high=None):
    if not INTEGER.fullmatch(text):
        raise EstimatorError(f"{name}, line {line}: {what} '{text}' is not an integer")
    value = int(text)
    if value < low:
        kind = "negative" if value < 0 else f"below {low}"
        raise EstimatorError(f"{name}, line {line}: {what} {value} is {kind}")
    if high is not None and value > high:
        raise EstimatorError(f"{name}, line {line}: {what} {value} is above {high}")
    return value


def _fields(fields, count, name, line, form):
    if len(fields) != count:
        raise EstimatorError(f"{name}, line {line}: '{fields[0]}' needs {count - 1} fields ({form}), "
                             f"found {len(fields) - 1}")


def parse(text, name="dump"):
    """Read a counter dump. Every fault names the dump and the line."""
    n_f = stimulus = None
    records = {}
    number = 0
    for number, raw in enumerate(text.splitlines(), start=1):
        fields = raw.split("#", 1)[0].split()
        if not fields:
            continue
        key = fields[0]

        # Read the fraction
        if key == "n_f":
            _fields(fields, 3, name, number, "N and the fraction word")
            if n_f is not None:
                raise EstimatorError(f"{name}, line {number}: a second n_f line (the first is line {n_f[2]})")
            n_integer = _integer(fields[1], name, number, "N", low=1)
            word = _integer(fields[2], name, number, "the fraction word", high=WORD_STEPS - 1)
            n_f = (n_integer, word, number)

        # Read the stimulus period
        elif key == "stimulus_ns":
            _fields(fields, 2, name, number, "the period in ns")
            if stimulus is not None:
                raise EstimatorError(f"{name}, line {number}: a second stimulus_ns line "
                                     f"(the first is line {stimulus[1]})")
            try:
                period = float(fields[1])
            except ValueError:
                raise EstimatorError(f"{name}, line {number}: stimulus period '{fields[1]}' is not a number") from None
            if not math.isfinite(period) or period <= 0:
                raise EstimatorError(f"{name}, line {number}: stimulus period {fields[1]} ns is not a positive time")
            stimulus = (period / 1e9, number)

        # Read a record
        elif key == "record":
            _fields(fields, 8, name, number, "net, swap, total and four counts")
            net = fields[1]
            if net not in NETS:
                raise EstimatorError(f"{name}, line {number}: net '{net}' is neither dut nor same")
            swap = _integer(fields[2], name, number, "swap", high=1)
            total = _integer(fields[3], name, number, "total", low=1, high=COUNTER_LIMIT)
            counts = tuple(_integer(field, name, number, count_name, high=COUNTER_LIMIT)
                           for field, count_name in zip(fields[4:], COUNT_NAMES))
            if sum(counts) != total:
                raise EstimatorError(f"{name}, line {number}: the counts sum to {sum(counts)}, "
                                     f"not to the total {total}")
            if (net, swap) in records:
                raise EstimatorError(f"{name}, line {number}: a second {net} record with swap {swap} "
                                     f"(the first is line {records[net, swap].line})")
            records[net, swap] = Record(net, swap, total, counts, number)

        else:
            raise EstimatorError(f"{name}, line {number}: unknown key '{key}' (expected n_f, stimulus_ns or record)")

    # Check for the lines every dump needs
    end = f"the dump ends at line {number}"
    if n_f is None:
        raise EstimatorError(f"{name}: no n_f line ({end})")
    if stimulus is None:
        raise EstimatorError(f"{name}: no stimulus_ns line ({end})")
    for swap in (0, 1):
        if ("dut", swap) not in records:
            raise EstimatorError(f"{name}: no dut record with swap {swap} ({end})")
    ordered = tuple(sorted(records.values(), key=lambda record: (NETS.index(record.net), record.swap)))
    return Dump(n_f[0], n_f[1], stimulus[0], ordered)


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise EstimatorError(f"{path}: cannot be read ({error})") from None
    return parse(text, str(path))


def write(dump):
    lines = [f"n_f {dump.n_integer} {dump.word}", f"stimulus_ns {dump.stimulus_s * 1e9:.12g}"]
    for record in dump.records:
        counts = " ".join(str(count) for count in record.counts)
        lines.append(f"record {record.net} {record.swap} {record.total} {counts}")
    return "\n".join(lines) + "\n"


# Sample phases

def _lattice(n_integer, word):
    """The phase step 8 / N.f in lowest terms, as (step, size): phases are k * step / size of a period."""
    if not isinstance(n_integer, int) or n_integer < 1:
        raise EstimatorError(f"N must be a positive integer, not {n_integer!r}")
    if not isinstance(word, int) or not 0 <= word < WORD_STEPS:
        raise EstimatorError(f"the fraction word must be an integer from 0 to {WORD_STEPS - 1}, not {word!r}")
    numerator, denominator = DIVIDE * WORD_STEPS, WORD_STEPS * n_integer + word
    common = math.gcd(numerator, denominator)
    return numerator // common, denominator // common


def phase_set(n_integer, word):
    """Number of distinct sample phases in the stimulus period, the denominator of 8 / N.f in lowest terms."""
    return _lattice(n_integer, word)[1]


def largest_gap_units(step, size, total):
    """Largest gap between adjacent phases k * step mod size, k = 0 to total - 1, in units of 1 / size,
    for coprime step and size.

    By the three-distance theorem, when 0 has its nearest neighbours at j1 (above, d1 away) and j2 (below,
    d2 away), the gaps are d1, d2 and d1 + d2, the last one occurring j1 + j2 - total times. The walk
    below is the continued fraction of step / size, taken a partial quotient at a time.
    """
    if total < 1:
        raise EstimatorError(f"a sample total must be positive, not {total}")
    if total >= size:
        return 1
    step %= size
    j1, d1, j2, d2 = 1, step, 1, size - step
    while j1 + j2 < total:
        if d1 > d2:
            repeats = min((d1 - 1) // d2, -(-(total - j1 - j2) // j2))
            j1, d1 = j1 + repeats * j2, d1 - repeats * d2
        else:
            repeats = min((d2 - 1) // d1, -(-(total - j1 - j2) // j1))
            j2, d2 = j2 + repeats * j1, d2 - repeats * d1
    return d1 + d2 if j1 + j2 > total else max(d1, d2)


def largest_gap_s(n_integer, word, total, stimulus_s=4e-9):
    """Largest gap between adjacent sample phases k * 8 / N.f mod 1, k below total, in seconds.

    The stimulus is the reference, and the sample clock is the output divided by 8, so each sample
    moves 8 / N.f of a stimulus period.
    """
    step, size = _lattice(n_integer, word)
    return largest_gap_units(step, size, int(total)) / size * stimulus_s


def lattice_error_s(n_integer, word, total, delay_s, stimulus_s=4e-9):
    """Largest error of a delay reading that the sample phases alone can cause, over every position
    of the stimulus edge, in seconds.

    A window of the delay's length holds floor or ceil of its length in lattice units, and the count
    in it is compared with its share of the total at every lattice offset.
    """
    step, size = _lattice(n_integer, word)
    total = int(total)
    if total < 1:
        raise EstimatorError(f"a sample total must be positive, not {total}")

    # Count the samples on each lattice phase
    hits = np.full(size, total // size, dtype=np.int64)
    hits[np.arange(total % size, dtype=np.int64) * step % size] += 1
    cumulative = np.concatenate([[0], np.cumsum(np.concatenate([hits, hits]))])

    # Compare every window with its share
    length = min(max(delay_s / stimulus_s, 0.0), 1.0) * size
    worst = 0.0
    for units in {math.floor(length), math.ceil(length)}:
        windows = cumulative[units:units + size] - cumulative[:size]
        worst = max(worst, float(np.max(np.abs(windows - total * length / size))))
    return worst / total * stimulus_s


def coverage(size, gap, delays, lattice):
    """Reasons why the sample phases cannot read the delays within 3%, from the phase set's size, the
    largest gap and the lattice error of each delay (both dicts keyed by a label that names the delay)."""
    reasons = []
    if size <= SMALL_PHASE_SET:
        reasons.append(f"the phase set has {size} phases, not more than {SMALL_PHASE_SET}")
    for label, delay in delays.items():
        if delay <= 0:
            reasons.append(f"the {label} is not a positive delay")
        elif gap > GAP_FRACTION * delay:
            reasons.append(f"the largest phase gap {gap * 1e12:.3g} ps is over {GAP_FRACTION:.0%} of the {label}")
        elif lattice[label] > GAP_FRACTION * delay:
            reasons.append(f"the sample phases alone can move the {label} by {lattice[label] * 1e12:.3g} ps, "
                           f"over {GAP_FRACTION:.0%} of it")
    return reasons


# Delays

def _share(count, total, independent):
    """Fraction of the samples and its binomial standard error."""
    fraction = count / total
    return fraction, math.sqrt(fraction * (1 - fraction) / independent)


def _edges(record):
    """(rising, falling) counts of a dut record: (in, out) = (1, 0) and (0, 1)."""
    c00, c01, c10, c11 = record.counts
    return (c10, c01) if record.swap == 0 else (c01, c10)


def _check(dump):
    """Records of a dump built in code, by (net, swap), with the checks that parse makes of a text."""
    records = {}
    for record in dump.records:
        name = f"{record.net} record with swap {record.swap}"
        if record.net not in NETS or record.swap not in (0, 1):
            raise EstimatorError(f"a record has net {record.net!r} and swap {record.swap!r}")
        if len(record.counts) != 4 or any(not isinstance(count, int) or count < 0 for count in record.counts):
            raise EstimatorError(f"the {name} needs four counts that are integers of 0 or more, not {record.counts}")
        total = record.total
        if not isinstance(total, int) or not 1 <= total <= COUNTER_LIMIT or sum(record.counts) != total:
            raise EstimatorError(f"the {name} has total {total!r} against counts summing to {sum(record.counts)}")
        if (record.net, record.swap) in records:
            raise EstimatorError(f"the dump has a second {name}")
        records[record.net, record.swap] = record
    for swap in (0, 1):
        if ("dut", swap) not in records:
            raise EstimatorError(f"the dump has no dut record with swap {swap}")
    return records


def estimate(dump):
    records = _check(dump)
    period = dump.stimulus_s
    size = phase_set(dump.n_integer, dump.word)
    least = min(record.total for record in dump.records)
    gap = largest_gap_s(dump.n_integer, dump.word, least, period)
    reasons = []

    # Read both edges in both roles
    readings = {}
    for swap in (0, 1):
        record = records["dut", swap]
        independent = min(record.total, size)
        readings[swap] = [_share(count, record.total, independent) for count in _edges(record)]
    (rise0, rise0_error), (fall0, fall0_error) = readings[0]
    (rise1, _), (fall1, _) = readings[1]
    pair = ((rise0 - rise1) + (fall0 - fall1)) / 4 * period

    # Take the skew's size from the same records and its sign from the pair
    same = [record for key, record in records.items() if key[0] == "same"]
    if same:
        total = sum(record.total for record in same)
        crossed = sum(record.counts[1] + record.counts[2] for record in same)
        share, share_error = _share(crossed, total, min(total, size))
        magnitude, magnitude_error = share / 2 * period, share_error / 2 * period
        if magnitude > 0 and pair == 0:
            reasons.append("the role-swapped records give no sign for the skew")
        skew = math.copysign(magnitude, pair)
    else:
        skew, magnitude_error = math.nan, math.nan
        reasons.append("no same record, so the skew is not corrected")

    # Subtract the signed skew
    correction, correction_error = (skew, magnitude_error) if same else (0.0, 0.0)
    rising = rise0 * period - correction
    falling = fall0 * period - correction
    rising_error = math.hypot(rise0_error * period, correction_error)
    falling_error = math.hypot(fall0_error * period, correction_error)

    # Judge the phase coverage
    delays = {f"rising delay of {rising * 1e12:.2f} ps": rising, f"falling delay of {falling * 1e12:.2f} ps": falling}
    lattice = {label: lattice_error_s(dump.n_integer, dump.word, least, delay, period)
               for label, delay in delays.items()}
    reasons += coverage(size, gap, delays, lattice)
    rising_lattice, falling_lattice = lattice.values()

    return Reading(rising_s=rising, falling_s=falling, skew_s=skew, phase_set=size, largest_gap_s=gap,
                   degenerate=bool(reasons), reasons=tuple(reasons), rising_error_s=rising_error,
                   falling_error_s=falling_error, skew_error_s=magnitude_error, pair_skew_s=pair,
                   rising_lattice_s=rising_lattice, falling_lattice_s=falling_lattice)


# Command line

def describe(dump, reading, name):
    totals = sorted({record.total for record in dump.records})
    samples = f"{totals[0]:,}" if len(totals) == 1 else f"{totals[0]:,} to {totals[-1]:,}"
    n_f = dump.n_integer + dump.word / WORD_STEPS
    lines = [f"Delay reading of {name}",
             f"N.f {dump.n_integer} + {dump.word}/{WORD_STEPS} ({n_f:.6f}), stimulus period "
             f"{dump.stimulus_s * 1e9:g} ns, {samples} samples a record",
             "",
             f"  rising delay   {reading.rising_s * 1e12:9.2f} ps   standard error "
             f"{reading.rising_error_s * 1e12:.2f} ps, lattice bound {reading.rising_lattice_s * 1e12:.3g} ps",
             f"  falling delay  {reading.falling_s * 1e12:9.2f} ps   standard error "
             f"{reading.falling_error_s * 1e12:.2f} ps, lattice bound {reading.falling_lattice_s * 1e12:.3g} ps"]
    if math.isnan(reading.skew_s):
        lines.append("  skew                 not measured (no same record)")
    else:
        lines.append(f"  skew           {reading.skew_s * 1e12:+9.2f} ps   standard error "
                     f"{reading.skew_error_s * 1e12:.2f} ps, positive when x samples later than y")
    lines += [f"  pair's skew    {reading.pair_skew_s * 1e12:+9.2f} ps   from the role-swapped records alone",
              f"  phase set      {reading.phase_set:>9,}",
              f"  largest gap    {reading.largest_gap_s * 1e12:9.3g} ps",
              ""]
    if reading.degenerate:
        lines.append("DEGENERATE")
        lines += [f"  {reason}" for reason in reading.reasons]
    else:
        lines.append("Reading valid")
    return "\n".join(lines)


def describe_fraction(n_integer, word, total, delays_s, stimulus_s):
    size = phase_set(n_integer, word)
    gap = largest_gap_s(n_integer, word, total, stimulus_s)
    delays = {f"delay of {delay * 1e12:g} ps": delay for delay in delays_s}
    lattice = {edge: lattice_error_s(n_integer, word, total, delay, stimulus_s) for edge, delay in delays.items()}
    lines = [f"Phase coverage of N.f {n_integer} + {word}/{WORD_STEPS} ({n_integer + word / WORD_STEPS:.6f}) "
             f"with {total:,} samples of a {stimulus_s * 1e9:g} ns stimulus",
             "",
             f"  phase set      {size:>9,}",
             f"  largest gap    {gap * 1e12:9.3g} ps"]
    lines += [f"  lattice bound  {lattice[label] * 1e12:9.3g} ps on a {label}" for label in delays]
    reasons = coverage(size, gap, delays, lattice)
    lines += ["", "DEGENERATE" if reasons else "Coverage valid"] + [f"  {reason}" for reason in reasons]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m jabtick.estimator",
                                     description="Print the delay reading of a monitor counter dump, or the "
                                                 "phase coverage of a fraction with --fraction.")
    parser.add_argument("dump", nargs="?", help="counter dump text file")
    parser.add_argument("--fraction", nargs=2, type=int, metavar=("N", "WORD"),
                        help="judge the phase coverage of N.f = N + WORD/65536 instead of reading a dump")
    parser.add_argument("--total", type=int, default=1_000_000, help="sample total for --fraction")
    parser.add_argument("--delays-ps", type=float, nargs="+", default=[100.0, 80.0],
                        help="delays whose lattice bound --fraction prints")
    parser.add_argument("--stimulus-ns", type=float, default=4.0, help="stimulus period for --fraction")
    options = parser.parse_args(arguments)
    if (options.dump is None) == (options.fraction is None):
        parser.error("give either a dump or --fraction")
    try:
        if options.fraction:
            if not options.stimulus_ns > 0:
                raise EstimatorError(f"the stimulus period must be positive, not {options.stimulus_ns} ns")
            print(describe_fraction(*options.fraction, options.total,
                                    [delay * 1e-12 for delay in options.delays_ps], options.stimulus_ns * 1e-9))
            return 0
        dump = read(options.dump)
        reading = estimate(dump)
    except EstimatorError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(describe(dump, reading, options.dump))
    return 0


if __name__ == "__main__":
    sys.exit(main())
