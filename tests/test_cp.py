"""Charge pump bench measurements."""

import numpy as np
import pytest

from jabtick import spice
from jabtick.benches import cp
from jabtick.corner import BenchError


def pulse(time, rise, fall, edge=10e-12, high=0.7):
    """A trapezoid that crosses mid-rail at rise and at fall."""
    up = np.clip((time - rise + edge / 2) / edge, 0, 1)
    down = np.clip((time - fall + edge / 2) / edge, 0, 1)
    return high * (up - down)


def sweep_currents(magnitudes, sign):
    """Currents into out by trim, each trim at 0.5, 0.3 and 0.7 vdd."""
    return sign * np.asarray(magnitudes, float).ravel()


# window means

def test_window_mean_of_a_ramp_is_its_midpoint():
    time = np.linspace(0, 10e-9, 1001)
    current = 1e-6 + 2e3 * time
    means = cp.window_means(time, current, [1e-9, 6e-9], 2e-9)
    assert means == pytest.approx([1e-6 + 2e3 * 2e-9, 1e-6 + 2e3 * 7e-9], rel=1e-9)


def test_window_mean_of_a_step_counts_each_side():
    time = np.linspace(0, 4e-9, 401)
    current = np.where(time < 2e-9, -40e-6, -80e-6)
    assert cp.window_means(time, current, [1.5e-9], 1e-9)[0] == pytest.approx(-60e-6, rel=1e-2)


def test_window_outside_the_run_raises():
    time = np.linspace(0, 4e-9, 401)
    with pytest.raises(BenchError):
        cp.window_means(time, np.ones_like(time), [3.5e-9], 1e-9)


def test_window_of_garbled_current_raises():
    time = np.linspace(0, 4e-9, 5)
    with pytest.raises(BenchError):
        cp.window_means(time, [1, 2, np.nan, 4, 5], [0.0], 1e-9)
    with pytest.raises(BenchError):
        cp.window_means(time, [1, 2, 3], [0.0], 1e-9)


# pump table and polarity

def test_pump_table_orders_trims_and_levels():
    magnitudes = np.array([[32 + 4 * k, 30 + 4 * k, 33 + 4 * k] for k in range(8)]) * 1e-6
    table = cp.pump_table(sweep_currents(magnitudes, -1), "up")
    assert table[3, 1] == pytest.approx(42e-6)
    assert table[7, 2] == pytest.approx(61e-6)
    assert cp.pump_table(sweep_currents(magnitudes, 1), "dn") == pytest.approx(magnitudes)


def test_pump_polarity_swap_raises():
    magnitudes = np.full((8, 3), 40e-6)
    with pytest.raises(BenchError):
        cp.pump_table(sweep_currents(magnitudes, 1), "up")
    with pytest.raises(BenchError):
        cp.pump_table(sweep_currents(magnitudes, -1), "dn")


def test_pump_table_with_missing_windows_raises():
    with pytest.raises(BenchError):
        cp.pump_table(-np.ones(23) * 1e-6, "up")


# ratio steps

def test_ratio_steps_of_the_trim_law():
    currents = 32e-6 * 1.16 ** np.arange(8)
    assert cp.ratio_steps(currents) == pytest.approx(np.full(7, 16.0))


def test_ratio_step_of_a_doubling_is_100_pct():
    assert cp.ratio_steps([10e-6, 20e-6, 15e-6]) == pytest.approx([100.0, -25.0])


def test_ratio_steps_need_positive_currents():
    with pytest.raises(BenchError):
        cp.ratio_steps([32e-6])
    with pytest.raises(BenchError):
        cp.ratio_steps([32e-6, -37e-6])


# mismatch

def test_mismatch_in_percent_of_the_mean_with_sign():
    assert cp.mismatch([33e-6], [30e-6]) == pytest.approx(200 * 3 / 63)
    assert cp.mismatch([30e-6], [33e-6]) == pytest.approx(-200 * 3 / 63)


def test_mismatch_picks_the_worst_trim_in_either_order():
    up, down = [40e-6, 60e-6], [39.6e-6, 61.8e-6]
    assert cp.mismatch(up, down) == pytest.approx(200 * -1.8 / 121.8)
    assert cp.mismatch(up[::-1], down[::-1]) == pytest.approx(200 * -1.8 / 121.8)
    up, down = [40e-6, 60e-6], [38e-6, 60.6e-6]
    assert cp.mismatch(up, down) == pytest.approx(200 * 2 / 78)


