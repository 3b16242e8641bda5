"""Loop bench figures from synthetic waveforms."""

import math
from pathlib import Path

import numpy as np
import pytest

from jabtick.benches import loop
from jabtick.corner import BenchError

VDD = 0.7


def clock(edges, time, width):
    """A waveform that is high for width after each edge, with 10 ps ramps centred on the edges."""
    wave = np.zeros_like(time)
    for edge in edges:
        wave += np.clip((time - edge) / 10e-12 + 0.5, 0, 1) - np.clip((time - edge - width) / 10e-12 + 0.5, 0, 1)
    return VDD * wave


def synthetic_run(divider_offsets, moduli_commanded, moduli_divided=None, supply=-5e-3, cycles=14):
    """A locked loop: reference edges every 4 ns, divider edges offset from them, p as commanded."""
    moduli_divided = moduli_commanded if moduli_divided is None else moduli_divided
    period = 4e-9 / 25.8
    time = np.arange(0, cycles * 4e-9 + 0.5e-9, 1e-12)
    reference = 0.3e-9 + 4e-9 * np.arange(cycles)
    divider = reference + np.asarray(divider_offsets)
    # oscillator edges: moduli_divided[k] edges in each divider period, the first one 30 ps before it
    oscillator = np.concatenate([divider[k] - 30e-12 + (divider[k + 1] - divider[k]) / moduli_divided[k] * np.arange(moduli_divided[k])
                                 for k in range(cycles - 1)] + [divider[-1] - 30e-12 + period * np.arange(3)])
    waves = {"v(ref_d)": clock(reference, time, 2e-9), "v(div_r)": clock(divider, time, 1.5e-9),
             "v(xloop.ck)": clock(oscillator, time, period / 2), "v(vctrl)": np.full_like(time, 0.35), "v(xloop.xlf.zero)": np.full_like(time, 0.35),
             "i(vsupply)": np.full_like(time, supply)}
    for bit in range(4):
        level = np.zeros_like(time)
        for k in range(cycles - 1):
            level[time >= divider[k] + 30e-12] = ((moduli_commanded[k] - 16) >> bit) & 1
        waves[f"v(p{bit})"] = VDD * level
    waves["time"] = time
    return time, waves


