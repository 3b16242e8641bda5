"""DTC bench measurements."""

import re
from pathlib import Path

import numpy as np
import pytest

from jabtick import measure
from jabtick.benches import dtc
from jabtick.corner import BenchError, Corner

CODES = np.arange(128)
CENTRE = 63.5
VARIANCE = (128 ** 2 - 1) / 12
LSB = 3e-12
OFFSET = 650e-12
VDD = 0.7


def bow(inl):
    """A parabola orthogonal to the best-fit line over codes 0 to 127, with the given largest deviation."""
    shape = (CODES - CENTRE) ** 2 - VARIANCE
    return inl * shape / np.max(np.abs(shape))


def pattern(first, second):
    """Spikes orthogonal to any straight line: +-first at codes 10, 40, 87 and 117, +-second at codes 20, 50, 77 and 107."""
    values = np.zeros(CODES.size)
    values[[10, 117]], values[[40, 87]] = first, -first
    values[[20, 107]], values[[50, 77]] = -second, second
    return values


def pulses(time, rise_delay, fall_delay, first=0.1e-9, period=4e-9, edge=30e-12):
    """A 50% square wave with linear edges, delayed by one amount on rising and another on falling edges."""
    points, levels = [0.0], [0.0]
    for k in range(int(time[-1] / period) + 2):
        start = first + k * period
        for at, low, high in ((start + rise_delay, 0, VDD), (start + period / 2 + fall_delay, VDD, 0)):
            points += [at, at + edge]
            levels += [low, high]
    return np.interp(time, points, levels)


def waveforms(rise_delay, fall_delay, stop=8.2e-9):
    time = np.arange(0, stop, 1e-12)
    return time, pulses(time, 0, 0), pulses(time, rise_delay, fall_delay)


# check the fit and figures

def test_fit_returns_line_and_bow():
    print("fitting a line with a 0.5 ps bow")
    lsb, offset, inl = dtc.fit(CODES, OFFSET + LSB * CODES + bow(0.5e-12))
    assert lsb == pytest.approx(LSB, rel=1e-9)
    assert offset == pytest.approx(OFFSET, rel=1e-9)
    assert inl == pytest.approx(0.5e-12, rel=1e-6)


def test_fit_ignores_code_order():
    print("fitting a shuffled table")
    order = np.random.default_rng(7).permutation(CODES.size)
    delays = OFFSET + LSB * CODES + bow(0.4e-12)
    assert dtc.fit(CODES[order], delays[order]) == pytest.approx(dtc.fit(CODES, delays), rel=1e-9)


def test_figures_of_known_table():
    print("figures of a line with a 0.6 ps bow")
    delays = OFFSET + LSB * CODES + bow(0.6e-12)
    result = dtc.figures(CODES, delays)
    assert result["lsb_ps"] == pytest.approx(3.0, rel=1e-9)
    assert result["inl_ps"] == pytest.approx(0.6, rel=1e-6)
    assert result["range_ps"] == pytest.approx((delays[-1] - delays[0]) * 1e12, rel=1e-9)
    assert result["range_ps"] == pytest.approx(381.0, rel=1e-9)
    assert result["offset_ps"] == pytest.approx(delays[0] * 1e12, rel=1e-9)


def test_reversed_table_gives_negative_gain_and_range():
    print("figures of a table whose delay falls with code")
    delays = OFFSET + 127 * LSB - LSB * CODES + bow(0.3e-12)
    result = dtc.figures(CODES, delays)
    assert result["lsb_ps"] == pytest.approx(-3.0, rel=1e-9)
    assert result["range_ps"] == pytest.approx(-381.0, rel=1e-9)
    assert result["inl_ps"] == pytest.approx(0.3, rel=1e-6)


def test_double_gain_doubles_lsb_and_range():
    print("figures at twice the gain")
    single = dtc.figures(CODES, OFFSET + LSB * CODES)
    double = dtc.figures(CODES, OFFSET + 2 * LSB * CODES)
    assert double["lsb_ps"] == pytest.approx(2 * single["lsb_ps"], rel=1e-9)
    assert double["range_ps"] == pytest.approx(762.0, rel=1e-9)
    assert double["inl_ps"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.3e-12, 0.5e-12), (0.5e-12, 0.3e-12)])
