"""Oscillator phase noise from device noise"""

from pathlib import Path

import numpy as np
import pytest

from jabtick.benches import vco_noise
from jabtick.corner import BenchError, Corner
from jabtick.model.noise import VCO, Source

PERIOD = 155e-12


def edges(count=60, start=0.2e-9, offset=0.0):
    return start + offset + PERIOD * np.arange(count)


def shifted(times, kicks, shifts):
    """Edges moved by the sum of the shifts of every kick before them."""
    times = np.asarray(times, float).copy()
    for when, shift in zip(kicks, shifts):
        times[times > when] += shift
    return times


# Phase shifts from edges

def test_phase_shifts_reads_each_kick_with_its_sign():
    kicks = 0.5e-9 + 2.618 * PERIOD * np.arange(5)
    shifts = np.array([0.2e-12, -0.1e-12, 0.05e-12, 0.0, 0.4e-12])
    reference = [edges(), edges(offset=PERIOD / 2), edges(offset=PERIOD / 3)]
    kicked = [shifted(times, kicks, shifts) for times in reference]
    found = vco_noise.phase_shifts(reference, kicked, kicks, PERIOD)
    assert found == pytest.approx(shifts, abs=1e-18)


def test_phase_shifts_waits_for_the_edges_after_a_kick():
    kicks = 0.5e-9 + 2.618 * PERIOD * np.arange(3)
    reference = [edges(offset=k * PERIOD / 6) for k in range(6)]
    kicked = [shifted(times, kicks, [1e-13, 2e-13, 3e-13]) for times in reference]
    # An edge right after a kick, before the ring settles, must not count
    index = np.searchsorted(reference[0], kicks[1])
    kicked[0][index] += 5e-13
    found = vco_noise.phase_shifts(reference, kicked, kicks, PERIOD)
    assert found == pytest.approx([1e-13, 2e-13, 3e-13], abs=1e-18)


@pytest.mark.parametrize("change", ["count", "large", "order", "signals"])
def test_phase_shifts_refuses_mismatched_or_large_kicks(change):
    kicks = 0.5e-9 + 2.618 * PERIOD * np.arange(3)
    reference = [edges()]
    kicked = [shifted(reference[0], kicks, [1e-13, 1e-13, 1e-13])]
    if change == "count":
        kicked = [kicked[0][:-5]]
    elif change == "large":
        kicked = [shifted(reference[0], kicks, [1e-13, 30e-12, 1e-13])]
    elif change == "order":
        kicks = kicks[::-1]
    elif change == "signals":
        kicked = kicked + kicked
    with pytest.raises(BenchError):
        vco_noise.phase_shifts(reference, kicked, kicks, PERIOD)


def test_kick_phases_are_fractions_after_the_rising_edge():
    rising = edges()
    kicks = rising[[3, 7, 9]] + PERIOD * np.array([0.1, 0.5, 0.9])
    assert vco_noise.kick_phases(rising, kicks, PERIOD) == pytest.approx([0.1, 0.5, 0.9])
    with pytest.raises(BenchError):
        vco_noise.kick_phases(rising, [rising[0] - 1e-12], PERIOD)


def test_isf_on_grid_wraps_around_the_cycle():
    phases = np.array([0.1, 0.35, 0.6, 0.85])
    values = np.array([1.0, 2.0, 3.0, 4.0])
    grid = vco_noise.isf_on_grid(phases, values, np.array([0.0, 0.1, 0.95]))
    assert grid == pytest.approx([2.2, 1.0, 2.8])
    with pytest.raises(BenchError):
        vco_noise.isf_on_grid(phases[:3], values[:3], np.array([0.0]))


# Combining sensitivity and noise

def test_combine_gives_the_hand_answer():
    sensitivity = np.array([2e12, -1e12, 0.0, 1e12])
    white = np.array([1e-22, 4e-22, 2e-22, 0.0])
    flicker = np.array([4e-16, 1e-16, 9e-16, 0.0])
    # mean(h^2 W) = (4e24 * 1e-22 + 1e24 * 4e-22) / 4 = 200 and mean(h sqrt(F)) = (4e4 - 1e4) / 4 = 7.5e3
    found = vco_noise.combine(sensitivity, white, flicker)
    assert found == pytest.approx((200 / (2 * np.pi) ** 2, 7.5e3 ** 2 / (2 * np.pi) ** 2))


def test_combine_lets_flicker_cancel_over_the_cycle_and_white_not():
    sensitivity = np.array([1e12, -1e12])
    white, flicker = vco_noise.combine(sensitivity, np.full(2, 1e-22), np.full(2, 1e-16))
    assert flicker == pytest.approx(0.0, abs=1e-9) and white > 0


def test_combine_refuses_mismatched_or_negative_input():
    with pytest.raises(BenchError):
        vco_noise.combine(np.ones(3), np.ones(4), np.ones(3))
    with pytest.raises(BenchError):
        vco_noise.combine(np.ones(3), -np.ones(3), np.ones(3))


def test_single_sideband_is_half_the_phase_spectrum():
    source = Source("test", VCO, white=1e3, flicker=1e9)
    # S_phi(1 MHz) = (1e3 + 1e3) / 1e12 = 2e-9, so L = 10 log10(1e-9)
    assert vco_noise.single_sideband([source], 1e6) == pytest.approx(-90.0)
    assert vco_noise.single_sideband([source, source], 1e6) == pytest.approx(-90.0 + 10 * np.log10(2))


