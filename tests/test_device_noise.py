"""Channel noise at bias points"""

from pathlib import Path

import numpy as np
import pytest

from jabtick import device_noise
from jabtick.corner import BenchError, Corner

FREQUENCIES = device_noise.decade_grid(1e3, 1e10, 5)


def corner(tmp_path):
    return Corner("tt", "asap7", 0.7, 25.0, 1.0, 1.0, 0.15e-15, 0.01, Path(tmp_path),
                  Path(tmp_path) / "header.spice", Path(tmp_path) / "cells.spice")


def nmos(drain=0.4, gate=0.5, source=0.0):
    return device_noise.Device("nmos_lvt", 40e-9, 640, drain, gate, source, 0.0)


# Splitting white and flicker

def test_split_recovers_white_and_flicker():
    white, flicker = device_noise.split(FREQUENCIES, 9.5e-22 + 2.5e-15 / FREQUENCIES)
    assert white == pytest.approx(9.5e-22, rel=1e-9)
    assert flicker == pytest.approx(2.5e-15, rel=1e-9)


def test_split_keeps_the_two_terms_apart():
    assert device_noise.split(FREQUENCIES, np.full(FREQUENCIES.size, 1.6e-21)) == pytest.approx((1.6e-21, 0.0))
    assert device_noise.split(FREQUENCIES, 3e-15 / FREQUENCIES) == pytest.approx((0.0, 3e-15), rel=1e-9)


def test_split_of_a_silent_device_is_zero():
    assert device_noise.split(FREQUENCIES, np.zeros(FREQUENCIES.size)) == (0.0, 0.0)


@pytest.mark.parametrize("change", ["rising", "nan", "negative", "short", "partly zero"])
def test_split_refuses_a_wrong_or_garbled_spectrum(change):
    spectrum = 1e-21 + 1e-15 / FREQUENCIES
    frequencies = FREQUENCIES
    if change == "rising":
        spectrum = 1e-21 * (1 + (FREQUENCIES / 1e9) ** 2)
    elif change == "nan":
        spectrum[3] = np.nan
    elif change == "negative":
        spectrum[3] = -1e-21
    elif change == "short":
        frequencies = FREQUENCIES[:-1]
    elif change == "partly zero":
        spectrum[3] = 0.0
    with pytest.raises(BenchError):
        device_noise.split(frequencies, spectrum)


# Frequency grid

def test_decade_grid_matches_ngspice_points():
    assert FREQUENCIES.size == 36
    assert FREQUENCIES[0] == 1e3 and FREQUENCIES[-1] == pytest.approx(1e10)
    assert device_noise.grid_of(FREQUENCIES) == pytest.approx((1e3, 1e10, 5))


def test_grid_of_refuses_an_uneven_grid():
    with pytest.raises(BenchError):
        device_noise.grid_of(np.array([1e3, 1e4, 3e4, 1e6]))
    with pytest.raises(BenchError):
        device_noise.grid_of(np.array([1e3, 1e4]))


# Devices and decks

def test_device_refuses_an_unknown_model_or_fins():
    with pytest.raises(BenchError):
        device_noise.Device("nmos_nokit", 20e-9, 2, 0.0, 0.0, 0.0, 0.0)
    with pytest.raises(BenchError):
        device_noise.Device("nmos_lvt", 20e-9, 0, 0.0, 0.0, 0.0, 0.0)
    with pytest.raises(BenchError):
        device_noise.Device("nmos_lvt", 20e-9, 2, np.nan, 0.0, 0.0, 0.0)


def test_deck_holds_each_terminal_at_its_own_voltage(tmp_path):
    devices = [nmos(0.4, 0.5, 0.0), device_noise.Device("pmos_lvt", 40e-9, 640, 0.1, 0.2, 0.6, 0.7)]
    lines = device_noise.deck(corner(tmp_path), devices, FREQUENCIES).splitlines()
    assert "vd1 d1 0 0.1" in lines and "vg1 g1 0 dc 0.2 ac 1" in lines
    assert "vs1 s1 0 0.6" in lines and "vb1 b1 0 0.7" in lines
    assert "N1 d1 g1 s1 b1 pmos_lvt L=4e-08 nfin=640 delvtrand=0" in lines
    assert "h0 out0 0 vd0 1" in lines
    assert lines.count("set sqrnoise") == 1
    assert "noise v(out1) vg1 dec 5 1000 1e+10" in lines
    assert lines.index("noise v(out1) vg1 dec 5 1000 1e+10") < lines.index("wrdata noise1.txt onoise_spectrum")


def test_deck_numbers_devices_from_its_first(tmp_path):
    text = device_noise.deck(corner(tmp_path), [nmos()], FREQUENCIES, first=40)
    assert "N40 d40 g40 s40 b40 nmos_lvt" in text and "wrdata noise40.txt" in text and "N0 " not in text


# Reading ngspice output

def write_spectrum(path, frequencies, values):
    path.write_text("".join(f" {f:.10e}  {v:.10e} \n" for f, v in zip(frequencies, values)))


def test_read_spectrum_returns_the_density(tmp_path):
    write_spectrum(tmp_path / "noise0.txt", FREQUENCIES, 1e-21 + 1e-15 / FREQUENCIES)
    spectrum = device_noise.read_spectrum(tmp_path / "noise0.txt", FREQUENCIES)
    assert spectrum[-1] == pytest.approx(1e-21 + 1e-25, rel=1e-6)


@pytest.mark.parametrize("change", ["missing", "garbled", "short", "other grid", "negative"])
def test_read_spectrum_refuses_missing_or_garbled_output(tmp_path, change):
    path = tmp_path / "noise0.txt"
    values = 1e-21 + 1e-15 / FREQUENCIES
    if change == "garbled":
        path.write_text(" 1.0e3 1.0e-21\n 1.6e3 nonsense words\n")
    elif change == "short":
        write_spectrum(path, FREQUENCIES[:-3], values[:-3])
    elif change == "other grid":
        write_spectrum(path, 2 * FREQUENCIES, values)
    elif change == "negative":
        values[5] = -values[5]
        write_spectrum(path, FREQUENCIES, values)
    with pytest.raises(BenchError):
        device_noise.read_spectrum(path, FREQUENCIES)


def test_channel_noise_needs_devices(tmp_path):
    with pytest.raises(BenchError):
        device_noise.channel_noise(corner(tmp_path), tmp_path, [], FREQUENCIES)
    with pytest.raises(BenchError):
        device_noise.channel_noise(corner(tmp_path), tmp_path, [("nmos_lvt", 20e-9, 2, 0, 0, 0, 0)], FREQUENCIES)