def test_inl_and_dnl_take_largest_magnitude(first, second):
    print(f"worst INL and DNL with spikes of {first * 1e12:.1f} ps and then {second * 1e12:.1f} ps")
    result = dtc.figures(CODES, OFFSET + LSB * CODES + pattern(first, second))
    assert result["inl_ps"] == pytest.approx(0.5, rel=1e-6)
    assert result["dnl_ps"] == pytest.approx(0.5, rel=1e-6)
    assert result["lsb_ps"] == pytest.approx(3.0, rel=1e-9)


def test_dnl_of_single_step():
    print("DNL of a 2 ps step at the MSB")
    step = 2e-12
    delays = OFFSET + LSB * CODES + np.where(CODES >= 64, step, 0)
    result = dtc.figures(CODES, delays)
    # A step at the middle raises the fitted gain by 16 / 1365.25 of the step
    assert result["dnl_ps"] == pytest.approx(2 * (1 - 16 / VARIANCE), rel=1e-6)
    assert result["lsb_ps"] == pytest.approx(3 + 2 * 16 / VARIANCE, rel=1e-9)


@pytest.mark.parametrize("codes, delays", [
    (CODES, OFFSET + LSB * CODES[:-1]),
    (CODES, np.where(CODES == 50, np.nan, OFFSET + LSB * CODES)),
    (np.array([0, 1]), np.array([1e-12, 2e-12])),
    (np.array([0, 5, 5, 127]), np.array([1e-12, 2e-12, 2e-12, 3e-12])),
])
def test_fit_rejects_bad_table(codes, delays):
    print("fitting a table that is short, garbled or repeats a code")
    with pytest.raises(BenchError):
        dtc.fit(codes, delays)


def test_figures_need_both_end_codes():
    print("figures of a table without code 127")
    with pytest.raises(BenchError):
        dtc.figures(CODES[:-1], OFFSET + LSB * CODES[:-1])


# check edge pairing

def sweep_waves(delays, period=4e-9, first=0.1e-9, edge=30e-12, tail=0.1e-9, step=1e-12, falls=None):
    """ref and out of a sweep whose output follows each rising edge of ref by its own delay, and each falling
    edge by its own delay in falls or else the same, stopped just after the last rising edge of ref."""
    stop = first + (len(delays) - 1) * period + tail
    time = np.arange(0, stop, step)
    ref = pulses(time, 0, 0, first, period, edge)
    points, levels = [0.0], [0.0]
    for k, (delay, fall) in enumerate(zip(delays, delays if falls is None else falls)):
        start = first + k * period
        for at, low, high in ((start + delay, 0, VDD), (start + period / 2 + fall, VDD, 0)):
            points += [at, at + edge]
            levels += [low, high]
    return time, ref, np.interp(time, points, levels)


def test_edge_delays_follow_each_period():
    delays = [700e-12, 1300e-12, 450e-12, 900e-12]
    print(f"edge delays of {len(delays)} periods")
    time, ref, out = sweep_waves(delays)
    assert dtc.edge_delays(time, ref, out, VDD / 2) == pytest.approx(delays[:-1], abs=0.01e-12)


def test_edge_delays_close_the_last_period_at_the_end():
    delays = [700e-12, 1300e-12, 450e-12, 900e-12]
    time, ref, out = sweep_waves(delays + [600e-12])
    end = 0.1e-9 + 3 * 4e-9 + 1.0e-9
    inside = time <= end
    found = dtc.edge_delays(time[inside], ref[inside], out[inside], VDD / 2, end)
    print(f"# {len(found)} delays with the last period closed at {end * 1e9:.1f} ns")
    assert found == pytest.approx(delays, abs=0.01e-12)
    with pytest.raises(BenchError):
        dtc.edge_delays(time[inside], ref[inside], out[inside], VDD / 2, 0.1e-9 + 3 * 4e-9 + 0.5e-9)
    with pytest.raises(BenchError):
        dtc.edge_delays(time[inside], ref[inside], out[inside], VDD / 2, 12e-9)


