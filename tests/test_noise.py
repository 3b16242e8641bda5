"""Noise sources through the locked loop"""

import sys
from pathlib import Path

import numpy as np
import pytest

from jabtick import model
from jabtick.model import analysis, noise, synthetic

CASES = Path(__file__).resolve().parent / "cases"
BAND = (10e3, 125e6)


def report(text):
    print(f"# {text}", file=sys.stderr)


@pytest.fixture(scope="module")
def typical():
    blocks = synthetic.load(CASES / "first_loop.json", "tt")
    return blocks, model.choose(blocks, 25.8)


def test_source_spectra_have_their_slopes():
    edge = noise.Source("edge", noise.PFD, 2e-26, 4e-20)
    ring = noise.Source("ring", noise.VCO, 3.0, 6e6)
    assert edge.spectrum([1e6])[0] == pytest.approx(2e-26 + 4e-26)
    assert ring.spectrum([1e6])[0] == pytest.approx((3.0 + 6.0) / 1e12)


@pytest.mark.parametrize("at, white, flicker", [("vctrl", 1.0, 0.0), (noise.PFD, -1.0, 0.0),
                                                (noise.VCO, 1.0, np.nan)])
def test_source_refuses_bad_figures(at, white, flicker):
    with pytest.raises(model.BlockError):
        noise.Source("bad", at, white, flicker)


def test_flat_spectrum_integrates_to_its_rms():
    frequencies = np.geomspace(*BAND, 500)
    assert noise.integrated(frequencies, np.full(500, 4e-26), BAND) == pytest.approx(np.sqrt(4e-26 * (125e6 - 10e3)))
    with pytest.raises(model.BlockError, match="cover"):
        noise.integrated(np.geomspace(1e5, 125e6, 50), np.ones(50), BAND)


def test_pfd_noise_passes_in_band_and_oscillator_noise_out_of_band(typical):
    blocks, choice = typical
    carrier = 25.8 * 250e6
    edge = noise.Source("edge", noise.PFD, 1e-26)
    ring = noise.Source("ring", noise.VCO, 1e3)
    low, high = np.array([1e4]), np.array([1e8])
    at_low = noise.output_spectra(blocks, choice, 25.8, [edge, ring], low)
    at_high = noise.output_spectra(blocks, choice, 25.8, [edge, ring], high)
    report(f"PFD source through the loop: {at_low['edge'][0] / 1e-26:.3f} at 10 kHz, "
           f"{at_high['edge'][0] / 1e-26:.4f} at 100 MHz")
    assert at_low["edge"][0] == pytest.approx(1e-26, rel=0.02)
    assert at_high["edge"][0] < 0.05e-26
    free = 1e3 / 1e8 ** 2 / (2 * np.pi * carrier) ** 2
    assert at_high["ring"][0] == pytest.approx(free, rel=0.05)
    assert at_low["ring"][0] < 1e-3 * 1e3 / 1e4 ** 2 / (2 * np.pi * carrier) ** 2


def test_shares_follow_the_larger_source_in_either_order(typical):
    blocks, choice = typical
    small, large = noise.Source("small", noise.PFD, 1e-27), noise.Source("large", noise.PFD, 4e-27)
    for order in ([small, large], [large, small]):
        total, shares = noise.jitter(blocks, choice, 25.8, order)
        assert shares["large"] == pytest.approx(0.8, rel=1e-6)
        assert sum(shares.values()) == pytest.approx(1.0)
    alone, _ = noise.jitter(blocks, choice, 25.8, [large])
    assert total == pytest.approx(alone * np.sqrt(1.25), rel=1e-9)
    with pytest.raises(model.BlockError, match="twice"):
        noise.jitter(blocks, choice, 25.8, [small, small])
    with pytest.raises(model.BlockError):
        noise.jitter(blocks, choice, 25.8, [])


def test_time_domain_noise_keeps_the_levels():
    edge = noise.Source("edge", noise.PFD, 2 * (0.5e-12) ** 2 / 250e6)
    resistor = noise.Source("filter_resistor", noise.PFD, 2 * (2e-12) ** 2 / 250e6, zero=1e6)
    ring = noise.Source("ring", noise.VCO, 2 * 1e12 * 10 ** (-9.0), 2 * 1e12 * 10 ** (-9.0) * 3e5)
    sources = noise.time_domain([edge, resistor, ring], 250e6, analysis.BUDGET_VCO_CARRIER, 40e-6)
    assert sources.reference == pytest.approx(0.5e-12)
    assert sources.pump == pytest.approx(40e-6 * 2e-12)
    assert sources.vco_white == pytest.approx(-90.0)
    assert sources.vco_flicker == pytest.approx(3e5)
    assert not sources.budget
    with pytest.raises(model.BlockError):
        noise.time_domain([edge], 250e6, 6.5e9, 40e-6)
    with pytest.raises(model.BlockError):
        noise.time_domain([resistor, ring], 250e6, 6.5e9, 40e-6)
    with pytest.raises(model.BlockError):
        noise.time_domain([edge, ring], 250e6, 6.5e9, 0.0)


def test_a_zero_high_passes_the_source():
    source = noise.Source("resistor", noise.PFD, 4e-32, zero=1e6)
    level = source.spectrum([1e5, 1e6, 1e8])
    assert level == pytest.approx([4e-32 * 0.01 / 1.01, 2e-32, 4e-32 / (1 + 1e-4)])
    with pytest.raises(model.BlockError):
        noise.Source("resistor", noise.PFD, 4e-32, zero=-1.0)
