"""Monitor delay estimator: dump format, phase coverage and skew-corrected delays."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jabtick import estimator
from jabtick.estimator import EstimatorError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
sys.path.insert(0, str(CASES))
import monitor_dump  # noqa: E402

PERIOD = 4e-9
TOTAL = 1_000_000
EVEN = (25, 2813)
PS = 1e-12

GOOD = """\
# example
n_f 25 52429    # N and word

stimulus_ns 4
record dut 0 1000000 474910 25012 25078 475000
record dut 1 1000000 474890 25030 25060 475020
record same 0 1000000 499250 750 750 499250
"""


def sorted_gap(step, size, total):
    phases = np.unique(np.arange(total, dtype=np.int64) * step % size)
    return int(np.max(np.diff(np.append(phases, phases[0] + size))))


def read_synthetic(rising, falling, skew=0.0, fraction=EVEN, same=(0,)):
    return estimator.estimate(monitor_dump.dump(*fraction, TOTAL, rising, falling, skew, same))


# Phase set

@pytest.mark.parametrize("n_integer, word, size", [(20, 0, 5), (24, 0, 3), (25, 32768, 51), (25, 16384, 101),
                                                   (22, 8192, 177), (24, 1, 1572865), (26, 0, 13)])
def test_phase_set_is_the_denominator_of_eight_over_n_f(n_integer, word, size):
    print(f"phase set of N.f {n_integer} + {word}/65536")
    assert estimator.phase_set(n_integer, word) == size


@pytest.mark.parametrize("n_integer, word", [(25, 65536), (25, -1), (0, 100), (25, 1.5)])
def test_phase_set_refuses_a_fraction_outside_the_register(n_integer, word):
    print(f"refusing N {n_integer!r}, word {word!r}")
    with pytest.raises(EstimatorError):
        estimator.phase_set(n_integer, word)


# Largest gap

@pytest.mark.parametrize("n_integer, word", [(24, 1), (24, 2), (25, 52429), (25, 2813), (20, 1), (25, 32768),
                                             (20, 0), (23, 12345), (21, 65535)])
def test_largest_gap_matches_sorted_phases(n_integer, word):
    step, size = estimator._lattice(n_integer, word)
    totals = sorted({1, 2, 3, 4, 7, 50, 129, 130, 1000, 4097, 20000, size - 1, size, size + 3} - {0})
    totals = [total for total in totals if total <= 200_000]
    print(f"largest gap of N.f {n_integer} + {word}/65536 at totals {totals}")
    for total in totals:
        assert estimator.largest_gap_units(step, size, total) == sorted_gap(step, size, total), total
        assert estimator.largest_gap_s(n_integer, word, total) == pytest.approx(
            sorted_gap(step, size, total) / size * PERIOD, rel=1e-12)


def test_largest_gap_matches_sorted_phases_at_random_fractions():
    generator = np.random.default_rng(5)
    cases = [(int(generator.integers(20, 27)), int(generator.integers(0, 65536)), int(generator.integers(1, 30000)))
             for _ in range(60)]
    print(f"largest gap of {len(cases)} random fractions and totals against sorted phases")
    for n_integer, word, total in cases:
        step, size = estimator._lattice(n_integer, word)
        assert estimator.largest_gap_units(step, size, total) == sorted_gap(step, size, total), (n_integer, word, total)


def test_three_clusters_leave_gaps_of_485_ps():
    print("largest gap of N.f 24 + 1/65536 at 1,000,000 samples, walked and sorted")
    step, size = estimator._lattice(24, 1)
    gap = estimator.largest_gap_s(24, 1, TOTAL)
    assert gap == pytest.approx(sorted_gap(step, size, TOTAL) / size * PERIOD, rel=1e-12)
    assert gap == pytest.approx(485.6 * PS, abs=0.5 * PS)


def test_largest_gap_follows_the_stimulus_period():
    print("largest gap of N.f 24 + 1/65536 with an 8 ns stimulus")
    assert estimator.largest_gap_s(24, 1, TOTAL, 8e-9) == pytest.approx(2 * estimator.largest_gap_s(24, 1, TOTAL))


# Lattice bound

@pytest.mark.parametrize("n_integer, word, total, delay", [(25, 32768, 40, 100e-12), (25, 32768, 500, 300e-12),
                                                           (22, 8192, 100, 100e-12), (22, 8192, 1000, 80e-12),
                                                           (25, 16384, 77, 1.3e-9)])
def test_lattice_bound_is_the_worst_window_over_edge_positions(n_integer, word, total, delay):
    step, size = estimator._lattice(n_integer, word)
    print(f"lattice bound of a {delay / PS:g} ps window at N.f {n_integer} + {word}/65536, {total} samples")
    phases = np.arange(total, dtype=np.int64) * step % size / size * PERIOD
    offsets = np.arange(20 * size) / (20 * size) * PERIOD + PERIOD / (40 * size)
    inside = np.mod(phases[None, :] - offsets[:, None], PERIOD) < delay
    worst = np.max(np.abs(inside.sum(axis=1) - total * delay / PERIOD)) / total * PERIOD
    assert estimator.lattice_error_s(n_integer, word, total, delay) == pytest.approx(worst, rel=1e-9)


def test_lattice_bound_covers_the_error_of_a_synthetic_reading():
    print("reading at N.f 25 + 52429/65536, whose 129 phase clusters overlap unevenly")
    reading = read_synthetic(100 * PS, 80 * PS, fraction=(25, 52429))
    assert not reading.degenerate, reading.reasons
    for read, figure, delay in ((reading.rising_s, reading.rising_lattice_s, 100 * PS),
                                (reading.falling_s, reading.falling_lattice_s, 80 * PS)):
        bound = estimator.lattice_error_s(25, 52429, TOTAL, delay)
        assert 0.3 * PS < abs(read - delay) <= bound
        assert figure == pytest.approx(bound, rel=0.3)


# Delays

def test_rising_and_falling_delays_read_within_0p3_ps():
    print("100 ps rising and 80 ps falling, no skew")
    reading = read_synthetic(100 * PS, 80 * PS)
    assert reading.rising_s == pytest.approx(100 * PS, abs=0.3 * PS)
    assert reading.falling_s == pytest.approx(80 * PS, abs=0.3 * PS)
    assert not reading.degenerate, reading.reasons


def test_swapped_edges_read_in_their_order():
    print("80 ps rising and 100 ps falling, no skew")
    reading = read_synthetic(80 * PS, 100 * PS)
    assert reading.rising_s == pytest.approx(80 * PS, abs=0.3 * PS)
    assert reading.falling_s == pytest.approx(100 * PS, abs=0.3 * PS)


def test_standard_error_is_the_binomial_one():
    print("standard errors of 100 ps and 80 ps from 1,000,000 samples of 4 ns")
    reading = read_synthetic(100 * PS, 80 * PS)
    assert reading.rising_error_s == pytest.approx(PERIOD * math.sqrt(0.025 * 0.975 / TOTAL), rel=0.01)
    assert reading.falling_error_s == pytest.approx(PERIOD * math.sqrt(0.02 * 0.98 / TOTAL), rel=0.01)


def test_standard_error_counts_only_distinct_phases():
    print("standard error at N.f 22 + 8192/65536, whose 177 phases repeat")
    reading = read_synthetic(100 * PS, 80 * PS, fraction=(22, 8192))
    share = reading.rising_s / PERIOD
    assert reading.rising_error_s == pytest.approx(PERIOD * math.sqrt(share * (1 - share) / 177), rel=0.01)


@pytest.mark.parametrize("skew", [1.5 * PS, -1.5 * PS])
def test_signed_skew_is_subtracted(skew):
    print(f"100 ps rising and 80 ps falling, x sampler {skew / PS:+.1f} ps late")
    reading = read_synthetic(100 * PS, 80 * PS, skew)
    assert reading.rising_s == pytest.approx(100 * PS, abs=0.3 * PS)
    assert reading.falling_s == pytest.approx(80 * PS, abs=0.3 * PS)
    assert reading.skew_s == pytest.approx(skew, abs=0.1 * PS)
    assert reading.pair_skew_s == pytest.approx(skew, abs=0.1 * PS)
    assert not reading.degenerate, reading.reasons


@pytest.mark.parametrize("skew", [1.5 * PS, -1.5 * PS])
def test_same_records_at_both_swaps_are_pooled(skew):
    print(f"same records at swap 0 and 1, x sampler {skew / PS:+.1f} ps late")
    reading = read_synthetic(80 * PS, 100 * PS, skew, same=(0, 1))
    assert reading.rising_s == pytest.approx(80 * PS, abs=0.3 * PS)
    assert reading.falling_s == pytest.approx(100 * PS, abs=0.3 * PS)
    assert reading.skew_s == pytest.approx(skew, abs=0.1 * PS)


def test_same_record_reads_the_size_only():
    print("same record with the x sampler 1.5 ps late and 1.5 ps early")
    late = monitor_dump.counts(*EVEN, TOTAL, 100 * PS, 80 * PS, 1.5 * PS, net="same")
    early = monitor_dump.counts(*EVEN, TOTAL, 100 * PS, 80 * PS, -1.5 * PS, net="same")
    assert late[1] == pytest.approx(late[2], abs=4) and early[1] == pytest.approx(early[2], abs=4)
    assert late[1] == pytest.approx(early[1], abs=4)
    assert late[1] == pytest.approx(1.5 * PS / PERIOD * TOTAL, abs=4)


def test_without_a_same_record_the_skew_is_left_in_and_flagged():
    print("x sampler 1.5 ps late with no same record")
    reading = read_synthetic(100 * PS, 80 * PS, 1.5 * PS, same=())
    assert reading.rising_s == pytest.approx(101.5 * PS, abs=0.3 * PS)
    assert math.isnan(reading.skew_s)
    assert reading.degenerate and any("no same record" in reason for reason in reading.reasons)


def test_skew_without_a_sign_is_flagged():
    print("a same record that reads 1.5 ps against a pair that reads no skew")
    dut = [estimator.Record("dut", 0, TOTAL, (479000, 20000, 25000, 476000)),
           estimator.Record("dut", 1, TOTAL, (479000, 25000, 20000, 476000)),
           estimator.Record("same", 0, TOTAL, (499625, 375, 375, 499625))]
    reading = estimator.estimate(estimator.Dump(*EVEN, PERIOD, tuple(dut)))
    assert reading.pair_skew_s == 0
    assert reading.degenerate and "the role-swapped records give no sign for the skew" in reading.reasons


@pytest.mark.parametrize("records, says", [
    ((("dut", 0, 100, (50, 20, 20, 9)), ("dut", 1, 100, (50, 20, 20, 10))), "summing to 99"),
    ((("dut", 0, 100, (50, 20, 20, 10)), ("dut", 0, 100, (50, 20, 20, 10))), "second dut record with swap 0"),
    ((("dut", 0, 100, (50, 20, 20, 10)), ("dut", 2, 100, (50, 20, 20, 10))), "swap 2"),
    ((("dut", 0, 100, (50, 20, 20, 10)), ("dut", 1, 100, (50, 20, 30))), "four counts"),
    ((("dut", 0, 100, (50, 20, 20, 10)), ("dut", 1, 100, (70, 20, 20, -10))), "four counts"),
    ((("dut", 0, 100, (50, 20, 20, 10)), ("same", 0, 100, (50, 20, 20, 10))), "no dut record with swap 1"),
])
def test_estimate_refuses_a_garbled_dump_built_in_code(records, says):
    print(f"estimating a dump built in code that should fail with {says!r}")
    dump = estimator.Dump(*EVEN, PERIOD, tuple(estimator.Record(*fields) for fields in records))
    with pytest.raises(EstimatorError, match=says):
        estimator.estimate(dump)


# Degenerate readings

def test_three_clusters_are_degenerate():
    print("N.f 24 + 1/65536, 1,000,000 samples")
    reading = read_synthetic(100 * PS, 80 * PS, fraction=(24, 1))
    assert reading.phase_set == 1572865
    assert reading.largest_gap_s == pytest.approx(485.6 * PS, abs=0.5 * PS)
    assert reading.degenerate and any("largest phase gap" in reason for reason in reading.reasons)


def test_large_even_set_is_not_degenerate():
    print("N.f 25 + 52429/65536, 1,000,000 samples")
    reading = read_synthetic(100 * PS, 80 * PS, 1.5 * PS, fraction=(25, 52429))
    assert reading.phase_set == 1690829
    assert reading.largest_gap_s < 0.01 * PS
    assert not reading.degenerate, reading.reasons


def test_small_set_is_degenerate():
    print("N.f 20.0, whose five phases are 800 ps apart")
    reading = read_synthetic(100 * PS, 80 * PS, fraction=(20, 0))
    assert reading.phase_set == 5
    assert reading.degenerate and any("phase set has 5 phases" in reason for reason in reading.reasons)


def test_overlapping_clusters_are_degenerate_with_a_small_gap():
    print("N.f 24 + 2/65536, whose three clusters overlap on part of the period")
    reading = read_synthetic(100 * PS, 80 * PS, fraction=(24, 2))
    assert reading.largest_gap_s < 0.01 * PS
    assert abs(reading.rising_s - 100 * PS) > 3 * PS
    assert reading.degenerate and any("sample phases alone" in reason for reason in reading.reasons)


def test_gap_is_judged_against_the_smaller_delay():
    print("a 20 ps gap against 1,000 ps rising and 400 ps falling, in both orders")
    gap = 20 * PS
    delays = {"rising": 1000 * PS, "falling": 400 * PS}
    lattice = {"rising": 0.0, "falling": 0.0}
    assert estimator.coverage(1_000_000, gap, delays, lattice) == [
        "the largest phase gap 20 ps is over 3% of the falling"]
    swapped = {"rising": 400 * PS, "falling": 1000 * PS}
    assert estimator.coverage(1_000_000, gap, swapped, lattice) == [
        "the largest phase gap 20 ps is over 3% of the rising"]
    assert estimator.coverage(1_000_000, 11 * PS, delays, lattice) == []


# Dump format

def test_dump_parses_with_comments_and_blank_lines():
    print("parsing a dump with comments and a blank line")
    dump = estimator.parse(GOOD, "good")
    assert (dump.n_integer, dump.word, dump.stimulus_s) == (25, 52429, 4e-9)
    assert [(record.net, record.swap, record.line) for record in dump.records] == [("dut", 0, 5), ("dut", 1, 6),
                                                                                  ("same", 0, 7)]
    assert dump.records[0].counts == (474910, 25012, 25078, 475000)


def test_dump_writes_and_reads_back():
    print("writing a synthetic dump and reading it back")
    dump = monitor_dump.dump(*EVEN, 5000, 100 * PS, 80 * PS, 1.5 * PS, same=(0, 1))
    assert estimator.parse(estimator.write(dump)) == dump


@pytest.mark.parametrize("old, new, line, says", [
    ("stimulus_ns 4", "period_ns 4", 4, "unknown key 'period_ns'"),
    ("n_f 25 52429", "n_f 25", 2, "needs 2 fields"),
    ("record dut 1 1000000 474890 25030 25060 475020", "record dut 1 1000000 474890 25030 25060", 6, "needs 7 fields"),
    ("474910 25012", "474910.0 25012", 5, "'474910.0' is not an integer"),
    ("record dut 1 1000000", "record dut 1 1e6", 6, "total '1e6' is not an integer"),
    ("n_f 25 52429", "n_f 25 0x1000", 2, "'0x1000' is not an integer"),
    ("25030 25060", "-25030 25060", 6, "COUNT01 -25030 is negative"),
    ("n_f 25 52429", "n_f -25 52429", 2, "N -25 is negative"),
    ("474890 25030 25060 475020", "474890 25030 25060 475021", 6, "sum to 1000001, not to the total 1000000"),
    ("stimulus_ns 4\n", "stimulus_ns 4\nn_f 24 1\n", 5, "a second n_f line (the first is line 2)"),
    ("stimulus_ns 4\n", "stimulus_ns 4\nstimulus_ns 4\n", 5, "a second stimulus_ns line"),
    ("record same 0", "record dut 0", 7, "a second dut record with swap 0 (the first is line 5)"),
    ("record same 0", "record both 0", 7, "net 'both' is neither dut nor same"),
    ("record same 0", "record same 2", 7, "swap 2 is above 1"),
    ("n_f 25 52429", "n_f 25 65536", 2, "fraction word 65536 is above 65535"),
    ("n_f 25 52429", "n_f 0 52429", 2, "N 0 is below 1"),
    ("stimulus_ns 4", "stimulus_ns four", 4, "'four' is not a number"),
    ("stimulus_ns 4", "stimulus_ns 0", 4, "not a positive time"),
    ("stimulus_ns 4", "stimulus_ns nan", 4, "not a positive time"),
    ("record same 0 1000000 499250 750 750 499250", "record same 0 0 0 0 0 0", 7, "total 0 is below 1"),
    ("record same 0 1000000 499250 750 750 499250", "record same 0 16777216 16776466 750 0 0", 7,
     "above 16777215"),
])
def test_garbled_dump_names_the_line(old, new, line, says):
    assert old in GOOD
    text = GOOD.replace(old, new, 1)
    print(f"garbled line {line}: {new.strip()!r}")
    with pytest.raises(EstimatorError) as raised:
        estimator.parse(text, "garbled")
    assert f"garbled, line {line}: " in str(raised.value)
    assert says in str(raised.value)


@pytest.mark.parametrize("old, says", [("n_f 25 52429    # N and word", "no n_f line"),
                                       ("stimulus_ns 4", "no stimulus_ns line"),
                                       ("record dut 1 1000000 474890 25030 25060 475020", "no dut record with swap 1"),
                                       ("record dut 0 1000000 474910 25012 25078 475000", "no dut record with swap 0")])
def test_dump_missing_a_line_fails(old, says):
    print(f"dump without {old.split('#')[0].strip()!r}")
    with pytest.raises(EstimatorError) as raised:
        estimator.parse(GOOD.replace(old, ""), "short")
    assert "short: " in str(raised.value) and says in str(raised.value)
    assert "ends at line 7" in str(raised.value)


def test_missing_file_fails():
    print("reading a dump that does not exist")
    with pytest.raises(EstimatorError, match="nothing.txt: cannot be read"):
        estimator.read(CASES / "nothing.txt")


# Command line

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "jabtick.estimator", *arguments], capture_output=True, text=True,
                          cwd=ROOT)


def test_command_prints_the_example_reading():
    print("python -m jabtick.estimator on the example dump")
    result = run("tests/cases/monitor_dump.txt")
    assert result.returncode == 0, result.stderr
    assert "rising delay      100.00 ps" in result.stdout
    assert "falling delay      80.00 ps" in result.stdout
    assert "skew               +1.50 ps" in result.stdout
    assert "phase set      1,641,213" in result.stdout
    assert "Reading valid" in result.stdout


def test_command_fails_on_a_garbled_dump():
    print("python -m jabtick.estimator on a dump with a count that does not sum")
    result = run("tests/cases/monitor_garbled.txt")
    assert result.returncode == 1
    assert "tests/cases/monitor_garbled.txt, line 5: the counts sum to" in result.stderr
    assert result.stdout == ""


def test_command_prints_degenerate_with_its_reasons():
    print("python -m jabtick.estimator --fraction 24 1")
    result = run("--fraction", "24", "1")
    assert result.returncode == 0, result.stderr
    assert "DEGENERATE" in result.stdout and "largest phase gap 486 ps" in result.stdout


def test_example_dump_is_what_its_generator_writes(tmp_path):
    print("regenerating the example dump")
    output = tmp_path / "monitor_dump.txt"
    subprocess.run([sys.executable, "tests/cases/monitor_dump.py", str(output)], check=True, cwd=ROOT)
    committed = (CASES / "monitor_dump.txt").read_text()
    assert committed.splitlines()[0] == f"# Generated by {monitor_dump.COMMAND}"
    assert output.read_text() == committed
