"""Divider bench measurements."""

import numpy as np
import pytest

from jabtick.benches import mmd
from jabtick.corner import BenchError

PERIOD = 1 / 7.5e9


def clock(count, period=PERIOD):
    return np.arange(count) * period


# retime margins

def test_margins_from_known_delay():
    data = np.array([3, 11, 19]) * PERIOD + 40e-12
    setup, hold = mmd.retime_margins(clock(30), data)
    assert setup == pytest.approx(PERIOD - 40e-12, abs=1e-15)
    assert hold == pytest.approx(40e-12, abs=1e-15)


def test_margins_take_the_worst_in_either_order():
    early = np.array([3]) * PERIOD + 35e-12
    late = np.array([9]) * PERIOD + 90e-12
    for data in (np.concatenate([early, late]), np.concatenate([late, early + 10 * PERIOD])):
        setup, hold = mmd.retime_margins(clock(40), np.sort(data))
        assert setup == pytest.approx(PERIOD - 90e-12, abs=1e-15)
        assert hold == pytest.approx(35e-12, abs=1e-15)


def test_margins_need_data_inside_the_clock():
    with pytest.raises(BenchError):
        mmd.retime_margins(clock(10), [20 * PERIOD, 21 * PERIOD])


@pytest.mark.parametrize("edges", [[], [1e-9], [2e-9, 1e-9, 3e-9], [0, np.nan, 1e-9]])
def test_garbled_edges_raise(edges):
    with pytest.raises(BenchError):
        mmd.retime_margins(edges, [1e-9, 2e-9])
    with pytest.raises(BenchError):
        mmd.retime_margins(clock(30), edges)
    with pytest.raises(BenchError):
        mmd.high_low(edges, [1e-9, 2e-9])


# high and low times

def test_high_low_known():
    rising = np.array([0, 25, 50, 75]) * PERIOD
    falling = rising + 8 * PERIOD
    high, low = mmd.high_low(rising, falling)
    assert high == pytest.approx(8 * PERIOD)
    assert low == pytest.approx(17 * PERIOD)


def test_high_low_not_swapped_and_worst_in_either_order():
    rising = np.array([0, 25, 50]) * PERIOD
    short_first = rising + np.array([8, 9, 10]) * PERIOD
    short_last = rising + np.array([10, 9, 8]) * PERIOD
    assert mmd.high_low(rising, short_first)[0] == pytest.approx(8 * PERIOD)
    assert mmd.high_low(rising, short_last)[0] == pytest.approx(8 * PERIOD)
    assert mmd.high_low(rising, short_first)[1] == pytest.approx(16 * PERIOD)
    assert mmd.high_low(rising, short_last)[1] == pytest.approx(15 * PERIOD)


def test_high_low_missing_raises():
    with pytest.raises(BenchError):
        mmd.high_low([0, 1e-9], [])


# commanded modulus

def test_commanded_reads_each_bit():
    time = np.linspace(0, 10e-9, 1001)
    edges = np.array([1e-9, 4e-9, 7e-9])
    late = time > 4.05e-9
    bits = [np.where(late, 0.0, 0.7), np.where(late, 0.7, 0.0), np.zeros_like(time), np.full_like(time, 0.7)]
    assert list(mmd.commanded(time, bits, 0.7, edges)) == [25, 26]


def test_commanded_between_levels_raises():
    time = np.linspace(0, 10e-9, 101)
    bits = [np.full_like(time, 0.35)] * 4
    with pytest.raises(BenchError):
        mmd.commanded(time, bits, 0.7, [1e-9, 4e-9])


# whole run from a table