@pytest.mark.parametrize("rise, fall", [(700e-12, 900e-12), (900e-12, 700e-12)])
def test_edge_delays_take_rising_edge(rise, fall):
    print(f"edge delays with {rise * 1e12:.0f} ps rising and {fall * 1e12:.0f} ps falling")
    time, ref, out = waveforms(rise, fall, stop=8.0e-9)
    assert dtc.edge_delays(time, ref, out, VDD / 2) == pytest.approx([rise], abs=0.01e-12)


def test_edge_delays_reject_inverted_output():
    print("edge delays of an output that falls on the rising edge")
    time, ref, out = waveforms(700e-12, 700e-12)
    with pytest.raises(BenchError):
        dtc.edge_delays(time, ref, VDD - out, VDD / 2)


def test_edge_delays_reject_swapped_signals():
    print("edge delays with ref and out exchanged")
    time, ref, out = waveforms(700e-12, 700e-12)
    with pytest.raises(BenchError):
        dtc.edge_delays(time, out, ref, VDD / 2)


def test_edge_delays_reject_delay_over_period():
    print("edge delays longer than a reference period")
    time, ref, out = waveforms(4.2e-9, 4.2e-9, stop=12e-9)
    with pytest.raises(BenchError):
        dtc.edge_delays(time, ref, out, VDD / 2)


def test_edge_delays_reject_missing_and_extra_edges():
    print("edge delays with a period that has no output edge, then one with two")
    time, ref, out = sweep_waves([700e-12] * 4)
    missing = np.where((time > 4.1e-9) & (time < 8.1e-9), 0.0, out)
    with pytest.raises(BenchError, match="period 1"):
        dtc.edge_delays(time, ref, missing, VDD / 2)
    extra = np.where((time > 5.5e-9) & (time < 5.6e-9), VDD, np.where((time > 5.6e-9) & (time < 5.7e-9), 0, out))
    with pytest.raises(BenchError, match="2 times"):
        dtc.edge_delays(time, ref, extra, VDD / 2)
    with pytest.raises(BenchError):
        dtc.edge_delays(time[:2000], ref[:2000], out[:2000], VDD / 2)


# crossing times

def curved_edges(step, starts=(100.3e-12, 301.1e-12), width=8e-12):
    """A signal that rises as 1 - exp(-x^2) from each start and drops back 60 ps later, sampled at step."""
    time = np.arange(0, 400e-12, step)
    value = np.zeros_like(time)
    for start in starts:
        x = np.clip((time - start) / width, 0, None)
        value = np.where((time > start) & (time < start + 60e-12), VDD * (1 - np.exp(-x * x)), value)
    crossings = np.array(starts) + width * np.sqrt(np.log(2))
    return time, value, crossings


def test_rising_crossings_follow_a_curved_edge_between_coarse_samples():
    print("crossings of curved rising edges sampled every 2.5 ps")
    time, value, crossings = curved_edges(2.5e-12)
    found = dtc.rising_crossings(time, value, VDD / 2)
    straight = measure.crossings(time, value, VDD / 2)
    assert found == pytest.approx(crossings, abs=0.01e-12)
    assert np.all(np.abs(found - crossings) < np.abs(straight - crossings))


def test_rising_crossings_keep_the_line_at_the_ends_of_a_run():
    time, value, _ = curved_edges(2.5e-12)
    first = int(np.flatnonzero(value >= VDD / 2)[0])
    cut = slice(first - 1, None)
    assert dtc.rising_crossings(time[cut], value[cut], VDD / 2)[0] == \
        pytest.approx(measure.crossings(time[cut], value[cut], VDD / 2)[0], abs=1e-18)


def test_rising_crossings_refuse_garbled_input():
    time, value, _ = curved_edges(2.5e-12)
    with pytest.raises(BenchError):
        dtc.rising_crossings(time, value[:-1], VDD / 2)
    value[10] = np.nan
    with pytest.raises(BenchError):
        dtc.rising_crossings(time, value, VDD / 2)


# build the sweep

