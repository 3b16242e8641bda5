"""Pump and filter noise at the PFD."""

from pathlib import Path

import numpy as np
import pytest

from jabtick.benches import pump_noise
from jabtick.corner import BenchError, Corner
from jabtick.model.noise import PFD

PERIOD = 4e-9
CURRENT = 30e-6
DUTY = 0.01
WHITE = 1e-23
FLICKER = 1e-19


def close(expected, rel=1e-6):
    """Relative tolerance alone, because pytest's default absolute tolerance hides densities of 1e-30."""
    return pytest.approx(expected, rel=rel, abs=0)


def corner(rscale=1.0, cscale=1.0, temp=25.0):
    return Corner("tt", "tt", 0.7, temp, rscale, cscale, 1.5e-16, 0.01, Path("."), Path("h"), Path("n"))


def sweep():
    """Ten points a decade from 1 kHz to 10 GHz, as the deck sweeps."""
    return np.logspace(3, 10, 71)


def write_spectrum(path, frequencies, amplitude):
    path.write_text("".join(f" {f:.10e}  {a:.10e} \n" for f, a in zip(frequencies, amplitude)))
    return path


# splitting a spectrum

def test_split_of_white_and_flicker():
    frequencies = sweep()
    assert pump_noise.split(frequencies, WHITE + FLICKER / frequencies) == close((WHITE, FLICKER), rel=1e-6)


def test_split_of_white_alone_gives_no_flicker():
    frequencies = sweep()
    white, flicker = pump_noise.split(frequencies, np.full_like(frequencies, WHITE))
    assert white == close(WHITE) and flicker == 0.0


def test_split_of_another_shape_raises():
    frequencies = sweep()
    with pytest.raises(BenchError):
        pump_noise.split(frequencies, WHITE * (1 + (frequencies / 1e5) ** 2))


def test_split_with_no_points_in_band_raises():
    frequencies = np.logspace(7, 10, 31)
    with pytest.raises(BenchError):
        pump_noise.split(frequencies, np.full_like(frequencies, WHITE))


# referral to the PFD

def test_on_state_source_takes_duty_for_white_and_its_square_for_flicker():
    frequencies = sweep()
    source = pump_noise.pfd_source("pump_on", frequencies, WHITE + FLICKER / frequencies, CURRENT, DUTY, PERIOD)
    assert source.at == PFD
    assert source.white == close(DUTY * WHITE * PERIOD ** 2 / CURRENT ** 2, rel=0.02)
    assert source.flicker == close(DUTY ** 2 * FLICKER * PERIOD ** 2 / CURRENT ** 2, rel=1e-6)


def test_always_on_source_is_the_whole_spectrum():
    frequencies = sweep()
    source = pump_noise.pfd_source("pump_off", frequencies, WHITE + FLICKER / frequencies, CURRENT, 1.0, PERIOD)
    assert source.white == close(WHITE * PERIOD ** 2 / CURRENT ** 2, rel=1e-3)
    assert source.flicker == close(FLICKER * PERIOD ** 2 / CURRENT ** 2, rel=1e-6)


def test_white_jitter_matches_the_charge_of_one_window():
    frequencies = sweep()
    source = pump_noise.pfd_source("pump_on", frequencies, np.full_like(frequencies, WHITE), CURRENT, DUTY, PERIOD)

    # White current of single-sided W gathers a charge of variance W t / 2 in a window t
    expected = np.sqrt(WHITE * DUTY * PERIOD / 2) / CURRENT
    assert pump_noise.sigma(source, PERIOD) == close(expected, rel=0.01)


def test_slow_shelf_counts_with_the_duty_squared():
    frequencies = sweep()
    corner_frequency = 30e6
    shelf = 6 * WHITE
    density = WHITE + shelf / (1 + (frequencies / corner_frequency) ** 2)
    source = pump_noise.pfd_source("pump_on", frequencies, density, CURRENT, DUTY, PERIOD)

    # The fast floor adds by duty, the shelf by duty squared at each harmonic
    harmonics = np.arange(1, 200001)
    shelf_sum = 1 + 2 * np.sum(np.sinc(harmonics * DUTY) ** 2 / (1 + (harmonics / PERIOD / corner_frequency) ** 2))
    expected = (DUTY * WHITE + DUTY ** 2 * shelf * shelf_sum) * PERIOD ** 2 / CURRENT ** 2
    assert source.white == close(expected, rel=0.02)
    assert source.white < 0.5 * DUTY * (WHITE + shelf) * PERIOD ** 2 / CURRENT ** 2