def synthetic_run(moduli, vdd=0.7, p_delay=20e-12, drop=None, extra=None):
    """Table of a run whose div_r rises 0.15 periods after the clock edge that ends each period.

    div changes 0.6 periods after a clock edge and both stay high for 8 periods. p takes the modulus of
    each period p_delay after the div_r edge that opens it. drop removes the clock pulse that starts at
    that clock edge, and extra adds a narrow pulse in the low phase after that clock edge.
    """
    starts = 4 + np.concatenate([[0], np.cumsum(moduli)])
    time = np.arange(0, (starts[-1] + 4) * PERIOD, PERIOD / 40)
    phase = time / PERIOD
    high = (phase % 1) < 0.5
    if drop is not None:
        high &= np.floor(phase) != drop
    if extra is not None:
        high |= (phase >= extra + 0.7) & (phase < extra + 0.8)
    ck = np.where(high, vdd, 0.0)
    div = np.zeros_like(time)
    div_r = np.zeros_like(time)
    for start in starts:
        div[(phase >= start - 0.4) & (phase < start + 7.6)] = vdd
        div_r[(phase >= start + 0.15) & (phase < start + 8.15)] = vdd
    edges = starts * PERIOD + 0.15 * PERIOD + p_delay
    period = np.clip(np.searchsorted(edges, time, "right") - 1, 0, len(moduli) - 1)
    commanded = np.asarray(moduli)[period]
    bits = [vdd * ((commanded - 16) >> bit & 1) for bit in range(4)]
    idd = np.full_like(time, -1e-3)
    return np.column_stack([time, ck, div, div_r, *bits, idd])


def planned_run(delay=10e-12):
    """Moduli of a whole run: the first period, which the bench skips, one lead period and the plan."""
    return [16, 16, *mmd.sequence(delay)]


def test_evaluate_synthetic_run():
    moduli = planned_run()
    figures = mmd.evaluate(synthetic_run(moduli), 0.7, 7.5e9, 10e-12)
    assert figures["errors"] == 0
    assert figures["periods"] == len(moduli) - 1
    assert list(figures["counts"]) == moduli[1:]
    assert figures["high"] == pytest.approx(8 * PERIOD, abs=PERIOD / 20)
    assert figures["low"] == pytest.approx(8 * PERIOD, abs=PERIOD / 20)
    assert figures["setup"] == pytest.approx(0.4 * PERIOD, abs=PERIOD / 20)
    assert figures["hold"] == pytest.approx(0.6 * PERIOD, abs=PERIOD / 20)
    assert figures["p_delay"] == pytest.approx((20e-12, 20e-12), abs=PERIOD / 20)


def test_evaluate_finds_a_swallowed_period():
    moduli = planned_run()
    middle = 4 + sum(moduli[:10]) + 5
    figures = mmd.evaluate(synthetic_run(moduli, drop=middle), 0.7, 7.5e9, 10e-12)
    assert figures["errors"] == 1


def test_evaluate_finds_an_extra_edge():
    moduli = planned_run(60e-12)
    middle = 4 + sum(moduli[:12]) + 5
    figures = mmd.evaluate(synthetic_run(moduli, extra=middle), 0.7, 7.5e9, 60e-12)
    assert figures["errors"] == 1


def test_evaluate_measures_power_in_its_run_alone():
    figures = mmd.evaluate(synthetic_run(planned_run()), 0.7, 7.5e9, 10e-12)
    assert figures["power"] == pytest.approx(0.7e-3, rel=1e-3)
    assert "power" not in mmd.evaluate(synthetic_run(planned_run(60e-12)), 0.7, 7.5e9, 60e-12)


def test_evaluate_refuses_a_run_without_the_plan():
    moduli = planned_run()
    moduli[5] = 31
    with pytest.raises(BenchError):
        mmd.evaluate(synthetic_run(moduli), 0.7, 7.5e9, 10e-12)


def test_evaluate_refuses_a_plan_without_a_lead_period():
    with pytest.raises(BenchError):
        mmd.evaluate(synthetic_run([16, *mmd.sequence(10e-12)]), 0.7, 7.5e9, 10e-12)


