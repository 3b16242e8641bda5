"""Oscillator bench figures"""

import numpy as np
import pytest

from jabtick.benches import vco
from jabtick.corner import BenchError

FRACTIONS = np.array([0.3, 0.4, 0.5, 0.6, 0.7])

# Bands in GHz, slowest last. The first pair has a gap but lies above 6.5 GHz.
TABLE = 1e9 * np.array([
    [9.0, 8.8, 8.6, 8.4, 8.2],
    [8.0, 7.8, 7.6, 7.4, 7.2],
    [7.4, 7.1, 6.8, 6.5, 6.2],
    [6.6, 6.4, 6.2, 6.0, 5.8],
    [6.0, 5.8, 5.6, 5.4, 5.2],
])


def ring_waveform(duration=4e-9, step=1e-12, early=4e9, late=6.25e9, switch=1e-9):
    """ck of a ring that runs at early until switch and at late after, with its supply current."""
    time = np.arange(0.0, duration, step)
    phase = np.where(time < switch, early * time, early * switch + late * (time - switch))
    ck = 0.35 + 0.35 * np.sin(2 * np.pi * phase)
    current = -5e-3 - 4e-3 * (ck > 0.35)
    return time, ck, current


# Frequency and power from a waveform

def test_measure_run_reads_the_settled_frequency_and_power():
    time, ck, current = ring_waveform()
    frequency, power = vco.measure_run(time, ck, current, 0.7)
    assert frequency == pytest.approx(6.25e9, rel=1e-4)
    assert power == pytest.approx(0.7 * 7e-3, rel=1e-3)


def test_measure_run_skips_the_start_up_edges():
    time, ck, current = ring_waveform(duration=2.75e-9, early=2e9, switch=2e-9)
    frequency, _ = vco.measure_run(time, ck, current, 0.7, periods=3, settle_edges=4)
    assert frequency == pytest.approx(6.25e9, rel=1e-4)
    with pytest.raises(vco.ShortRun):
        vco.measure_run(time, ck, current, 0.7, periods=4, settle_edges=4)


def test_measure_run_asks_for_a_longer_run_when_short():
    time, ck, current = ring_waveform(duration=2e-9)
    with pytest.raises(vco.ShortRun) as short:
        vco.measure_run(time, ck, current, 0.7, periods=10, settle_edges=4)
    assert short.value.needed > 2e-9


@pytest.mark.parametrize("change", ["nan current", "short current", "positive current", "empty", "backwards"])
def test_measure_run_refuses_garbled_input(change):
    time, ck, current = ring_waveform()
    if change == "nan current":
        current[100] = np.nan
    elif change == "short current":
        current = current[:-1]
    elif change == "positive current":
        current = -current
    elif change == "empty":
        time, ck, current = [], [], []
    else:
        time = time[::-1].copy()
    with pytest.raises(BenchError):
        vco.measure_run(time, ck, current, 0.7)


def stepped_waveform(frequencies, lengths, supplies, step=1e-12):
    """ck and supply current of a ring that runs at each frequency for its length, drawing 1 mA per GHz."""
    bounds = np.concatenate(([0.0], np.cumsum(lengths)))
    time = np.arange(0.0, bounds[-1] + 20e-12, step)
    level = np.clip(np.searchsorted(bounds, time, side="right") - 1, 0, len(lengths) - 1)
    rate = np.asarray(frequencies, float)[level]
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))))
    ck = np.asarray(supplies, float)[level] * (0.5 + 0.5 * np.sin(2 * np.pi * phase))
    return time, ck, -1e-12 * rate


def test_measure_run_reads_each_level_of_a_stepped_run():
    lengths = [4e-9, 4e-9, 5e-9]
    time, ck, current = stepped_waveform([4e9, 5e9, 3e9], lengths, [0.7, 0.7, 0.7])
    bounds = np.cumsum([0.0] + lengths)
    found = [vco.measure_run(time, ck, current, 0.7, periods=5, settle_edges=1, start=bounds[k], stop=bounds[k + 1],
                             settle=0.3e-9)
             for k in range(3)]
    assert [value for value, _ in found] == [pytest.approx(f, rel=1e-4) for f in (4e9, 5e9, 3e9)]
    assert [power for _, power in found] == [pytest.approx(p, rel=1e-3) for p in (2.8e-3, 3.5e-3, 2.1e-3)]


