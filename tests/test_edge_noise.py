"""Edge noise bench measurements."""

from pathlib import Path

import numpy as np
import pytest

from jabtick import device_noise
from jabtick.benches import edge_noise
from jabtick.corner import BenchError, Corner
from jabtick.model.noise import PFD

NETLIST = """* cells
.subckt jt_pair in out vdd vss
N1 mid in vdd vdd pmos_lvt L=20n nfin=2 $ pull-up
N2 mid in vss vss nmos_lvt L=40n nfin=4
N3 out mid vdd vdd pmos_lvt L=20n nfin=3
C1 out vss {cwire}
.ends jt_pair
"""


def corner(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    return Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, 0.15e-15, 0.01, Path(tmp_path), Path(tmp_path) / "header.spice",
                  Path(tmp_path) / "cells.spice")


# Noise integrals

def test_white_variance_of_a_square_sensitivity():
    # h = 2e4 s/C for 10 ps on W = 4e-24 A^2/Hz: sigma^2 = h^2 W / 2 * 10 ps = 8e-30 s^2
    times = np.linspace(0, 10e-12, 11)
    assert edge_noise.white_variance(times, np.full(11, 2e4), np.full(11, 4e-24)) == pytest.approx(8e-30, rel=1e-9)


def test_white_variance_follows_the_square_of_h_and_the_sign_does_not_matter():
    times = np.linspace(0, 20e-12, 201)
    shape = np.sin(np.pi * times / 20e-12)
    white = np.full(times.size, 1e-23)
    one = edge_noise.white_variance(times, 1e4 * shape, white)
    assert edge_noise.white_variance(times, 2e4 * shape, white) == pytest.approx(4 * one, rel=1e-9)
    assert edge_noise.white_variance(times, -1e4 * shape, white) == pytest.approx(one, rel=1e-9)

    # integral of sin^2 over its half period is half the span
    assert one == pytest.approx(1e8 * 1e-23 / 2 * 10e-12, rel=1e-3)


def test_flicker_coefficient_adds_h_with_its_sign():
    # (integral of h sqrt(F))^2: 1e4 s/C for 10 ps on sqrt(F) = 1e-9 A gives (1e-16 s)^2
    times = np.linspace(0, 10e-12, 11)
    flicker = np.full(11, 1e-18)
    assert edge_noise.flicker_coefficient(times, np.full(11, 1e4), flicker) == pytest.approx(1e-32, rel=1e-9)

    # opposite halves cancel, as a device that speeds the edge and then slows it
    sensitivity = np.where(times < 5e-12, 1e4, -1e4)
    sensitivity[5] = 0.0
    assert edge_noise.flicker_coefficient(times, sensitivity, flicker) == pytest.approx(0.0, abs=1e-40)


def test_held_sensitivity_adds_its_tail():
    times = np.array([0.0, 100e-12, 200e-12])
    sensitivity = np.array([1e3, np.e * 1e3, 0.0])
    decay = edge_noise.decay_time(times, sensitivity)
    assert decay == pytest.approx(100e-12, rel=1e-9)
    white = np.full(3, 2e-24)
    bare = edge_noise.white_variance(times, sensitivity, white)
    held = edge_noise.white_variance(times, sensitivity, white, decay)
    assert held - bare == pytest.approx(1e6 * 1e-24 * 50e-12, rel=1e-9)
    flat = edge_noise.flicker_coefficient(times, sensitivity, white, decay)
    assert np.sqrt(flat) - np.sqrt(edge_noise.flicker_coefficient(times, sensitivity, white)) == pytest.approx(
        1e3 * np.sqrt(2e-24) * 100e-12, rel=1e-9)


def test_decay_time_of_flat_and_silent_sensitivities():
    times = np.array([0.0, 50e-12])
    assert edge_noise.decay_time(times, np.array([1e3, 1e3])) == edge_noise.TAIL
    assert edge_noise.decay_time(times, np.array([2e3, 1e3])) == edge_noise.TAIL
    assert edge_noise.decay_time(times, np.array([0.0, 1e3])) == 0.0
    assert edge_noise.decay_time(times, np.array([1e3, 1e9])) < 5e-12


@pytest.mark.parametrize("change", ["nan", "short", "backwards", "negative"])
def test_bad_integrals_fail(change):
    times, sensitivity, density = np.linspace(0, 1e-11, 5), np.ones(5), np.ones(5)
    if change == "nan":
        sensitivity[2] = np.nan
    elif change == "short":
        density = density[:4]
    elif change == "backwards":
        times = times[::-1]
    else:
        density[1] = -1
    with pytest.raises(BenchError):
        edge_noise.white_variance(times, sensitivity, density)


# Kick reader

