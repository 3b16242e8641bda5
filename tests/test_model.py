"""Loop model: linear loop, step, spur, LMS and refused figures."""

import copy
import sys
from pathlib import Path

import numpy as np
import pytest

from jabtick import model
from jabtick.logic import lms
from jabtick.model import analysis, synthetic

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
import hand_loop  # noqa: E402

CARRIER = 6.45e9


def report(text):
    print(f"# {text}", file=sys.stderr)


@pytest.fixture(scope="module")
def typical():
    return synthetic.load(CASES / "first_loop.json", "tt")


def hand_choice(blocks):
    band = int(np.argmin(abs(blocks.band_hz[:, 2] - hand_loop.N * 250e6)))
    return model.Choice(band, 0, np.zeros((64, 2), np.int64), (0, 0))


def test_linear_loop_matches_hand_figures():
    blocks = hand_loop.blocks()
    bandwidth, margin = model.linear(blocks, hand_choice(blocks), float(hand_loop.N))
    sampled = hand_loop.sampled_answer()
    continuous = hand_loop.answer()
    report(f"hand loop: model {bandwidth / 1e6:.4f} MHz, {margin:.2f} deg; sampled by hand "
           f"{sampled[0] / 1e6:.4f} MHz, {sampled[1]:.2f} deg; continuous {continuous[0] / 1e6:.4f} MHz")
    assert bandwidth == pytest.approx(sampled[0], rel=1e-3)
    assert margin == pytest.approx(sampled[1], abs=0.1)
    assert bandwidth == pytest.approx(continuous[0], rel=0.015)
    assert margin == pytest.approx(continuous[1], abs=0.5)


def test_bandwidth_follows_pump_current():
    blocks = hand_loop.blocks()
    doubled = copy.deepcopy(blocks)
    doubled.pump_tables = {0: (blocks.pump_tables[0][0], 2 * blocks.pump_tables[0][1])}
    single = model.linear(blocks, hand_choice(blocks), 25.0)[0]
    double = model.linear(doubled, hand_choice(doubled), 25.0)[0]
    report(f"bandwidth {single / 1e6:.3f} MHz at 20 uA, {double / 1e6:.3f} MHz at 40 uA")
    assert 1.6 < double / single < 2.0


def test_modulation_agrees_with_linear(typical):
    choice = model.choose(typical, 25.8)
    linear = model.linear(typical, choice, 25.8)
    measured = model.modulation(typical, choice, 25.8)
    report(f"tt 25.8: linear {linear[0] / 1e6:.3f} MHz {linear[1]:.2f} deg, "
           f"modulation {measured[0] / 1e6:.3f} MHz {measured[1]:.2f} deg")
    assert measured[0] == pytest.approx(linear[0], rel=0.02)
    assert measured[1] == pytest.approx(linear[1], abs=1.0)


@pytest.mark.parametrize("step_s", [200e-12, -200e-12])
def test_phase_step_settles_with_the_right_sign(typical, step_s):
    choice = model.choose(typical, 25.8)
    settings = model.Settings(25, 52429, choice.band, choice.trim, analysis.ideal_gain(typical, 25.8), 0)
    errors = model.step(typical, settings, step_s, 150)
    lock = analysis.pump_gain(typical, choice.trim)[0]
    report(f"step {step_s * 1e12:+.0f} ps: first errors {np.round(errors[:4] * 1e12, 1)} ps, "
           f"last 10 within {np.max(abs(errors[-10:] - lock)) * 1e12:.1f} ps of {lock * 1e12:.2f} ps")
    assert errors[0] == step_s
    assert np.all(np.sign(np.diff(errors[:6])) == -np.sign(step_s))
    assert np.max(abs(errors[-10:] - lock)) < 10e-12


def line(amplitude_dbc, frequency, size, period=4e-9, phase=0.3):
    amplitude = 10 ** (amplitude_dbc / 20) / (np.pi * CARRIER)
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(size) * period + phase)


@pytest.mark.parametrize("frequency", [250e6 * 100 / 16384, 250e6 * 733.5 / 16384])
def test_spur_of_known_size_reads_back(frequency):
    noise = np.random.default_rng(3).normal(0, 0.3e-12, 65536)
    level, found = analysis.spur_dbc(line(-40, frequency, 65536) + noise, CARRIER, 250e6)
    report(f"-40 dBc at {frequency / 1e6:.4f} MHz read as {level:.2f} dBc at {found / 1e6:.4f} MHz")
    assert level == pytest.approx(-40, abs=1.0)
    assert found == pytest.approx(frequency, abs=250e6 / 16384)