def test_measure_run_asks_for_a_longer_level():
    lengths = [3e-9, 2e-9]
    time, ck, current = stepped_waveform([4e9, 3e9], lengths, [0.7, 0.7])
    with pytest.raises(vco.ShortRun) as short:
        vco.measure_run(time, ck, current, 0.7, periods=5, start=3e-9, stop=5e-9, settle=0.5e-9)
    assert short.value.needed > 2e-9
    assert short.value.period == pytest.approx(1 / 3e9, rel=1e-3)


def test_measure_run_refuses_a_level_outside_the_run():
    time, ck, current = ring_waveform()
    with pytest.raises(BenchError):
        vco.measure_run(time, ck, current, 0.7, start=1e-9, stop=5e-9)


# Level runs

def test_pwl_holds_each_value_and_ramps_into_the_next():
    assert vco.pwl([0.2, 0.3, 0.4], [1e-9, 2e-9, 1e-9], ramp=20e-12) == \
        "PWL(0 0.2 1e-09 0.2 1.02e-09 0.3 3e-09 0.3 3.02e-09 0.4)"


def test_read_plan_measures_every_level(tmp_path):
    plan = vco.Plan(5, [0.21, 0.35, 0.49], [0.7, 0.7, 0.7], [3e-9, 0.6e-9, 0.6e-9], 10)
    plan.slow, plan.fast = 0.25e-9, 0.2e-9
    time, ck, current = stepped_waveform([5e9, 4.6e9, 4.2e9], plan.lengths(), plan.supplies)
    np.savetxt(tmp_path / "vco.txt", np.column_stack([time, ck, time, current]))
    frequencies, powers = vco.read_plan(plan, tmp_path)
    assert frequencies == pytest.approx([5e9, 4.6e9, 4.2e9], rel=1e-4)
    assert powers == pytest.approx([3.5e-3, 3.22e-3, 2.94e-3], rel=1e-3)


def test_read_plan_lengthens_a_short_plan(tmp_path):
    plan = vco.Plan(5, [0.21, 0.35], [0.7, 0.7], [3e-9, 0.6e-9], 10)
    plan.slow, plan.fast = 0.1e-9, 0.1e-9
    time, ck, current = stepped_waveform([5e9, 2e9], plan.lengths(), plan.supplies)
    np.savetxt(tmp_path / "vco.txt", np.column_stack([time, ck, time, current]))
    assert vco.read_plan(plan, tmp_path) is None
    assert plan.slow == pytest.approx(0.5e-9, rel=1e-2)


def test_read_plan_lengthens_a_level_that_did_not_settle(tmp_path):
    # The second level holds its first edges back, as a ring that is slow to restart would
    plan = vco.Plan(5, [0.21, 0.35], [0.7, 0.7], [3e-9, 0.6e-9], 10)
    plan.slow, plan.fast = 0.2e-9, 0.2e-9
    lengths = plan.lengths()
    time, ck, current = stepped_waveform([5e9, 5e9], lengths, plan.supplies)
    ck[(time > lengths[0]) & (time < lengths[0] + 1.5e-9)] = 0.0
    np.savetxt(tmp_path / "vco.txt", np.column_stack([time, ck, time, current]))
    assert vco.read_plan(plan, tmp_path) is None
    assert plan.slow == pytest.approx(0.2e-9)
    assert plan.extra[0] == 0 and plan.extra[1] > 0.5e-9


def test_read_plan_fails_without_data(tmp_path):
    plan = vco.Plan(5, [0.21, 0.35], [0.7, 0.7], [3e-9, 0.6e-9], 10)
    with pytest.raises(BenchError):
        vco.read_plan(plan, tmp_path)


