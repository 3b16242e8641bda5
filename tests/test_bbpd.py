"""Bang-bang detector bench measurements"""

import numpy as np
import pytest

from jabtick.benches import bbpd
from jabtick.corner import BenchError

VDD = 0.7


def probe_log(tclk=390e-12, td=385e-12, qprime=0.7, qend=0.7):
    return f"tclk = {tclk:.6e}\ntd = {td:.6e}\nqprime = {qprime:.6e}\nqend = {qend:.6e}\n"


def buffer_log(ibuffer=-0.4e-3, trise=9e-12, vhigh=0.7, vlow=0.0):
    return f"ibuffer = {ibuffer:.6e}\ntrise = {trise:.6e}\nvhigh = {vhigh:.6e}\nvlow = {vlow:.6e}\n"


def detector(thresholds, skew=0.0, sign=1):
    """A synthetic decide() whose detector i has q high while the source offset is below thresholds[i]."""
    def decide(probes):
        print(f"deciding {len(probes)} probes")
        return [(offset + skew, sign * (thresholds[index] - offset) > 0) for index, offset in probes]
    return decide


# decision from one probe

def test_decision_reads_offset_and_q():
    offset, high = bbpd.decision(probe_log(td=393e-12, qend=0.01), VDD, prime=1)
    assert offset == pytest.approx(3e-12, abs=1e-16)
    assert high is False
    offset, high = bbpd.decision(probe_log(td=380e-12, qprime=0.0, qend=0.69), VDD, prime=0)
    assert offset == pytest.approx(-10e-12, abs=1e-16)
    assert high is True


def test_decision_rejects_unsettled_q():
    with pytest.raises(BenchError, match="logic level"):
        bbpd.decision(probe_log(qend=0.35), VDD, prime=1)


def test_decision_rejects_wrong_priming():
    with pytest.raises(BenchError, match="priming"):
        bbpd.decision(probe_log(qprime=0.0), VDD, prime=1)


def test_decision_rejects_missing_and_garbled_logs():
    with pytest.raises(BenchError):
        bbpd.decision(probe_log().replace("qend", "qand"), VDD, prime=1)
    with pytest.raises(BenchError):
        bbpd.decision("tclk = failed\ntd = 3e-10\nqprime = 0.7\nqend = 0.7\n", VDD, prime=1)
    with pytest.raises(BenchError):
        bbpd.decision("", VDD, prime=1)
    with pytest.raises(BenchError, match="printed 2 times"):
        bbpd.decision(probe_log() + "qend = 0.0\n", VDD, prime=1)


# bisection

def test_bisect_finds_known_thresholds():
    thresholds = [-7.3e-12, 0.0, 12.9e-12]
    found = bbpd.bisect(detector(thresholds), 3)
    for (point, source), threshold in zip(found, thresholds):
        assert source == pytest.approx(threshold, abs=0.1e-12)
        assert point == pytest.approx(threshold, abs=0.1e-12)


def test_bisect_reports_pin_offset_not_source():
    found = bbpd.bisect(detector([2e-12], skew=5e-12), 1)
    assert found[0][0] == pytest.approx(7e-12, abs=0.1e-12)
    assert found[0][1] == pytest.approx(2e-12, abs=0.1e-12)


def test_bisect_resolution_follows_steps():
    coarse = bbpd.bisect(detector([1.234e-12]), 1, steps=3)[0][1]
    fine = bbpd.bisect(detector([1.234e-12]), 1, steps=12)[0][1]
    assert abs(coarse - 1.234e-12) > abs(fine - 1.234e-12)
    assert fine == pytest.approx(1.234e-12, abs=0.02e-12)


def test_bisect_rejects_swapped_sign():
    with pytest.raises(BenchError, match="detector 0"):
        bbpd.bisect(detector([0.0], sign=-1), 1)


def test_bisect_rejects_threshold_outside_bracket():
    with pytest.raises(BenchError, match="detector 1"):
        bbpd.bisect(detector([0.0, 55e-12]), 2)


def test_bisect_rejects_short_answers():
    with pytest.raises(BenchError):
        bbpd.bisect(lambda probes: [(0.0, True)], 2)


def recording(thresholds):
    """A synthetic decide() that also keeps every probe it was asked for."""
    asked = []

    def decide(probes):
        asked.extend(probes)
        return [(offset, thresholds[index] - offset > 0) for index, offset in probes]
    return decide, asked