@pytest.mark.parametrize("first, second", [(-40, -46), (-46, -40)])
def test_spur_picks_the_larger_line_in_either_order(first, second):
    lines = line(first, 1.2e6, 65536) + line(second, 3.7e6, 65536)
    level, found = analysis.spur_dbc(lines, CARRIER, 250e6)
    assert level == pytest.approx(max(first, second), abs=1.0)
    assert found == pytest.approx(1.2e6 if first > second else 3.7e6, abs=250e6 / 16384)


def test_spur_injected_in_the_loop_reads_back(typical):
    choice = model.choose(typical, 25.0)
    frequency = 250e6 * 13 / 16384
    amplitude = 10 ** (-40 / 20) / (np.pi * 25 * 250e6)
    run = analysis.Run(typical, choice.band, choice.trim, 25.0, analysis.ideal_gain(typical, 25.0), 0,
                       modulation=(amplitude, frequency))
    run.cycles(2000)
    _, deviations, *_ = run.cycles(65536)
    level, found = analysis.spur_dbc(deviations, 25 * 250e6, 250e6)
    report(f"reference modulated at -40 dBc, {frequency / 1e3:.0f} kHz: read {level:.2f} dBc at {found / 1e3:.0f} kHz")
    assert level == pytest.approx(-40, abs=1.0)
    assert found == pytest.approx(frequency, abs=250e6 / 16384)


def test_spur_refuses_a_short_or_broken_record():
    with pytest.raises(model.BlockError):
        analysis.spur_dbc(np.zeros(100), CARRIER, 250e6)
    with pytest.raises(model.BlockError):
        analysis.spur_dbc(np.full(16384, np.nan), CARRIER, 250e6)


def test_lms_converges_from_an_untrained_gain(typical):
    n_f = 25.8
    choice = model.choose(typical, n_f)
    target = 1 / (n_f * 250e6 * analysis.figures_of.dtc_lsb(typical))
    noise = analysis.budget(typical, choice, n_f)
    run = analysis.Run(typical, choice.band, choice.trim, n_f, 0, 8, noise=noise, lms_gain=0, mu_shift=8)
    run.cycles(1000)
    *_, gains = run.cycles(60000, lms_from=0)
    final = gains[-5000:].mean() / 1024
    report(f"LMS from gain 0: {gains[5000] / 1024:.2f} after the servo, {final:.2f} at the end, "
           f"period {target:.2f} LSB (noise at the plan's budget values)")
    assert abs(final - target) < 2


def garbled(blocks, **changes):
    broken = copy.copy(blocks)
    for name, value in changes.items():
        setattr(broken, name, value)
    return broken


@pytest.mark.parametrize("name, value, message", [
    ("dtc_delays", np.arange(127) * 4e-12, "dtc_delays"),
    ("dtc_delays", np.r_[np.arange(64), np.arange(64)] * 4e-12, "dtc_delays"),
    ("pump_tables", {0: (np.array([0, 2e-12, 1e-12, 3e-12]), np.array([1e-16, 0.5e-16, -1e-16, -2e-16]))},
     "offsets"),
    ("pump_tables", {0: (np.array([0, 1e-12, 2e-12]), np.array([-1e-16, -2e-16, -3e-16]))}, "one zero"),
    ("pump_tables", {9: (np.array([0, 1e-12, 2e-12]), np.array([1e-16, 0, -1e-16]))}, "trim"),
    ("pump_currents", np.full(7, 20e-6), "pump_currents"),
    ("band_fractions", np.array([0.3, 0.5, 0.7, 0.8, 0.9]), "0.4"),
    ("band_hz", np.full((63, 5), 6e9), "band_hz"),
    ("curves", {3: (np.array([0.3, 0.5, 0.7]), np.array([6e9, 6.2e9, 6.4e9]))}, "fall"),
    ("c1", float("nan"), "c1"),
    ("bbpd_code", 16, "bbpd_code"),
])
def test_garbled_blocks_fail_clearly(typical, name, value, message):
    broken = garbled(typical, **{name: value})
    with pytest.raises(model.BlockError, match=message) as error:
        model.blocks.check(broken)
    report(f"{name}: {error.value}")


