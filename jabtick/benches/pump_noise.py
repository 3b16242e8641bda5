"""Pump and filter noise at the PFD"""

import re
from pathlib import Path

import numpy as np

from jabtick import spice
from jabtick.benches import cp
from jabtick.corner import BenchError, from_environment
from jabtick.model.noise import PFD, Source

NOISE_DECK = spice.ROOT / "bench" / "cp_noise.sp"
FILTER_CELL = spice.ROOT / "spice" / "jt_lf.sp"
PERIOD = cp.PERIOD
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# .noise sweep of the deck, which must reach both ends
SWEEP = (1e3, 10e9)

# The split is fitted from 1 kHz to 1 MHz and must hold there. Above it the on-state bias shelf rolls off
# and the off-state leakage noise rises, and window_white takes both from the spectrum itself.
FIT_BAND = (1e3, 1e6)
FIT_TOLERANCE = 0.05

# out level of the reset overlap run
DUTY_LEVEL = 0.5

# trims of the stand-alone run
TRIMS = range(cp.TRIMS)
BENCH_TRIM = cp.BENCH_TRIM


def noise_jobs(corner, folder, trim):
    """.noise of the pump with up and dn both on, and both off, at one trim."""
    jobs = []
    for state, on in (("on", 1), ("off", 0)):
        values = {"upon": on, "dnon": on}
        values.update({f"on{leg}": value for leg, value in zip(range(1, cp.LEGS + 1), cp.static_legs(trim))})
        jobs.append((cp.compose(corner, values, NOISE_DECK), Path(folder) / state, "cp_noise"))
    return jobs


def current_jobs(corner, folder, trim):
    """Level sweeps with up alone on, and dn alone on, at one trim."""
    jobs = []
    for side in ("up", "dn"):
        values = {"upon": int(side == "up"), "dnon": int(side == "dn")}
        values.update({f"on{leg}": value for leg, value in zip(range(1, cp.LEGS + 1), cp.static_legs(trim))})
        jobs.append((cp.compose(corner, values, cp.DC_DECK), Path(folder) / side, "cp_dc"))
    return jobs


def read_spectrum(path):
    """Frequencies (Hz) and the single-sided current noise density (A^2/Hz) from the deck's wrdata file."""
    table = spice.read_table(path, 1)
    frequencies, density = table[:, 0], table[:, 1]
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise BenchError(f"{path} holds noise densities that are not positive numbers")
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError(f"{path} holds frequencies that do not rise")
    if frequencies[0] > SWEEP[0] * 1.001 or frequencies[-1] < SWEEP[1] * 0.999:
        raise BenchError(f"{path} spans {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz, not {SWEEP[0]:g} to "
                         f"{SWEEP[1]:g} Hz")
    return frequencies, density ** 2


def pump_current(corner, up_sweep, down_sweep):
    """Mean of the up and dn magnitudes (A) at out = 0.5 vdd. up must sink from out and dn source into it."""
    found = []
    for side, sweep, sign in (("up", up_sweep, -1.0), ("dn", down_sweep, 1.0)):
        sweep = np.asarray(sweep, float)
        if sweep.ndim != 2 or sweep.shape[1] != 2:
            raise BenchError(f"the level sweep for {side} is garbled")
        match = np.flatnonzero(np.abs(sweep[:, 0] - 0.5 * corner.vdd) < 1e-4)
        if match.size != 1:
            raise BenchError(f"the level sweep for {side} holds {match.size} points at 0.5 vdd")
        value = sweep[match[0], 1]
        if not (np.isfinite(value) and sign * value > 0):
            raise BenchError(f"{side} current is {value:.3g} A: up must sink from out and dn source into it")
        found.append(abs(value))
    return float(np.mean(found))


def split(frequencies, density, band=FIT_BAND, tolerance=FIT_TOLERANCE):
    """white (A^2/Hz) and flicker (A^2) of density = white + flicker / f over the band, fitted in relative
    error. A negative term is dropped and the other refitted."""
    frequencies, density = np.asarray(frequencies, float), np.asarray(density, float)
    if frequencies.shape != density.shape or frequencies.ndim != 1:
        raise BenchError("a noise split needs one density at each frequency")
    inside = (frequencies >= band[0] * 0.999) & (frequencies <= band[1] * 1.001)
    if np.count_nonzero(inside) < 4:
        raise BenchError(f"the spectrum has {np.count_nonzero(inside)} points from {band[0]:g} to {band[1]:g} Hz")
    f, s = frequencies[inside], density[inside]
    if not (np.all(np.isfinite(s)) and np.all(s > 0)):
        raise BenchError("the spectrum holds densities that are not positive numbers")

    # Fit both terms, then one alone if the other came out negative
    rows = np.column_stack([1 / s, 1 / (f * s)])
    white, flicker = np.linalg.lstsq(rows, np.ones_like(s), rcond=None)[0]
    if flicker < 0:
        white, flicker = np.sum(1 / s) / np.sum(1 / s ** 2), 0.0
    elif white < 0:
        white, flicker = 0.0, np.sum(1 / (f * s)) / np.sum(1 / (f * s) ** 2)

    misfit = float(np.max(np.abs((white + flicker / f) / s - 1)))
    if misfit > tolerance:
        raise BenchError(f"white {white:.3g} A^2/Hz and flicker {flicker:.3g} A^2 miss the spectrum by {misfit:.1%} "
                         f"from {band[0]:g} to {band[1]:g} Hz")
    return float(white), float(flicker)