def test_sensitivities_keep_size_and_sign():
    reference = 1.2e-9
    kicked = reference + np.array([2e-13, -1e-13, 0.0])
    charges = np.array([1e-17, 1e-17, 5e-16])
    assert edge_noise.sensitivities(reference, kicked, charges) == pytest.approx([2e4, -1e4, 0.0])


def test_sensitivities_refuse_missing_values():
    with pytest.raises(BenchError):
        edge_noise.sensitivities(1e-9, [np.nan], [1e-17])
    with pytest.raises(BenchError):
        edge_noise.sensitivities(1e-9, [1e-9, 1e-9], [1e-17])
    with pytest.raises(BenchError):
        edge_noise.sensitivities(1e-9, [1e-9], [0.0])


def test_linearity_finds_a_bent_shift():
    small = np.array([1e-13, -2e-13, 4e-13])
    assert edge_noise.linearity(small, 2 * small) == pytest.approx(0.0)
    large = 2 * small
    large[2] *= 0.9
    assert edge_noise.linearity(small, large) == pytest.approx(0.08e-12 / 0.72e-12)
    with pytest.raises(BenchError):
        edge_noise.linearity(small, np.zeros(3))


def ramp(start, rising, width=20e-12, vdd=0.7):
    time = np.linspace(0, 400e-12, 4001)
    value = np.clip((time - start) / width, 0, 1) * vdd
    return time, value if rising else vdd - value


def test_crossing_of_a_synthetic_edge_moves_with_its_shift():
    time, value = ramp(100e-12, True)
    assert edge_noise.crossing(time, value, 0.35, True) == pytest.approx(110e-12, abs=1e-16)
    shifted = ramp(100.3e-12, True)[1]
    assert edge_noise.crossing(time, shifted, 0.35, True) - edge_noise.crossing(time, value, 0.35, True) == \
        pytest.approx(0.3e-12, abs=1e-16)
    assert edge_noise.transition(time, value, 0.7, True) == pytest.approx(12e-12, abs=1e-16)


def test_crossing_refuses_the_wrong_direction():
    time, value = ramp(100e-12, False)
    assert edge_noise.crossing(time, value, 0.35, False) == pytest.approx(110e-12, abs=1e-16)
    with pytest.raises(BenchError, match="no rising crossing"):
        edge_noise.crossing(time, value, 0.35, True)


def log_with(values):
    return "\n".join(f"{name}                 =  {value:.6e}" for name, value in values.items()) + "\n"


def test_edge_times_add_signed_crossings():
    edge = (("v(a)=v(b)", True, 1), ("v(c)=0.35", True, -1))
    log = log_with({"e0_base": 1.5e-10, "e1_base": 1.4e-10, "e0_0": 1.502e-10, "e1_0": 1.4e-10,
                    "e0_1": 1.5e-10, "e1_1": 1.401e-10})
    base, kicked, last = edge_noise.edge_times(log, edge, 2)
    assert base == pytest.approx(1e-11)
    assert kicked - base == pytest.approx([2e-13, -1e-13])
    assert last == pytest.approx(1.5e-10)


def test_edge_times_refuse_a_missing_or_failed_measure():
    edge = (("v(a)=0.35", False, 1),)
    with pytest.raises(BenchError, match="e0_1"):
        edge_noise.edge_times(log_with({"e0_base": 1e-9, "e0_0": 1e-9}), edge, 2)
    failed = log_with({"e0_base": 1e-9, "e0_0": 1e-9}) + " meas tran e0_0 when v(a)=0.35 fall=1 failed!\n"
    with pytest.raises(BenchError):
        edge_noise.edge_times(failed, edge, 1)
    with pytest.raises(BenchError):
        edge_noise.edge_times("e0_base = garbled\n", edge, 0)


def test_stopped_runs_are_skipped_and_others_kept():
    log = ("e0_base = 1.000000e-09\nend_base = 1.2e-09\nend_0 = 7.5e-10\ne0_1 = 1.000200e-09\nend_1 = 1.2e-09\n"
           "doAnalyses: TRAN:  Timestep too small; time = 7.5e-10\ntran simulation(s) aborted\n"
           "Error: measure  e0_0  when(WHEN) : out of interval\n")
    stopped = edge_noise.stopped_runs(log, 2, 1.2e-9)
    assert stopped == {"0"}
    base, kicked, _ = edge_noise.edge_times(log, (("v(a)=0.35", True, 1),), 2, stopped)
    assert np.isnan(kicked[0]) and kicked[1] - base == pytest.approx(2e-13)


def test_a_stopped_unkicked_run_leaves_no_analysis_behind():
    log = ("end_base = 3.0e-11\ndoAnalyses: TRAN:  Timestep too small; time = 3.012e-11\n"
           "tran simulation(s) aborted\nError: measure  e0_base  when(WHEN) : out of interval\n"
           "Error: incomplete or empty netlist\n       or no \".plot\", \".print\", or \".fourier\" lines\n")
    assert edge_noise.stopped_runs(log, 0, 1e-9) == {"base"}