def test_missing_figure_fails(tmp_path):
    with pytest.raises(model.BlockError, match="corner"):
        synthetic.load(CASES / "first_loop.json", "nokit")


def test_choice_brackets_the_target(typical):
    choice = model.choose(typical, 25.8)
    count06, count04 = choice.counts[choice.band]
    goal = 25 * 16 + 12
    report(f"band {choice.band} counts {count06} to {count04} for {goal}, trim {choice.trim}")
    assert not choice.search_fail
    assert count06 <= goal <= count04
    assert 1 <= choice.trim <= 6


def test_analog_counts_like_the_search(typical):
    analog = model.Analog(typical)
    band = model.choose(typical, 25.8).band
    edges = [analog.advance(16, 0, band, 0, 0, 3, 8)[1] for _ in range(800)]
    edges = np.array(edges)
    counted = np.count_nonzero((edges >= 1e-6) & (edges < 1e-6 + 256 * 4e-9))
    expected = model.choose(typical, 25.8).counts[band][0]
    report(f"band {band} at 0.6 vdd: {counted} edges in 256 cycles, search table {expected}")
    assert abs(counted - expected) <= 1


def test_held_word_settles_without_the_convergence_runs(typical):
    full, short = (analysis.spurs(typical, 25, [65500], **options)[0]
                   for options in ({}, {"cycles": 16384, "settle": 2048}))
    report(f"word 65500 in full: {full[0]:.2f} dBc after {full[4]} cycles, gain {full[2]:.3f}; "
           f"settled: {short[0]:.2f} dBc after {short[4]} cycles, gain {short[2]:.3f}")
    assert short[4] == lms.SERVO_CYCLES + lms.TRAIN_CYCLES + 2048
    assert full[4] > short[4]
    assert short[2] == full[2]
    assert np.isfinite(short[0])


def test_kernel_pump_and_curve_follow_numpy_and_scipy(typical):
    offsets, charges = model.blocks.pump_table(typical, 3)
    current = typical.pump_currents[3]
    for offset in np.r_[np.linspace(offsets[0], offsets[-1], 97), offsets]:
        assert analysis.core.pump(offset, offsets, charges, current) == np.interp(offset, offsets, charges)
    assert analysis.core.pump(offsets[-1] + 5e-12, offsets, charges, current) == pytest.approx(
        charges[-1] - current * 5e-12)
    knots, coefficients = model.blocks.spline(typical, 30)
    shape = model.blocks.PchipInterpolator(*model.blocks.curve(typical, 30))
    for x in np.r_[np.linspace(knots[0], knots[-1], 41)[1:-1], knots[1:-1]]:
        hz, slope = analysis.core.frequency(x, knots, coefficients, knots.size)
        assert hz == pytest.approx(shape(x), rel=1e-12)
        assert slope == pytest.approx(shape(x, 1), rel=1e-9)


def test_unsettled_gain_is_recorded_and_marked(typical):
    """A word whose gain still moves at the cycle cap gives its line where the gain stands, marked
    unsettled, instead of no line: the fault of a wrong DTC bit weight left the gain wandering at ss."""
    capped = analysis.spurs(typical, 20, [40000], longest=0)[0]
    free = analysis.spurs(typical, 20, [40000])[0]
    report(f"word 40000 capped: {capped[0]:.2f} dBc after {capped[4]} cycles, gain {capped[2]:.3f}, "
           f"settled {capped[5]}; free: {free[0]:.2f} dBc after {free[4]} cycles, settled {free[5]}")
    assert capped[5] is False and free[5] is True
    assert capped[4] < free[4] or capped[4] == lms.SERVO_CYCLES + lms.TRAIN_CYCLES + analysis.CHUNK
    assert np.isfinite(capped[0])


def step_codes(blocks, settings, cycles):
    """Reset code and codes of a step with the LMS off, from the kernel's own record."""
    run = analysis.Run(blocks, settings.band, settings.trim, (settings.n_integer, settings.n_fraction),
                       settings.gain, settings.os, offset=200e-12)
    _, _, codes, _ = run.cycles(cycles - 1)
    return sorted({min(127, (settings.gain + 512) >> 10)} | set(codes.tolist()))