def test_bisect_in_cells_probes_offsets_of_the_whole_bisection():
    thresholds = [-9.24e-12, 28.44e-12]
    whole, everywhere = recording(thresholds)
    narrow, within = recording(thresholds)
    expected = bbpd.bisect(whole, 2)
    found = bbpd.bisect(narrow, 2, cells=[bbpd.CELLS[0], bbpd.CELLS[15]])
    print(f"# {len(everywhere)} probes over the whole bracket, {len(within)} from the cells")
    assert found == expected
    assert set(within) <= set(everywhere) and len(within) == len(everywhere) - 3


@pytest.mark.parametrize("threshold", [-30e-12, 5e-12])
def test_bisect_widens_a_cell_without_the_decision(threshold):
    decide, asked = recording([threshold])
    point, _ = bbpd.bisect(decide, 1, cells=[bbpd.CELLS[0]])[0]
    assert point == pytest.approx(threshold, abs=0.1e-12)
    assert (0, -bbpd.SPAN) in asked and (0, bbpd.SPAN) in asked


@pytest.mark.parametrize("cell", [(-30e-12, 0.0), (-24e-12, 24e-12), (0.0, 60e-12), (-bbpd.SPAN, -bbpd.SPAN + 1e-15)])
def test_bisect_refuses_a_cell_outside_the_bisection(cell):
    with pytest.raises(BenchError, match="cell"):
        bbpd.bisect(detector([0.0]), 1, cells=[cell])


@pytest.mark.parametrize("shift", [0.0, 0.02e-12, 1.5e-12, -1.5e-12])
def test_primed_low_from_the_cell_of_the_primed_high_detector(shift):
    decide, asked = recording([-9.24e-12, -9.24e-12 + shift])
    high, source = bbpd.bisect(decide, 1)[0]
    asked.clear()
    low = bbpd.primed_low(decide, 1, source)
    probes = len(asked)
    alone = bbpd.bisect(lambda probes: decide([(1, offset) for _, offset in probes]), 1)[0][0]
    print(f"# shift {shift * 1e12:+.2f} ps: hysteresis {bbpd.hysteresis(low, high):+.3f} ps from {probes} probes")
    assert low == alone
    assert probes == (2 if abs(shift) < 0.04e-12 else 4 + bbpd.STEPS)


def test_decision_points_run_each_code(monkeypatch):
    print("decision points of codes 3 and 12 on a synthetic trim of 0.5 ps a code")
    monkeypatch.setattr(bbpd, "Prober", lambda corner, folder, detectors:
                        detector([-2.5e-12 + code * 0.5e-12 for code, _ in detectors]))
    assert bbpd.decision_point(None, "/tmp", 3) == pytest.approx(-1e-12, abs=0.1e-12)
    assert bbpd.decision_points(None, "/tmp", [12, 3]) == pytest.approx([3.5e-12, -1e-12], abs=0.1e-12)
    assert bbpd.trim_step(None, "/tmp") == pytest.approx(0.5e-12, abs=0.02e-12)
    with pytest.raises(BenchError):
        bbpd.decision_points(None, "/tmp", [16])


def test_balance_points_take_each_pump_trim(monkeypatch):
    print("balance points of a synthetic pump whose trims balance at +2 and -3 ps")
    zero = {0: 2e-12, 7: -3e-12}
    monkeypatch.setattr(bbpd.cp, "charge_curve", lambda corner, folder, trim, offsets, level=0.5, warmup=2:
                        -1e-3 * (np.asarray(offsets) - zero[trim]), raising=False)
    monkeypatch.setattr(bbpd.cp, "balance_point", lambda offsets, charges:
                        float(np.interp(0.0, -np.asarray(charges), offsets)), raising=False)
    monkeypatch.setattr(bbpd.spice, "progress", print)

    class Corner:
        name = "tt"
    assert bbpd.balance_points(Corner(), "/tmp") == pytest.approx([2e-12, -3e-12], abs=1e-15)


def test_balance_point_outside_the_near_offsets_takes_the_wide_ones(monkeypatch):
    print("balance points of a synthetic pump that balances at +8 ps and at -12 ps")
    calls = []

    def charge_curve(corner, folder, trim, offsets, level=0.5, warmup=2):
        assert warmup == bbpd.PUMP_WARMUP
        calls.append(len(offsets))
        return -1e-3 * (np.asarray(offsets) - {0: 8e-12, 7: -12e-12}[trim])
    monkeypatch.setattr(bbpd.cp, "charge_curve", charge_curve)
    monkeypatch.setattr(bbpd.spice, "progress", print)

    class Corner:
        name = "tt"
    assert bbpd.balance_point(Corner(), "/tmp", 0) == pytest.approx(8e-12, abs=1e-15)
    assert bbpd.balance_point(Corner(), "/tmp", 7) == pytest.approx(-12e-12, abs=1e-15)
    assert calls == [3, 9, 3, 9]