def window_white(frequencies, density, window, period=PERIOD, band=FIT_BAND):
    """White level (C^2/Hz, single-sided, read at the reference rate) of the charge that a window of the given
    width gathers once a period, from the full current spectrum (A^2/Hz).

    The window's transform aliases every harmonic k / period onto the baseband with weight
    window^2 sinc^2(k window / period). Beyond the sweep the last density is held, and the weights sum
    exactly to period / window over all k."""
    frequencies, density = np.asarray(frequencies, float), np.asarray(density, float)
    duty = window / period
    if not 0 < duty <= 1:
        raise BenchError(f"a window of {window:.3g} s does not fit a period of {period:.3g} s")
    white, _ = split(frequencies, density, band)
    harmonics = np.arange(1, int(frequencies[-1] * period + 1e-6) + 1)
    weights = np.sinc(harmonics * duty) ** 2
    levels = np.exp(np.interp(np.log(harmonics / period), np.log(frequencies), np.log(density)))
    beyond = max((1 / duty - 1) / 2 - np.sum(weights), 0.0)
    return window ** 2 * (white + 2 * (np.sum(weights * levels) + beyond * density[-1]))


def pfd_source(name, frequencies, density, current, duty, period=PERIOD, bench=""):
    """A pump current spectrum (A^2/Hz) that reaches the filter for a duty of every period, as edge time error
    at the PFD.

    The charge q that reaches the filter in the on-time t = duty x period is a time error q / I, so
    S_t = S_q / I^2. Noise much faster than t adds independently from cycle to cycle, so its white part
    gives S_q = duty x W x period^2, with W the current spectrum averaged over the window's band (0 to about
    1 / t) rather than its level in the loop band. Noise much slower than t is held through the window, so
    flicker F / f gives S_q = (duty x period)^2 x F / f. A source that flows all the time has duty 1."""
    if not (np.isfinite(current) and current > 0):
        raise BenchError(f"the pump current is {current} A")
    if not 0 < duty <= 1:
        raise BenchError(f"duty {duty} is not in (0, 1]")
    _, flicker = split(frequencies, density)
    window = duty * period
    white = window_white(frequencies, density, window, period)
    return Source(name, PFD, white=white / current ** 2, flicker=window ** 2 * flicker / current ** 2, bench=bench)


def spice_number(text):
    """A SPICE number with an optional scale suffix, or None."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if match is None:
        return None
    try:
        value = float(match.group(1))
    except ValueError:
        return None
    return value * SUFFIXES[match.group(2) or ""]


def filter_values(corner, path=FILTER_CELL):
    """R, C1 and C2 of the loop filter (ohm, F) at the corner's rscale and cscale."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    text = path.read_text()
    values = {}
    for name in ("rzero", "cbig", "csmall"):
        match = re.search(rf"^\.param\b.*?\b{name}\s*=\s*(\S+)", text, re.M | re.I)
        if match is None:
            raise BenchError(f"{path} has no .param {name}")
        values[name] = spice_number(match.group(1))
        if values[name] is None or not values[name] > 0:
            raise BenchError(f"{path} gives {name} as '{match.group(1)}'")
    return values["rzero"] * corner.rscale, values["cbig"] * corner.cscale, values["csmall"] * corner.cscale


def resistor_source(corner, current, resistance, c1, period=PERIOD, bench=""):
    """Thermal noise of the filter resistor as edge time error at the PFD.

    R's noise voltage e reaches vctrl as e x C1 / (C1 + C2) / (1 + s R C1 C2 / (C1 + C2)), and a time error
    dt at the PFD reaches it as dt x (I / period) x Z(s) through the filter's impedance, so e is a time error
    e x s C1 period / (I (1 + s R C1)). Above the R-C1 zero that is e period / (R I), white at
    4 k T period^2 / (R I^2). Below the zero it falls as f^2, which the source's zero carries."""
    if not (np.isfinite(current) and current > 0 and resistance > 0):
        raise BenchError(f"the resistor source needs a positive current and resistance, not {current} A and "
                         f"{resistance} ohm")
    density = 4 * BOLTZMANN * (corner.temp + KELVIN) / resistance
    return Source("filter_resistor", PFD, white=density * period ** 2 / current ** 2, bench=bench,
                  zero=zero_frequency(resistance, c1))


def zero_frequency(resistance, c1):
    return 1 / (2 * np.pi * resistance * c1)


def sigma(source, period=PERIOD):
    """rms time error per edge (s) of a source's white part."""
    return float(np.sqrt(source.white / (2 * period)))


