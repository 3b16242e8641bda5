"""Channel noise of devices held at bias points"""

import dataclasses
from pathlib import Path

import numpy as np

from jabtick import spice
from jabtick.corner import BenchError

FLAVOURS = ("lvt", "rvt", "slvt", "sram")
MODELS = tuple(f"{kind}_{flavour}" for kind in ("nmos", "pmos") for flavour in FLAVOURS)
# Each .noise analysis solves the whole deck, so the cost of a deck grows with the square of its
# devices. Decks of a few dozen devices keep the analyses cheap next to ngspice's start-up.
DECK_DEVICES = 40
SPLIT_TOLERANCE = 0.2


@dataclasses.dataclass(frozen=True)
class Device:
    """One ASAP7 device at one bias point: model, length (m), fins and terminal voltages (V)."""
    model: str
    length: float
    fins: int
    drain: float
    gate: float
    source: float
    bulk: float
    delvtrand: float = 0.0

    def __post_init__(self):
        if self.model.lower() not in MODELS:
            raise BenchError(f"device model '{self.model}' is not one of {', '.join(MODELS)}")
        if not (isinstance(self.fins, (int, np.integer)) and self.fins >= 1):
            raise BenchError(f"a device needs a whole number of fins, not {self.fins}")
        values = (self.length, self.drain, self.gate, self.source, self.bulk, self.delvtrand)
        if not all(np.isfinite(value) for value in values) or not 5e-9 <= self.length <= 1e-6:
            raise BenchError(f"device {self} has a length or voltage out of range")


def decade_grid(start, stop, per_decade):
    """Frequencies from start to stop at per_decade points a decade, as ngspice's dec sweep gives them."""
    if not (0 < start < stop) or per_decade < 1 or int(per_decade) != per_decade:
        raise BenchError(f"no decade grid from {start} to {stop} at {per_decade} a decade")
    count = int(np.floor(np.log10(stop / start) * per_decade + 1e-6)) + 1
    return start * 10.0 ** (np.arange(count) / per_decade)


def grid_of(frequencies):
    """start, stop and points a decade of a decade grid, which must be exactly one."""
    frequencies = np.asarray(frequencies, float)
    if frequencies.ndim != 1 or frequencies.size < 3 or np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise BenchError("noise frequencies must be three or more rising positive values")
    per_decade = 1 / np.mean(np.diff(np.log10(frequencies)))
    rounded = round(per_decade)
    if rounded < 1 or not np.allclose(frequencies, decade_grid(frequencies[0], frequencies[-1], rounded), rtol=1e-6):
        raise BenchError("noise frequencies must be a decade grid with a whole number of points a decade")
    return float(frequencies[0]), float(frequencies[-1]), int(rounded)