def test_balance_point_beyond_the_wide_offsets_fails(monkeypatch):
    monkeypatch.setattr(bbpd.cp, "charge_curve", lambda corner, folder, trim, offsets, level=0.5, warmup=2:
                        -1e-3 * (np.asarray(offsets) - 30e-12))
    monkeypatch.setattr(bbpd.spice, "progress", print)

    class Corner:
        name = "tt"
    with pytest.raises(BenchError):
        bbpd.balance_point(Corner(), "/tmp", 0)


# trim figures

def test_trim_figures_known_answer():
    points = [(-4 + 0.5 * code) * 1e-12 for code in range(16)]
    points[8] += 0.6e-12
    figures = bbpd.trim_figures(points, [0.0])
    assert figures["offset_ps"] == pytest.approx(-4.0)
    assert figures["trim_margin_ps"] == pytest.approx(3.5)
    assert figures["trim_range_ps"] == pytest.approx(7.5)
    assert figures["trim_step_max_ps"] == pytest.approx(1.1)


def test_trim_figures_largest_step_in_both_orders():
    steps = [0.4] * 15
    steps[1], steps[13] = 1.3, 0.9
    points = [sum(steps[:code]) * 1e-12 for code in range(16)]
    assert bbpd.trim_figures(points, [0.0])["trim_step_max_ps"] == pytest.approx(1.3)
    steps[1], steps[13] = 0.9, 1.3
    points = [sum(steps[:code]) * 1e-12 for code in range(16)]
    assert bbpd.trim_figures(points, [0.0])["trim_step_max_ps"] == pytest.approx(1.3)


def test_trim_figures_keep_sign_of_reversed_trim():
    points = [(3 - 0.5 * code) * 1e-12 for code in range(16)]
    figures = bbpd.trim_figures(points, [0.0])
    assert figures["trim_range_ps"] == pytest.approx(-7.5)
    assert figures["trim_step_max_ps"] == pytest.approx(-0.5)


def test_trim_figures_show_a_backward_step():
    points = [0.5 * code * 1e-12 for code in range(16)]
    points[8] -= 2.0e-12
    assert bbpd.trim_figures(points, [0.0])["trim_step_max_ps"] == pytest.approx(2.5)
    points = [0.5 * code * 1e-12 for code in range(16)]
    points[15] -= 3.0e-12
    assert bbpd.trim_figures(points, [0.0])["trim_step_max_ps"] == pytest.approx(-2.5)


def test_trim_margin_is_measured_from_the_balance_point():
    print("trim margin around balance points of -1, +2 and +6 ps on a span of -4 to +3.5 ps")
    points = [(-4 + 0.5 * code) * 1e-12 for code in range(16)]
    assert bbpd.trim_figures(points, [-1e-12])["trim_margin_ps"] == pytest.approx(3.0)
    assert bbpd.trim_figures(points, [2e-12])["trim_margin_ps"] == pytest.approx(1.5)
    assert bbpd.trim_figures(points, [6e-12])["trim_margin_ps"] == pytest.approx(-2.5)
    assert bbpd.trim_figures(points, [-5e-12])["trim_margin_ps"] == pytest.approx(-1.0)


@pytest.mark.parametrize("balances", [[-1e-12, 2e-12], [2e-12, -1e-12]])
def test_trim_margin_takes_the_worst_balance_point(balances):
    print(f"trim margin around balance points {balances}")
    points = [(-4 + 0.5 * code) * 1e-12 for code in range(16)]
    assert bbpd.trim_figures(points, balances)["trim_margin_ps"] == pytest.approx(1.5)


def test_trim_margin_is_negative_when_the_balance_point_lies_outside_the_span():
    print("trim margin of spans that miss the balance point on either side")
    points = [(1 + 0.5 * code) * 1e-12 for code in range(16)]
    assert bbpd.trim_figures(points, [0.0])["trim_margin_ps"] == pytest.approx(-1.0)
    points = [(-1 - 0.5 * code) * 1e-12 for code in range(16)]
    assert bbpd.trim_figures(points, [0.0])["trim_margin_ps"] == pytest.approx(-1.0)
    # a reversed trim that spans the balance point still has its margin
    points = [(5 - 0.5 * code) * 1e-12 for code in range(16)]
    assert bbpd.trim_figures(points, [1e-12])["trim_margin_ps"] == pytest.approx(3.5)