def test_schedule_holds_the_first_code():
    print("schedule of codes 3, 9 and 4")
    assert dtc.schedule([3, 9, 4]) == [3, 3, 3, 9, 4]
    assert dtc.schedule([3, 9, 4], lead=1) == [3, 3, 9, 4]
    assert dtc.schedule(range(16))[:4] == [0, 0, 0, 1]
    assert len(dtc.schedule(range(16))) == 18


@pytest.mark.parametrize("codes", [[], [0, 0, 1], [-1, 2], [5, 128]])
def test_schedule_rejects_bad_codes(codes):
    print(f"schedule of {codes}")
    with pytest.raises(BenchError):
        dtc.schedule(codes)


def test_stop_time_on_grid_after_last_edge():
    print("stop time of an 18-period sweep")
    stop = dtc.stop_time(18)
    assert stop == pytest.approx(0.1e-9 + 18 * 4e-9 + 0.1e-9, abs=1e-15)
    assert round(stop / 10e-12) * 10e-12 == pytest.approx(stop, abs=1e-18)


def pwl_points(source):
    numbers = [float(value) for value in re.findall(r"[-+]?\d[\d.e+-]*", source.split("PWL(", 1)[1])]
    return numbers[0::2], numbers[1::2]


def test_bit_source_switches_before_rising_edges():
    print("bit 1 over codes 0, 2, 3, 1")
    times, levels = pwl_points(dtc.bit_source(1, [0, 2, 3, 1], VDD))
    assert times == pytest.approx([0, 3.8e-9, 3.83e-9, 11.8e-9, 11.83e-9], abs=1e-15)
    assert levels == pytest.approx([0, 0, VDD, VDD, 0])
    # bit 0 of the same periods
    times, levels = pwl_points(dtc.bit_source(0, [0, 2, 3, 1], VDD))
    assert times == pytest.approx([0, 7.8e-9, 7.83e-9], abs=1e-15)
    assert levels == pytest.approx([0, 0, VDD])


def test_compose_drives_every_bit_lsb_first():
    print("composing a sweep of code 5 alone")
    corner = Corner(name="tt", process="tt", vdd=VDD, temp=25, rscale=1, cscale=1, cwire=0.15e-15, vtsigma=0.01,
                    folder=Path("/tmp"), header=Path("/tmp/header.spice"), netlist=Path("/tmp/cells.spice"))
    deck = dtc.compose(corner, dtc.schedule([5]), 16.2e-9, "check")
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    assert lines[1] == '.include "/tmp/header.spice"'
    levels = {}
    for bit in range(7):
        start = deck.index(f"Vc{bit} code{bit} vss PWL(")
        levels[bit] = pwl_points(deck[start:deck.index("+ )", start)])[1][0]
    assert levels == {0: VDD, 1: 0, 2: VDD, 3: 0, 4: 0, 5: 0, 6: 0}
    assert "write check.raw v(ref) v(out) i(vdut)" in lines
    assert "tran 2.5e-12 1.62e-08 0 2.5e-12" in lines


# read the sweep

def sweep_vectors(delays, current=-50e-6, falls=None):
    time, ref, out = sweep_waves(delays, step=2e-12, falls=falls)
    return {"time": time, "v(ref)": ref, "v(out)": out, "i(vdut)": np.full(time.size, current)}


def test_read_sweep_gives_delays_and_power():
    delays = [600e-12, 600e-12, 600e-12, 800e-12, 650e-12]
    print("reading a synthetic sweep of codes 3, 9 and 4")
    waves = sweep_vectors(delays + [600e-12])
    periods = dtc.schedule([3, 9, 4])
    found, power = dtc.read_sweep(waves, VDD, periods, dtc.stop_time(len(periods)) - 2e-12)
    assert found == pytest.approx(delays, abs=0.05e-12)
    assert power == pytest.approx([35e-6, 35e-6], rel=1e-6)


def test_read_sweep_power_windows_are_first_and_last_code():
    print("reading a sweep whose supply current differs in the first and the last power window")
    waves = sweep_vectors([600e-12] * 6)
    time = waves["time"]
    waves["i(vdut)"] = np.where(time < 8.1e-9, -50e-6, np.where(time < 16.1e-9, -75e-6, -100e-6))
    periods = dtc.schedule([3, 9, 4])
    _, power = dtc.read_sweep(waves, VDD, periods, 20.1e-9)
    assert power == pytest.approx([35e-6, 70e-6], rel=1e-3)