def deck(corner, devices, frequencies, first=0):
    """A .noise deck with each device on its own held terminals and one analysis a device.

    Every terminal is held by a voltage source, so each output (the drain source's current through a
    1 ohm transresistance) carries that device's drain current noise and nothing else.
    """
    start, stop, per_decade = grid_of(frequencies)
    lines = [f"* channel noise of {len(devices)} devices, written by jabtick.device_noise", corner.includes.rstrip()]
    for index, device in enumerate(devices, first):
        lines += [f"vd{index} d{index} 0 {device.drain:.9g}",
                  f"vg{index} g{index} 0 dc {device.gate:.9g} ac 1",
                  f"vs{index} s{index} 0 {device.source:.9g}",
                  f"vb{index} b{index} 0 {device.bulk:.9g}",
                  f"N{index} d{index} g{index} s{index} b{index} {device.model.lower()} L={device.length:.6g} "
                  f"nfin={int(device.fins)} delvtrand={device.delvtrand:.6g}",
                  f"h{index} out{index} 0 vd{index} 1"]

    # Run one analysis a device and write its density
    # ngspice leaves the integrated-noise plot current after .noise, so each write steps back to the density plot.
    lines += [".control", "set sqrnoise"]
    for index in range(first, first + len(devices)):
        lines += [f"noise v(out{index}) vg{index} dec {per_decade} {start:.9g} {stop:.9g}",
                  "setplot previous", f"wrdata noise{index}.txt onoise_spectrum", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_spectrum(path, frequencies):
    """The density (A^2/Hz) that one analysis wrote, checked against the frequencies asked for."""
    table = spice.read_table(path, 1)
    if table.shape[0] != len(frequencies) or not np.allclose(table[:, 0], frequencies, rtol=1e-6):
        raise BenchError(f"{path} holds {table.shape[0]} frequencies that do not match "
                         f"the {len(frequencies)} asked for")
    spectrum = table[:, 1]
    if not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
        raise BenchError(f"{path} holds a negative or non-numeric density")
    return spectrum


def channel_noise(corner, folder, devices, frequencies):
    """Drain current noise density (A^2/Hz, single-sided) of each device at its bias point, devices by frequencies."""
    devices = list(devices)
    if not devices:
        raise BenchError("no devices to simulate")
    for device in devices:
        if not isinstance(device, Device):
            raise BenchError(f"{device!r} is not a Device")
    frequencies = np.asarray(frequencies, float)
    grid_of(frequencies)
    folder = Path(folder)

    # Run the devices in decks of DECK_DEVICES
    jobs = []
    for first in range(0, len(devices), DECK_DEVICES):
        name = f"noise{first // DECK_DEVICES:03d}"
        jobs.append((deck(corner, devices[first:first + DECK_DEVICES], frequencies, first), folder / name, name))
    for path in folder.glob("noise*/noise*.txt"):
        path.unlink()
    spice.run_many(jobs)
    spectra = []
    for first, (_, run_folder, _) in zip(range(0, len(devices), DECK_DEVICES), jobs):
        count = min(DECK_DEVICES, len(devices) - first)
        spectra += [read_spectrum(run_folder / f"noise{index}.txt", frequencies)
                    for index in range(first, first + count)]
    return np.array(spectra)


def split(frequencies, spectrum, tolerance=SPLIT_TOLERANCE):
    """White level and flicker coefficient of a spectrum of the form white + flicker / f.

    The fit weighs every point by its own level, so the flat part and the 1/f part count alike. A spectrum
    that departs from the form by more than tolerance at any point fails.
    """
    frequencies, spectrum = np.asarray(frequencies, float), np.asarray(spectrum, float)
    if frequencies.ndim != 1 or frequencies.shape != spectrum.shape or frequencies.size < 3:
        raise BenchError("a spectrum needs matching frequency and density vectors of three or more points")
    if not (np.all(np.isfinite(spectrum)) and np.all(np.isfinite(frequencies))) or np.any(frequencies <= 0):
        raise BenchError("a spectrum holds non-numeric values or non-positive frequencies")
    if np.any(spectrum < 0):
        raise BenchError("a noise density is negative")
    if not np.any(spectrum > 0):
        return 0.0, 0.0
    if np.any(spectrum <= 0):
        raise BenchError("a noise density is zero at some frequencies and not at others")

    # Solve the weighted least squares, dropping a term that comes out negative
    basis = np.column_stack([np.ones_like(frequencies), 1 / frequencies]) / spectrum[:, None]
    white, flicker = np.linalg.lstsq(basis, np.ones_like(spectrum), rcond=None)[0]
    if white < 0 or flicker < 0:
        column = 1 if white < 0 else 0
        value = np.linalg.lstsq(basis[:, [column]], np.ones_like(spectrum), rcond=None)[0][0]
        white, flicker = (0.0, value) if white < 0 else (value, 0.0)
    misfit = np.max(np.abs((white + flicker / frequencies) / spectrum - 1))
    if misfit > tolerance:
        raise BenchError(f"the spectrum departs from white + flicker / f by {100 * misfit:.0f}% at worst")
    return float(white), float(flicker)