def test_trim_figures_reject_wrong_count_and_nan():
    with pytest.raises(BenchError):
        bbpd.trim_figures([0.0] * 15, [0.0])
    with pytest.raises(BenchError):
        bbpd.trim_figures([0.0] * 15 + [float("nan")], [0.0])
    with pytest.raises(BenchError):
        bbpd.trim_figures([0.0] * 16, [])
    with pytest.raises(BenchError):
        bbpd.trim_figures([0.0] * 16, [float("nan")])


def test_hysteresis_sign():
    assert bbpd.hysteresis(-4.2e-12, -3.9e-12) == pytest.approx(-0.3)
    assert bbpd.hysteresis(-3.9e-12, -4.2e-12) == pytest.approx(0.3)
    with pytest.raises(BenchError):
        bbpd.hysteresis(float("nan"), 0.0)


# clock-to-q

def test_clock_to_q_known_answer():
    assert bbpd.clock_to_q("tclk = 3.9e-10\ntq = 4.27e-10\n") == pytest.approx(37e-12)


def test_clock_to_q_rejects_q_before_clock_and_missing():
    with pytest.raises(BenchError):
        bbpd.clock_to_q("tclk = 3.9e-10\ntq = 1.2e-10\n")
    with pytest.raises(BenchError):
        bbpd.clock_to_q("tclk = 3.9e-10\n")


# output buffer

def test_outbuf_figures_known_answer():
    power, rise = bbpd.outbuf_figures(buffer_log(ibuffer=-0.5e-3, trise=12e-12), VDD)
    assert power == pytest.approx(0.35)
    assert rise == pytest.approx(12.0)


def test_outbuf_figures_reject_bad_swing_and_sign():
    with pytest.raises(BenchError, match="rail to rail"):
        bbpd.outbuf_figures(buffer_log(vhigh=0.5), VDD)
    with pytest.raises(BenchError, match="rail to rail"):
        bbpd.outbuf_figures(buffer_log(vlow=0.2), VDD)
    with pytest.raises(BenchError):
        bbpd.outbuf_figures(buffer_log(ibuffer=0.5e-3), VDD)


def test_outbuf_figures_reject_garbled_log():
    with pytest.raises(BenchError):
        bbpd.outbuf_figures(buffer_log().replace("trise = ", "trise = failed "), VDD)
    with pytest.raises(BenchError):
        bbpd.outbuf_figures("ibuffer = 1e-3\n", VDD)


def test_trim_figures_from_the_ends_only():
    figures = bbpd.trim_figures([-5e-12, 12e-12], [1e-12, 4e-12])
    assert figures["trim_margin_ps"] == pytest.approx(6.0)
    assert figures["trim_range_ps"] == pytest.approx(17.0)
    assert "trim_step_max_ps" not in figures
    with pytest.raises(BenchError):
        bbpd.trim_figures([-5e-12, 0.0, 12e-12], [1e-12])


def test_tick_source_holds_every_source_ramp_and_the_decision_window_finely():
    text = bbpd.tick_source()
    ticks = np.array([float(value) for value in text.split("PWL(")[1].rstrip(")\n").split()[2::2]])
    assert np.all(np.diff(ticks) > 0)
    ramps = [(start, start + 30e-12) for start in (185e-12, 285e-12, 385e-12, 2185e-12, 2285e-12, 2385e-12)]
    for start, stop in ramps + [(4237e-12, 4363e-12 + 30e-12)]:
        inside = ticks[(ticks >= start - bbpd.FINE_GRID) & (ticks <= stop + bbpd.FINE_GRID)]
        assert inside[0] <= start and inside[-1] >= stop
        assert np.max(np.diff(inside)) <= bbpd.FINE_GRID * 1.001


# Probe reruns

class DeckCorner:
    includes = ""


def fake_probe_run(stops, decks):
    """A spice.run stand-in that stops with a time step too small for the first stops decks."""
    def run(text, folder, name, minutes=30):
        decks.append(text)
        failed = len(decks) <= stops
        (folder / f"{name}.log").write_text("Timestep too small; time = 3.67e-10\n" if failed else "ran\n")
        if failed:
            raise BenchError(f"ngspice on {name} exited with 1")
        return "ran"
    return run