def test_guess_periods_interpolates_between_measured_bands():
    plans = [vco.Plan(band, [0.3], [0.7], [3e-9], 10) for band in (0, 16, 63)]
    vco.guess_periods(plans, {0: (0.1e-9, 0.08e-9), 63: (0.4e-9, 0.3e-9)})
    assert plans[1].slow == pytest.approx(0.1e-9 + 16 / 63 * 0.3e-9)
    assert plans[1].fast == pytest.approx(0.08e-9 + 16 / 63 * 0.22e-9)
    assert plans[0].slow == vco.FIRST_GUESS[0]


def test_guess_periods_keeps_a_seeded_plan():
    plans = [vco.Plan(band, [0.3], [0.7], [3e-9], 10) for band in (16, 17)]
    plans[0].seed(0.2e-9, 0.15e-9)
    vco.guess_periods(plans, {0: (0.1e-9, 0.08e-9), 63: (0.4e-9, 0.3e-9)})
    assert (plans[0].slow, plans[0].fast) == (0.2e-9, 0.15e-9)
    assert plans[1].slow == pytest.approx(0.1e-9 + 17 / 63 * 0.3e-9)


class FakeCorner:
    name, vdd = "tt", 0.7


def fake_runs(rate, calls):
    """A run_plans stand-in whose ring runs at rate(control, supply) Hz at every level."""
    def run_plans(corner, folder, plans):
        calls.extend(plans)
        return [(np.array([rate(c, s) for c, s in zip(plan.controls, plan.supplies)]),
                 np.full(len(plan.controls), 1e-3)) for plan in plans]
    return run_plans


def test_sweep_keeps_the_column_order_it_was_given(monkeypatch):
    calls = []
    monkeypatch.setattr(vco, "run_plans", fake_runs(lambda control, supply: 8e9 - 5e9 * control, calls))
    table = vco.sweep(FakeCorner(), "/nonexistent", bands=[3, 7], fractions=[0.6, 0.4, 0.5])
    assert table[1] == pytest.approx([8e9 - 2.1e9, 8e9 - 1.4e9, 8e9 - 1.75e9])
    assert [plan.band for plan in calls] == [3, 7]
    assert np.all(np.diff(calls[0].controls) > 0)
    vco.sweep_with_power(FakeCorner(), "/nonexistent", bands=[3, 7], fractions=[0.5], periods={7: (2e-10, 1e-10)})
    assert [(plan.slow, plan.fast) for plan in calls[2:] if plan.seeded] == [(2e-10, 1e-10)]


def test_pushing_against_either_reference(monkeypatch):
    # Frequency follows the header's gate drive at 5 GHz/V and the supply itself at 1 GHz/V
    calls = []
    monkeypatch.setattr(vco, "run_plans", fake_runs(lambda c, s: 6e9 + 5e9 * (s - c) + 1e9 * s, calls))
    push = vco.pushing(FakeCorner(), "/nonexistent", 40, 0.5)
    assert push["vss"] == pytest.approx(6e9)
    assert push["vdd"] == pytest.approx(1e9)
    assert calls[0].band == 40 and not calls[0].seeded
    vco.pushing(FakeCorner(), "/nonexistent", 40, 0.5, periods=(0.17e-9, 0.14e-9))
    assert (calls[1].slow, calls[1].fast, calls[1].seeded) == (0.17e-9, 0.14e-9, True)


# Filter rail

LF = """.subckt jt_lf vctrl force0 force1 vdd vss
R1 vctrl zero {rzero*rscale} $ zero
C1 zero {rail} {cbig*cscale} $ integrating capacitor
C2 vctrl {other} {csmall*cscale}
.ends jt_lf
"""


@pytest.mark.parametrize("rail", ["vdd", "vss"])
def test_filter_rail_reads_the_capacitors(rail):
    assert vco.filter_rail(LF.replace("{rail}", rail).replace("{other}", rail)) == rail


@pytest.mark.parametrize("text", [LF.replace("{rail}", "vdd").replace("{other}", "vss"),
                                  LF.replace("{rail}", "zero2").replace("{other}", "zero2"),
                                  LF.replace("C2", "C3").replace("{rail}", "vdd").replace("{other}", "vdd"),
                                  ""])
