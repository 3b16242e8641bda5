"""Block figures that the loop model runs on"""

import dataclasses

import numpy as np
from scipy.interpolate import PchipInterpolator

from jabtick.corner import BenchError

CODES = 128
TRIMS = 8
BANDS = 64
OS_CODES = 16


class BlockError(BenchError):
    """Block figures that the model cannot run on."""


@dataclasses.dataclass
class Blocks:
    corner: str
    vdd: float
    r_filter: float
    c1: float
    c2: float
    dtc_delays: np.ndarray
    pump_currents: np.ndarray
    pump_tables: dict
    band_fractions: np.ndarray
    band_hz: np.ndarray
    curves: dict
    bbpd_offset: float
    bbpd_code: int
    bbpd_step: float
    reference_hz: float = 250e6

    def __post_init__(self):
        check(self)


@dataclasses.dataclass
class Choice:
    band: int
    trim: int
    counts: np.ndarray
    trim_counts: tuple
    search_fail: bool = False


@dataclasses.dataclass
class Noise:
    """Noise sources: reference and DTC jitter (s rms an edge), pump charge (C rms a cycle), the
    oscillator's free-running phase noise from white FM (dBc/Hz at 1 MHz offset) and its flicker
    corner (Hz, where 1/f^3 meets 1/f^2). budget is True when the values are the plan's budget,
    not device noise."""
    reference: float = 0.0
    dtc: float = 0.0
    pump: float = 0.0
    vco_white: float = -np.inf
    vco_flicker: float = 0.0
    budget: bool = False


@dataclasses.dataclass
class Settings:
    """Logic settings of a model run: N.f as the integer and 16-bit fraction word, band, pump trim,
    DTC gain word (7 integer and 10 fractional bits), detector trim, and the LMS step mu = 2^-mu_shift.
    With lms False the gain and os stay at these values."""
    n_integer: int
    n_fraction: int
    band: int
    trim: int
    gain: int
    os: int
    mu_shift: int = 10
    lms: bool = False


