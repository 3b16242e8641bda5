"""Noise sources of the loop"""

import dataclasses

import numpy as np

from jabtick.model.blocks import BlockError

# time error of the edges at the PFD (s^2/Hz), and the free-running oscillator's phase (rad^2/Hz)
PFD = "pfd"
VCO = "vco"


@dataclasses.dataclass(frozen=True)
class Source:
    """One device-noise source as a single-sided spectrum from its bench.

    At the PFD, S(f) = white + flicker / f in s^2/Hz of edge time error, so an edge jitter of sigma rms that is
    independent edge to edge at reference frequency f_ref has white = 2 sigma^2 / f_ref. At the oscillator,
    S(f) = (white + flicker / f) / f^2 in rad^2/Hz of free-running phase, white FM giving 1/f^2 and flicker FM
    1/f^3. bench names the bench and corner that measured it."""
    name: str
    at: str
    white: float
    flicker: float = 0.0
    bench: str = ""

    def __post_init__(self):
        if self.at not in (PFD, VCO):
            raise BlockError(f"noise source {self.name} is at '{self.at}', not '{PFD}' or '{VCO}'")
        if not (np.isfinite(self.white) and np.isfinite(self.flicker)) or self.white < 0 or self.flicker < 0:
            raise BlockError(f"noise source {self.name} has white {self.white} and flicker {self.flicker}")

    def spectrum(self, frequencies):
        frequencies = np.asarray(frequencies, float)
        level = self.white + self.flicker / frequencies
        return level / frequencies ** 2 if self.at == VCO else level