def test_a_probe_that_stops_at_every_stop_runs_damped(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(bbpd.spice, "run", fake_probe_run(len(bbpd.STOPS), decks))
    assert bbpd.run_probe(DeckCorner(), tmp_path, "probe", code=15) == "ran"
    assert len(decks) == len(bbpd.STOPS) + 1
    assert all("xmu" not in text for text in decks[:-1])
    assert ".options xmu=0.4\n" in decks[-1] and "stop=4.6000000e-09" in decks[-1]


def test_a_probe_that_stops_once_keeps_trap_undamped(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(bbpd.spice, "run", fake_probe_run(1, decks))
    assert bbpd.run_probe(DeckCorner(), tmp_path, "probe", code=15) == "ran"
    assert len(decks) == 2 and "xmu" not in decks[1] and "stop=4.6001000e-09" in decks[1]


def test_a_probe_that_stops_damped_fails(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(bbpd.spice, "run", fake_probe_run(len(bbpd.STOPS) + 1, decks))
    with pytest.raises(BenchError):
        bbpd.run_probe(DeckCorner(), tmp_path, "probe", code=15)
    assert len(decks) == len(bbpd.STOPS) + 1


def test_form_order_tries_the_remembered_form_first():
    assert bbpd.form_order(0, 4) == [0, 1, 2, 3]
    assert bbpd.form_order(3, 4) == [3, 0, 1, 2]
    assert bbpd.form_order(1, 4) == [1, 0, 2, 3]
    with pytest.raises(BenchError):
        bbpd.form_order(4, 4)


def test_a_detector_starts_its_next_probe_in_the_form_that_ran(monkeypatch, tmp_path):
    decks, forms = [], {}
    monkeypatch.setattr(bbpd.spice, "run", fake_probe_run(len(bbpd.STOPS), decks))
    bbpd.run_probe(DeckCorner(), tmp_path, "first", forms, code=0, prime=1, offset=-1e-12)
    assert forms == {(0, 1): len(bbpd.STOPS)}

    # The next probe of that detector runs damped at once, and another detector starts undamped
    decks.clear()
    monkeypatch.setattr(bbpd.spice, "run", fake_probe_run(0, decks))
    bbpd.run_probe(DeckCorner(), tmp_path, "second", forms, code=0, prime=1, offset=1e-12)
    bbpd.run_probe(DeckCorner(), tmp_path, "other", forms, code=15, prime=1)
    print(f"# forms kept: {forms}")
    assert len(decks) == 2 and ".options xmu=0.4\n" in decks[0] and "xmu" not in decks[1]
    assert forms == {(0, 1): len(bbpd.STOPS), (15, 1): 0}


def test_a_remembered_form_that_stops_falls_back_to_the_earlier_forms(monkeypatch, tmp_path):
    decks, forms = [], {(0, 1): len(bbpd.STOPS)}
    monkeypatch.setattr(bbpd.spice, "run", fake_probe_run(1, decks))
    bbpd.run_probe(DeckCorner(), tmp_path, "probe", forms, code=0, prime=1)
    assert len(decks) == 2 and "xmu" in decks[0] and "xmu" not in decks[1] and "stop=4.6000000e-09" in decks[1]
    assert forms == {(0, 1): 0}


def test_a_new_detector_runs_one_probe_first_and_the_rest_in_its_form(monkeypatch, tmp_path):
    decks = []

    def run(text, folder, name, minutes=30):
        decks.append(text)
        failed = "code=0 " in text and "xmu" not in text
        (folder / f"{name}.log").write_text("Timestep too small; time = 3.4e-10\n" if failed else "ran\n")
        if failed:
            raise BenchError(f"ngspice on {name} exited with 1")
        return name

    monkeypatch.setattr(bbpd.spice, "run", run)
    jobs = [(tmp_path, f"probe{number}", {"code": code, "prime": 1, "offset": offset})
            for number, (code, offset) in enumerate([(0, -24e-12), (15, 0.0), (0, 0.0), (15, 48e-12)])]
    forms = {}
    assert bbpd.run_probes(DeckCorner(), jobs, forms) == ["probe0", "probe1", "probe2", "probe3"]
    stopped = sum("xmu" not in text and "code=0 " in text for text in decks)
    print(f"# {len(decks)} decks, {stopped} stopped, forms {forms}")
    assert stopped == len(bbpd.STOPS) and len(decks) == len(bbpd.STOPS) + 4
    assert forms == {(0, 1): len(bbpd.STOPS), (15, 1): 0}