def test_mismatch_of_unequal_shapes_raises():
    with pytest.raises(BenchError):
        cp.mismatch([1e-6, 2e-6], [1e-6])


# compliance

def test_compliance_against_the_mid_rail_current():
    table = np.array([[50e-6, 46e-6, 52e-6], [60e-6, 58.8e-6, 63e-6]])
    assert cp.compliance(table) == pytest.approx(-8.0)
    assert cp.compliance(table[::-1]) == pytest.approx(-8.0)


def test_compliance_high_side_can_be_the_worst():
    table = np.array([[50e-6, 48e-6, 54.5e-6], [60e-6, 58.8e-6, 63e-6]])
    assert cp.compliance(table) == pytest.approx(9.0)


def test_compliance_of_a_garbled_table_raises():
    with pytest.raises(BenchError):
        cp.compliance(np.ones((8, 2)))
    with pytest.raises(BenchError):
        cp.compliance(np.array([[50e-6, 0.0, 52e-6]]))


# reset overlap

def test_overlap_of_aligned_pulses_is_the_pulse_width():
    time = np.arange(0, 12e-9, 0.5e-12)
    up = pulse(time, 1e-9, 1.04e-9) + pulse(time, 5e-9, 5.04e-9)
    widths = cp.overlaps(time, up, up, 0.35)
    assert widths == pytest.approx([40e-12, 40e-12], abs=0.1e-12)


def test_overlap_is_the_common_part_in_either_order():
    time = np.arange(0, 4e-9, 0.5e-12)
    early, late = pulse(time, 1e-9, 1.08e-9), pulse(time, 1.05e-9, 1.09e-9)
    assert cp.overlaps(time, early, late, 0.35) == pytest.approx([30e-12], abs=0.1e-12)
    assert cp.overlaps(time, late, early, 0.35) == pytest.approx([30e-12], abs=0.1e-12)


def test_overlap_skips_cycles_before_the_start():
    time = np.arange(0, 8e-9, 0.5e-12)
    up = pulse(time, 1e-9, 1.1e-9) + pulse(time, 5e-9, 5.04e-9)
    assert cp.overlaps(time, up, up, 0.35, after=4e-9) == pytest.approx([40e-12], abs=0.1e-12)


def test_no_overlap_raises():
    time = np.arange(0, 4e-9, 0.5e-12)
    with pytest.raises(BenchError):
        cp.overlaps(time, pulse(time, 1e-9, 1.04e-9), pulse(time, 2e-9, 2.04e-9), 0.35)


# deck and inputs

def test_trims_outside_the_bench_raise():
    with pytest.raises(BenchError):
        cp.static_legs(8)
    with pytest.raises(BenchError):
        cp.static_legs(-1)


def test_legs_follow_the_trim():
    assert cp.static_legs(0) == [0] * 7
    assert cp.static_legs(3) == [1, 1, 1, 0, 0, 0, 0]
    assert cp.static_legs(7) == [1] * 7


def test_missing_deck_raises(tmp_path):
    with pytest.raises(BenchError):
        cp.compose(None, {}, tmp_path / "absent.sp")


def test_garbled_waveform_file_raises(tmp_path):
    path = tmp_path / "cp.txt"
    path.write_text("0 1e-6 0 0.7\n1e-12 oops\n")
    with pytest.raises(BenchError):
        spice.read_table(path, 4)
    with pytest.raises(BenchError):
        spice.read_table(tmp_path / "absent.txt", 4)


# level sweep

class Corner:
    vdd = 0.7


def level_sweeps(up, down, order=(0.3, 0.5, 0.7)):
    """Level sweeps as the bench reads them: rows of (level, current into out) for each side and trim."""
    scale = {0.3: 0.95, 0.5: 1.0, 0.7: 1.04}
    sweeps = {}
    for side, magnitudes, sign in (("up", up, -1), ("dn", down, 1)):
        for trim, magnitude in enumerate(magnitudes):
            sweeps[side, trim] = np.array([[level * Corner.vdd, sign * scale[level] * magnitude] for level in order])
    return sweeps


def test_level_sweeps_sort_levels_and_sides():
    up, down = 17e-6 * 1.16 ** np.arange(8), 17.5e-6 * 1.16 ** np.arange(8)
    for order in ((0.3, 0.5, 0.7), (0.7, 0.5, 0.3)):
        table_up, table_down = cp.level_tables(Corner, level_sweeps(up, down, order))
        assert table_up[:, 0] == pytest.approx(up)
        assert table_down[:, 1] == pytest.approx(0.95 * down)
        assert table_down[:, 2] == pytest.approx(1.04 * down)
        assert cp.compliance(table_up) == pytest.approx(-5.0)


