"""Reference spur bench."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jabtick.benches import spur
from jabtick.corner import BenchError

CELLS = """* two cells
.subckt jt_pfd ref div up dn vdd vss
N1 refb ref vss vss nmos_lvt L=20n nfin=2 $ input
N2 refb ref vdd vdd pmos_lvt L=20n
+ nfin=2
R1 vdd vbias {455k*rscale}
.ends jt_pfd
.subckt jt_cp up dn out vdd vss
.param big=37p
N1 out up vss vss nmos_lvt L=480n nfin=25
C1 out vss {big*cscale}
.ends jt_cp
.subckt jt_nested a vss
X1 a vss jt_pfd
.ends jt_nested
"""

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"


def copies_of(seed, cells=("jt_pfd", "jt_cp")):
    return spur.mismatched(CELLS, cells, seed, 0.01)


# threshold offsets

def test_one_seed_gives_the_same_offsets_twice():
    first, second = copies_of(3), copies_of(3)
    assert first[0] == second[0]
    assert np.array_equal(first[1]["jt_cp"], second[1]["jt_cp"])


def test_two_seeds_give_different_offsets():
    assert not np.array_equal(copies_of(3)[1]["jt_pfd"], copies_of(4)[1]["jt_pfd"])


def test_offsets_have_the_corner_sigma():
    draws = spur.device_offsets(4000, 11, 0.01)
    assert np.std(draws) == pytest.approx(0.01, rel=0.05)
    assert abs(np.mean(draws)) < 1e-3


def test_no_seed_gives_no_offset():
    text, offsets = copies_of(None)
    assert not np.any(offsets["jt_pfd"]) and not np.any(offsets["jt_cp"])
    assert text.count("delvtrand=0.000000e+00") == 3


def test_a_bad_sigma_raises():
    with pytest.raises(BenchError):
        spur.device_offsets(3, 1, 0.0)


# mismatched copies

def test_every_device_line_takes_its_own_offset():
    text, offsets = copies_of(5)
    lines = text.splitlines()
    assert lines[0] == ".subckt jt_pfd_mc ref div up dn vdd vss"
    devices = [line for line in lines if line.lower().startswith("n")]
    assert len(devices) == 3 and offsets["jt_pfd"].size == 2 and offsets["jt_cp"].size == 1
    assert devices[1] == f"N2 refb ref vdd vdd pmos_lvt L=20n nfin=2 delvtrand={offsets['jt_pfd'][1]:.6e}"
    assert devices[2].endswith(f"delvtrand={offsets['jt_cp'][0]:.6e}")
    assert "R1 vdd vbias {455k*rscale}" in lines and ".param big=37p" in lines
    assert ".ends jt_cp_mc" in lines


def test_instance_line_parses():
    text, _ = copies_of(5)
    for line in text.splitlines():
        if line.lower().startswith("n"):
            assert re.fullmatch(r"N\d+( \w+){4} [np]mos_lvt L=\d+n nfin=\d+ delvtrand=-?\d\.\d{6}e[-+]\d\d", line)


def test_a_missing_cell_raises():
    with pytest.raises(BenchError, match="jt_bbpd"):
        copies_of(1, ("jt_pfd", "jt_bbpd"))


def test_a_nested_cell_raises():
    with pytest.raises(BenchError, match="jt_pfd"):
        copies_of(1, ("jt_nested",))


def test_a_device_with_an_offset_raises():
    with pytest.raises(BenchError, match="already"):
        spur.mismatched(CELLS.replace("nfin=25", "nfin=25 delvtrand=0.01"), ("jt_cp",), 1, 0.01)


def test_copies_go_before_the_end_and_instances_turn_to_them():
    deck = "* title\nXpfd ref div up dn vdd 0 jt_pfd\nXcp up dn out vdd 0 jt_cp\n.tran 1p 1n\n.end\n"
    text = spur.with_copies(deck, ".subckt jt_pfd_mc a\n.ends\n", ("jt_pfd", "jt_cp"))
    assert "Xpfd ref div up dn vdd 0 jt_pfd_mc\n" in text and "Xcp up dn out vdd 0 jt_cp_mc\n" in text
    assert text.index(".subckt jt_pfd_mc") < text.index("\n.end\n")


def test_a_deck_without_the_instance_raises():
    with pytest.raises(BenchError, match="jt_bbpd"):
        spur.renamed("* title\nXpfd ref div up dn vdd 0 jt_pfd\n.end\n", "jt_bbpd")


def test_delvtrand_moves_the_current_as_a_threshold_shift_would(tmp_path):
    """A 10 mV offset moves the current as 10 mV of gate drive does, so DELVTRAND is in volts, and a
    positive offset lowers the threshold of either flavour."""
    models = KIT / "ngspice" / "7nm_TT.pm"
    osdi = KIT / "osdi" / "bsimcmg.osdi"
    deck = f"""* delvtrand against gate drive