def measure(corner, folder, trim, duty, gain=None, current=None):
    """Sources at the PFD of the pump's on-state noise, which reaches the filter a duty of each reference
    period, its off-state noise, which flows all the time, and the filter resistor's noise.

    A charge q reaches the filter as a time error q / gain at the PFD. gain is the pump's charge a cycle per
    second of offset at its balance point, which the loop model's gain also uses; without it the static
    current stands in. current is the static current when it was measured already, as the mean of the up
    and dn magnitudes at 0.5 vdd."""
    if not 0 < duty < 0.5:
        raise BenchError(f"duty {duty} is not a reset overlap over the reference period")
    folder = Path(folder)
    jobs = noise_jobs(corner, folder, trim) + (current_jobs(corner, folder, trim) if current is None else [])
    spice.run_many(jobs)

    # Current and spectra
    if current is None:
        current = pump_current(corner, spice.read_table(folder / "up" / "cp_dc.txt", 1),
                               spice.read_table(folder / "dn" / "cp_dc.txt", 1))
    elif not (np.isfinite(current) and current > 0):
        raise BenchError(f"the pump current {current} A is not a positive number")
    on = read_spectrum(folder / "on" / "cp_noise.txt")
    off = read_spectrum(folder / "off" / "cp_noise.txt")

    # Current-noise figures
    window = duty * PERIOD
    for state, spectrum, width in (("on", on, window), ("off", off, PERIOD)):
        white, flicker = split(*spectrum)
        spread = window_white(*spectrum, width) / (width * PERIOD)
        spice.progress(f"trim {trim} {state}: {white:.3e} A^2/Hz below 1 MHz, {spread:.3e} A^2/Hz over a "
                       f"{width * 1e12:.1f} ps window, flicker {flicker:.3e} A^2")
    spice.progress(f"trim {trim}: pump current {current * 1e6:.2f} uA"
                   + (f", gain at the balance point {gain * 1e6:.2f} uA" if gain is not None else ""))
    if gain is not None:
        if not (np.isfinite(gain) and gain > 0):
            raise BenchError(f"the pump's gain {gain} A is not a positive number")
        current = gain

    # Sources at the PFD
    bench = f"pump_noise {corner.name} trim {trim}"
    resistance, c1, _ = filter_values(corner)
    return [pfd_source("pump_on", *on, current, duty, bench=bench),
            pfd_source("pump_off", *off, current, 1.0, bench=bench),
            resistor_source(corner, current, resistance, c1, bench=bench)]


def aligned_cycles():
    """Start and end of the aligned cycles of a charge run after its first."""
    return cp.FIRST_EDGE + PERIOD - cp.LEAD, cp.FIRST_EDGE + cp.WARMUP * PERIOD - cp.LEAD


def overlap_duty(corner, table):
    """Mean reset overlap of up and dn over the reference period, from the aligned cycles of a charge run's
    table."""
    time = table[:, 0]
    start, stop = aligned_cycles()
    aligned = time <= stop
    widths = cp.overlaps(time[aligned], table[aligned, 4], table[aligned, 5], 0.5 * corner.vdd, after=start)
    return float(widths.mean() / PERIOD)


def measure_duty(corner, folder, trim=BENCH_TRIM):
    """Mean reset overlap of up and dn over the reference period, from aligned edges at the PFD inputs."""
    # Stop the run soon after the aligned cycles. The samples up to their end came out the same to the last
    # bit as in a run that goes on through the offset, at ss (run of 2026-12-22).
    job, _ = cp.charge_job(corner, folder, trim, np.array([0.0]), DUTY_LEVEL, stop=aligned_cycles()[1] + 0.1e-9)
    spice.run_many([job])
    return overlap_duty(corner, spice.read_table(Path(folder) / "cp.txt", 6))


def main():
    corner = from_environment()
    folder = corner.folder / "pump_noise"
    duty = measure_duty(corner, folder / "duty")
    spice.progress(f"pump noise at {corner.name}: reset overlap {duty * PERIOD * 1e12:.1f} ps, duty {duty:.4f}")
    resistance, c1, _ = filter_values(corner)
    spice.progress(f"filter R {resistance:.4g} ohm, R-C1 zero {zero_frequency(resistance, c1) / 1e6:.3g} MHz")
    for trim in TRIMS:
        before = spice.cpu_seconds()
        sources = measure(corner, folder / f"trim{trim}", trim, duty)
        used = spice.cpu_seconds() - before
        for source in sources:
            spice.progress(f"trim {trim} {source.name}: white {source.white:.3e} s^2/Hz, flicker "
                           f"{source.flicker:.3e} s^2, {sigma(source) * 1e15:.3g} fs per edge")
        spice.progress(f"trim {trim}: {used:.1f} s of CPU")
        if trim == BENCH_TRIM:
            for source in sources:
                spice.report(f"{source.name}_white_s2hz", source.white)
                spice.report(f"{source.name}_flicker_s2", source.flicker)
                spice.report(f"{source.name}_sigma_fs", sigma(source) * 1e15)


if __name__ == "__main__":
    spice.bench_main(main, "pump_noise")