def test_level_sweeps_with_swapped_sides_raise():
    sweeps = level_sweeps(np.full(8, 17e-6), np.full(8, 17e-6))
    swapped = {key: value * [1, -1] for key, value in sweeps.items()}
    with pytest.raises(BenchError):
        cp.level_tables(Corner, swapped)


def test_level_sweeps_missing_a_level_or_a_pump_raise():
    sweeps = level_sweeps(np.full(8, 17e-6), np.full(8, 17e-6))
    short = dict(sweeps)
    short["dn", 3] = sweeps["dn", 3][:2]
    with pytest.raises(BenchError):
        cp.level_tables(Corner, short)
    missing = dict(sweeps)
    del missing["up", 7]
    with pytest.raises(BenchError):
        cp.level_tables(Corner, missing)
    garbled = dict(sweeps)
    garbled["up", 0] = sweeps["up", 0][:, :1]
    with pytest.raises(BenchError):
        cp.level_tables(Corner, garbled)


# charge per cycle

def test_schedule_holds_each_offset_and_measures_its_last_cycle():
    offsets = [-10e-12, 5e-12]
    reference, divider, measured = cp.edge_schedule(offsets)
    assert reference.size == cp.WARMUP + cp.HOLD * 2
    assert np.diff(reference) == pytest.approx(np.full(reference.size - 1, cp.PERIOD))
    assert (divider - reference)[measured] == pytest.approx(offsets)
    assert np.all((divider - reference)[:cp.WARMUP] == 0)
    assert measured[-1] == reference.size - 1


def test_charge_job_takes_its_aligned_cycles():
    class Corner:
        includes, vdd = "", 0.7

    for warmup in (1, cp.WARMUP):
        (deck, _, _), (reference, divider, measured) = cp.charge_job(Corner(), "/tmp", 4, [-5e-12, 0.0], 0.5, warmup)
        assert reference.size == warmup + 2 and list(measured) == [warmup, warmup + 1]
        assert np.all(divider[:warmup] == reference[:warmup])
        assert f"tstop={reference[-1] + cp.PERIOD - cp.LEAD + 0.1e-9:.6g}" in deck


def test_schedule_of_garbled_offsets_raises():
    for offsets in ([], [np.nan], [2e-9], [[1e-12, 2e-12]]):
        with pytest.raises(BenchError):
            cp.edge_schedule(offsets)


def test_step_windows_cover_every_edge_of_both_sources():
    reference, divider, _ = cp.edge_schedule([-40e-12, 40e-12])
    windows = cp.step_windows(reference, divider)
    assert all(stop > start for start, stop in windows)
    assert all(after[0] > before[1] for before, after in zip(windows, windows[1:]))
    for edge in np.concatenate([reference, divider]):
        for start, stop in ((edge + cp.RISE_WINDOW[0], edge + cp.RISE_WINDOW[1]),
                            (edge + cp.PERIOD / 2 + cp.FALL_WINDOW[0], edge + cp.PERIOD / 2 + cp.FALL_WINDOW[1])):
            assert any(low <= start and stop <= high for low, high in windows)
    assert len(windows) == 2 * reference.size


def test_tick_source_steps_through_the_windows_only():
    reference, divider, _ = cp.edge_schedule([-20e-12])
    line = cp.tick_source(reference, divider)
    times = np.array(line[line.index("(") + 1:-1].split(), float).reshape(-1, 2)[1:, 0]
    assert np.all(np.diff(times) > 0)
    steps = np.diff(times)
    assert steps.min() == pytest.approx(cp.FINE_STEP, rel=1e-3)
    assert times[0] == pytest.approx(min(reference[0], divider[0]) + cp.RISE_WINDOW[0], abs=1e-15)
    last = max(reference[-1], divider[-1]) + cp.PERIOD / 2 + cp.FALL_WINDOW[1]
    assert times[-1] == pytest.approx(last, abs=cp.FINE_STEP)