def test_partial_dtc_table_runs_on_the_codes_of_the_step(typical):
    choice = model.choose(typical, 25.8)
    settings = model.Settings(25, 52429, choice.band, choice.trim, analysis.ideal_gain(typical, 25.8), 8)
    whole = model.step(typical, settings, 200e-12, 150)
    codes = step_codes(typical, settings, 150)
    partial = copy.copy(typical)
    partial.dtc_delays = np.where(np.isin(np.arange(128), codes), typical.dtc_delays, np.nan)
    model.blocks.check(partial)
    report(f"step on codes {codes} alone")
    assert np.array_equal(model.step(partial, settings, 200e-12, 150), whole)

    # a code of the step left out
    for missing in (codes[0], codes[-1]):
        holed = copy.copy(partial)
        holed.dtc_delays = partial.dtc_delays.copy()
        holed.dtc_delays[missing] = np.nan
        with pytest.raises(model.BlockError, match=f"code {missing}, whose delay was not measured"):
            model.step(holed, settings, 200e-12, 150)


def test_partial_dtc_table_fits_its_measured_codes(typical):
    partial = copy.copy(typical)
    partial.dtc_delays = np.full(128, np.nan)
    partial.dtc_delays[[3, 40, 90]] = 600e-12 + 3.5e-12 * np.array([3, 40, 90])
    model.blocks.check(partial)
    assert model.blocks.dtc_lsb(partial) == pytest.approx(3.5e-12, rel=1e-9)
    assert model.blocks.dtc_codes(partial).tolist() == [3, 40, 90]


@pytest.mark.parametrize("delays, message", [
    (np.r_[np.full(127, np.nan), 1e-12], "two or more"),
    (np.r_[np.inf, np.arange(1, 128) * 4e-12], "finite"),
    (np.r_[np.nan, 5e-12, np.nan, 4e-12, np.full(124, np.nan)], "rise"),
    (np.full(100, 1e-12), "128"),
])
def test_partial_dtc_table_refuses_garbled_delays(typical, delays, message):
    with pytest.raises(model.BlockError, match=message):
        model.blocks.check(garbled(typical, dtc_delays=delays))


def test_analog_refuses_a_code_that_was_not_measured(typical):
    partial = copy.copy(typical)
    partial.dtc_delays = np.where(np.arange(128) < 64, typical.dtc_delays, np.nan)
    analog = model.Analog(partial, start_code=10)
    analog.advance(25, 63, 40, 3, 0, 3, 8)
    with pytest.raises(model.BlockError, match="code 64"):
        analog.advance(25, 64, 40, 3, 0, 3, 8)
    with pytest.raises(model.BlockError, match="code 100"):
        model.Analog(partial, start_code=100)


@pytest.fixture(scope="module")
def repaired():
    return synthetic.load(CASES / "repaired_loop.json", "tt")


def test_integer_step_retrains_the_gain(repaired):
    error, level, frequency, kept = model.integer_step(repaired, (21, 100), (20, 100))
    report(f"21 + 100 to 20 + 100: gain {error:+.3f} LSB from the new period, {level:.2f} dBc at "
           f"{frequency / 1e6:.3f} MHz, band kept {kept}")
    assert kept
    assert abs(error) < 2 and level < -35


def test_integer_step_reads_a_stale_gain_as_a_line(repaired):
    """The step's measurement on a gain left at the old period, as with a gain that is not retrained."""
    start, goal = (21, 100), (20, 100)
    choice = model.choose(repaired, start)
    run = analysis.Run(repaired, choice.band, choice.trim, start, analysis.ideal_gain(repaired, start), 8)
    run.cycles(4096)
    run.retune(goal, choice.band, choice.trim)
    run.cycles(analysis.STEP_SETTLE)
    _, deviations, _, gains = run.cycles(analysis.STEP_RECORD)
    period = 1 / (analysis.ratio(goal) * repaired.reference_hz * model.blocks.dtc_lsb(repaired))
    level, frequency = analysis.spur_dbc(deviations, analysis.ratio(goal) * repaired.reference_hz,
                                         repaired.reference_hz)
    report(f"stale gain {gains[-1] / 1024:.2f} against {period:.2f} LSB: {level:.2f} dBc at {frequency / 1e6:.3f} MHz")
    assert gains[-1] / 1024 < period - 2
    assert level > -35 and frequency == pytest.approx(250e6 * 100 / 65536, rel=0.01)
