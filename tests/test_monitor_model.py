"""Monitor accuracy on the loop model"""

import sys
import types
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from jabtick import estimator
from jabtick.benches import model as bench
from jabtick.model import analysis, monitor, synthetic
from jabtick.model import noise as noise_of
from jabtick.model.blocks import BlockError, Noise
from jabtick.model.noise import PFD, VCO, Source

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 4e-9
ROW = monitor.N_F

# device sources of the model bench at tt, N.f 25.8
SOURCES = [Source("reference_path", PFD, 8.577e-34, 8.128e-29), Source("divider_retime", PFD, 1.141e-34, 9.624e-31),
           Source("pump_on", PFD, 1.613e-33, 1.199e-30), Source("filter_resistor", PFD, 2.894e-32),
           Source("vco ring white", VCO, 282.6), Source("vco ring flicker", VCO, 0.0, 1.1e8),
           Source("vco header", VCO, 40.85, 1.286e7), Source("vco band bank", VCO, 20.07, 9.802e5)]


def report(text):
    print(f"# {text}", file=sys.stderr)


@pytest.fixture(scope="module")
def typical():
    return synthetic.load(CASES / "repaired_loop.json", "tt")


@pytest.fixture(scope="module")
def device_noise(typical):
    choice = analysis.choose(typical, ROW)
    return choice, noise_of.time_domain(SOURCES, typical.reference_hz, analysis.ratio(ROW) * typical.reference_hz,
                                        analysis.pump_gain(typical, choice.trim)[1])


def divider_counts(n_integer, word, edges):
    """Cycle counts at each divider edge of a first-order accumulator, N and N + 1 in turn."""
    counts, total, accumulator = [], 0, 0
    for _ in range(edges):
        accumulator += word
        total += n_integer + (accumulator >> 16)
        accumulator &= 0xFFFF
        counts.append(total)
    return np.array(counts, np.int64)