.include {models}
Vd d 0 0.7
Vg g 0 0.35
Vhigh high 0 0.36
Vlow low 0 0.34
N1 d g 0 0 nmos_lvt L=20n nfin=2
N2 d g 0 0 nmos_lvt L=20n nfin=2 delvtrand=0.01
N3 d high 0 0 nmos_lvt L=20n nfin=2
N4 d g 0 0 nmos_lvt L=20n nfin=2 delvtrand=-0.01
N5 d low 0 0 nmos_lvt L=20n nfin=2
Vs s 0 0.7
N6 0 g s s pmos_lvt L=20n nfin=2
N7 0 g s s pmos_lvt L=20n nfin=2 delvtrand=0.01
N8 0 low s s pmos_lvt L=20n nfin=2
.control
pre_osdi {osdi}
op
print @n1[ids] @n2[ids] @n3[ids] @n4[ids] @n5[ids] @n6[ids] @n7[ids] @n8[ids]
.endc
.end
"""
    (tmp_path / "delvtrand.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "delvtrand.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = dict(re.findall(r"@(n\d)\[ids\] = ([-+0-9.eE]+)", done.stdout))
    assert len(found) == 8, done.stdout + done.stderr
    current = {name: abs(float(value)) for name, value in found.items()}
    print(f"nmos {current['n1'] * 1e6:.2f} uA, +10 mV offset {current['n2'] * 1e6:.2f}, +10 mV gate "
          f"{current['n3'] * 1e6:.2f}; pmos {current['n6'] * 1e6:.2f}, +10 mV offset {current['n7'] * 1e6:.2f}")
    assert current["n2"] == pytest.approx(current["n3"], rel=0.03)
    assert current["n4"] == pytest.approx(current["n5"], rel=0.03)
    assert current["n7"] == pytest.approx(current["n8"], rel=0.03)
    assert current["n2"] > 1.08 * current["n1"] and current["n7"] > 1.08 * current["n6"]


# ripple and spur

def test_harmonics_of_a_known_ripple_with_drift():
    period = spur.PERIOD
    time = np.linspace(0, 3 * period, 30001)
    ripple = 0.3 + 20e-6 * np.cos(2 * np.pi * time / period + 0.4) + 5e-6 * np.sin(6 * np.pi * time / period)
    ripple += 1e-6 * time / period
    amplitudes, drift = spur.harmonics(time, ripple, 0.5 * period, 2)
    assert amplitudes == pytest.approx([20e-6, 0, 5e-6, 0, 0], abs=2e-8)
    assert drift == pytest.approx(1e-6, rel=1e-6)


def test_harmonics_outside_the_run_or_garbled_raise():
    time = np.linspace(0, 2 * spur.PERIOD, 2001)
    with pytest.raises(BenchError):
        spur.harmonics(time, np.zeros_like(time), 0.5 * spur.PERIOD, 2)
    garbled = np.zeros_like(time)
    garbled[7] = np.nan
    with pytest.raises(BenchError):
        spur.harmonics(time, garbled, 0.0, 1)
    with pytest.raises(BenchError):
        spur.harmonics(time, np.zeros(5), 0.0, 1)


def test_spur_of_a_known_ripple():
    # 1 mV at 250 MHz on 5 GHz/V is a 5 MHz peak deviation, beta 0.02, a sideband of beta / 2
    spurs = spur.spurs_dbc([1e-3, 1e-3], -5e9)
    assert spurs == pytest.approx([-40.0, -40.0 - 20 * np.log10(2)], abs=1e-9)
    assert spur.spurs_dbc([1e-3], 5e9)[0] == pytest.approx(-40.0, abs=1e-9)


def test_spur_without_gain_or_ripple_raises():
    with pytest.raises(BenchError):
        spur.spurs_dbc([1e-3], 0.0)
    with pytest.raises(BenchError):
        spur.spurs_dbc([], 5e9)
    with pytest.raises(BenchError):
        spur.spurs_dbc([np.nan], 5e9)


# detector trim

def test_straddle_needs_code_0_late_and_code_15_early():
    assert spur.straddles(False, True)
    assert not spur.straddles(True, False)
    assert not spur.straddles(True, True)
    assert not spur.straddles(False, False)


def test_trim_margin_takes_the_nearer_end_in_either_order():
    assert spur.trim_margin(2e-12, -10e-12, 6e-12) == pytest.approx(4e-12)
    assert spur.trim_margin(2e-12, 6e-12, -10e-12) == pytest.approx(4e-12)
    assert spur.trim_margin(-8e-12, -10e-12, 6e-12) == pytest.approx(2e-12)
    assert spur.trim_margin(9e-12, -10e-12, 6e-12) == pytest.approx(-3e-12)
    with pytest.raises(BenchError):
        spur.trim_margin(np.nan, -10e-12, 6e-12)


def test_bench_trim_takes_the_highest_trim_with_its_band():
    high_gain = {"kvco": -5.2e9, "vctrl": 0.36}
    low_gain = {"kvco": -3.6e9, "vctrl": 0.34}
    trim, vctrl, trims = spur.bench_trim({"lock": high_gain, "low": low_gain})
    assert trim == max(trims.values()) == trims["N.f 20"] and vctrl == 0.34
    trim, vctrl, trims = spur.bench_trim({"lock": low_gain, "low": high_gain})
    assert trim == max(trims.values()) == trims["N.f 26"] and vctrl == 0.34


# balance search

def test_cycle_charges_weigh_both_filter_nodes():
    time = np.linspace(0, 2 * spur.PERIOD, 201)
    zero = 0.3 + 1e-6 * time / spur.PERIOD
    vctrl = 0.3 + 2e-6 * time / spur.PERIOD
    charges = spur.cycle_charges(time, vctrl, zero, [0.0, spur.PERIOD, 2 * spur.PERIOD], 37e-12, 1.5e-12)
    assert charges == pytest.approx([40e-18, 40e-18], rel=1e-9)
    with pytest.raises(BenchError):
        spur.cycle_charges(time, vctrl, zero, [0.0, 3 * spur.PERIOD], 37e-12, 1.5e-12)


def test_secant_finds_the_zero_of_a_falling_charge():
    # 35 aC a ps falling through zero at +1.5 ps
    points = [(0.0, 52.5e-18), (4e-12, -87.5e-18)]
    assert spur.next_offset(points) == pytest.approx(1.5e-12, rel=1e-9)
    assert spur.next_offset(points[::-1]) == pytest.approx(1.5e-12, rel=1e-9)


def test_secant_takes_the_two_smallest_charges():
    points = [(0.0, 52.5e-18), (4e-12, -87.5e-18), (1.4e-12, 3.5e-18)]
    assert spur.next_offset(points) == pytest.approx(1.5e-12, rel=1e-9)


def test_secant_extrapolates_when_both_charges_have_one_sign():
    assert spur.next_offset([(0.0, 140e-18), (4e-12, 70e-18)]) == pytest.approx(8e-12, rel=1e-9)


def test_a_rising_or_flat_charge_raises():
    with pytest.raises(BenchError, match="does not fall"):
        spur.next_offset([(0.0, -52.5e-18), (4e-12, 87.5e-18)])
    with pytest.raises(BenchError, match="does not fall"):
        spur.next_offset([(0.0, 50e-18), (4e-12, 50e-18)])


def test_a_balance_beyond_the_search_limit_raises():
    with pytest.raises(BenchError, match="beyond"):
        spur.next_offset([(0.0, 1e-15), (4e-12, 0.995e-15)])


def test_secant_keeps_the_zero_bracketed():
    # a flat stretch between 4 and 4.67 ps sends the secant of the two smallest charges past the zero
    points = [(0.0, 159.4e-18), (4e-12, 22.9e-18), (4.67e-12, 19.0e-18), (7.94e-12, -77.4e-18)]
    assert spur.next_offset(points) == pytest.approx(4.67e-12 + 19.0 / 96.4 * 3.27e-12, rel=1e-6)
    assert spur.next_offset(points[::-1]) == pytest.approx(4.67e-12 + 19.0 / 96.4 * 3.27e-12, rel=1e-6)


def test_lock_figures_read_the_overlap_of_up_and_dn():
    from types import SimpleNamespace
    from jabtick.benches import cp

    vdd, offset, overlap = 0.7, 3e-12, 38e-12
    edges = cp.FIRST_EDGE + spur.PERIOD * np.arange(4)
    time = np.arange(0.0, edges[-1] + spur.PERIOD - cp.LEAD + 0.1e-9, 0.5e-12)

    def pulses(starts, width):
        wave = np.zeros_like(time)
        for start in starts:
            wave[(time >= start) & (time < start + width)] = vdd
        return wave

    # up rises at ref and dn at div, and both fall together one overlap after the later edge
    reference, divider = pulses(edges, 2e-9), pulses(edges + offset, 2e-9)
    up, down = pulses(edges, offset + overlap), pulses(edges + offset, overlap)
    vctrl = 0.35 + 1e-6 * np.sin(2 * np.pi * 250e6 * time)
    table = np.column_stack([time, vctrl, vctrl, reference, divider, np.zeros_like(time), vctrl, up, down])
    found = spur.lock_figures(SimpleNamespace(vdd=vdd), table, edges, offset, (37e-12, 1.5e-12), 2)
    assert found["overlap"] == pytest.approx(overlap, abs=1e-12)
    table[:, 8] = 0.0
    with pytest.raises(BenchError, match="never overlap"):
        spur.lock_figures(SimpleNamespace(vdd=vdd), table, edges, offset, (37e-12, 1.5e-12), 2)


def test_lock_figures_refuse_a_dummy_node_away_from_vctrl():
    from types import SimpleNamespace
    from jabtick.benches import cp

    vdd, offset, overlap = 0.7, 3e-12, 38e-12
    edges = cp.FIRST_EDGE + spur.PERIOD * np.arange(4)
    time = np.arange(0.0, edges[-1] + spur.PERIOD - cp.LEAD + 0.1e-9, 0.5e-12)

    def pulses(starts, width):
        wave = np.zeros_like(time)
        for start in starts:
            wave[(time >= start) & (time < start + width)] = vdd
        return wave

    # dummy node 60 mV off passes, 120 mV off fails on either side
    reference, divider = pulses(edges, 2e-9), pulses(edges + offset, 2e-9)
    up, down = pulses(edges, offset + overlap), pulses(edges + offset, overlap)
    vctrl = 0.35 + 1e-6 * np.sin(2 * np.pi * 250e6 * time)
    table = np.column_stack([time, vctrl, vctrl, reference, divider, np.zeros_like(time), vctrl - 0.06, up, down])
    spur.lock_figures(SimpleNamespace(vdd=vdd), table, edges, offset, (37e-12, 1.5e-12), 2)
    for shift in (-0.12, 0.12):
        table[:, 6] = vctrl + shift
        with pytest.raises(BenchError, match=re.escape(f"dummy node sits {shift * 1e3:+.0f} mV from vctrl")):
            spur.lock_figures(SimpleNamespace(vdd=vdd), table, edges, offset, (37e-12, 1.5e-12), 2)


def test_lock_deck_leaves_the_dummy_node_to_the_pump():
    text = spur.DECK.read_text()
    assert not re.search(r"(?im)^\.nodeset.*xcp\.dum", text)
    assert "wrdata spur.txt" in text


# detector probes

def detector(thresholds, asked=None):
    """A decide function of detectors that call early (q high) with d ahead of their thresholds."""
    def decide(probes):
        if asked is not None:
            asked.extend(probes)
        return [(offset + 0.01e-12, offset < thresholds[index]) for index, offset in probes]
    return decide


@pytest.mark.parametrize("shift", [0, 1, -1, 2, -2, 3, -5])
def test_walk_ends_where_the_bisection_ends(shift):
    from jabtick.benches import bbpd

    start = [(low + high) / 2 for low, high in spur.START_CELLS]
    thresholds = [start[0] + shift * spur.CELL, start[1] - shift * spur.CELL]
    bisected, walked = [], []
    expected = bbpd.bisect(detector(thresholds, bisected), 2, steps=spur.BISECT_STEPS,
                           cells=[bbpd.CELLS[0], bbpd.CELLS[15]])
    found = spur.walk(detector(thresholds, walked), spur.START_CELLS, [bbpd.CELLS[0], bbpd.CELLS[15]])
    print(f"# {shift:+d} cells: {len(bisected)} probes bisected, {len(walked)} walked")
    assert np.array(found) == pytest.approx(np.array(expected), abs=1e-18)
    if abs(shift) <= spur.MOVES:
        assert len(walked) == 4 + 2 * abs(shift)


def test_walk_refuses_a_cell_off_the_grid():
    with pytest.raises(BenchError, match="final cell"):
        spur.walk(detector([0.0]), [(-16e-12, -13e-12)])
    with pytest.raises(BenchError, match="final cell"):
        spur.walk(detector([0.0]), [(-18e-12, -12e-12)])


def test_balance_decisions_come_from_the_cells_outside_them():
    found = [(-16.49e-12, -16.5e-12), (22.49e-12, 22.5e-12)]
    asked = []

    def prober(probes):
        asked.extend(probes)
        return [(offset, index == 1) for index, offset in probes]

    assert spur.balance_decisions(prober, -1e-12, found) == ([False, True], 0)
    assert spur.balance_decisions(prober, -20e-12, found) == ([True, True], 0)
    assert spur.balance_decisions(prober, 30e-12, found) == ([False, False], 0)
    assert not asked
    assert spur.balance_decisions(prober, -16e-12, found) == ([False, True], 1)
    assert asked == [(0, -16e-12)]


def fake_forms(decks):
    """A spice.run stand-in whose probes stop with a time step too small in the first form, the one without options."""
    def run(text, folder, name, minutes=30):
        decks.append(text)
        folder.mkdir(parents=True, exist_ok=True)
        if ".options" not in text:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise BenchError(f"ngspice on {name} exited with 1")
        return "tclk = 1e-9\ntd = 1.01e-9\nqprime = 0.7\nqend = 0.7\n"
    return run


def test_a_code_starts_in_the_form_that_its_last_round_needed(monkeypatch, tmp_path):
    from types import SimpleNamespace

    decks = []
    monkeypatch.setattr(spur.spice, "run", fake_forms(decks))
    monkeypatch.setattr(spur.bbpd, "deck", lambda corner, **values: "* title\n.param outbuf=0 tmax=5e-11\n.end\n")
    monkeypatch.setattr(spur, "with_copies", lambda deck, copies, cells: deck)
    forms = {}
    prober = spur.Prober(SimpleNamespace(name="ff", vdd=0.7), tmp_path, "", (0, 15), forms)
    assert prober([(0, -1e-12), (0, 2e-12)]) == [(pytest.approx(10e-12), True)] * 2
    assert len(decks) == 4 and forms == {0: 1}
    decks.clear()
    spur.Prober(SimpleNamespace(name="ff", vdd=0.7), tmp_path, "", (0, 15), forms)([(0, 0.0)])
    print(f"# second round ran {len(decks)} deck")
    assert len(decks) == 1 and "xmu=0.4" in decks[0]


def test_walk_refuses_a_detector_that_calls_late_before_early():
    from jabtick.benches import bbpd

    def inverted(probes):
        return [(offset, offset > -16.2e-12) for _, offset in probes]

    with pytest.raises(BenchError, match="early and"):
        spur.walk(inverted, spur.START_CELLS[:1], [bbpd.CELLS[0]])