def test_read_sweep_rejects_short_missing_and_miscounted_runs():
    print("reading a sweep cut short, one without the current and one with a period too few")
    periods = dtc.schedule([3, 9, 4])
    waves = sweep_vectors([600e-12] * 6)
    with pytest.raises(BenchError, match="stopped"):
        dtc.read_sweep(waves, VDD, periods, 30e-9)
    with pytest.raises(BenchError, match="no vector"):
        dtc.read_sweep({name: value for name, value in waves.items() if name != "i(vdut)"}, VDD, periods, 20.1e-9)
    with pytest.raises(BenchError, match="reference periods"):
        dtc.read_sweep(sweep_vectors([600e-12] * 5), VDD, periods, 16.1e-9)


def synthetic(delay, fall=None, ends=None):
    """A stand-in for simulate whose sweeps give each code delay(code) on the rising edge and fall(code) or
    the same on the falling edge, and the list of runs it made. A run told to end sooner is cut there, and
    the ends are kept by part in ends."""
    calls = []
    fall = delay if fall is None else fall

    def simulate(corner, folder, periods, part=0, spans=None, end=None):
        calls.append((part, spans is not None))
        if ends is not None:
            ends[part] = end
        waves = sweep_vectors([delay(code) for code in periods] + [600e-12],
                              falls=[fall(code) for code in periods] + [600e-12])
        if end is not None:
            waves = {name: value[waves["time"] <= end] for name, value in waves.items()}
        return waves, waves["time"][-1] if end is None else end

    return simulate, calls


def corner_at(folder):
    return Corner(name="tt", process="tt", vdd=VDD, temp=25, rscale=1, cscale=1, cwire=0.15e-15, vtsigma=0.01,
                  folder=folder, header=folder / "header.spice", netlist=folder / "cells.spice")


def test_run_joins_parts_in_code_order(monkeypatch, tmp_path):
    print("a synthetic sweep of 70 codes in parts of 16")
    simulate, calls = synthetic(lambda code: 600e-12 + 4e-12 * code)
    monkeypatch.setattr(dtc, "simulate", simulate)
    monkeypatch.setattr(dtc.spice, "compile_governor", lambda folder: None)
    codes = list(range(100, 30, -1))
    ends = {}
    simulate, calls = synthetic(lambda code: 600e-12 + 4e-12 * code, ends=ends)
    monkeypatch.setattr(dtc, "simulate", simulate)
    delays, power = dtc._run(corner_at(tmp_path), tmp_path, codes, power=True)
    assert calls[0] == ("probe", False)
    assert sorted(calls[1:]) == [(part, True) for part in range(5)]
    print(f"# ends of the parts: {ends}")
    assert ends["probe"] is None and ends[4] is None and all(ends[part] is not None for part in range(4))
    assert delays == pytest.approx([600e-12 + 4e-12 * code for code in codes], abs=0.05e-12)
    assert set(power) == {100, 31}
    assert power[100] == pytest.approx(35e-6, rel=1e-6)
    assert dtc._run(corner_at(tmp_path), tmp_path, codes)[1] == {}


@pytest.mark.parametrize("codes", [range(10, 51), range(50, 9, -1)])
def test_probe_interpolates_between_the_end_codes(monkeypatch, tmp_path, codes):
    print(f"probe of codes {codes[0]} to {codes[-1]} on a table that falls with code, and falls faster on the "
          "rising edge")
    simulate, calls = synthetic(lambda code: 900e-12 - 4e-12 * code, lambda code: 700e-12 - 3e-12 * code)
    monkeypatch.setattr(dtc, "simulate", simulate)
    rise, fall, spread = dtc.probe(corner_at(tmp_path), tmp_path, codes)
    assert calls == [("probe", False)]
    assert spread == pytest.approx(160e-12, abs=0.05e-12)
    assert [rise(code) for code in (10, 30, 50)] == pytest.approx([860e-12, 780e-12, 700e-12], abs=0.05e-12)
    assert [fall(code) for code in (10, 30, 50)] == pytest.approx([670e-12, 610e-12, 550e-12], abs=0.5e-12)


