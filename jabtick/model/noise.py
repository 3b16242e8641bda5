"""Noise sources of the loop"""

import dataclasses

import numpy as np

from jabtick.model.blocks import BlockError, Noise

# time error of the edges at the PFD (s^2/Hz), and the free-running oscillator's phase (rad^2/Hz)
PFD = "pfd"
VCO = "vco"

# sources at the PFD that enter after the detectors, as pump charge
AFTER_DETECTORS = ("pump_on", "pump_off", "filter_resistor")


@dataclasses.dataclass(frozen=True)
class Source:
    """One device-noise source as a single-sided spectrum from its bench.

    At the PFD, S(f) = white + flicker / f in s^2/Hz of edge time error, so an edge jitter of sigma rms that is
    independent edge to edge at reference frequency f_ref has white = 2 sigma^2 / f_ref. At the oscillator,
    S(f) = (white + flicker / f) / f^2 in rad^2/Hz of free-running phase, white FM giving 1/f^2 and flicker FM
    1/f^3. With zero set, the spectrum is high-passed by (f / zero)^2 / (1 + (f / zero)^2), as the filter
    resistor's noise is below its R-C1 zero. bench names the bench and corner that measured it."""
    name: str
    at: str
    white: float
    flicker: float = 0.0
    bench: str = ""
    zero: float = 0.0

    def __post_init__(self):
        if self.at not in (PFD, VCO):
            raise BlockError(f"noise source {self.name} is at '{self.at}', not '{PFD}' or '{VCO}'")
        if not (np.isfinite(self.white) and np.isfinite(self.flicker)) or self.white < 0 or self.flicker < 0:
            raise BlockError(f"noise source {self.name} has white {self.white} and flicker {self.flicker}")
        if not np.isfinite(self.zero) or self.zero < 0:
            raise BlockError(f"noise source {self.name} has its zero at {self.zero} Hz")

    def spectrum(self, frequencies):
        frequencies = np.asarray(frequencies, float)
        level = self.white + self.flicker / frequencies
        if self.zero > 0:
            level = level * (frequencies / self.zero) ** 2 / (1 + (frequencies / self.zero) ** 2)
        return level / frequencies ** 2 if self.at == VCO else level


def output_spectra(blocks, choice, n_f, sources, frequencies):
    """Each source's share of the output's time-error spectrum (s^2/Hz) in the locked loop.

    The loop gain maps an edge's time error at the PFD to the divider edge's, and so to the output's, in
    seconds, so a PFD source reaches the output through G / (1 + G) and the oscillator's own phase
    through 1 / (1 + G), turned into time at the output frequency."""
    from jabtick.model import analysis

    frequencies = np.asarray(frequencies, float)
    gain = analysis.loop_gain(blocks, choice, n_f, frequencies)
    carrier = analysis.ratio(n_f) * blocks.reference_hz
    spectra = {}
    for source in sources:
        if source.name in spectra:
            raise BlockError(f"noise source {source.name} is given twice")
        if source.at == PFD:
            shaped = abs(gain / (1 + gain)) ** 2 * source.spectrum(frequencies)
        else:
            shaped = abs(1 / (1 + gain)) ** 2 * source.spectrum(frequencies) / (2 * np.pi * carrier) ** 2
        spectra[source.name] = shaped
    return spectra


def integrated(frequencies, spectrum, band):
    """rms of a spectrum over band, on a log grid that must cover it."""
    frequencies = np.asarray(frequencies, float)
    low, high = band
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise BlockError(f"the grid {frequencies[0]:g} to {frequencies[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    inside = (frequencies >= low * (1 - 1e-9)) & (frequencies <= high * (1 + 1e-9))
    return float(np.sqrt(np.trapezoid(np.asarray(spectrum)[inside], frequencies[inside])))


def jitter(blocks, choice, n_f, sources, band=(10e3, 125e6), points=2000):
    """Integrated output jitter (s rms) over band and each source's share of its square."""
    if not sources:
        raise BlockError("no noise sources to integrate")
    frequencies = np.geomspace(*band, points)
    spectra = output_spectra(blocks, choice, n_f, sources, frequencies)
    powers = {name: integrated(frequencies, spectrum, band) ** 2 for name, spectrum in spectra.items()}
    total = sum(powers.values())
    return float(np.sqrt(total)), {name: power / total for name, power in powers.items()}


def time_domain(sources, reference_hz, carrier, gain):
    """The time-domain model's noise from device sources.

    The white part of every edge source becomes one jitter on each reference edge, where the detectors see
    it. The pump's and filter resistor's sources enter after the detectors, so their white part becomes pump
    charge a cycle through the pump's gain (A, charge a cycle per second of offset). The oscillator's white
    and flicker FM become its level at 1 MHz, restated on the model's carrier, and its flicker corner. The
    kernel has no flicker at the PFD, so that part stays out of the time-domain runs."""
    from jabtick.model import analysis

    edges = [source for source in sources if source.at == PFD and source.name not in AFTER_DETECTORS]
    charges = [source for source in sources if source.at == PFD and source.name in AFTER_DETECTORS]
    oscillator = [source for source in sources if source.at == VCO]
    if not edges or not oscillator:
        raise BlockError("the time-domain noise needs edge sources at the PFD and sources at the oscillator")
    if not (np.isfinite(gain) and gain > 0):
        raise BlockError(f"the pump's gain {gain} A is not a positive number")
    white = sum(source.white for source in oscillator)
    if white <= 0:
        raise BlockError("the oscillator's sources hold no white FM")
    level = white / 2 / 1e12 * (analysis.BUDGET_VCO_CARRIER / carrier) ** 2
    return Noise(reference=float(np.sqrt(sum(source.white for source in edges) * reference_hz / 2)),
                 pump=float(gain * np.sqrt(sum(source.white for source in charges) * reference_hz / 2)),
                 vco_white=float(10 * np.log10(level)),
                 vco_flicker=float(sum(source.flicker for source in oscillator) / white))


def write_spectra(path, frequencies, spectra, carrier):
    """Write the output's phase noise by source (dBc/Hz, single sideband) as a CSV table."""
    names = list(spectra)
    if not names:
        raise BlockError("no spectra to write")
    columns = [np.asarray(frequencies, float)]
    total = np.zeros(len(frequencies))
    for name in names:
        total = total + spectra[name]
        columns.append(10 * np.log10((2 * np.pi * carrier) ** 2 * np.asarray(spectra[name]) / 2))
    columns.append(10 * np.log10((2 * np.pi * carrier) ** 2 * total / 2))
    np.savetxt(path, np.column_stack(columns), delimiter=",", fmt="%.6e",
               header=",".join(["frequency_hz"] + names + ["total"]), comments="")