def test_pwl_source_falls_at_each_edge():
    line = cp.pwl_source("Vref", "ref_src", [1e-9, 5e-9], 0.7)
    assert line.startswith("Vref ref_src 0 PWL(")
    values = np.array(line[line.index("(") + 1:-1].split(), float).reshape(-1, 2)
    assert np.all(np.diff(values[:, 0]) > 0)
    assert np.interp(1e-9 + cp.EDGE, values[:, 0], values[:, 1]) == 0.0
    assert np.interp(3.5e-9, values[:, 0], values[:, 1]) == 0.7


def test_cycle_charge_of_known_pulses():
    time = np.arange(0, 12e-9, 1e-12)
    current = np.zeros_like(time)
    current[(time >= 1.05e-9) & (time < 1.09e-9)] = -30e-6
    current[(time >= 5.05e-9) & (time < 5.07e-9)] = 30e-6
    charges = cp.cycle_charges(time, current, [2e-9, 6e-9])
    assert charges == pytest.approx([-1.2e-15, 0.6e-15], rel=0.03)


def test_input_offsets_in_either_order():
    time = np.arange(0, 10e-9, 0.5e-12)
    ref = pulse(time, 1e-9, 3e-9) + pulse(time, 5e-9, 7e-9)
    div = pulse(time, 1.01e-9, 3e-9) + pulse(time, 4.98e-9, 7e-9)
    assert cp.input_offsets(time, ref, div, 0.35, 2) == pytest.approx([10e-12, -20e-12], abs=0.1e-12)
    assert cp.input_offsets(time, div, ref, 0.35, 2) == pytest.approx([-10e-12, 20e-12], abs=0.1e-12)


def test_input_offsets_with_a_missing_edge_raise():
    time = np.arange(0, 10e-9, 0.5e-12)
    ref = pulse(time, 1e-9, 3e-9) + pulse(time, 5e-9, 7e-9)
    with pytest.raises(BenchError):
        cp.input_offsets(time, ref, pulse(time, 1e-9, 3e-9), 0.35, 2)


def test_polarity_of_the_charge_curve():
    offsets = np.linspace(-20e-12, 20e-12, 5)
    cp.check_polarity(offsets, -25e-6 * offsets)
    cp.check_polarity(offsets[::-1], -25e-6 * offsets[::-1])
    with pytest.raises(BenchError):
        cp.check_polarity(offsets, 25e-6 * offsets)


# balance point

def test_balance_point_of_a_line():
    offsets = np.linspace(-20e-12, 20e-12, 9)
    charges = -25e-6 * (offsets - 3.2e-12)
    assert cp.balance_point(offsets, charges) == pytest.approx(3.2e-12, abs=1e-16)


def test_balance_point_with_the_sign_swapped():
    offsets = np.linspace(-20e-12, 20e-12, 9)
    assert cp.balance_point(offsets, 25e-6 * (offsets + 7e-12)) == pytest.approx(-7e-12, abs=1e-16)


def test_balance_point_on_a_sample():
    assert cp.balance_point([-5e-12, 0.0, 5e-12], [1e-16, 0.0, -1e-16]) == pytest.approx(0.0, abs=1e-18)


def test_balance_point_needs_exactly_one_crossing():
    offsets = np.linspace(-20e-12, 20e-12, 5)
    with pytest.raises(BenchError):
        cp.balance_point(offsets, np.full(5, 1e-16))
    with pytest.raises(BenchError):
        cp.balance_point(offsets, [1e-16, -1e-16, 1e-16, -1e-16, -2e-16])


def test_balance_point_of_garbled_input_raises():
    with pytest.raises(BenchError):
        cp.balance_point([0.0, 1e-12], [1e-16])
    with pytest.raises(BenchError):
        cp.balance_point([0.0, 1e-12], [1e-16, np.nan])
    with pytest.raises(BenchError):
        cp.balance_point([1e-12, 0.0], [1e-16, -1e-16])
    with pytest.raises(BenchError):
        cp.balance_point([], [])


# charge runs

class DeckCorner:
    vdd = 0.7
    includes = ""


def test_charge_run_ends_after_its_last_window_or_at_the_given_stop(tmp_path):
    (deck, _, _), (reference, _, _) = cp.charge_job(DeckCorner, tmp_path, 4, np.array([0.0, 5e-12]), 0.5)
    assert f"tstop={reference[-1] + cp.PERIOD - cp.LEAD + 0.1e-9:.6g}" in deck
    (short, _, _), _ = cp.charge_job(DeckCorner, tmp_path, 4, np.array([0.0]), 0.5, stop=8.1e-9)
    assert "tstop=8.1e-09" in short
    assert short.split("tstop=")[0] == deck.split("tstop=")[0]