def test_probe_of_one_code(monkeypatch, tmp_path):
    simulate, _ = synthetic(lambda code: 900e-12, lambda code: 500e-12)
    monkeypatch.setattr(dtc, "simulate", simulate)
    rise, fall, spread = dtc.probe(corner_at(tmp_path), tmp_path, [7])
    assert (rise(7), fall(7), spread) == pytest.approx((900e-12, 500e-12, 0), abs=0.5e-12)


@pytest.mark.parametrize("rise, fall", [(700e-12, 500e-12), (500e-12, 700e-12)])
def test_falling_delays_take_the_falling_edge(rise, fall):
    print(f"falling delays with {rise * 1e12:.0f} ps rising and {fall * 1e12:.0f} ps falling")
    time, ref, out = waveforms(rise, fall, stop=8.2e-9)
    assert dtc.falling_delays(time, ref, out, VDD / 2) == pytest.approx([fall, fall], abs=0.01e-12)


def test_falling_delays_refuse_an_output_that_stays_high():
    time, ref, out = waveforms(700e-12, 500e-12, stop=8.2e-9)
    with pytest.raises(BenchError):
        dtc.falling_delays(time, ref, np.where(time > 6e-9, VDD, out), VDD / 2)
    with pytest.raises(BenchError):
        dtc.falling_delays(time, ref, out[:-1], VDD / 2)


def test_sweep_part_runs_again_fine_when_an_edge_leaves_its_window(monkeypatch, tmp_path):
    print("a part whose estimate puts its windows 60 ps short, then one whose estimate holds")
    simulate, calls = synthetic(lambda code: 600e-12 + 4e-12 * code)
    monkeypatch.setattr(dtc, "simulate", simulate)
    codes = list(range(32, 48))
    short = (lambda code: 540e-12 + 4e-12 * code, lambda code: 540e-12 + 4e-12 * code, 0.0)
    delays, _ = dtc.sweep_part(corner_at(tmp_path), tmp_path, codes, 2, short)
    assert calls == [(2, True), ("2_fine", False)]
    assert delays == pytest.approx([600e-12 + 4e-12 * code for code in codes], abs=0.05e-12)
    calls.clear()
    right = (lambda code: 600e-12 + 4e-12 * code, lambda code: 600e-12 + 4e-12 * code, 0.0)
    dtc.sweep_part(corner_at(tmp_path), tmp_path, codes, 2, right)
    assert calls == [(2, True)]


def test_sweep_part_ends_with_the_window_of_its_last_rise(monkeypatch, tmp_path):
    print("a part without power in its last period, then one with it")
    ends = {}
    simulate, calls = synthetic(lambda code: 600e-12 + 4e-12 * code, ends=ends)
    monkeypatch.setattr(dtc, "simulate", simulate)
    codes = list(range(32, 48))
    right = (lambda code: 600e-12 + 4e-12 * code, lambda code: 600e-12 + 4e-12 * code, 0.0)
    delays, _ = dtc.sweep_part(corner_at(tmp_path), tmp_path, codes, 2, right)
    last = dtc.FIRST_EDGE + len(codes) * dtc.PERIOD
    assert ends[2] == pytest.approx(last + 600e-12 + 4e-12 * 47 + dtc.HOLD, abs=dtc.GRID)
    assert delays == pytest.approx([600e-12 + 4e-12 * code for code in codes], abs=0.05e-12)
    _, power = dtc.sweep_part(corner_at(tmp_path), tmp_path, codes, 3, right, power=(len(codes),))
    assert ends[3] is None and len(power) == 1


def test_sweep_part_whose_last_rise_comes_after_the_end_runs_again_fine(monkeypatch, tmp_path):
    print("a part whose estimate puts the end of its run before the last rise of out")
    simulate, calls = synthetic(lambda code: 600e-12 + 4e-12 * code + (200e-12 if code == 47 else 0.0))
    monkeypatch.setattr(dtc, "simulate", simulate)
    codes = list(range(32, 48))
    right = (lambda code: 600e-12 + 4e-12 * code, lambda code: 600e-12 + 4e-12 * code, 0.0)
    delays, _ = dtc.sweep_part(corner_at(tmp_path), tmp_path, codes, 2, right)
    assert calls == [(2, True), ("2_fine", False)]
    assert delays[-1] == pytest.approx(600e-12 + 4e-12 * 47 + 200e-12, abs=0.05e-12)