def test_filter_rail_refuses_a_mixed_or_missing_filter(text):
    with pytest.raises(BenchError):
        vco.filter_rail(text)


# Figures from the frequency table

def test_band_limits():
    assert vco.band_limits(TABLE) == (5.2e9, 9.0e9)


def test_overlap_takes_the_least_pair_inside_the_window():
    # Pairs (1, 2) 2.740%, (2, 3) 6.25% and (3, 4) 3.390% count, and the gap of (0, 1) does not
    assert vco.overlap_pct(TABLE) == pytest.approx(100 * 0.2 / 7.3, rel=1e-9)


def test_overlap_does_not_depend_on_band_order():
    assert vco.overlap_pct(TABLE[::-1]) == pytest.approx(100 * 0.2 / 7.3, rel=1e-9)
    assert vco.overlap_pct(TABLE[2:][::-1]) == pytest.approx(100 * 0.2 / 5.9, rel=1e-9)


def test_overlap_of_a_gap_is_negative():
    gap = 1e9 * np.array([[6.4, 6.3, 6.2, 6.1, 6.0], [5.8, 5.7, 5.6, 5.5, 5.4]])
    assert vco.overlap_pct(gap) == pytest.approx(-100 * 0.2 / 5.9, rel=1e-9)


def test_overlap_sees_a_band_that_runs_faster_than_its_lower_code():
    swapped = 1e9 * np.array([[5.8, 5.7, 5.6, 5.5, 5.4], [6.4, 6.3, 6.2, 6.1, 6.0]])
    assert vco.overlap_pct(swapped) == pytest.approx(-100 * 0.2 / 5.9, rel=1e-9)


def test_overlap_needs_a_pair_in_the_window():
    with pytest.raises(BenchError):
        vco.overlap_pct(TABLE[:2])


def test_tuning_is_from_0p3_to_0p7_over_the_mean():
    tuning = vco.tuning_pct(TABLE, FRACTIONS)
    assert tuning[2] == pytest.approx(100 * 1.2 / 6.8)
    assert tuning[4] == pytest.approx(100 * 0.8 / 5.6)
    assert tuning.min() == pytest.approx(100 * 0.8 / 8.6)


def test_tuning_of_a_band_that_rises_with_vctrl_is_negative():
    rising = TABLE[:, ::-1]
    assert vco.tuning_pct(rising, FRACTIONS).max() == pytest.approx(-100 * 0.8 / 8.6)


def test_local_gain_by_central_difference():
    band = 1e9 * np.array([7.0, 6.8, 6.5, 6.1, 5.6])
    assert vco.local_gain(FRACTIONS, band, 0.7, 0.4) == pytest.approx(-0.5e9 / 0.14)
    assert vco.local_gain(FRACTIONS, band, 0.7, 0.5) == pytest.approx(-0.7e9 / 0.14)
    assert vco.local_gain(FRACTIONS, band, 0.7, 0.6) == pytest.approx(-0.9e9 / 0.14)


@pytest.mark.parametrize("at", [0.3, 0.7, 0.45])
def test_local_gain_needs_neighbours_on_both_sides(at):
    with pytest.raises(BenchError):
        vco.local_gain(FRACTIONS, TABLE[2], 0.7, at)


def test_choose_band_nearest_half_vdd_in_either_order():
    rows = 1e9 * np.array([[7.0, 6.8, 6.6, 6.4, 6.2], [6.9, 6.6, 6.3, 6.0, 5.7], [6.0, 5.9, 5.8, 5.7, 5.6]])
    band, point = vco.choose_band(rows, FRACTIONS, 6.45e9)
    assert (band, point) == (1, pytest.approx(0.45))
    band, point = vco.choose_band(rows[[1, 0, 2]], FRACTIONS, 6.45e9)
    assert (band, point) == (0, pytest.approx(0.45))
    assert vco.hold_fraction(FRACTIONS, rows[0], 6.45e9) == pytest.approx(0.575)


def test_choose_band_fails_when_no_band_holds_the_target():
    with pytest.raises(BenchError):
        vco.choose_band(TABLE, FRACTIONS, 10e9)