def test_another_error_or_a_missing_end_fails():
    log = "e0_base = 1e-09\nend_base = 1.2e-09\nend_0 = 1.2e-09\nError: measure  e0_0  when(WHEN) : out of interval\n"
    with pytest.raises(BenchError, match="Error"):
        edge_noise.stopped_runs(log, 1, 1.2e-9)
    with pytest.raises(BenchError, match="run 0"):
        edge_noise.stopped_runs("end_base = 1.2e-09\n", 1, 1.2e-9)


# Netlist and decks

def test_subcircuit_devices_map_ports_and_locals(tmp_path):
    devices = edge_noise.subcircuit_devices(NETLIST, "jt_pair", "xp", ["a", "b", "vdd", "vss"], "pair")
    assert [device.name for device in devices] == ["xp.n1", "xp.n2", "xp.n3"]
    first, second, third = devices
    assert (first.drain, first.gate, first.source, first.bulk) == ("xp.mid", "a", "vdd", "vdd")
    assert (second.model, second.length, second.fins) == ("nmos_lvt", pytest.approx(40e-9), 4)
    assert third.drain == "b" and third.group == "pair"


def test_subcircuit_devices_refuse_a_missing_cell_or_wrong_ports():
    with pytest.raises(BenchError, match="no subcircuit"):
        edge_noise.subcircuit_devices(NETLIST, "jt_none", "x", ["a"], "pair")
    with pytest.raises(BenchError, match="ports"):
        edge_noise.subcircuit_devices(NETLIST, "jt_pair", "x", ["a", "b"], "pair")
    with pytest.raises(BenchError, match="no L or nfin"):
        edge_noise.subcircuit_devices(NETLIST.replace("nfin=4", ""), "jt_pair", "x", ["a", "b", "vdd", "vss"], "p")


def test_kicks_must_sit_on_the_grid():
    assert "Ik0 vss na PULSE(0 0 1e-10" in edge_noise._kick_sources([("na", 100e-12, 1e-16)])
    with pytest.raises(BenchError, match="grid"):
        edge_noise._kick_sources([("na", 100.4e-12, 1e-16)])


def test_control_kicks_one_source_at_a_time_with_its_charge():
    text = edge_noise.control([("na", 100e-12, 4e-16), ("nb", 200e-12, 2e-16)], 1e-9,
                              (("v(out)=0.35", True, 1),), "run", 5e-12)
    lines = text.splitlines()
    first = lines.index("alter @ik0[pulse] = [ 0 0.0002 1e-10 1e-12 1e-12 1e-12 1 ]")
    assert lines[first + 1].startswith("tran 5e-12 1e-09")
    assert lines[first + 2] == "meas tran e0_0 when v(out)=0.35 rise=1"
    assert lines[first + 3:first + 5] == ["let end_0 = time[length(time)-1]", "print end_0"]
    assert lines[first + 5] == "alter @ik0[pulse] = [ 0 0 1e-10 1e-12 1e-12 1e-12 1 ]"
    assert "alter @ik1[pulse] = [ 0 0.0001 2e-10 1e-12 1e-12 1e-12 1 ]" in lines
    assert lines.index("meas tran e0_base when v(out)=0.35 rise=1") < first


def test_governor_senses_the_fast_nets_and_pads_its_inputs():
    path = edge_noise.EdgePath("p", "* title\nR1 a 0 1", (), (), (), 0.0, 1e-9, (), ("a", "b"))
    lines = edge_noise.governor(path, 1e-12).splitlines()
    assert "ngovernor a b b b b b b vss step_governor_model" in lines
    assert "fine=1e-12 coarse=5e-12" in lines[-1] and "share7=0.1" in lines[-1]
    deck = edge_noise._deck(path, [], "run", 1e-9, 1e-12)
    assert deck.startswith("* title\n.control\npre_osdi step_governor.osdi")
    assert "tran 1e-12 1e-09 0 5e-12" in deck
    bare = edge_noise.EdgePath("p", "* title\nR1 a 0 1", (), (), (), 0.0, 1e-9)
    assert edge_noise.governor(bare, 1e-12) == ""
    assert "tran 1e-12 1e-09 0 1e-12" in edge_noise._deck(bare, [], "run", 1e-9, 1e-12)


def test_kick_times_sit_on_the_grid_after_the_start():
    time, value = ramp(100e-12, True)
    node = edge_noise.Node("n", 1e-16, True)
    times = edge_noise.kick_times(node, {"time": time, "v(n)": value}, 0.7, 60e-12, 120e-12)
    assert np.all(times >= 65e-12) and np.allclose(times / 1e-12, np.round(times / 1e-12))
    assert times.min() == pytest.approx(74e-12) and times.max() == pytest.approx(125e-12)