# keep the step fine only near the edges that make the delays

RISES = [600e-12, 600e-12, 800e-12, 650e-12]
FALLS = [500e-12, 500e-12, 700e-12, 550e-12]


def test_fine_spans_open_before_each_edge_and_close_after_the_hold():
    print("fine spans of a sweep of four periods")
    spans = dtc.fine_spans([3, 3, 9, 4], RISES, FALLS)
    assert np.ravel(spans[:8]) == pytest.approx([0.08e-9, 0.7e-9, 2.08e-9, 2.6e-9, 4.08e-9, 4.7e-9, 6.08e-9, 6.6e-9,
                                                 8.08e-9, 8.9e-9, 10.08e-9, 10.8e-9, 12.08e-9, 12.75e-9,
                                                 14.08e-9, 14.65e-9], abs=1e-15)
    assert spans[8][0] == pytest.approx(16.08e-9, abs=1e-15) and spans[8][1] == np.inf
    assert len(spans) == 9


def test_fine_spans_cover_whole_power_periods():
    print("fine spans of the same sweep with power read in its last period")
    spans = dtc.fine_spans([3, 3, 9, 4], RISES, FALLS, power=(3,))
    assert spans[6][0] == pytest.approx(12.08e-9, abs=1e-15) and spans[6][1] == np.inf
    assert len(spans) == 7


def test_fine_spans_join_where_windows_meet():
    print("fine spans with holds that reach the next window")
    spans = dtc.fine_spans([0, 1, 2], [3.99e-9, 3.99e-9, 0.5e-9], [0.5e-9] * 3)
    assert spans[0] == pytest.approx([0.08e-9, 8.6e-9], abs=1e-15)
    assert len(spans) == 3
    apart = dtc.fine_spans([0, 1, 2], [3.95e-9, 3.95e-9, 0.5e-9], [0.5e-9] * 3)
    assert len(apart) == 5


def test_fine_spans_refuse_wrong_hold_count():
    with pytest.raises(BenchError):
        dtc.fine_spans([0, 1, 2], [1e-9, 1e-9], [1e-9] * 3)
    with pytest.raises(BenchError):
        dtc.fine_spans([0, 1, 2], [1e-9] * 3, [1e-9, 1e-9])


def test_window_source_is_high_only_in_the_spans():
    print("flag of spans 0.08 to 0.7 ns and 4.08 to 4.8 ns, then from 8.08 ns on")
    spans = [(0.08e-9, 0.7e-9), (4.08e-9, 4.8e-9), (8.08e-9, np.inf)]
    times, levels = pwl_points(dtc.window_source(spans, 8.3e-9, VDD))
    assert np.all(np.diff(times) > 0)
    at = [0, 0.07e-9, 0.08e-9, 0.69e-9, 0.75e-9, 4.0e-9, 4.08e-9, 4.8e-9, 4.9e-9, 8.0e-9, 8.08e-9, 8.3e-9]
    assert np.interp(at, times, levels) == pytest.approx([0, 0, VDD, VDD, 0, 0, VDD, VDD, 0, 0, VDD, VDD])
    times, levels = pwl_points(dtc.window_source([(0.0, 0.7e-9), (4.08e-9, np.inf)], 8.3e-9, VDD))
    assert times[0] == 0 and levels[0] == VDD