def test_power_at_the_point_nearest_6p5_ghz():
    powers = np.arange(TABLE.size, dtype=float).reshape(TABLE.shape) * 1e-3
    # 6.5 GHz sits exactly in band 2 at 0.6 VDD
    assert vco.nearest_power(TABLE, powers) == pytest.approx(powers[2, 3])


# Gain band from the coarse sweep

def linear_band(band, fraction, shift=0):
    # 6.45 GHz is held nearest 0.5 VDD by band 44 - shift, at 0.475 VDD
    return 14e9 - 0.15e9 * (band + shift) - 2e9 * fraction


def fake_gain_sweep(calls, shift=0, seeds=None):
    def sweep_with_power(corner, folder, bands, fractions, periods):
        calls.append(list(bands))
        if seeds is not None:
            seeds.update(periods)
        table = np.array([[linear_band(band, fraction, shift) for fraction in fractions] for band in bands])
        return table, table * 1e-12
    return sweep_with_power


def coarse_table(misled=None, shift=0):
    """The sweep's table, whose middle level puts band misled at 6.45 GHz as a bowed curve can."""
    table = np.array([[linear_band(band, fraction, shift) for fraction in vco.FRACTIONS] for band in range(64)])
    if misled is not None:
        table[misled, 1] = 6.45e9
    return table


@pytest.mark.parametrize("misled, runs", [(None, [[43, 44, 45]]), (41, [[40, 41, 42], [43], [44], [45]]),
                                          (46, [[45, 46, 47], [44], [43]])])
def test_gain_band_walks_to_the_band_nearest_half_vdd(monkeypatch, misled, runs):
    calls = []
    monkeypatch.setattr(vco, "sweep_with_power", fake_gain_sweep(calls))
    band, point, bands, rows, powers = vco.gain_band(FakeCorner(), "/nonexistent", coarse_table(misled))
    assert (band, point) == (44, pytest.approx(0.475))
    assert calls == runs
    assert bands == sorted(code for run in runs for code in run)
    assert rows[bands.index(44)] == pytest.approx([linear_band(44, value) for value in vco.GAIN_FRACTIONS])
    assert powers.shape == rows.shape == (len(bands), len(vco.GAIN_FRACTIONS))


def test_gain_band_starts_each_run_from_the_sweep(monkeypatch):
    seeds = {}
    monkeypatch.setattr(vco, "sweep_with_power", fake_gain_sweep([], seeds=seeds))
    table = coarse_table()
    vco.gain_band(FakeCorner(), "/nonexistent", table)
    assert sorted(seeds) == [43, 44, 45]
    assert seeds[44] == pytest.approx((1 / linear_band(44, 0.7), 1 / linear_band(44, 0.3)))


def test_gain_band_stops_at_the_end_band(monkeypatch):
    calls = []
    monkeypatch.setattr(vco, "sweep_with_power", fake_gain_sweep(calls, shift=-20))
    band, point, *_ = vco.gain_band(FakeCorner(), "/nonexistent", coarse_table(shift=-20))
    assert (band, point) == (63, pytest.approx(0.55))
    assert calls == [[62, 63]]


def test_gain_band_fails_when_no_band_holds_the_target(monkeypatch):
    monkeypatch.setattr(vco, "sweep_with_power", fake_gain_sweep([]))
    with pytest.raises(BenchError):
        vco.gain_band(FakeCorner(), "/nonexistent", coarse_table(shift=-100))


# Missing and garbled tables

@pytest.mark.parametrize("table", [np.zeros((0, 5)), np.ones(5), [[6e9, np.nan, 5e9, 4e9, 3e9]], [[6e9, 0.0, 5e9, 4e9, 3e9]]])
def test_garbled_tables_fail(table):
    with pytest.raises(BenchError):
        vco.band_limits(table)


def test_tuning_needs_matching_fractions():
    with pytest.raises(BenchError):
        vco.tuning_pct(TABLE, FRACTIONS[:4])
    with pytest.raises(BenchError):
        vco.tuning_pct(TABLE[:, :4], FRACTIONS[:4])


def test_power_table_must_match():
    with pytest.raises(BenchError):
        vco.nearest_power(TABLE, np.ones((2, 5)))