def _vector(value, name, size=None):
    try:
        array = np.asarray(value, float)
    except (TypeError, ValueError) as error:
        raise BlockError(f"{name} is not a numeric vector") from error
    if array.ndim != 1 or (size is not None and array.size != size):
        raise BlockError(f"{name} must be a vector of {size or 'some'} values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise BlockError(f"{name} holds values that are not finite")
    return array


def _rising(array, name, least=3):
    if array.size < least or np.any(np.diff(array) <= 0):
        raise BlockError(f"{name} must rise strictly through {least} or more points")


def dtc_table(value):
    """The DTC table as 128 delays. A code that was not measured holds nan, which the kernel refuses to read;
    the measured codes must rise."""
    try:
        delays = np.array(value, float)
    except (TypeError, ValueError) as error:
        raise BlockError("dtc_delays is not a numeric vector") from error
    if delays.shape != (CODES,):
        raise BlockError(f"dtc_delays must be a vector of {CODES} values, got shape {delays.shape}")
    measured = ~np.isnan(delays)
    if np.count_nonzero(measured) < 2 or not np.all(np.isfinite(delays[measured])):
        raise BlockError("dtc_delays needs two or more measured codes, all finite")
    if np.any(np.diff(delays[measured]) <= 0):
        raise BlockError("dtc_delays must rise strictly over the measured codes")
    return delays


def dtc_codes(blocks):
    """Codes of the DTC table that were measured."""
    return np.flatnonzero(~np.isnan(blocks.dtc_delays))


def check(blocks):
    """Refuse figures that the model cannot run on, naming the first fault."""
    for name in ("vdd", "r_filter", "c1", "c2", "reference_hz"):
        value = getattr(blocks, name)
        if not (np.isscalar(value) and np.isfinite(value) and value > 0):
            raise BlockError(f"{name} must be a positive number, got {value!r}")
    for name in ("bbpd_offset", "bbpd_step"):
        if not np.isfinite(getattr(blocks, name)):
            raise BlockError(f"{name} must be finite")
    if not 0 <= int(blocks.bbpd_code) < OS_CODES:
        raise BlockError(f"bbpd_code {blocks.bbpd_code} is outside 0..{OS_CODES - 1}")

    # DTC table, with nan at any code that was not measured
    blocks.dtc_delays = dtc_table(blocks.dtc_delays)

    # pump currents and charge tables
    blocks.pump_currents = _vector(blocks.pump_currents, "pump_currents", TRIMS)
    if np.any(blocks.pump_currents <= 0):
        raise BlockError("pump_currents must be positive")
    if not isinstance(blocks.pump_tables, dict) or not blocks.pump_tables:
        raise BlockError("pump_tables must map a trim to (offsets, charges)")
    tables = {}
    for trim, table in blocks.pump_tables.items():
        if not (isinstance(trim, (int, np.integer)) and 0 <= trim < TRIMS):
            raise BlockError(f"pump table trim {trim!r} is not one of 0..{TRIMS - 1}")
        try:
            offsets, charges = table
        except (TypeError, ValueError) as error:
            raise BlockError(f"pump table {trim} is not a pair (offsets, charges)") from error
        offsets = _vector(offsets, f"pump table {trim} offsets")
        charges = _vector(charges, f"pump table {trim} charges", offsets.size)
        _rising(offsets, f"pump table {trim} offsets")
        signs = np.sign(charges[charges != 0])
        crossings = np.count_nonzero(np.diff(signs) != 0)
        if not (charges[0] > 0 > charges[-1]) or crossings != 1:
            raise BlockError(f"pump table {trim} must fall from positive to negative charge through one zero")
        tables[int(trim)] = (offsets, charges)
    blocks.pump_tables = tables

    # band table and fine curves
    blocks.band_fractions = _vector(blocks.band_fractions, "band_fractions")
    _rising(blocks.band_fractions, "band_fractions", least=2)
    for level in (0.4, 0.6):
        if not np.any(np.isclose(blocks.band_fractions, level, atol=1e-9)):
            raise BlockError(f"band_fractions must hold {level}")
    band_hz = np.asarray(blocks.band_hz, float)
    if band_hz.shape != (BANDS, blocks.band_fractions.size) or not np.all(np.isfinite(band_hz)) \
            or np.any(band_hz <= 0):
        raise BlockError(f"band_hz must be {BANDS} x {blocks.band_fractions.size} positive frequencies, "
                         f"got shape {band_hz.shape}")
    blocks.band_hz = band_hz
    if not isinstance(blocks.curves, dict):
        raise BlockError("curves must map a band to (fractions, Hz)")
    curves = {}
    for band, curve in blocks.curves.items():
        if not (isinstance(band, (int, np.integer)) and 0 <= band < BANDS):
            raise BlockError(f"curve band {band!r} is not one of 0..{BANDS - 1}")
        try:
            fractions, hz = curve
        except (TypeError, ValueError) as error:
            raise BlockError(f"curve {band} is not a pair (fractions, Hz)") from error
        fractions = _vector(fractions, f"curve {band} fractions")
        hz = _vector(hz, f"curve {band} frequencies", fractions.size)
        _rising(fractions, f"curve {band} fractions")
        if np.any(hz <= 0) or np.any(np.diff(hz) >= 0):
            raise BlockError(f"curve {band} must fall strictly with the control voltage")
        curves[int(band)] = (fractions, hz)
    blocks.curves = curves


def column(blocks, level):
    return int(np.argmin(np.abs(blocks.band_fractions - level)))


def curve(blocks, band):
    """(fractions, Hz) of a band: its fine curve where measured, else its row of band_hz."""
    if band in blocks.curves:
        return blocks.curves[band]
    return blocks.band_fractions, blocks.band_hz[band]


def spline(blocks, band):
    """Knots and the (4, knots - 1) cubic coefficients of a band's tuning curve against control / vdd."""
    fractions, hz = curve(blocks, band)
    shape = PchipInterpolator(fractions, hz)
    return np.ascontiguousarray(shape.x, float), np.ascontiguousarray(shape.c, float)


def splines(blocks):
    """Every band's spline, padded to one width: knots (64, m), coefficients (64, 4, m - 1), sizes (64,)."""
    pieces = [spline(blocks, band) for band in range(BANDS)]
    width = max(knots.size for knots, _ in pieces)
    knots = np.zeros((BANDS, width))
    coefficients = np.zeros((BANDS, 4, width - 1))
    sizes = np.zeros(BANDS, np.int64)
    for band, (x, c) in enumerate(pieces):
        knots[band, :x.size] = x
        coefficients[band, :, :x.size - 1] = c
        sizes[band] = x.size
    return knots, coefficients, sizes


def pump_table(blocks, trim):
    """Offsets and charges at a trim: its own table, or the nearest measured trim's scaled by current."""
    if trim in blocks.pump_tables:
        return blocks.pump_tables[trim]
    nearest = min(blocks.pump_tables, key=lambda measured: (abs(measured - trim), measured))
    offsets, charges = blocks.pump_tables[nearest]
    return offsets, charges * blocks.pump_currents[trim] / blocks.pump_currents[nearest]


def pump_tables(blocks):
    """Every trim's table on one offset grid: offsets (n,), charges (8, n). Past a table's own span
    the charge runs on at the trim's current."""
    offsets = np.unique(np.concatenate([table[0] for table in blocks.pump_tables.values()]))
    charges = np.zeros((TRIMS, offsets.size))
    for trim in range(TRIMS):
        own, charge = pump_table(blocks, trim)
        current = blocks.pump_currents[trim]
        charges[trim] = np.where(offsets < own[0], charge[0] - current * (offsets - own[0]),
                                 np.where(offsets > own[-1], charge[-1] - current * (offsets - own[-1]),
                                          np.interp(offsets, own, charge)))
    return offsets, charges


def balance_point(offsets, charges):
    """Offset (s) where the pump's charge a cycle crosses zero."""
    zero = np.flatnonzero(charges == 0)
    if zero.size:
        return float(offsets[zero[0]])
    index = int(np.flatnonzero(np.diff(np.sign(charges)) != 0)[0])
    q0, q1 = charges[index], charges[index + 1]
    return float(offsets[index] - q0 * (offsets[index + 1] - offsets[index]) / (q1 - q0))


def dtc_lsb(blocks):
    """Best-fit slope of the DTC table over its measured codes (s a code)."""
    codes = dtc_codes(blocks)
    return float(np.polyfit(codes, blocks.dtc_delays[codes], 1)[0])