def test_codes_outside_the_dtc_fail():
    assert edge_noise.code_bits(5) == [1, 0, 1, 0, 0, 0, 0]
    with pytest.raises(BenchError):
        edge_noise.code_bits(128)


def test_reference_path_gives_switch_plates_their_sensitivity(tmp_path):
    text = (Path(__file__).resolve().parent.parent / "spice" / "jt_dtc.sp").read_text()
    (tmp_path / "cells.spice").write_text(text)
    place = Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, 0.15e-15, 0.01, tmp_path, tmp_path / "h", tmp_path / "cells.spice")
    path = edge_noise.reference_path(place, 0b1000010)
    nets = [node.net for node in path.nodes]
    assert "xdtc.ma6" in nets and "xdtc.mb6" in nets and "xdtc.ma1" not in nets
    aliases = dict(path.aliases)
    assert aliases["xdtc.ma1"] == "xdtc.ma6" and aliases["xdtc.ma2"] == "xdtc.na"
    assert aliases["xdtc.mb0"] == "xdtc.nb"
    assert {device.group for device in path.devices} == {"reference_path", "pfd_reference_input"}


def test_bbpd_path_kicks_an_on_and_an_off_plate_of_each_kind(tmp_path):
    text = (Path(__file__).resolve().parent.parent / "spice" / "jt_bbpd.sp").read_text()
    (tmp_path / "cells.spice").write_text(text)
    place = Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, 0.15e-15, 0.01, tmp_path, tmp_path / "h", tmp_path / "cells.spice")
    path = edge_noise.bbpd_path(place, trim=0b0101)
    nets = [node.net for node in path.nodes]
    assert {"xbbpd.trim2", "xbbpd.trim3", "xbbpd.replica2", "xbbpd.replica3"} <= set(nets)
    aliases = dict(path.aliases)
    assert aliases == {"xbbpd.trim0": "xbbpd.trim2", "xbbpd.trim1": "xbbpd.trim3",
                       "xbbpd.replica1": "xbbpd.replica2", "xbbpd.replica0": "xbbpd.replica3"}
    assert [sign for _, _, sign in path.edge] == [1, -1]


# Device terms and sources

def test_device_terms_use_source_minus_drain(tmp_path, monkeypatch):
    place = corner(tmp_path)
    devices = tuple(edge_noise.subcircuit_devices(NETLIST, "jt_pair", "xp", ["a", "b", "vdd", "vss"], "pair"))
    path = edge_noise.EdgePath("pair", "", (), devices, (), 0.0, 1e-9, (("b", "xp.mid"),))
    times = np.linspace(0, 10e-12, 11)
    found = {"xp.mid": (times, np.zeros(11), np.full(11, 3e4))}
    waves = {"time": times, "v(xp.mid)": np.full(11, 0.3), "v(a)": np.full(11, 0.2), "v(b)": np.full(11, 0.1),
             "v(vdd)": np.full(11, 0.7), "v(vss)": np.zeros(11)}
    monkeypatch.setattr(device_noise, "channel_noise",
                        lambda corner, folder, samples, frequencies: np.full((len(samples), frequencies.size), 2e-24))
    terms = {device.name: (white, flicker) for device, white, flicker in
             edge_noise.device_terms(place, tmp_path, path, found, waves)}

    # N1 and N2 drain into mid, and N3's drain b takes mid's sensitivity through the alias
    expected = (3e4) ** 2 * 2e-24 / 2 * 10e-12
    assert terms["xp.n1"][0] == pytest.approx(expected, rel=1e-9)
    assert terms["xp.n3"][0] == pytest.approx(expected, rel=1e-9)
    assert terms["xp.n1"][1] == pytest.approx(0.0, abs=1e-40)


def test_sources_at_the_pfd_hold_twice_the_variance_per_reference_period():
    device = edge_noise.Device("x.n1", "a", "b", "vss", "vss", "nmos_lvt", 20e-9, 2, "retime")
    other = edge_noise.Device("x.n2", "a", "b", "vss", "vss", "nmos_lvt", 20e-9, 2, "input")
    found = edge_noise.sources([(device, 1e-26, 1e-30), (device, 3e-26, 2e-30), (other, 1e-28, 0.0)], "bench")
    retime = next(source for source in found if source.name == "retime")
    assert retime.at == PFD
    assert retime.white == pytest.approx(2 * 4e-26 / 250e6)
    assert retime.flicker == pytest.approx(3e-30)
    assert edge_noise.bbpd_sigma([(device, 4e-26, 0.0), (other, 5e-26, 0.0)]) == pytest.approx(3e-13)
    with pytest.raises(BenchError):
        edge_noise.bbpd_sigma([])