def test_hajimiri_level_falls_with_power_and_offset():
    base = vco_noise.hajimiri_level(5e-3, 6.45e9, 1e6, 0.6, 0.25, 25.0)
    assert vco_noise.hajimiri_level(10e-3, 6.45e9, 1e6, 0.6, 0.25, 25.0) == pytest.approx(base - 10 * np.log10(2))
    assert vco_noise.hajimiri_level(5e-3, 6.45e9, 1e7, 0.6, 0.25, 25.0) == pytest.approx(base - 20)


# Reading the cell

NETLIST = """* cells
.subckt jt_vco vctrl band0 band1 band2 band3 band4 band5 ck vdd vss
Nhead vring vctrl vdd vdd pmos_lvt L=40n nfin=1280 $ header
Nn1 ring2 ring1 vss vss nmos_lvt l=40n nfin=640
Np1 ring2 ring1 vring vdd pmos_lvt L=40n nfin=640
Ns10 sw10 band0 vss vss nmos_lvt L=20n nfin=40
Nbn1 tap ring3 vss vss nmos_lvt L=20n nfin=4
Cfix1 ring1 vss {160f*cscale}
.ends jt_vco
"""


def test_transistors_reads_devices_and_groups_them():
    ports, devices = vco_noise.transistors(NETLIST)
    assert ports[0] == "vctrl" and ports[-2:] == ["vdd", "vss"]
    assert [device.name for device in devices] == ["Nhead", "Nn1", "Np1", "Ns10", "Nbn1"]
    head = devices[0]
    assert (head.drain, head.gate, head.source, head.bulk, head.model) == ("vring", "vctrl", "vdd", "vdd", "pmos_lvt")
    assert head.length == pytest.approx(40e-9) and head.fins == 1280
    assert [vco_noise.group_of(device) for device in devices] == ["header", "ring", "ring", "bank", None]


def test_transistors_refuses_a_missing_cell_or_garbled_line():
    with pytest.raises(BenchError):
        vco_noise.transistors(NETLIST.replace("jt_vco", "jt_other"))
    with pytest.raises(BenchError):
        vco_noise.transistors(NETLIST.replace("nfin=640\n", "\n", 1))
    with pytest.raises(BenchError):
        vco_noise.transistors(NETLIST.replace("L=20n", "L=twenty", 1))


# Decks

def test_kick_source_puts_the_charge_in_as_a_triangle():
    line = vco_noise.kick_source("ring1", [1e-9], 2e-15)
    assert line.startswith("ikick_ring1 0 xvco.ring1 PWL(")
    values = [float(word) for word in line[line.index("(") + 1:-1].split()]
    points = np.array(values).reshape(-1, 2)
    assert np.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(2e-15)


def test_kick_schedule_spaces_kicks_and_covers_every_node():
    schedule = vco_noise.kick_schedule(PERIOD, ring_kicks=3, bank_kicks=2)
    nodes = [node for node, _ in schedule]
    assert nodes.count("ring1") == 3 and nodes.count("vring") == 3 and nodes.count("sw15") == 2
    assert np.diff([when for _, when in schedule]) == pytest.approx(vco_noise.SPACING_PERIODS * PERIOD)


def test_deck_holds_the_band_and_control(tmp_path):
    corner = Corner("tt", "asap7", 0.7, 25.0, 1.0, 1.0, 0.15e-15, 0.01, Path(tmp_path),
                    Path(tmp_path) / "header.spice", Path(tmp_path) / "cells.spice")
    schedule = vco_noise.kick_schedule(PERIOD, ring_kicks=2, bank_kicks=1)
    text = vco_noise.deck(corner, 17, 0.5, schedule, 2e-15, PERIOD, ["v(xvco.ring1)"])
    assert "bit0=1 bit1=0 bit2=0 bit3=0 bit4=1 bit5=0" in text
    assert "vcontrol control 0 0.35" in text
    assert "tran 0.5p" in text and f"{0.97 * PERIOD / 200:.4g}" in text
    with pytest.raises(BenchError):
        vco_noise.deck(corner, 64, 0.5, schedule, 2e-15, PERIOD, [])


def test_measure_refuses_a_netlist_without_the_oscillator(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.replace("jt_vco", "jt_other"))
    corner = Corner("tt", "asap7", 0.7, 25.0, 1.0, 1.0, 0.15e-15, 0.01, Path(tmp_path),
                    Path(tmp_path) / "header.spice", Path(tmp_path) / "cells.spice")
    with pytest.raises(BenchError, match="jt_vco"):
        vco_noise.measure(corner, tmp_path / "run", 17, 0.5)


def test_measure_refuses_other_ports(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.replace(" ck vdd vss", " vdd vss"))
    corner = Corner("tt", "asap7", 0.7, 25.0, 1.0, 1.0, 0.15e-15, 0.01, Path(tmp_path),
                    Path(tmp_path) / "header.spice", Path(tmp_path) / "cells.spice")
    with pytest.raises(BenchError, match="ports"):
        vco_noise.measure(corner, tmp_path / "run", 17, 0.5)
