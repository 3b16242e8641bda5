"""Delay monitor bench measurements."""

import numpy as np
import pytest

from jabtick.benches import monitor
from jabtick.corner import BenchError

VDD = 0.7
INPUT = 1 / 6.5e9
SAMPLE = 8 * INPUT
STEP = 1e-12
EDGE = 10e-12


def wave(time, edges, start=0):
    """A rail-to-rail waveform that toggles at each edge time with a linear EDGE-long ramp."""
    value = np.full_like(time, float(start))
    level = start
    for edge in edges:
        level = 1 - level
        ramp = np.clip((time - edge) / EDGE + 0.5, 0, 1)
        value = np.where(time >= edge - EDGE / 2, level * ramp + (1 - level) * (1 - ramp), value)
    return value * VDD


def toggles(rising, high):
    return np.sort(np.concatenate([rising, np.asarray(rising) + high]))


@pytest.fixture
def clocks():
    time = np.arange(0, 30 * SAMPLE, STEP)
    inputs = np.arange(40, 30 * SAMPLE / INPUT - 2) * INPUT
    rising = inputs[::8] + 30e-12
    return time, inputs, rising


def sampled(time, rising, data_edges, delay=25e-12):
    """q of an ideal flop: d's level at each clock edge, shown delay after it."""
    d = wave(time, data_edges)
    levels = np.interp(rising, time, d) > VDD / 2
    changes = [edge + delay for edge, now, before in zip(rising, levels, np.concatenate([[False], levels[:-1]]))
               if now != before]
    return d, wave(time, changes)


# periods

def test_divide_by_eight_counts_nothing(clocks):
    _, inputs, rising = clocks
    errors, counts = monitor.period_errors(inputs, rising)
    assert errors == 0
    assert set(counts) == {8}


def test_missing_sample_edge_counts(clocks):
    _, inputs, rising = clocks
    errors, counts = monitor.period_errors(inputs, np.delete(rising, 10))
    assert errors == 1
    assert 16 in counts


def test_sample_clock_glitch_counts(clocks):
    _, inputs, rising = clocks
    glitched = np.sort(np.append(rising, rising[12] + 3 * INPUT))
    errors, _ = monitor.period_errors(inputs, glitched)
    assert errors == 2


def test_divide_by_seven_counts_every_period(clocks):
    _, inputs, _ = clocks
    errors, counts = monitor.period_errors(inputs, inputs[::7])
    assert errors == counts.size
    assert set(counts) == {7}


def test_start_up_allowance_is_not_counted(clocks):
    _, inputs, rising = clocks
    early = np.concatenate([[rising[1] - 5 * INPUT], rising[1:]])
    assert monitor.period_errors(inputs, early, skip=1)[0] == 0
    assert monitor.period_errors(inputs, early, skip=0)[0] == 1


def test_period_error_and_duty(clocks):
    _, _, rising = clocks
    late = rising.copy()
    late[5:] += 0.4e-12
    assert monitor.period_error(late, INPUT) == pytest.approx(0.4e-12, rel=1e-3)
    duties = monitor.duty_cycles(rising, rising + 0.45 * SAMPLE)
    assert duties == pytest.approx(np.full(rising.size - 1, 0.45))
    with pytest.raises(BenchError):
        monitor.duty_cycles(rising, rising[::2] + 0.45 * SAMPLE)


# sampled levels

def data_edges(rising, near):
    """Stimulus edges, one of them near clock edge 6."""
    return np.sort(np.concatenate([rising[[2, 4, 9, 13, 17]] + 0.5 * SAMPLE, [rising[6] + near]]))


def test_correct_samples_count_nothing(clocks):
    time, _, rising = clocks
    d, q = sampled(time, rising, data_edges(rising, 300e-12))
    rows = monitor.samples(time, d, q, rising, VDD)
    assert monitor.sample_errors(rows) == 0
    assert np.all(rows[:, 1] >= 0)
    assert np.nanmax(rows[:, 4]) == pytest.approx(25e-12, abs=1e-12)
    assert monitor.settle_margin(rows, rising) == pytest.approx(SAMPLE - 30e-12, abs=2e-12)


def test_wrong_sampled_level_counts(clocks):
    time, _, rising = clocks
    d, q = sampled(time, rising, data_edges(rising, 300e-12))
    window = (time > rising[10] + 100e-12) & (time < rising[11] + 10e-12)
    q[window] = VDD - q[window]
    assert monitor.sample_errors(monitor.samples(time, d, q, rising, VDD)) == 1


def test_d_moving_at_the_edge_is_not_judged_but_q_must_settle(clocks):
    time, _, rising = clocks
    d, q = sampled(time, rising, data_edges(rising, 5e-12))
    rows = monitor.samples(time, d, q, rising, VDD)
    assert rows[6, 1] == -1
    q[(time > rising[6] + 40e-12) & (time < rising[7] + 10e-12)] = 0.5 * VDD
    rows = monitor.samples(time, d, q, rising, VDD)
    assert monitor.sample_errors(rows) == 1
    assert monitor.settle_margin(rows, rising) <= 0