def test_missing_deck_template_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(vco, "TEMPLATE", tmp_path / "missing.sp")
    with pytest.raises(BenchError):
        vco.deck(None, 0, [0.35], [0.7], [6e-9], 2e-12)


# Band bracket for the preset

def fake_sweep(calls):
    def sweep(corner, folder, bands, fractions):
        calls.append(list(bands))
        return np.array([[14e9 - 0.15e9 * band for _ in fractions] for band in bands])
    return sweep


@pytest.mark.parametrize("target, band", [(6.45e9, 50), (6.5e9, 50), (13.9e9, 0), (20e9, 0), (4.55e9, 63), (1e9, 63)])
def test_bracket_band_finds_the_band_at_or_above_the_target(monkeypatch, target, band):
    calls = []
    monkeypatch.setattr(vco, "sweep", fake_sweep(calls))
    assert vco.bracket_band(None, "/nonexistent", target) == band
    assert sum(len(probe) for probe in calls) <= 16
    assert all(len(set(probe)) == len(probe) for probe in calls)


# Second ring start

class DeckCorner:
    includes = ""


def fake_spice_run(logs, decks):
    """A spice.run stand-in that writes each log of logs in turn and fails unless the log says it ran."""
    def run(text, folder, name, minutes=30):
        decks.append(text)
        log = logs[len(decks) - 1]
        (folder / f"{name}.log").write_text(log)
        if "ran" not in log:
            raise BenchError(f"ngspice on {name} exited with 1")
        return log
    return run


def deck_text():
    return vco.deck(DeckCorner(), 5, [0.21, 0.35], [0.7, 0.7], [1e-9, 1e-9], 1e-12)


def test_deck_starts_the_ring_near_its_running_mean():
    text = deck_text()
    assert ".param ring1_start=0.38 ring2_start=0.44 ring3_start=0.41\n" in text
    assert "v(xvco.ring3)={ring3_start*vdd}" in text


def test_a_run_stopped_at_its_first_time_point_runs_again_from_the_second_start(monkeypatch, tmp_path):
    decks = []
    stopped = "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"xvco.vring\"\n"
    monkeypatch.setattr(vco.spice, "run", fake_spice_run([stopped, "ran"], decks))
    assert vco.run_either_start(deck_text(), tmp_path, "b05_run0") == "ran"
    assert "ring1_start=0.38 ring2_start=0.44 ring3_start=0.41" in decks[0]
    assert ".param ring1_start=0.3 ring2_start=0.5 ring3_start=0.4\n" in decks[1]
    assert decks[1].replace("0.3 ring2_start=0.5 ring3_start=0.4", "0.38 ring2_start=0.44 ring3_start=0.41") == decks[0]


def test_a_run_that_stops_later_is_not_run_again(monkeypatch, tmp_path):
    decks = []
    later = "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1e-20: trouble with node \"ck\"\n"
    monkeypatch.setattr(vco.spice, "run", fake_spice_run([later, "ran"], decks))
    with pytest.raises(BenchError):
        vco.run_either_start(deck_text(), tmp_path, "b05_run0")
    assert len(decks) == 1


def test_a_second_start_that_stops_fails(monkeypatch, tmp_path):
    decks = []
    stopped = "Timestep too small; initial timepoint: trouble with node \"xvco.tap\"\n"
    monkeypatch.setattr(vco.spice, "run", fake_spice_run([stopped, stopped], decks))
    with pytest.raises(BenchError):
        vco.run_either_start(deck_text(), tmp_path, "b05_run0")
    assert len(decks) == 2


def test_a_deck_without_the_ring_start_fails(monkeypatch, tmp_path):
    decks = []
    stopped = "Timestep too small; initial timepoint: trouble with node \"xvco.tap\"\n"
    monkeypatch.setattr(vco.spice, "run", fake_spice_run([stopped, "ran"], decks))
    with pytest.raises(BenchError, match="ring start"):
        vco.run_either_start(deck_text().replace("ring1_start=0.38", "ring1_start=0.5"), tmp_path, "b05_run0")