def test_evaluate_refuses_a_short_run():
    table = synthetic_run(planned_run())
    with pytest.raises(BenchError):
        mmd.evaluate(table[: len(table) // 2], 0.7, 7.5e9, 10e-12)


# run plan

def test_plan_covers_every_modulus_at_the_top_frequency_with_both_timings():
    # The static latches make 7.5 GHz the worst case of every judged figure, so it runs alone.
    assert sorted(mmd.runs()) == [(7.5e9, 10e-12), (7.5e9, 60e-12)]
    counted = [modulus for _, delay in mmd.runs() for modulus in mmd.sequence(delay)]
    for modulus in range(16, 32):
        assert counted.count(modulus) >= 2


def test_plan_toggles_at_both_delays():
    for delay, toggles in ((10e-12, [[20, 21] * 2, [25, 26]]), (60e-12, [[23, 24] * 2, [25, 26]])):
        moduli = list(mmd.sequence(delay))
        for toggle in toggles:
            assert mmd.locate(moduli, toggle) >= 0


def test_state_table_sets_p0_first_and_holds_the_last_state_with_done():
    lines = mmd.state_table([16, 17, 31, 25]).splitlines()
    assert lines[0].startswith("* generated by jabtick.benches.mmd")
    assert lines[1:] == ["0 0s 0s 0s 0s 0s -> 1", "1 1s 0s 0s 0s 0s -> 2", "2 1s 1s 1s 1s 0s -> 3",
                         "3 1s 0s 0s 1s 0s -> 4", "4 1s 0s 0s 1s 1s -> 4"]


def test_deck_stops_when_done_rises():
    text = mmd.deck((mmd.spice.ROOT / "bench" / "mmd.sp").read_text(), "", 7.5e9, 10e-12)
    control = text.split(".control")[1]
    assert control.index("stop when v(done)") < control.index("run")
    assert "asequence null div_d null [q0 q1 q2 q3 q4] sequence" in text
    assert "adone [q4] [done] bridge_done" in text
    saved = next(line for line in text.splitlines() if line.startswith(".save"))
    assert "v(done)" in saved.split()


@pytest.mark.parametrize("moduli", [[], [15], [16, 32]])
def test_state_table_refuses_moduli_out_of_range(moduli):
    with pytest.raises(BenchError):
        mmd.state_table(moduli)


def test_locate_finds_the_plan():
    assert mmd.locate([16, 16, 20, 21, 20, 21, 21], [20, 21, 20, 21]) == 2
    assert mmd.locate(np.array([20, 21, 20, 21]), [20, 21, 20, 21]) == 0


@pytest.mark.parametrize("moduli, planned", [([16, 20, 21, 21], [20, 21, 20]), ([20, 21], [20, 21, 20]),
                                             ([16, 16], [])])
def test_locate_refuses_a_missing_plan(moduli, planned):
    with pytest.raises(BenchError):
        mmd.locate(moduli, planned)


# p timing

def test_p_delays_known_and_in_either_order():
    time = np.linspace(0, 4e-9, 4001)
    rising = np.array([1e-9, 2e-9, 3e-9])
    early = np.where(time > 1.0205e-9, 0.7, 0.0)
    late = np.where(time > 2.0505e-9, 0.7, 0.0)
    zero = np.zeros_like(time)
    for bits in ([early, late, zero, zero], [zero, zero, late, early]):
        shortest, longest = mmd.p_delays(time, bits, 0.7, rising)
        assert shortest == pytest.approx(20.5e-12, abs=1e-13)
        assert longest == pytest.approx(50.5e-12, abs=1e-13)


def test_p_delays_ignore_changes_before_the_first_edge():
    time = np.linspace(0, 4e-9, 4001)
    start = np.where(time > 0.5005e-9, 0.7, 0.0)
    change = np.where(time > 1.0305e-9, 0.0, 0.7)
    zero = np.zeros_like(time)
    assert mmd.p_delays(time, [start * (change > 0), zero, zero, zero], 0.7, [1e-9, 2e-9]) == \
        pytest.approx((30.5e-12, 30.5e-12), abs=1e-13)


def test_p_delays_need_a_change():
    time = np.linspace(0, 4e-9, 401)
    with pytest.raises(BenchError):
        mmd.p_delays(time, [np.zeros_like(time)] * 4, 0.7, [1e-9, 2e-9])


# power over the periods of one modulus

def test_period_power_weights_periods_by_length():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where(time < 1e-9, -1e-3, np.where(time < 3e-9, -2e-3, -5e-3))
    power = mmd.period_power(time, current, 0.7, [0, 1e-9, 3e-9, 4e-9], [25, 25, 20], 25)
    assert power == pytest.approx((0.7e-3 * 1 + 1.4e-3 * 2) / 3, rel=2e-3)
    assert mmd.period_power(time, current, 0.7, [0, 1e-9, 3e-9, 4e-9], [20, 26, 25], 25) == \
        pytest.approx(3.5e-3, rel=2e-3)


@pytest.mark.parametrize("moduli", [[20, 26, 24], [25, 25]])
def test_period_power_refuses_missing_periods(moduli):
    time = np.linspace(0, 4e-9, 401)
    with pytest.raises(BenchError):
        mmd.period_power(time, np.full_like(time, -1e-3), 0.7, [0, 1e-9, 3e-9, 4e-9], moduli, 25)


# figures over the runs

def test_combine_adds_errors_and_takes_the_worst_in_either_order():
    one = {"errors": 1, "setup": 50e-12, "hold": 70e-12, "high": 1.1e-9, "low": 1.3e-9, "power": 2e-5}
    two = {"errors": 2, "setup": 60e-12, "hold": 65e-12, "high": 1.2e-9, "low": 1.0e-9}
    for results in ([one, two], [two, one]):
        figures = mmd.combine(results)
        assert figures["count_errors"] == 3
        assert figures["setup_min_ps"] == pytest.approx(50)
        assert figures["hold_min_ps"] == pytest.approx(65)
        assert figures["high_min_ps"] == pytest.approx(1100)
        assert figures["low_min_ps"] == pytest.approx(1000)
        assert figures["power_mw"] == pytest.approx(0.02)


@pytest.mark.parametrize("powers", [[], [2e-5, 3e-5]])
def test_combine_needs_exactly_one_power(powers):
    results = [{"errors": 0, "setup": 5e-11, "hold": 5e-11, "high": 1e-9, "low": 1e-9} for _ in range(2)]
    for figures, power in zip(results, powers):
        figures["power"] = power
    with pytest.raises(BenchError):
        mmd.combine(results)


def test_combine_needs_a_run():
    with pytest.raises(BenchError):
        mmd.combine([])


def test_missing_table_raises(tmp_path):
    from jabtick import spice
    with pytest.raises(BenchError):
        spice.read_table(tmp_path / "mmd.txt", len(mmd.COLUMNS))


class FakeCorner:
    includes = ""


def failing_run(message, calls):
    """A spice.run stand-in that writes message to the log and fails at every step limit but the last."""
    def run(deck, folder, name, minutes=30):
        step = float(deck.split("tstep=")[1].split()[0])
        calls.append(step)
        if step > mmd.STEPS[-1]:
            (folder / f"{name}.log").write_text(message)
            raise BenchError("ngspice failed")
        return "ran"
    return run


def test_simulate_runs_again_at_the_finer_step(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(mmd.spice, "run", failing_run("doAnalyses: TRAN:  Timestep too small", calls))
    monkeypatch.setattr(mmd.spice, "progress", print)
    assert mmd.simulate("* title\nbody\n", FakeCorner(), 6.5e9, 10e-12, tmp_path) == "ran"
    assert calls == list(mmd.STEPS)


def test_simulate_passes_other_failures_on(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(mmd.spice, "run", failing_run("Error: unknown subckt", calls))
    with pytest.raises(BenchError):
        mmd.simulate("* title\nbody\n", FakeCorner(), 6.5e9, 10e-12, tmp_path)
    assert calls == [mmd.STEPS[0]]