def test_late_settling_sets_the_margin(clocks):
    time, _, rising = clocks
    d, q = sampled(time, rising, data_edges(rising, 300e-12), delay=25e-12)
    slow = (time > rising[8]) & (time < rising[8] + 400e-12)
    q[slow] = 0.5 * VDD
    margin = monitor.settle_margin(monitor.samples(time, d, q, rising, VDD), rising)
    assert margin == pytest.approx(SAMPLE - 400e-12, abs=2e-12)


def test_garbled_samples_raise(clocks):
    time, _, rising = clocks
    with pytest.raises(BenchError):
        monitor.samples(time, time[:-1], time, rising, VDD)
    with pytest.raises(BenchError):
        monitor.samples(time, time, time, rising + time[-1], VDD)
    with pytest.raises(BenchError):
        monitor.period_errors([], rising)


# temperature and supply ends

HEADER = """* ff
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.temp -40
.param vdd=0.735
.param cwire=1.5e-16
"""


def test_extreme_header_sets_temperature_and_supply():
    text = monitor.extreme_header(HEADER, 125, 0.665)
    assert ".temp 125\n" in text and ".param vdd=0.665\n" in text
    assert "-40" not in text and "0.735" not in text
    assert "7nm_FF.pm" in text and ".param cwire=1.5e-16" in text


def test_extreme_header_without_its_lines_fails():
    with pytest.raises(BenchError, match=".temp"):
        monitor.extreme_header(HEADER.replace(".temp -40\n", ""), 125, 0.735)
    with pytest.raises(BenchError, match="vdd"):
        monitor.extreme_header(HEADER + ".param vdd=0.7\n", 125, 0.735)


def test_every_corner_has_its_ends():
    assert set(monitor.EXTREMES) == {"tt", "ss", "ff"}
    assert (125, 0.735) in monitor.EXTREMES["ff"] and (125, 0.665) in monitor.EXTREMES["ff"]


def short_run(ratio, count=5):
    """Waves of a short monitor run whose sample clock divides the input by ratio."""
    time = np.arange(0, (monitor.START + 2 * count + 3) * SAMPLE, STEP)
    inputs = np.arange(2, time[-1] / INPUT - 1) * INPUT
    rising = inputs[::ratio] + 30e-12
    data = rising[[2, 5, 9]] + 0.5 * SAMPLE
    d, q = sampled(time, rising, data)
    smp = wave(time, toggles(rising, 0.5 * ratio * INPUT))
    return {"time": time, "v(clk_out)": wave(time, toggles(inputs, 0.5 * INPUT)), "v(clk_smp)": smp,
            "v(xmon.x)": d, "v(sample_x)": q, "v(xmon.y)": d, "v(sample_y)": q}


def test_short_run_at_divide_by_eight_counts_nothing():
    periods, wrong, judged = monitor.extreme_errors(short_run(8), VDD, 1 / INPUT, 5)
    assert (periods, wrong) == (0, 0)
    assert judged >= 10


def test_short_run_at_divide_by_four_counts_every_period():
    periods, wrong, judged = monitor.extreme_errors(short_run(4), VDD, 1 / INPUT, 5)
    assert periods == judged > 10


def test_short_run_that_stops_counts_the_missing_periods():
    waves = short_run(8)
    stopped = waves["time"] > 9 * SAMPLE
    waves["v(clk_smp)"] = np.where(stopped, 0.0, waves["v(clk_smp)"])
    periods, _, _ = monitor.extreme_errors(waves, VDD, 1 / INPUT, 5)
    assert periods > 0


# crossbar

@pytest.mark.parametrize("swapped", [False, True])
def test_crossbar_skew_sign(swapped):
    time = np.arange(0, 20e-9, STEP)
    source = [1e-9, 3e-9, 5e-9, 7e-9]
    waves = {"v(dut_in)": wave(time, source), "v(dut_out)": wave(time, np.add(source, 100e-12))}
    first, second = ("v(dut_out)", "v(dut_in)") if swapped else ("v(dut_in)", "v(dut_out)")
    shift = {"v(dut_in)": 0, "v(dut_out)": 100e-12}
    waves["v(xmon.x)"] = wave(time, np.add(source, shift[first] + 7e-12))
    waves["v(xmon.y)"] = wave(time, np.add(source, shift[second] + 4e-12))
    assert monitor.crossbar_skew(time, waves, VDD, 0, 10e-9, swapped) == pytest.approx(3e-12, abs=0.01e-12)
    waves["v(xmon.x)"], waves["v(xmon.y)"] = (wave(time, np.add(source, shift[first] + 4e-12)),
                                              wave(time, np.add(source, shift[second] + 7e-12)))
    assert monitor.crossbar_skew(time, waves, VDD, 0, 10e-9, swapped) == pytest.approx(-3e-12, abs=0.01e-12)