def test_lock_figures_of_a_quiet_loop():
    offsets = np.full(14, 2e-12)
    moduli = [25, 26, 26, 26, 26] * 3
    time, waves = synthetic_run(offsets, moduli[:13])
    figures = loop.lock_figures(time, waves, VDD)
    assert figures["phase_error"] == pytest.approx(2e-12, abs=0.05e-12)
    assert figures["count_errors"] == 0
    assert figures["power"] == pytest.approx(3.5e-3, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_lock_figures_take_the_worst_edge_with_its_sign(order):
    offsets = np.full(14, 1e-12)
    offsets[9], offsets[11] = -7e-12 * order, 12e-12 * order
    time, waves = synthetic_run(offsets, [25] * 13)
    assert loop.lock_figures(time, waves, VDD)["phase_error"] == pytest.approx(12e-12 * order, abs=0.05e-12)


def test_lock_figures_see_only_the_last_ten_cycles():
    offsets = np.full(14, 1e-12)
    offsets[1] = 150e-12
    time, waves = synthetic_run(offsets, [25] * 13)
    figures = loop.lock_figures(time, waves, VDD)
    assert abs(figures["phase_error"]) < 2e-12


def test_lock_figures_count_a_wrong_modulus():
    commanded = [25] * 13
    divided = list(commanded)
    divided[10] = 26
    time, waves = synthetic_run(np.zeros(14), commanded, divided)
    assert loop.lock_figures(time, waves, VDD)["count_errors"] == 1


def test_lock_figures_refuse_a_missing_net():
    time, waves = synthetic_run(np.zeros(14), [25] * 13)
    del waves["v(xloop.ck)"]
    with pytest.raises(BenchError):
        loop.lock_figures(time, waves, VDD)


def test_lock_figures_refuse_a_short_run():
    time, waves = synthetic_run(np.zeros(6), [25] * 5, cycles=6)
    with pytest.raises(BenchError):
        loop.lock_figures(time, waves, VDD)


def test_pump_trim_holds_the_gain_product():
    # a gain that needs exactly the trim-0 current x 1.16^3 picks trim 3, and twice the gain needs 4.7 steps fewer
    kvco = 2 * math.pi * loop.BANDWIDTH * loop.N_F / (loop.R_FILTER * loop.ICP_TRIM0 * 1.16 ** 3)
    assert loop.pump_trim(kvco) == 3
    assert loop.pump_trim(-kvco) == 3
    assert loop.pump_trim(kvco / 1.16 ** 2) == 5
    assert loop.pump_trim(kvco * 2) == 0
    assert loop.pump_trim(kvco / 10) == 7


def test_dtc_gain_word():
    assert loop.dtc_gain(6.45e9, 3e-12) == round(1 / 6.45e9 / 3e-12 * 1024)
    # gain 52921: target round(52921 / 64) = 827 sixteenths, plus the seed's dither 1, gives code 51
    assert loop.reset_code(loop.dtc_gain(6.45e9, 3e-12)) == 51
    assert loop.reset_code(200 * 1024) == 127
    with pytest.raises(BenchError):
        loop.dtc_gain(6.45e9, 1e-14)


def filter_waves(time, divider, charges, c1=37e-12, c2=1.5e-12, tau=8e-9):
    """zero and vctrl of a filter that takes charges[k] at divider edge k + 1 and shares it slowly.

    Each charge lands on C2 and leaks into C1 with time constant tau, so a reading of either node
    alone right after an edge sees only part of it.
    """
    held = np.full_like(time, 0.35 * (c1 + c2))
    for edge, charge in zip(divider[1:], charges):
        held[time >= edge + 30e-12] += charge
    shared = np.empty_like(held)
    shared[0] = held[0]
    step = time[1] - time[0]
    for index in range(1, time.size):
        shared[index] = shared[index - 1] + (held[index] - shared[index - 1]) * step / tau
    zero = shared / (c1 + c2)
    return zero, (held - c1 * zero) / c2


def locked_run(offsets, charges, **capacitors):
    time, waves = synthetic_run(offsets, [25] * (len(offsets) - 1))
    divider = 0.3e-9 + 4e-9 * np.arange(len(offsets)) + np.asarray(offsets)
    waves["v(xloop.xlf.zero)"], waves["v(vctrl)"] = filter_waves(time, divider, charges, **capacitors)
    return time, waves


@pytest.mark.parametrize("sign", [1, -1])
def test_pump_charges_read_the_charge_of_each_edge(sign):
    offsets = sign * np.array([10, 9, 8, 7, 6, 5, 4, 3, 2, 1, 0, -1, -2, 0]) * 1e-12
    charges = -sign * np.linspace(30e-15, 5e-15, 13)
    time, waves = locked_run(offsets, charges)
    errors, found = loop.pump_charges(time, waves, VDD, 37e-12, 1.5e-12)
    assert errors == pytest.approx(offsets[1:found.size + 1], abs=0.05e-12)
    assert found == pytest.approx(charges[:found.size], rel=1e-3, abs=0.05e-15)
    assert found.size >= 11


def test_pump_charges_need_both_capacitors_right():
    # alternating charges stay on vctrl, steady ones reach zero as well
    alternating = 20e-15 * (-1.0) ** np.arange(13)
    time, waves = locked_run(np.zeros(14), alternating)
    found = loop.pump_charges(time, waves, VDD, 37e-12, 1.5e-12)[1]
    swapped = loop.pump_charges(time, waves, VDD, 1.5e-12, 37e-12)[1]
    assert np.all(np.abs(found / alternating[:found.size] - 1) < 1e-3)
    assert np.all(np.abs(swapped / alternating[:found.size] - 1) > 0.5)
    steady = np.full(13, -20e-15)
    time, waves = locked_run(np.zeros(14), steady)
    doubled = loop.pump_charges(time, waves, VDD, 74e-12, 1.5e-12)[1]
    assert np.all(np.abs(doubled[4:] / steady[4:doubled.size] - 1) > 0.5)


def test_pump_charges_ignore_the_ring_ripple_on_vctrl():
    charges = np.linspace(-5e-15, 5e-15, 13)
    time, waves = locked_run(np.zeros(14), charges)
    # ck runs at 160 ps in this run, and 2 mV of ripple on vctrl is 3 fC on C2
    waves["v(vctrl)"] = waves["v(vctrl)"] + 2e-3 * np.sin(2 * np.pi * (time - 0.27e-9) / 160e-12 + 0.3)
    found = loop.pump_charges(time, waves, VDD, 37e-12, 1.5e-12)[1]
    assert found == pytest.approx(charges[:found.size], abs=0.02e-15)


def test_pump_charges_refuse_garbled_input():
    time, waves = locked_run(np.zeros(14), np.full(13, 1e-15))
    with pytest.raises(BenchError):
        loop.pump_charges(time, waves, VDD, 0.0, 1.5e-12)
    broken = dict(waves)
    del broken["v(xloop.xlf.zero)"]
    with pytest.raises(BenchError):
        loop.pump_charges(time, broken, VDD, 37e-12, 1.5e-12)
    with pytest.raises(BenchError):
        loop.pump_charges(time[:3000], {key: value[:3000] for key, value in waves.items()}, VDD, 37e-12, 1.5e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_corrections_judge_only_cycles_beyond_the_threshold(order):
    errors = order * np.array([9.0, 5.0, 3.0, 2.5, 1.5, -1.0, -4.0, -8.0]) * 1e-12 + 1e-12
    charges = -np.sign(errors - 1e-12) * 10e-15
    assert loop.corrections(errors, charges, balance=1e-12) == (0, 6)

    # a charge of the error's own sign is wrong, one inside the threshold is not judged
    charges[0], charges[4] = -charges[0], -charges[4]
    assert loop.corrections(errors, charges, balance=1e-12) == (1, 6)
    assert loop.corrections(errors, charges, balance=1e-12, threshold=4.5e-12) == (1, 3)


def test_corrections_measure_from_the_balance_point():
    errors = np.full(6, 6e-12)
    charges = np.full(6, -5e-15)
    assert loop.corrections(errors, charges, balance=6e-12) == (0, 0)
    assert loop.corrections(errors, charges, balance=0.0) == (0, 6)
    assert loop.corrections(errors, charges, balance=12e-12) == (6, 6)


def test_corrections_refuse_mismatched_input():
    with pytest.raises(BenchError):
        loop.corrections(np.zeros(4), np.zeros(3), 0.0)
    with pytest.raises(BenchError):
        loop.corrections(np.zeros(0), np.zeros(0), 0.0)


@pytest.mark.parametrize("balance", [3e-12, -4e-12])
def test_balance_point_of_a_falling_line(balance):
    errors = np.array([12, 10, 7, 4, 1, -3, -6, -9]) * 1e-12
    charges = -2e-15 / 1e-12 * (errors - balance)
    assert loop.balance_point(errors, charges) == pytest.approx(balance, abs=1e-15)
    assert loop.balance_point(errors[::-1], charges[::-1]) == pytest.approx(balance, abs=1e-15)


def test_balance_point_refuses_a_rising_line_and_too_little():
    errors = np.array([8, 6, 4, 2, 0, -2]) * 1e-12
    with pytest.raises(BenchError):
        loop.balance_point(errors, 2e-3 * errors)
    with pytest.raises(BenchError):
        loop.balance_point(errors[:3], -2e-3 * errors[:3])
    with pytest.raises(BenchError):
        loop.balance_point(np.full(6, 1e-12), np.linspace(-1, 1, 6) * 1e-15)
    with pytest.raises(BenchError):
        loop.balance_point(errors, np.array([1, 2, np.nan, 4, 5, 6]) * 1e-15)


def test_agreement_of_known_errors():
    transistors = np.array([3.0, -4.0, 3.0, -4.0]) * 1e-12
    assert loop.agreement(transistors, transistors) == 0.0
    # rms of the transistors is 3.5355 ps, and a model off by 1 ps everywhere is 28.28% off
    assert loop.agreement(transistors + 1e-12, transistors) == pytest.approx(100 / math.sqrt(12.5), rel=1e-9)
    assert loop.agreement(transistors * 0.5, transistors) == pytest.approx(50.0, rel=1e-9)
    assert loop.agreement(transistors, transistors * 0.5) == pytest.approx(100.0, rel=1e-9)


def test_agreement_refuses_garbled_input():
    with pytest.raises(BenchError):
        loop.agreement(np.zeros(5), np.ones(4))
    with pytest.raises(BenchError):
        loop.agreement(np.zeros(4), np.zeros(4))
    with pytest.raises(BenchError):
        loop.agreement(np.array([1.0, np.nan, 2.0]), np.ones(3))


FILTER = """* loop filter
.subckt jt_lf vctrl force0 force1 vdd vss
.param rzero=4.8k cbig=37p csmall=1.5p
R1 vctrl zero {rzero*rscale} $ zero
C1 zero vss {cbig*cscale}
C2 vctrl vss {csmall*cscale}
Cw_zero zero vss {cwire}
.ends jt_lf
.subckt jt_cp up dn out vdd vss
C1 out vss 9p
.ends jt_cp
"""


def test_filter_values_from_the_netlist():
    resistor, c1, c2 = loop.filter_values(FILTER, 0.8, 1.2)
    assert resistor == pytest.approx(3840.0)
    assert c1 == pytest.approx(44.4e-12)
    assert c2 == pytest.approx(1.8e-12)


def test_filter_values_refuse_a_garbled_filter():
    with pytest.raises(BenchError):
        loop.filter_values(FILTER.replace("C2 vctrl", "C3 vctrl"), 1.0, 1.0)
    with pytest.raises(BenchError):
        loop.filter_values(FILTER.replace("{cbig*cscale}", "{cbog*cscale}"), 1.0, 1.0)
    with pytest.raises(BenchError):
        loop.filter_values(FILTER.replace("C1 zero vss", "C1 vss zero"), 1.0, 1.0)


def test_spice_values():
    assert loop.spice_value("4.8k", {}) == pytest.approx(4800.0)
    assert loop.spice_value("2meg", {}) == pytest.approx(2e6)
    assert loop.spice_value("{a*b/4}", {"a": 2.0, "b": 6.0}) == pytest.approx(3.0)
    with pytest.raises(BenchError):
        loop.spice_value("{a+b}", {"a": 1.0, "b": 1.0})


def settling_run(moduli_commanded, moduli_divided=None, cycles=14, f0=6.45e9):
    """A run 1 of the joined stand-in: its phase deviation makes moduli_divided cycles a period."""
    moduli_divided = moduli_commanded if moduli_divided is None else moduli_divided
    time, waves = synthetic_run(np.zeros(cycles), moduli_commanded, cycles=cycles)
    divider = 0.3e-9 + 4e-9 * np.arange(cycles)
    phase = np.concatenate([[100.0], 100.0 + np.cumsum(moduli_divided)])
    knots = np.concatenate([[time[0]], divider[:phase.size], [time[-1]]])
    phase = np.concatenate([[phase[0] - f0 * (divider[0] - time[0])], phase,
                            [phase[-1] + f0 * (time[-1] - divider[phase.size - 1])]])
    waves["v(xloop.xvco_mmd.deviation)"] = np.interp(time, knots, phase) - f0 * time
    del waves["v(xloop.ck)"]
    return time, waves


def test_settling_run_counts_on_the_phase():
    commanded = [25, 26, 26, 26, 26] * 2 + [25, 26, 26]
    time, waves = settling_run(commanded)
    figures = loop.lock_figures(time, waves, VDD, f0=6.45e9)
    assert figures["count_errors"] == 0
    assert figures["periods"] >= 9
    divided = list(commanded)
    divided[9] = 27
    time, waves = settling_run(commanded, divided)
    assert loop.lock_figures(time, waves, VDD, f0=6.45e9)["count_errors"] == 1


def test_phase_edges_fall_between_whole_cycles():
    time = np.linspace(0, 1e-9, 1001)
    edges = loop.phase_edges(time, np.full_like(time, 0.25), 5e9)
    assert edges == pytest.approx((np.arange(5) + 0.25) / 5e9, abs=1e-16)
    with pytest.raises(BenchError):
        loop.phase_edges(time, -1e10 * time, 5e9)


def test_phase_edges_skip_repeated_time_points():
    time = np.linspace(0, 1e-9, 1001)
    repeated = np.insert(time, 500, time[500])
    edges = loop.phase_edges(repeated, np.full_like(repeated, 0.25), 5e9)
    assert edges == pytest.approx(loop.phase_edges(time, np.full_like(time, 0.25), 5e9), abs=1e-16)
    with pytest.raises(BenchError):
        loop.phase_edges(time[::-1], np.full_like(time, 0.25), 5e9)


def test_settling_steps_alternate_over_the_corners():
    assert loop.settling_steps("tt") == {"divider_late": loop.STEP}
    assert loop.settling_steps("ss") == {"divider_early": -loop.STEP}
    assert loop.settling_steps("ff") == {"divider_late": loop.STEP}


def cells():
    names = ["jt_pfd", "jt_cp", "jt_lf", "jt_dtc", "jt_bbpd", "jt_outbuf"]
    return "".join((loop.spice.ROOT / "spice" / f"{name}.sp").read_text() for name in names)


def test_governor_senses_nets_of_the_loop():
    netlist = cells() + (loop.spice.ROOT / "bench" / "models" / "jt_vco_mmd.sp").read_text()
    joined = loop.cosim.join_vco_mmd(loop.loop_netlist())
    loop.check_governed(netlist, joined)
    with pytest.raises(BenchError):
        loop.check_governed(netlist.replace(" x0 ", " x9 "), joined)
    with pytest.raises(BenchError):
        loop.check_governed(netlist.replace(" near ", " far "), joined)
    with pytest.raises(BenchError):
        loop.check_governed(netlist, joined.replace("xdtc ", "xdelay "))


GOVERNOR_DECK = """* step governor
.param vdd=0.7
vramp s1 0 pwl(0 0 1n 0 2n 0.7)
vflag flag 0 pwl(0 0 3n 0 3.01n 0.7 3.3n 0.7 3.31n 0)
vquiet quiet 0 0
rload s1 0 1meg
ngovernor s1 quiet quiet quiet quiet quiet quiet flag step_governor_model
.model step_governor_model step_governor supply=0.7 fine=2p coarse=50p share1=0.4 start=0.3n
.tran 1p 4n 0 50p
.control
pre_osdi step_governor.osdi
run
wrdata steps.txt v(s1) v(flag)
.endc
.end
"""


def test_governor_bounds_the_step_in_its_windows(tmp_path):
    loop.spice.compile_governor(tmp_path)
    loop.spice.run(GOVERNOR_DECK, tmp_path, "governor")
    table = loop.spice.read_table(tmp_path / "steps.txt", 2)
    time, ramp, flag = table.T
    steps = np.diff(time)

    # steps that start or end inside a window are fine, the others grow to coarse
    inside = (ramp > 0.4 * 0.7) & (ramp < 0.6 * 0.7)
    middle = inside[1:] | inside[:-1]
    flagged = (time[1:] > 3.01e-9) & (time[:-1] < 3.3e-9)
    quiet = (time[1:] > 2.2e-9) & (time[1:] < 2.9e-9)
    early = time[1:] < 0.3e-9
    assert np.count_nonzero(early) > 100 and steps[early].max() < 2.01e-12
    assert np.count_nonzero(middle) > 50 and steps[middle].max() < 2.01e-12
    assert np.count_nonzero(flagged) > 100 and steps[flagged].max() < 2.01e-12
    assert steps[quiet].max() > 40e-12


RELAXED_DECK = """* step governor with the middle bound
.param vdd=0.7
vlead s1 0 pwl(0 0.7 2n 0.7 2.01n 0)
vchain s2 0 pwl(0 0 0.5n 0 1.5n 0.7 2.5n 0.7 3.5n 0)
vflag flag 0 pwl(0 0 4n 0 4.01n 0.7 4.3n 0.7 4.31n 0.26 4.7n 0.26 4.71n 0)
vquiet quiet 0 0
rload s2 0 1meg
ngovernor s1 s2 quiet quiet quiet quiet quiet flag step_governor_model
.model step_governor_model step_governor supply=0.7 fine=2p middle=5p coarse=50p share1=0.4 share2=0.4 relaxed2=1
.tran 1p 5.5n 0 50p
.control
pre_osdi step_governor.osdi
run
wrdata steps.txt v(s2) v(flag)
.endc
.end
"""


def test_governor_relaxes_the_falling_chain_and_a_low_flag(tmp_path):
    loop.spice.compile_governor(tmp_path)
    loop.spice.run(RELAXED_DECK, tmp_path, "governor")
    time = loop.spice.read_table(tmp_path / "steps.txt", 2)[:, 0]
    steps = np.diff(time)

    # the chain's window is fine while the lead is high and middle once it is low
    def longest(begin, end):
        inside = (time[1:] > begin) & (time[:-1] < end)
        assert np.count_nonzero(inside) > 10
        return steps[inside].max()

    assert longest(0.95e-9, 1.05e-9) < 2.01e-12
    assert 4.9e-12 < longest(2.95e-9, 3.05e-9) < 5.01e-12
    assert longest(4.05e-9, 4.25e-9) < 2.01e-12
    assert 4.9e-12 < longest(4.35e-9, 4.65e-9) < 5.01e-12
    assert longest(2.2e-9, 2.9e-9) > 40e-12 and longest(4.8e-9, 5.4e-9) > 40e-12


def test_governor_lines_relax_only_the_dtc_chain():
    lines = loop.governor_lines(2e-12, 5e-12)
    assert "fine=2e-12 middle=5e-12 coarse={max_step}" in lines
    assert lines.split("\n")[1].split()[1] == "ref"
    relaxed = {int(word[7:-2]) for word in lines.split() if word.startswith("relaxed")}
    assert {loop.GOVERNED[index - 1][0] for index in relaxed} == \
        {"xloop.xdtc.x0", "xloop.xdtc.na", "xloop.xdtc.nb", "xloop.xdtc.nc"}
    assert all(word.endswith("=1") for word in lines.split() if word.startswith("relaxed"))


def test_governor_lines_need_ref_first(monkeypatch):
    monkeypatch.setattr(loop, "GOVERNED", loop.GOVERNED[1:] + loop.GOVERNED[:1])
    with pytest.raises(BenchError):
        loop.governor_lines(2e-12, 5e-12)


def test_decks_shift_the_reference_only_when_asked_and_govern_only_the_settling_run(tmp_path):
    corner = loop.corners.Corner(name="tt", process="tt", vdd=0.7, temp=25, rscale=1, cscale=1, cwire=0.15e-15,
                                 vtsigma=0.01, folder=tmp_path, header=tmp_path / "header.spice",
                                 netlist=tmp_path / "cells.spice")
    netlist = cells() + (loop.spice.ROOT / "spice" / "jt_vco.sp").read_text()
    plain = loop.deck(corner, loop.transistor_form(netlist), {"reference_delay": 1e-9})
    assert ".ic v(xloop.xcp.pbias)={pump_bias_start-vdd} v(xloop.xpfd.vbias)={reset_bias_start}" in plain
    assert ".ic v(xloop.xcp.na)={pump_loop_start} v(xloop.xcp.nbias)={pump_sink_start}" in plain
    assert "v(xloop.xvco.sw10)={0.54*vdd}" in plain and "v(xloop.xvco.sw35)={0.54*vdd}" in plain
    assert "reference_pulses=1000000 " in plain and "reference_shift=0 " in plain
    assert "pre_osdi" not in plain and "ngovernor" not in plain
    shifted = loop.deck(corner, loop.transistor_form(netlist), {"reference_pulses": 15, "reference_shift": 20e-12})
    assert "reference_pulses=15 " in shifted and "reference_shift=2e-11 " in shifted
    governed = loop.deck(corner, loop.settling_form(netlist), {"reference_delay": 1e-9})
    assert "pre_osdi step_governor.osdi" in governed and "fine=2e-12 middle=5e-12" in governed
    assert "xoutbuf" not in governed and "xoutbuf" in plain
    assert "max_step=2e-11" in governed and "xloop.xvco.sw" not in governed


def test_switch_start_needs_the_switch_nodes():
    vco = (loop.spice.ROOT / "spice" / "jt_vco.sp").read_text()
    assert loop.switch_start(vco).count("={0.54*vdd}") == 18
    with pytest.raises(BenchError):
        loop.switch_start(vco.replace(" sw", " node"))
    with pytest.raises(BenchError):
        loop.switch_start(cells())


def test_moved_start_of_a_slow_and_a_fast_oscillator():
    start = {"vctrl": 0.365, "zero": 0.362}
    prelude = {"frequency": 6.4435e9, "divider": 3.15e-9, "vctrl": 0.363, "ramped": 0.363}

    # slow by 6.5 MHz with -5 GHz/V: the R-C1 node falls 1.3 mV and vctrl starts 2 mV above it
    moved, divider = loop.moved_start(start, prelude, 6.45e9, -5e9)
    assert moved["zero"] == pytest.approx(0.3617) and moved["vctrl"] == pytest.approx(0.3637)
    assert divider == pytest.approx(3.15e-9 * 6.4435 / 6.45) and divider < 3.15e-9
    fast, later = loop.moved_start(start, {**prelude, "frequency": 6.4565e9}, 6.45e9, -5e9)
    assert fast["zero"] == pytest.approx(0.3643) and later > 3.15e-9


def test_moved_start_keeps_a_start_within_tolerance():
    start = {"vctrl": 0.365, "zero": 0.362}
    prelude = {"frequency": 6.4505e9, "divider": 3.15e-9, "vctrl": 0.363, "ramped": 0.363}
    assert loop.moved_start(start, prelude, 6.45e9, -5e9) == (start, 3.15e-9)
    with pytest.raises(BenchError):
        loop.moved_start(start, prelude, 6.45e9, 5e9)
    with pytest.raises(BenchError):
        loop.moved_start(start, {**prelude, "frequency": float("nan")}, 6.45e9, -5e9)


def test_logic_library_is_built_once_for_each_set_of_presets(tmp_path, monkeypatch):
    built = []

    def build(folder, **presets):
        built.append(presets)
        library = Path(folder) / "jt_loop_cosim.so"
        library.parent.mkdir(parents=True, exist_ok=True)
        library.write_text(f"{presets['band']} {presets['gain']}")
        return library

    monkeypatch.setattr(loop.cosim, "build", build)
    settings = {"band": 17, "trim": 4, "gain": 38845, "os": 8}
    form = loop.Form("", "", (), 2e-12, None)
    for name in ("first", "second"):
        loop.prepare(tmp_path, tmp_path / name, settings, form)
    loop.prepare(tmp_path, tmp_path / "other", {**settings, "band": 18}, form)
    assert [presets["band"] for presets in built] == [17, 18]
    assert built[0] == {"band": 17, "trim": 4, "gain": 38845, "os": 8, "n": 25, "fraction": 52429}
    assert (tmp_path / "second" / "jt_loop_cosim.so").read_text() == "17 38845"
    assert (tmp_path / "other" / "jt_loop_cosim.so").read_text() == "18 38845"


def test_bias_points_read_from_the_operating_point():
    log = ("v(xcp.pbias) = 3.5193119405e-01\nv(xpfd.vbias) = 2.4500000000e-01\nv(xcp.na) = 3.81e-01\n"
           "v(xcp.nbias) = 3.79e-01\nv(xcp.vref) = 3.77e-01\n")
    assert loop.read_bias(log, 0.7) == pytest.approx({"pump_bias": 0.35193119405, "reset_bias": 0.245,
                                                      "pump_loop": 0.381, "pump_sink": 0.379, "pump_reference": 0.377})
    with pytest.raises(BenchError, match="xcp.na"):
        loop.read_bias(log.replace("3.81e-01", "1.0e-02"), 0.7)
    with pytest.raises(BenchError):
        loop.read_bias(log.replace("3.5193119405e-01", "6.9500000000e-01"), 0.7)
    with pytest.raises(BenchError):
        loop.read_bias(log.replace("2.45", "0.01"), 0.7)
    with pytest.raises(BenchError):
        loop.read_bias("v(xcp.pbias) = 3.5e-01\n", 0.7)


def test_step_codes_are_the_codes_that_the_model_reads():
    from jabtick.model import analysis, synthetic

    blocks = synthetic.load(Path(__file__).resolve().parent / "cases" / "first_loop.json", "tt")
    gain = 38845
    assert loop.step_codes(gain, 166) == [7, 8, 15, 16, 22, 23, 30, 31, 37, 38]

    # the kernel's own record of a step with the LMS off
    choice = analysis.choose(blocks, 25.8)
    run = analysis.Run(blocks, choice.band, choice.trim, 25.8, gain, 8, offset=200e-12)
    _, _, codes, _ = run.cycles(165)
    assert loop.step_codes(gain, 165) == sorted({loop.reset_code(gain)} | set(codes.tolist()))


def test_dtc_table_measures_the_fit_and_step_codes_alone(monkeypatch, tmp_path):
    asked = []

    def sweep(corner, folder, codes):
        asked.append(list(codes))
        codes = np.asarray(codes, float)
        return 640e-12 + 4.087e-12 * codes + 0.1e-12 * np.sin(codes / 20)

    monkeypatch.setattr(loop.dtc, "sweep", sweep)
    lsb, offset, gain, table = loop.dtc_table(None, tmp_path, 6.45e9, 166)
    print(f"# fit {lsb * 1e12:.4f} ps a code from {offset * 1e12:.2f} ps, gain word {gain}, "
          f"sweeps of {[len(codes) for codes in asked]} codes")
    step = loop.step_codes(gain, 166)
    assert asked[0] == list(loop.FIT_CODES)
    assert asked[1] == [code for code in step if code not in loop.FIT_CODES]
    assert lsb == pytest.approx(4.087e-12, rel=2e-3) and offset == pytest.approx(640e-12, abs=0.5e-12)
    measured = np.flatnonzero(~np.isnan(table))
    assert measured.tolist() == sorted(set(loop.FIT_CODES) | set(step))


def test_dtc_table_refuses_a_short_sweep(monkeypatch, tmp_path):
    monkeypatch.setattr(loop.dtc, "sweep", lambda corner, folder, codes: np.arange(len(codes) - 1) * 4e-12)
    with pytest.raises(BenchError, match="delays"):
        loop.dtc_table(None, tmp_path, 6.45e9, 166)


def trim_sweeps(up=-30e-6, down=32e-6):
    levels = VDD * np.array([0.5, 0.3, 0.7])
    return [np.column_stack([levels, [up, up * 1.01, up * 0.99]]), np.column_stack([levels, [down, down * 0.98, down]])]


def test_trim_current_is_the_mean_of_up_and_dn_at_half_the_supply():
    assert loop.read_trim_current(trim_sweeps(), VDD) == pytest.approx(31e-6, rel=1e-12)
    assert loop.read_trim_current(trim_sweeps(-40e-6, 20e-6), VDD) == pytest.approx(30e-6, rel=1e-12)


@pytest.mark.parametrize("sweeps, message", [
    (trim_sweeps(up=30e-6), "wrong sign"),
    (trim_sweeps(down=-32e-6), "wrong sign"),
    (list(reversed(trim_sweeps())), "wrong sign"),
    ([trim_sweeps()[0][1:], trim_sweeps()[1]], "0 points"),
    ([trim_sweeps()[0][:, :1], trim_sweeps()[1]], "garbled"),
])
def test_trim_current_refuses_garbled_sweeps(sweeps, message):
    with pytest.raises(BenchError, match=message):
        loop.read_trim_current(sweeps, VDD)


def test_settling_cycles_of_a_decaying_tail():
    # 200 ps x 0.9^n first falls within 5 ps at cycle 36, so the run holds ten cycles more
    errors = 200e-12 * 0.9 ** np.arange(150)
    assert loop.settling_cycles(errors) == 46
    assert loop.settling_cycles(-errors) == 46

    # a standing offset and ripple move the bound with the longest run's own figure
    ripple = 3e-12 + 2e-12 * np.where(np.arange(150) % 5 == 0, 1.0, -1.0)
    assert loop.settling_cycles(errors + ripple) == 46


def test_settling_cycles_keep_a_late_bump():
    errors = np.zeros(150)
    errors[0], errors[80] = 200e-12, -8e-12
    print(f"# late bump: {loop.settling_cycles(errors)} cycles")
    assert loop.settling_cycles(errors) == 91
    errors[80] = -4e-12
    assert loop.settling_cycles(errors) == 20


@pytest.mark.parametrize("errors", [np.zeros(19), np.zeros((2, 75)), np.append(np.zeros(149), np.nan), []])
def test_settling_cycles_refuse_garbled_errors(errors):
    with pytest.raises(BenchError, match="step errors"):
        loop.settling_cycles(errors)


def test_settling_length_reads_the_model_at_the_corner():
    from jabtick import model
    from jabtick.model import analysis, synthetic

    blocks = synthetic.load(Path(__file__).resolve().parent / "cases" / "first_loop.json", "tt")
    choice = model.choose(blocks, loop.N_F)
    settings = {"band": choice.band, "trim": choice.trim, "gain": analysis.ideal_gain(blocks, loop.N_F), "os": 0}
    length = loop.settling_length(blocks, settings, loop.STEP)
    cycles = round(length * loop.REFERENCE)
    errors = np.abs(loop.model_step(blocks, settings, loop.STEP, 150))
    worst = [errors[end - 10:end].max() for end in (cycles - 1, cycles, 150)]
    print(f"# typical blocks: {cycles} cycles, worst of the last ten {np.round(np.array(worst) * 1e12, 2)} ps")
    assert 20 < cycles < 150
    assert worst[1] <= worst[2] + loop.TAIL < worst[0]


def test_settling_length_refuses_blocks_without_the_codes_of_the_step():
    import copy

    from jabtick import model
    from jabtick.model import analysis, synthetic

    blocks = synthetic.load(Path(__file__).resolve().parent / "cases" / "first_loop.json", "tt")
    choice = model.choose(blocks, loop.N_F)
    settings = {"band": choice.band, "trim": choice.trim, "gain": analysis.ideal_gain(blocks, loop.N_F), "os": 0}
    holed = copy.deepcopy(blocks)
    holed.dtc_delays[loop.step_codes(settings["gain"], 150)[1]] = np.nan
    with pytest.raises(BenchError, match="not measured"):
        loop.settling_length(holed, settings, loop.STEP)


def loop_runs(monkeypatch, logs):
    """Stand in for ngspice: each run writes the next log text and fails when it holds an error line."""
    forms = []

    def run(text, folder, name):
        forms.append(text)
        log = logs[len(forms) - 1]
        (Path(folder) / f"{name}.log").write_text(log)
        if "error" in log.lower():
            raise BenchError(f"ngspice on {name}.sp: '{log.strip()}'")
        return log

    monkeypatch.setattr(loop.spice, "run", run)
    monkeypatch.setattr(loop, "deck", lambda corner, form, parameters: form)
    monkeypatch.setattr(loop.cosim, "run_statistics", lambda log: (1.0, 10))
    monkeypatch.setattr(loop.spice, "read_raw", lambda path: {"time": np.zeros(2)})
    return forms


REVERSAL = "Error: time reversal (1.00391e-07->1.003847644e-07) in Icarus Shim VPI!\n"


def test_a_time_reversal_runs_again_with_half_the_coarse_step(monkeypatch, tmp_path):
    forms = loop_runs(monkeypatch, [REVERSAL, "done\n"])
    form = loop.Form("", "", (), loop.SETTLING_COARSE, None, joined=True, fine_step=2e-12, middle_step=5e-12)
    loop.run_loop(None, tmp_path, form, {}, "loop")
    assert [f.max_step for f in forms] == [20e-12, 10e-12]
    assert [f.fine_step for f in forms] == [2e-12, 2e-12]
    assert [f.middle_step for f in forms] == [5e-12, 5e-12]


def test_a_second_time_reversal_stands(monkeypatch, tmp_path):
    forms = loop_runs(monkeypatch, [REVERSAL, REVERSAL, "done\n"])
    form = loop.Form("", "", (), loop.SETTLING_COARSE, None, joined=True, fine_step=2e-12, middle_step=5e-12)
    with pytest.raises(BenchError, match="time reversal"):
        loop.run_loop(None, tmp_path, form, {}, "loop")
    assert len(forms) == 2


def test_a_time_reversal_without_the_governor_stands(monkeypatch, tmp_path):
    forms = loop_runs(monkeypatch, [REVERSAL, "done\n"])
    with pytest.raises(BenchError, match="time reversal"):
        loop.run_loop(None, tmp_path, loop.Form("", "", (), 2e-12, 1e12), {}, "loop")
    assert len(forms) == 1