def test_referral_rejects_bad_current_and_duty():
    frequencies = sweep()
    density = np.full_like(frequencies, WHITE)
    for current, duty in ((0.0, DUTY), (np.nan, DUTY), (CURRENT, 0.0), (CURRENT, 1.5)):
        with pytest.raises(BenchError):
            pump_noise.pfd_source("pump_on", frequencies, density, current, duty, PERIOD)


# filter resistor

def test_resistor_source_is_its_noise_current_over_the_pump_current():
    source = pump_noise.resistor_source(corner(temp=25.0), CURRENT, 4800.0, 37e-12, PERIOD)
    expected = 4 * 1.380649e-23 * 298.15 / 4800.0 * PERIOD ** 2 / CURRENT ** 2
    assert source.white == close(expected, rel=1e-6)
    assert source.flicker == 0.0


def test_resistor_source_follows_its_time_error_through_the_filter():
    resistance, c1, c2 = 4800.0, 37e-12, 1.5e-12
    source = pump_noise.resistor_source(corner(), CURRENT, resistance, c1, PERIOD)
    white = source.white
    density = 4 * 1.380649e-23 * 298.15 * resistance

    # vctrl from the resistor against vctrl from a time error through the filter impedance
    frequencies = np.logspace(4, 9, 11)
    s = 2j * np.pi * frequencies
    at_vctrl = (1 / (s * c2)) / (resistance + 1 / (s * c1) + 1 / (s * c2))
    impedance = 1 / (s * c2 + 1 / (resistance + 1 / (s * c1)))
    referred = density * np.abs(at_vctrl / (impedance * CURRENT / PERIOD)) ** 2
    ratio = (frequencies / pump_noise.zero_frequency(resistance, c1)) ** 2
    assert referred == close(white * ratio / (1 + ratio), rel=1e-6)
    assert source.spectrum(frequencies) == close(referred, rel=1e-6)
    assert source.spectrum([1e4])[0] < 1e-3 * white


def test_filter_values_scale_with_the_corner():
    resistance, c1, c2 = pump_noise.filter_values(corner(rscale=1.2, cscale=0.8))
    assert (resistance, c1, c2) == close((4.8e3 * 1.2, 37e-12 * 0.8, 1.5e-12 * 0.8))


def test_filter_values_from_a_garbled_or_missing_cell_raise(tmp_path):
    cell = tmp_path / "jt_lf.sp"
    cell.write_text(".subckt jt_lf vctrl force0 force1 vdd vss\n.param rzero=4.8q cbig=37p csmall=1.5p\n")
    with pytest.raises(BenchError):
        pump_noise.filter_values(corner(), cell)
    cell.write_text(".param cbig=37p csmall=1.5p\n")
    with pytest.raises(BenchError):
        pump_noise.filter_values(corner(), cell)
    with pytest.raises(BenchError):
        pump_noise.filter_values(corner(), tmp_path / "none.sp")


def test_spice_numbers():
    assert pump_noise.spice_number("4.8k") == close(4800.0)
    assert pump_noise.spice_number("1.5p") == close(1.5e-12)
    assert pump_noise.spice_number("2meg") == close(2e6)
    assert pump_noise.spice_number("1e-3") == close(1e-3)
    assert pump_noise.spice_number("{cbig*2}") is None


# ngspice output

def test_spectrum_is_read_as_a_power_density(tmp_path):
    frequencies = sweep()
    path = write_spectrum(tmp_path / "cp_noise.txt", frequencies, np.full_like(frequencies, 3e-12))
    read, density = pump_noise.read_spectrum(path)
    assert read == close(frequencies)
    assert density == close(np.full_like(frequencies, 9e-24))


def test_missing_spectrum_raises(tmp_path):
    with pytest.raises(BenchError):
        pump_noise.read_spectrum(tmp_path / "cp_noise.txt")