def test_compose_with_spans_runs_the_governor():
    print("composing a governed sweep of code 5")
    corner = Corner(name="tt", process="tt", vdd=VDD, temp=25, rscale=1, cscale=1, cwire=0.15e-15, vtsigma=0.01,
                    folder=Path("/tmp"), header=Path("/tmp/header.spice"), netlist=Path("/tmp/cells.spice"))
    periods = dtc.schedule([5])
    deck = dtc.compose(corner, periods, 16.2e-9, "check", spans=dtc.fine_spans(periods, [0.8e-9] * 3, [0.7e-9] * 3))
    lines = deck.splitlines()
    assert "pre_osdi step_governor.osdi" in lines
    assert lines.index("pre_osdi step_governor.osdi") < lines.index("Xdtc ref c0 c1 c2 c3 c4 c5 c6 out vdd vss jt_dtc")
    assert "ngovernor ref xdtc.x0 xdtc.na xdtc.nb xdtc.nc xdtc.nd out fine step_governor_model" in lines
    assert any(line.startswith(".model step_governor_model") and "fine=2.5e-12" in line and "coarse=2e-11" in line
               and "share6=0.4 share7=0.3" in line for line in lines)
    assert "tran 2.5e-12 1.62e-08 0 2e-11" in lines
    assert "Vfine fine vss PWL(" in lines


def stopping_run(decks, stops, message="doAnalyses: TRAN:  Timestep too small; time = 5e-08"):
    """A stand-in for spice.run that stops the first stops runs with the message in their logs."""
    def run(deck, folder, name, minutes=30):
        decks.append(deck)
        if len(decks) <= stops:
            (folder / f"{name}.log").write_text(message)
            raise BenchError("stopped")
        return "ok"
    return run


def test_simulate_runs_again_at_the_fine_limit_then_finer(monkeypatch, tmp_path):
    print("a governed sweep that stops twice on the time step")
    decks = []
    monkeypatch.setattr(dtc.spice, "run", stopping_run(decks, 2))
    monkeypatch.setattr(dtc.spice, "read_raw", lambda path: {"path": path})
    periods = dtc.schedule([5])
    spans = dtc.fine_spans(periods, [0.8e-9] * 3, [0.7e-9] * 3)
    waves, _ = dtc.simulate(corner_at(tmp_path), tmp_path, periods, 1, spans)
    assert waves["path"] == tmp_path / "sweep1_2.raw"
    assert "ngovernor" in decks[0] and "tran 2.5e-12 1.22e-08 0 2e-11" in decks[0].splitlines()
    assert "ngovernor" not in decks[1] and "tran 2.5e-12 1.22e-08 0 2.5e-12" in decks[1].splitlines()
    assert "tran 1e-12 1.22e-08 0 1e-12" in decks[2].splitlines()


def test_simulate_stops_on_other_failures(monkeypatch, tmp_path):
    print("a governed sweep that fails on an unknown model")
    decks = []
    monkeypatch.setattr(dtc.spice, "run", stopping_run(decks, 1, "Unable to find definition of model pmos_lvt"))
    periods = dtc.schedule([5])
    with pytest.raises(BenchError):
        dtc.simulate(corner_at(tmp_path), tmp_path, periods, 1, dtc.fine_spans(periods, [0.8e-9] * 3, [0.7e-9] * 3))
    assert len(decks) == 1


def test_attempts_end_at_the_finest_limit_throughout():
    spans = [(0.0, 1e-9)]
    assert dtc.attempts(spans) == [(2.5e-12, spans), (2.5e-12, None), (1e-12, None), (0.5e-12, None)]
    assert dtc.attempts(None) == [(2.5e-12, None), (1e-12, None), (0.5e-12, None)]


def test_a_sweep_told_to_end_sooner_keeps_its_sources(monkeypatch, tmp_path):
    print("a governed sweep of code 5 that ends inside its last period")
    decks = []
    monkeypatch.setattr(dtc.spice, "run", stopping_run(decks, 0))
    monkeypatch.setattr(dtc.spice, "read_raw", lambda path: {"path": path})
    periods = dtc.schedule([5])
    spans = dtc.fine_spans(periods, [0.8e-9] * 3, [0.7e-9] * 3)
    _, end = dtc.simulate(corner_at(tmp_path), tmp_path, periods, 1, spans, 9.0e-9)
    full = dtc.compose(corner_at(tmp_path), periods, dtc.stop_time(len(periods)), "sweep1_0", spans=spans)
    assert end == 9.0e-9
    assert "tran 2.5e-12 9e-09 0 2e-11" in decks[0].splitlines()
    assert decks[0].replace("tran 2.5e-12 9e-09", "tran 2.5e-12 1.22e-08") == full