def exact(first, cycles, n_integer, word):
    """Reference cycle and seconds into it of the ideal clock at N.f, in exact arithmetic."""
    period = Fraction(PERIOD)
    times = [Fraction(first) + int(c) * period * 65536 / (n_integer * 65536 + word) for c in cycles]
    whole = [t // period for t in times]
    return np.array(whole, np.int64), np.array([float(t - w * period) for t, w in zip(times, whole)])


def lattice(n_integer, word, samples, deviation=None):
    counts = divider_counts(n_integer, word, 3 * 8 * samples // n_integer + 8)
    cycles = 8 * np.arange(4, 3 * samples + 4, dtype=np.int64)
    deviations = np.zeros(counts.size) if deviation is None else deviation(counts)
    return counts, cycles, monitor.place(37e-12, deviations, counts, cycles, n_integer, word, PERIOD)


# Sample edge placement

def test_noiseless_edges_land_on_the_ideal_clock():
    counts, cycles, (index, seconds) = lattice(*ROW, 100_000)
    chosen = np.linspace(0, cycles.size - 1, 400).astype(int)
    whole, into = exact(37e-12, cycles[chosen], *ROW)
    miss = np.max(abs(seconds[chosen] - into))
    report(f"{cycles.size} sample edges over {counts[-1]} cycles, largest miss {miss * 1e15:.2e} fs")
    assert np.array_equal(index[chosen], whole)
    assert miss < 1e-18


def test_static_offset_moves_every_edge_by_it():
    _, _, ideal = lattice(*ROW, 100_000)
    _, _, shifted = lattice(*ROW, 100_000, lambda counts: np.full(counts.size, 3.7e-12))
    moved = (shifted[0] - ideal[0]) * PERIOD + shifted[1] - ideal[1]
    report(f"offset 3.7 ps moves the edges by {moved.min() * 1e12:.6f} to {moved.max() * 1e12:.6f} ps")
    assert np.max(abs(moved - 3.7e-12)) < 1e-18


def test_deviation_is_interpolated_in_cycles_not_edges():
    slope = 2e-18
    counts, cycles, ideal = lattice(*ROW, 20_000)
    _, _, ramped = lattice(*ROW, 20_000, lambda counts: slope * counts)
    moved = (ramped[0] - ideal[0]) * PERIOD + ramped[1] - ideal[1]
    report(f"a ramp of {slope * 1e18:g} as a cycle moves the edges by up to {moved.max() * 1e12:.3f} ps")
    assert np.max(abs(moved - slope * cycles)) < 1e-18


def test_placement_wraps_into_the_reference_cycle():
    _, _, (index, seconds) = lattice(*ROW, 20_000, lambda counts: np.full(counts.size, -50e-12))
    assert seconds.min() >= 0 and seconds.max() < PERIOD
    assert np.all(np.diff(index) >= 0)


# Reading the delays

# Near 25.8 = 129/5 the row's N.f steps through a comb of 129 phases that slides only 4.7 of its spacings
# over 1,000,000 samples, so the phases are covered four or five times and a noiseless reading carries up
# to about 1 ps of coverage error. A delay of 100 ps on both edges stays within the binomial error there, and
# unequal delays are read on a fraction whose phases are covered evenly.
UNEVEN = pytest.mark.xfail(strict=True, reason="listed miss: uneven phase coverage of 25 + 52429/65536 "
                                                 "reads 80 ps as 79.1 to 81.0 ps on noiseless edges")
LATTICE_CASES = [(ROW, 100e-12, 100e-12), ((25, 40503), 100e-12, 80e-12), ((25, 40503), 80e-12, 100e-12),
                 pytest.param(ROW, 100e-12, 80e-12, marks=UNEVEN), pytest.param(ROW, 80e-12, 100e-12, marks=UNEVEN)]


@pytest.mark.parametrize("n_f, rising, falling", LATTICE_CASES)
@pytest.mark.parametrize("skew", [monitor.SKEW, -monitor.SKEW])
def test_delay_from_a_noiseless_lattice_within_the_binomial_error(n_f, rising, falling, skew):
    samples = monitor.SAMPLES
    _, _, (index, seconds) = lattice(*n_f, samples)
    records = monitor.records(index, seconds, PERIOD, rising, falling, skew)
    reading = estimator.estimate(estimator.Dump(n_integer=n_f[0], word=n_f[1], stimulus_s=PERIOD, records=records))
    report(f"N.f {n_f[0]} + {n_f[1]}/65536, rising {rising * 1e12:g} ps, falling {falling * 1e12:g} ps, skew "
           f"{skew * 1e12:+g} ps: read {reading.rising_s * 1e12:.3f}, {reading.falling_s * 1e12:.3f} and "
           f"{reading.skew_s * 1e12:+.3f} ps, phase set {reading.phase_set}")
    assert not reading.degenerate
    for value, delay in ((reading.rising_s, rising), (reading.falling_s, falling)):
        binomial = np.sqrt(delay / PERIOD * (1 - delay / PERIOD) / samples) * PERIOD
        assert abs(value - delay) < binomial


@pytest.mark.parametrize("rising, falling", [(100e-12, 80e-12), (80e-12, 100e-12)])
@pytest.mark.parametrize("skew", [monitor.SKEW, -monitor.SKEW])
def test_records_count_each_edge_with_the_skew(rising, falling, skew):
    samples = monitor.SAMPLES
    _, _, (index, seconds) = lattice(25, 40503, samples)
    records = monitor.records(index, seconds, PERIOD, rising, falling, skew)
    assert [(record.net, record.swap) for record in records] == list(monitor.RECORDS)
    assert all(sum(record.counts) == record.total == samples for record in records)

    # Compare the cross counts (01, 10) with the windows that y's skew leaves
    windows = [(falling - skew, rising - skew), (rising + skew, falling + skew), (abs(skew), abs(skew))]
    for record, window in zip(records, windows):
        expected = np.array(window) / PERIOD * samples
        report(f"{record.net} swap {record.swap}: 01 and 10 counts {record.counts[1:3]}, expected "
               f"{expected[0]:.0f} and {expected[1]:.0f}")
        assert np.all(abs(np.array(record.counts[1:3]) - expected) < 3 * np.sqrt(expected) + 2)


def test_worse_edge_is_taken_in_both_orders():
    for rising, falling in ((101e-12, 99.5e-12), (99.5e-12, 101e-12)):
        reading = types.SimpleNamespace(rising_s=rising, falling_s=falling)
        assert monitor.delay_error_pct(reading) == pytest.approx(1.0)
    reading = types.SimpleNamespace(rising_s=82e-12, falling_s=99e-12)
    assert monitor.delay_error_pct(reading, 80e-12, 100e-12) == pytest.approx(2.5)


# The row on the model

@pytest.fixture(scope="module")
def row_run(typical, device_noise, tmp_path_factory):
    """The model bench's monitor step at the row's N.f, which calls monitor.accuracy on the device noise."""
    choice, _ = device_noise
    folder = tmp_path_factory.mktemp("monitor")
    return bench.monitor_figure(typical, {25.8: (choice, SOURCES)}, folder, bench.Timer()), folder


def test_row_reads_the_delay_with_the_noise_on_and_off(row_run):
    result, _ = row_run
    report(f"N.f {ROW[0]} + {ROW[1]}/65536, phase set {result.phase_set}: error {result.error_pct:.3f}% with "
           f"the noise, {result.quiet_error_pct:.3f}% without")
    assert result.phase_set == 1_690_829
    assert result.dump.records != result.quiet_dump.records
    assert 0 <= result.quiet_error_pct < 3 and 0 <= result.error_pct < 3


@pytest.mark.parametrize("n_f", [(24, 0), (20, 0)])
def test_small_phase_set_is_degenerate_and_fails_the_row(typical, device_noise, n_f):
    _, noise = device_noise
    with pytest.raises(BlockError, match="degenerate") as caught:
        monitor.accuracy(typical, noise, n_f, samples=20_000)
    report(f"N.f {n_f[0]}.0: {caught.value}")


def test_degenerate_fraction_prints_no_figure(typical, device_noise, capsys, tmp_path):
    choice, _ = device_noise
    found = {25.8: (choice, SOURCES)}
    with pytest.raises(BlockError, match="degenerate"):
        bench.monitor_figure(typical, found, tmp_path, bench.Timer(), n_f=(24, 0))
    assert "=" not in capsys.readouterr().out


def test_bench_step_writes_dumps_that_read_back(row_run):
    result, folder = row_run
    for quiet, name in bench.MONITOR_DUMPS.items():
        assert estimator.read(folder / name) == (result.quiet_dump if quiet else result.dump)


# Refused inputs

@pytest.mark.parametrize("fault", ["nan deviation", "no edges", "falling count", "short run", "nan first"])
def test_missing_or_broken_model_output_fails(fault):
    counts = divider_counts(*ROW, 100)
    deviations = np.zeros(counts.size)
    cycles = 8 * np.arange(4, 200, dtype=np.int64)
    first = 0.0
    if fault == "nan deviation":
        deviations[40] = np.nan
    elif fault == "no edges":
        counts, deviations = counts[:0], deviations[:0]
    elif fault == "falling count":
        counts[50] = counts[48]
    elif fault == "short run":
        cycles = cycles + counts[-1]
    elif fault == "nan first":
        first = np.inf
    with pytest.raises(BlockError):
        monitor.place(first, deviations, counts, cycles, *ROW, PERIOD)


def test_non_finite_reading_fails():
    for reading in (types.SimpleNamespace(rising_s=np.nan, falling_s=100e-12),
                    types.SimpleNamespace(rising_s=100e-12, falling_s=np.inf)):
        with pytest.raises(BlockError):
            monitor.delay_error_pct(reading)


def test_model_that_gives_no_number_fails(typical, device_noise, monkeypatch):
    _, noise = device_noise
    cycles = analysis.Run.cycles

    def broken(self, count, lms_from=-1):
        errors, deviations, codes, gains = cycles(self, count, lms_from)
        deviations[count // 2] = np.nan
        return errors, deviations, codes, gains

    monkeypatch.setattr(analysis.Run, "cycles", broken)
    with pytest.raises(BlockError, match="not numbers"):
        monitor.accuracy(typical, noise, samples=20_000)


def test_budget_or_no_noise_is_refused(typical):
    for noise in (None, Noise(reference=1e-12, budget=True)):
        with pytest.raises(BlockError, match="device noise"):
            monitor.accuracy(typical, noise, samples=20_000)