def test_garbled_spectrum_raises(tmp_path):
    path = tmp_path / "cp_noise.txt"
    path.write_text(" 1.0e3 2.0e-12\n 1.3e3 nonsense\n")
    with pytest.raises(BenchError):
        pump_noise.read_spectrum(path)
    path.write_text(" 1.0e3 2.0e-12 5\n 1.3e3 2.0e-12 5\n")
    with pytest.raises(BenchError):
        pump_noise.read_spectrum(path)


def test_short_or_negative_spectrum_raises(tmp_path):
    frequencies = sweep()
    with pytest.raises(BenchError):
        pump_noise.read_spectrum(write_spectrum(tmp_path / "a.txt", frequencies[:60], np.full(60, 3e-12)))
    amplitude = np.full_like(frequencies, 3e-12)
    amplitude[5] = 0.0
    with pytest.raises(BenchError):
        pump_noise.read_spectrum(write_spectrum(tmp_path / "b.txt", frequencies, amplitude))


# pump current

def level_sweep(current):
    return np.array([[0.21, current * 0.97], [0.35, current], [0.49, current * 1.03]])


def test_pump_current_is_the_mean_of_up_and_dn():
    assert pump_noise.pump_current(corner(), level_sweep(-29e-6), level_sweep(31e-6)) == close(30e-6)


def test_pump_current_with_swapped_signs_raises():
    with pytest.raises(BenchError):
        pump_noise.pump_current(corner(), level_sweep(29e-6), level_sweep(-31e-6))


def test_pump_current_without_the_middle_level_raises():
    sweep_without = level_sweep(-29e-6)[[0, 2]]
    with pytest.raises(BenchError):
        pump_noise.pump_current(corner(), sweep_without, level_sweep(31e-6))


# decks and arguments

def test_noise_decks_hold_both_states_at_the_trim(tmp_path):
    (on_deck, on_folder, _), (off_deck, off_folder, _) = pump_noise.noise_jobs(corner(), tmp_path, 4)
    assert "upon=1 dnon=1" in on_deck and "upon=0 dnon=0" in off_deck
    assert "on4=1 on5=0" in on_deck and "on4=1 on5=0" in off_deck
    assert ".option sparse" in on_deck and "noise v(sense) vhold dec 10 1k 10g" in on_deck
    assert on_folder != off_folder


def test_measure_rejects_a_duty_that_is_not_an_overlap(tmp_path):
    for duty in (0.0, -0.01, 0.6):
        with pytest.raises(BenchError):
            pump_noise.measure(corner(), tmp_path, 4, duty)
    assert not any(tmp_path.iterdir())


def test_measure_with_a_known_current_runs_no_level_sweep(monkeypatch, tmp_path):
    ran = []

    def run_many(jobs, minutes=30):
        ran.extend(folder.name for _, folder, _ in jobs)
        for _, folder, _ in jobs:
            folder.mkdir(parents=True, exist_ok=True)
            density = np.sqrt(WHITE + FLICKER / sweep())
            np.savetxt(folder / "cp_noise.txt", np.column_stack([sweep(), density]))

    monkeypatch.setattr(pump_noise.spice, "run_many", run_many)
    sources = pump_noise.measure(corner(), tmp_path, 4, DUTY, current=CURRENT)
    print(f"# decks run: {', '.join(ran)}")
    assert sorted(ran) == ["off", "on"]
    assert [source.name for source in sources] == ["pump_on", "pump_off", "filter_resistor"]
    with pytest.raises(BenchError):
        pump_noise.measure(corner(), tmp_path, 4, DUTY, current=0.0)


def test_duty_is_the_mean_overlap_of_the_aligned_cycles():
    time = np.linspace(0.0, 12e-9, 12001)
    both = np.zeros((time.size, 2))
    for edge in (1e-9, 5e-9, 9e-9):
        both[(time > edge) & (time < edge + 40e-12)] = 0.7
    table = np.column_stack([time, np.zeros((time.size, 3)), both, np.zeros(time.size)])
    duty = pump_noise.overlap_duty(corner(), table)
    print(f"# overlap {duty * PERIOD * 1e12:.2f} ps")
    assert duty * PERIOD == pytest.approx(40e-12, abs=2e-12)