def test_missing_pin_edge_raises():
    time = np.arange(0, 10e-9, STEP)
    with pytest.raises(BenchError):
        monitor.path_delays(time, wave(time, [1e-9, 3e-9]), wave(time, [1.005e-9]), VDD, 0, 5e-9)


# raw files

def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(BenchError):
        monitor.load(tmp_path / "monitor.raw")


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "monitor.raw"
    path.write_bytes(b"Title: monitor\nNo. Variables: 11\nNo. Points: 5\nVariables:\nBinary:\n" + bytes(40))
    with pytest.raises(BenchError):
        monitor.load(path)


def test_raw_file_without_a_vector_fails(tmp_path):
    names = ("time",) + monitor.VECTORS[:-1]
    header = "Title: monitor\nFlags: real\nNo. Variables: {}\nNo. Points: 3\nVariables:\n".format(len(names))
    header += "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n"
    path = tmp_path / "monitor.raw"
    path.write_bytes(header.encode() + np.zeros(3 * len(names), "<f8").tobytes())
    with pytest.raises(BenchError, match="i\\(vmon\\)"):
        monitor.load(path)


# decision times

def decider(decisions, record=None):
    def probe(times):
        if record is not None:
            record.append(dict(times))
        return {channel: times[channel] < decisions[channel] for channel in times}
    return probe


def test_bisection_finds_each_channel():
    decisions = {"x_rise": -11.9e-12, "y_rise": -12.3e-12, "x_fall": 4.0e-12, "y_fall": -29.0e-12}
    runs = []
    found = monitor.bisect(decider(decisions, runs))
    resolution = 60e-12 / 2 ** monitor.HALVINGS
    for channel, value in decisions.items():
        assert found[channel] == pytest.approx(value, abs=resolution)
    assert len(runs) == monitor.HALVINGS + 2
    rise, fall = monitor.decision_skews(found)
    assert rise == pytest.approx(0.4e-12, abs=2 * resolution)
    assert fall == pytest.approx(33e-12, abs=2 * resolution)


def test_bisection_outside_the_bracket_fails():
    with pytest.raises(BenchError, match="y_fall"):
        monitor.bisect(decider({"x_rise": 0, "y_rise": 0, "x_fall": 0, "y_fall": 45e-12}))
    with pytest.raises(BenchError, match="x_rise"):
        monitor.bisect(decider({"x_rise": -31e-12, "y_rise": 0, "x_fall": 0, "y_fall": 0}))


SAMPLER = """.subckt jt_sampler d ck q vdd vss
n1 ckb ck vdd vdd pmos_lvt l=20n nfin=2
n5 m1 d vdd vdd pmos_lvt l=20n nfin=2
n8 m2 d vss vss nmos_lvt l=20n nfin=2
cw_m1 m1 vss {cwire}
.ends jt_sampler
"""


def test_offset_copy_shifts_the_data_devices_only():
    copy = monitor.offset_copy(SAMPLER, -0.01)
    lines = copy.splitlines()
    assert lines[0] == ".subckt jt_sampler_offset d ck q vdd vss"
    assert [line.split()[0] for line in lines if "delvtrand=-0.01" in line] == ["n5", "n8"]
    assert "delvtrand" not in lines[1]


def test_offset_copy_needs_the_sampler():
    with pytest.raises(BenchError):
        monitor.offset_copy(SAMPLER.replace("jt_sampler", "jt_retime"), 0.01)
    with pytest.raises(BenchError):
        monitor.offset_copy(SAMPLER.replace("n8 m2 d", "n8 m2 m1"), 0.01)


def test_offset_that_moves_nothing_fails():
    base = {"x_rise": -12e-12, "y_rise": -12e-12, "x_fall": -10e-12, "y_fall": -10e-12}
    moved = dict(base, x_rise=-11.7e-12, x_fall=-10.3e-12)
    skews = monitor.offset_skews([base, moved])
    assert skews[1][0] == pytest.approx(0.3e-12)
    assert skews[1][1] == pytest.approx(-0.3e-12)
    with pytest.raises(BenchError):
        monitor.offset_skews([base, dict(base)])


def test_decide_reads_levels_and_fails_between():
    log = "clock_rise = 1.01e-09\nclock_fall = 1.81e-09\nx_rise = 0.69\ny_rise = 0.01\nx_fall = 0.02\ny_fall = 0.7\n"
    rise, fall, taken = monitor.decide(log, VDD)
    assert (rise, fall) == (1.01e-9, 1.81e-9)
    assert taken == {"x_rise": True, "y_rise": False, "x_fall": True, "y_fall": False}
    with pytest.raises(BenchError):
        monitor.decide(log.replace("y_fall = 0.7", "y_fall = 0.35"), VDD)
    with pytest.raises(BenchError):
        monitor.decide(log.replace("x_rise = 0.69\n", ""), VDD)
