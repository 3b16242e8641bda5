"""Loop model bench"""

import concurrent.futures
import contextlib
import dataclasses
import multiprocessing
import time
from pathlib import Path

import numpy as np

from jabtick import estimator, model, spice
from jabtick.benches import bbpd, cp, dtc, edge_noise, pump_noise, vco, vco_noise
from jabtick.corner import BenchError, from_environment
from jabtick.logic import seq
from jabtick.model import monitor
from jabtick.model import noise as noise_of
from jabtick.model.analysis import after_write, lock_point, pump_gain, ratio, split

N_F_VALUES = (20.0, 25.8, 26.0)
BANDS = 64
FORCE_FRACTIONS = (0.4, 0.6)
CURVE_FRACTIONS = tuple(np.round(np.arange(0.3, 0.7001, 0.05), 3))
DTC_CODES = 128
TRIMS = 8
TRIM_TOP = TRIMS - 1
PUMP_LEVEL = 0.5
FILTER_DECK = spice.ROOT / "bench" / "filter.sp"

# The charge tables take five offsets, and the detector seven halvings (a 0.75 ps cell, against trim steps
# of 1.0 to 2.9 ps a code). Against nine offsets from -20 to +20 ps and ten halvings, the charge at -3 ps
# fell by 1.6% at tt, which moved bandwidth_mhz by -0.7 to -0.8% at tt and ss and by +0.2% at ff, and
# phase_margin_deg by less than 0.1 deg. trim_room did not move, and frac_spur_dbc moved by +0.02, -0.35 and
# +0.21 dB. The halvings alone moved it by +0.18, -0.07 and -0.69 dB, as any small change of the blocks moves
# the worst of its words (model bench on the blocks of the clean-clone CI run of 2026-12-21).
OFFSETS = 1e-12 * np.array([-10.0, -3.0, 0.0, 3.0, 10.0])
DETECTOR_STEPS = 7

# The R-C1 zero sits near 1 MHz, and C2 alone loads vctrl at 1 GHz
FILTER_MIDDLE = 1e6
FILTER_HIGH = 1e9
FILTER_TOLERANCE = 0.01

# linear against modulation
BANDWIDTH_TOLERANCE = 0.10
MARGIN_TOLERANCE = 5.0

# Device noise at the ends of the range, the loop bench's 25.8 standing for the top
NOISE_N_F = (20.0, 25.8)

# The DTC's code sweeps about 0 to 80 in lock at the top of the range, and its edge noise grows with the
# code (233, 327 and 371 fs at codes 0, 64 and 127 at tt), so code 64 stands for the codes that the loop uses.
NOISE_DTC_CODE = 64
JITTER_BAND = (10e3, 125e6)
PHASE_NOISE_FILE = "phase_noise.csv"

# fraction sweep
WORDS = 65536
NEAR_INTEGER = 64
TRAINING_SPAN = (17, 400)
HOLD = 4096
HOLD_EDGE = (1024, 2048, 4095)
ORDINARY_WORDS = 16
SPUR_CHUNK = 32

# Writes of N.f in lock that change only the integer. Each keeps its band at tt, ss and ff on the measured
# blocks (signoff sim at commit cf40a21), and all but the first at ss on the repaired figures.
INTEGER_STEPS = (((21, 100), (20, 100)), ((22, 100), (21, 100)), ((25, 65436), (24, 65436)))

# A first pass reads every word from a short record, and the words whose lines come within
# CONFIRM_MARGIN of the highest run again with the full settling and record
SCREEN_SETTLE = 2048
SCREEN_RECORD = 16384
CONFIRM_MARGIN = 3.0


class Timer:
    """CPU seconds of this process and its finished ngspice runs, part by part."""

    def __init__(self):
        self.parts = {}
        self.start = self.cpu()

    @staticmethod
    def cpu():
        return spice.cpu_seconds()

    @contextlib.contextmanager
    def part(self, name):
        spice.progress(f"{name}: started")
        cpu, wall = self.cpu(), time.monotonic()
        yield
        used = self.cpu() - cpu
        self.parts[name] = self.parts.get(name, 0.0) + used
        spice.progress(f"{name}: {used:.1f} s CPU, {time.monotonic() - wall:.1f} s wall")

    def total(self):
        return self.cpu() - self.start


# Filter

def filter_deck(corner):
    if not FILTER_DECK.is_file():
        raise BenchError(f"{FILTER_DECK} does not exist")
    title, _, body = FILTER_DECK.read_text().partition("\n")
    return f"{title}\n{corner.includes}{body}\n.end\n"


def fit_filter(frequencies, admittance, middle=FILTER_MIDDLE, high=FILTER_HIGH):
    """R, C1 and C2 of R in series with C1, beside C2, and the leakage conductance across them, from the
    admittance at vctrl (S, complex).

    C2 is read where it alone carries the reactive current and R and C1 at the zero. Each pass
    corrects one estimate with the other. The off force switches leak a few nS at 125 C, which is
    read at the lowest frequency, where the capacitors carry little real current. The fit must then
    hold at every frequency.
    """
    frequencies = np.asarray(frequencies, float)
    admittance = np.asarray(admittance, complex)
    if frequencies.ndim != 1 or frequencies.shape != admittance.shape or frequencies.size < 3:
        raise BenchError("the filter admittance needs one value at each of three or more frequencies")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(admittance))):
        raise BenchError("the filter admittance holds values that are not numbers")
    found = {}
    for name, target in (("middle", middle), ("high", high)):
        index = int(np.argmin(np.abs(np.log(frequencies / target))))
        if not np.isclose(frequencies[index], target, rtol=1e-3):
            raise BenchError(f"the filter sweep has no point at {target:g} Hz")
        found[name] = (2 * np.pi * frequencies[index], admittance[index])
    (omega_m, y_m), (omega_h, y_h) = found["middle"], found["high"]

    # Correct C2, then R and C1
    c2 = y_h.imag / omega_h
    for _ in range(20):
        branch = 1 / (y_m - 1j * omega_m * c2)
        r, c1 = branch.real, -1 / (omega_m * branch.imag)
        if not (r > 0 and c1 > 0):
            raise BenchError(f"the filter admittance gives R {r:.3g} ohm and C1 {c1:.3g} F")
        c2 = (y_h - 1 / (r + 1 / (1j * omega_h * c1))).imag / omega_h
    if not c2 > 0:
        raise BenchError(f"the filter admittance gives C2 {c2:.3g} F")

    # Read the leakage at the lowest frequency
    omega = 2 * np.pi * frequencies
    fitted = 1j * omega * c2 + 1 / (r + 1 / (1j * omega * c1))
    lowest = int(np.argmin(frequencies))
    leakage = max(0.0, float((admittance[lowest] - fitted[lowest]).real))
    if leakage > FILTER_TOLERANCE * abs(y_m):
        raise BenchError(f"R {r:.4g} ohm, C1 {c1:.4g} F and C2 {c2:.4g} F miss the admittance by a conductance "
                         f"of {leakage:.3g} S, far more than switch leakage")

    # Check the fit everywhere
    fitted = fitted + leakage
    error = float(np.max(np.abs(fitted / admittance - 1)))
    if error > FILTER_TOLERANCE:
        raise BenchError(f"R {r:.4g} ohm, C1 {c1:.4g} F, C2 {c2:.4g} F and {leakage:.3g} S of leakage miss the "
                         f"admittance by {error:.1%}")
    return {"r_filter": float(r), "c1": float(c1), "c2": float(c2), "leakage": leakage}


def measure_filter(corner, folder):
    folder = Path(folder)
    spice.run(filter_deck(corner), folder, "filter")
    path = folder / "filter.txt"
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is garbled: {error}") from None
    if data.shape[1] != 3:
        raise BenchError(f"{path} holds {data.shape[1]} columns, not frequency, real and imaginary")

    # The source's current flows into its + node, out of the filter
    return fit_filter(data[:, 0], -(data[:, 1] + 1j * data[:, 2]))


# Bands

def search_goals(n_f_values=N_F_VALUES, plan=None):
    """Search targets n16 of the N.f values and of every word of the fraction sweep, by integer."""
    plan = fraction_words(n_f_values=n_f_values) if plan is None else plan
    goals = [seq.target(*split(n_f)) for n_f in n_f_values]
    goals += [seq.target(integer, int(word)) for integer, words in plan.items() for word in words]
    clusters = {}
    for goal in goals:
        clusters.setdefault(goal >> 4, set()).add(goal)
    return [sorted(goals) for _, goals in sorted(clusters.items())]


def band_count(row):
    """256-cycle count at 0.4 vdd of a band row (Hz at FORCE_FRACTIONS), as the model counts it."""
    return seq.count(row[FORCE_FRACTIONS.index(0.4)], seq.SEARCH_WINDOW)


def first_reaching(rows, goal, bands=BANDS):
    """Bracket (low, high) of the highest band code whose count at 0.4 vdd reaches goal, from the measured rows.

    low is the highest measured code that reaches it (-1 for none), high the lowest measured code above low
    that falls short (bands for none).
    """
    reached = [band for band, row in rows.items() if band_count(row) >= goal]
    low = max(reached, default=-1)
    high = min((band for band, row in rows.items() if band > low and band_count(row) < goal), default=bands)
    return low, high


def next_probe(rows, goal, bands=BANDS):
    """Band to measure next for goal, or None once the bracket is closed."""
    low, high = first_reaching(rows, goal, bands)
    if high - low <= 1:
        return None
    if low < 0 or high >= bands:
        return (low + high) // 2

    # The period is close to linear in the band capacitance, so interpolate 1 / count
    first, last = 1 / band_count(rows[low]), 1 / band_count(rows[high])
    guess = low + (1 / goal - first) * (high - low) / (last - first)
    return int(min(max(round(guess), low + 1), high - 1))


def needed_bands(rows, clusters, bands=BANDS):
    """Bands that the choice for every goal of the clusters reads, from the closed brackets."""
    needed = set()
    for goals in clusters:
        top = first_reaching(rows, goals[0], bands)[0] + 1
        bottom = max(first_reaching(rows, goals[-1], bands)[0], 0)
        needed.update(range(bottom, min(top, bands - 1) + 1))
    return sorted(needed)


def fill_table(rows, bands=BANDS):
    """Full band table from the measured rows: each other band takes the row of the nearest measured band of
    higher code.

    That row is slower than the band itself, so a search that passes the band on the way down also passes
    the filled row, and the search stops on measured rows only. Bands below the lowest needed band are never
    read. Band code 63 is always measured.
    """
    codes = sorted(rows)
    if not codes or codes[-1] != bands - 1:
        raise BenchError(f"band {bands - 1} was not measured")
    table = []
    for band in range(bands):
        table.append(rows[min(code for code in codes if code >= band)])
    return np.array(table, float)


def search_bands(probe, clusters, bands=BANDS):
    """Band rows that the sequencer's choice reads for every goal, and the full table filled from them.

    probe(list of bands) returns {band: row of Hz at FORCE_FRACTIONS}. The band code is searched by
    bisection, which holds because frequency falls with the code at both levels (the vco bench's
    band_overlap row shows no band faster than its neighbour of lower code).
    """
    rows = dict(probe([0, bands - 1]))
    goals = [goal for cluster in clusters for goal in (cluster[0], cluster[-1])]
    while True:
        probes = sorted({band for goal in goals if (band := next_probe(rows, goal, bands)) is not None})
        if not probes:
            break
        rows.update(probe(probes))
    missing = [band for band in needed_bands(rows, clusters, bands) if band not in rows]
    if missing:
        rows.update(probe(missing))
    return rows, fill_table(rows, bands)


def measure_bands(corner, folder, clusters):
    rows, table = measure_bands_rows(corner, folder, clusters)
    return sorted(rows), table


def measure_bands_rows(corner, folder, clusters):
    """Measured band rows {band: Hz at FORCE_FRACTIONS} for the clusters' search, and the filled table."""
    folder = Path(folder)
    rounds = []

    def probe(bands):
        rounds.append(bands)
        table = np.asarray(vco.sweep(corner, folder / f"round{len(rounds)}", bands, FORCE_FRACTIONS), float)
        spice.progress(f"bands round {len(rounds)}: " + ", ".join(
            f"{band} at {row[0] / 1e9:.3f} and {row[1] / 1e9:.3f} GHz" for band, row in zip(bands, table)))
        return dict(zip(bands, table))

    return search_bands(probe, clusters)


# Detector

def measure_detector(corner, folder, steps=DETECTOR_STEPS):
    """Decision point at code 0 and the step per code, from the ends of the trim in one bisection."""
    first, last = bbpd.decision_points(corner, Path(folder), [0, bbpd.CODES - 1], steps)
    return {"bbpd_offset": float(first), "bbpd_code": 0, "bbpd_step": float((last - first) / (bbpd.CODES - 1))}


# Blocks

def assemble(parts):
    """Blocks from the measured parts. Every field without a default must be there and sane."""
    fields = dataclasses.fields(model.Blocks)
    needed = [field.name for field in fields
              if field.default is dataclasses.MISSING and field.default_factory is dataclasses.MISSING]
    missing = [name for name in needed if name not in parts]
    if missing:
        raise BenchError(f"the blocks lack {', '.join(missing)}")
    unknown = sorted(set(parts) - {field.name for field in fields})
    if unknown:
        raise BenchError(f"model.Blocks has no field {', '.join(unknown)}")
    check_parts(parts)
    return model.Blocks(**parts)


def check_parts(parts):
    for name in ("vdd", "r_filter", "c1", "c2"):
        if not (np.isfinite(parts[name]) and parts[name] > 0):
            raise BenchError(f"{name} is {parts[name]}")
    shapes = {"dtc_delays": (DTC_CODES,), "pump_currents": (TRIMS,),
              "band_hz": (BANDS, len(parts["band_fractions"]))}
    for name, shape in shapes.items():
        value = np.asarray(parts[name], float)
        if value.shape != shape or not np.all(np.isfinite(value)):
            raise BenchError(f"{name} has shape {value.shape}, not {shape}, or holds values that are not numbers")
    if np.any(np.asarray(parts["pump_currents"]) <= 0) or np.any(np.asarray(parts["band_hz"]) <= 0):
        raise BenchError("a pump current or band frequency is not positive")
    for level in FORCE_FRACTIONS:
        if not np.any(np.isclose(parts["band_fractions"], level)):
            raise BenchError(f"the band table has no column at {level} vdd")
    for name, table in (("curves", parts["curves"]), ("pump_tables", parts["pump_tables"])):
        for key, (x, y) in table.items():
            x, y = np.asarray(x, float), np.asarray(y, float)
            if x.ndim != 1 or x.shape != y.shape or x.size < 3 or np.any(np.diff(x) <= 0):
                raise BenchError(f"{name}[{key}] needs three or more rising points with one value each")
            if not np.all(np.isfinite(y)):
                raise BenchError(f"{name}[{key}] holds values that are not numbers")


def choose(blocks, n_f):
    """The sequencer's band and trim for N.f. A failed search fails the bench."""
    choice = model.choose(blocks, n_f)
    if choice.search_fail:
        raise BenchError(f"N.f {n_f:g}: the band search fails at band {choice.band}")
    return choice


def check_choice(blocks, choice, n_f):
    if choice.band not in blocks.curves:
        raise BenchError(f"N.f {n_f:g} chose band {choice.band}, whose fine curve was not measured")
    if choice.trim not in blocks.pump_tables:
        raise BenchError(f"N.f {n_f:g} chose trim {choice.trim}, whose charge table was not measured")


def measure(corner, folder, n_f_values=N_F_VALUES, timer=None):
    """The blocks at one corner, measured through the corner's header and netlist, and the codes of the
    bands whose rows were measured."""
    folder = Path(folder)
    timer = timer or Timer()
    parts = {"corner": corner.name, "vdd": corner.vdd}

    with timer.part("filter R, C1 and C2"):
        parts.update(measure_filter(corner, folder / "filter"))
    leakage = parts.pop("leakage")
    spice.progress(f"filter: R {parts['r_filter']:.4g} ohm, C1 {parts['c1'] * 1e12:.4g} pF, "
                   f"C2 {parts['c2'] * 1e12:.4g} pF, {leakage * 1e9:.2f} nS of leakage, which the model leaves out")

    # Measure only the bands that the band search reads
    clusters = search_goals(n_f_values)
    with timer.part(f"bands at {' and '.join(f'{level:g}' for level in FORCE_FRACTIONS)} vdd"):
        parts["band_fractions"] = np.array(FORCE_FRACTIONS)
        measured, parts["band_hz"] = measure_bands(corner, folder / "bands", clusters)
    spice.progress(f"bands: {len(measured)} measured ({', '.join(map(str, measured))}) for search targets "
                   + ", ".join(f"{goals[0]} to {goals[-1]}" for goals in clusters))

    with timer.part("DTC table"):
        parts["dtc_delays"] = np.asarray(dtc.sweep(corner, folder / "dtc", range(DTC_CODES)), float)
    lsb = (parts["dtc_delays"][-1] - parts["dtc_delays"][0]) / (DTC_CODES - 1)
    spice.progress(f"DTC: {parts['dtc_delays'][0] * 1e12:.1f} to {parts['dtc_delays'][-1] * 1e12:.1f} ps, "
                   f"{lsb * 1e12:.3f} ps a code")

    with timer.part("pump currents"):
        up, down = (np.asarray(value, float) for value in cp.currents(corner, folder / "currents"))
        parts["pump_currents"] = (up + down) / 2
    spice.progress("pump: " + " ".join(f"{value * 1e6:.1f}" for value in parts["pump_currents"]) + " uA")

    with timer.part("detector decision point and trim step"):
        parts.update(measure_detector(corner, folder / "bbpd"))
    spice.progress(f"detector: {parts['bbpd_offset'] * 1e12:+.2f} ps at code {parts['bbpd_code']}, "
                   f"{parts['bbpd_step'] * 1e12:+.3f} ps a code")

    # Choose the bands from the band table alone
    # The model refuses blocks without a charge table, so one that is linear in the measured
    # current stands in. The choice reads no charge table.
    stand_in = {0: (OFFSETS.copy(), -parts["pump_currents"][0] * OFFSETS)}
    choices = {n_f: choose(assemble({**parts, "curves": {}, "pump_tables": stand_in}), n_f) for n_f in n_f_values}
    bands = sorted({choice.band for choice in choices.values()})

    with timer.part(f"fine curves of bands {', '.join(map(str, bands))}"):
        table = np.asarray(vco.sweep(corner, folder / "curves", bands, CURVE_FRACTIONS), float)
        parts["curves"] = {band: (np.array(CURVE_FRACTIONS), table[row]) for row, band in enumerate(bands)}

    # Choose the trims from the fine curves
    choices = {n_f: choose(assemble({**parts, "pump_tables": stand_in}), n_f) for n_f in n_f_values}
    for n_f, choice in choices.items():
        spice.progress(f"N.f {n_f:g}: band {choice.band}, trim {choice.trim}, counts {choice.trim_counts}")
    trims = sorted({choice.trim for choice in choices.values()})

    with timer.part(f"charge tables at trims {', '.join(map(str, trims))}"):
        parts["pump_tables"] = charge_tables(corner, folder, trims)
    for trim, (offsets, charges) in parts["pump_tables"].items():
        spice.progress(f"trim {trim}: balance at {cp.balance_point(offsets, charges) * 1e12:+.2f} ps, "
                       + " ".join(f"{charge * 1e15:+.1f}" for charge in charges) + " fC")

    blocks = assemble(parts)
    for n_f in n_f_values:
        check_choice(blocks, choose(blocks, n_f), n_f)
    return blocks, measured


def step_trims(blocks, start, goal):
    """Bands and trims that an integer step reads: the start's choice and the sequencer's after the write."""
    first = choose(blocks, start)
    band, trim, _ = after_write(blocks, first, goal)
    return {first.band, band}, {first.trim, trim}


def measure_steps(corner, folder, blocks, measured, steps=INTEGER_STEPS, timer=None):
    """Blocks for the integer steps: the bench's blocks with the band rows, fine curves and charge tables that
    the steps read, each measured in runs of their own, so that the blocks of every other row stay as they are."""
    folder = Path(folder)
    timer = timer or Timer()
    values = [n_f for step in steps for n_f in step]

    # band rows of the steps' targets, the bench's own rows first
    with timer.part("bands of the integer steps"):
        rows, _ = measure_bands_rows(corner, folder / "bands", search_goals(values, plan={}))
    rows.update({band: blocks.band_hz[band] for band in measured})
    extended = dataclasses.replace(blocks, band_hz=fill_table(rows))

    # fine curves of the bands that the steps choose
    bands = sorted(set().union(*(step_trims(extended, *step)[0] for step in steps)) - set(blocks.curves))
    curves = dict(blocks.curves)
    if bands:
        with timer.part(f"fine curves of bands {', '.join(map(str, bands))} for the integer steps"):
            table = np.asarray(vco.sweep(corner, folder / "curves", bands, CURVE_FRACTIONS), float)
        curves.update({band: (np.array(CURVE_FRACTIONS), table[row]) for row, band in enumerate(bands)})
    extended = dataclasses.replace(extended, curves=curves)

    # charge tables of the trims that the steps choose on the fine curves
    trims = sorted(set().union(*(step_trims(extended, *step)[1] for step in steps)) - set(blocks.pump_tables))
    tables = dict(blocks.pump_tables)
    if trims:
        with timer.part(f"charge tables at trims {', '.join(map(str, trims))} for the integer steps"):
            tables.update(charge_tables(corner, folder, trims))
    extended = dataclasses.replace(extended, pump_tables=tables)
    for start, goal in steps:
        bands, trims = step_trims(extended, start, goal)
        spice.progress(f"integer step {start[0]} + {start[1]}/65536 to {goal[0]} + {goal[1]}/65536: bands "
                       f"{', '.join(map(str, sorted(bands)))}, trims {', '.join(map(str, sorted(trims)))}")
        if not bands <= set(curves) or not trims <= set(tables):
            raise BenchError(f"the integer step from {start} reads a band or trim that was not measured")
    return extended


def charge_tables(corner, folder, trims):
    """{trim: (offsets, charges)} of the pump at each trim, the trims side by side."""
    with concurrent.futures.ThreadPoolExecutor(spice.workers()) as pool:
        futures = {trim: pool.submit(cp.charge_curve, corner, charge_folder(folder, trim), trim, OFFSETS,
                                     level=PUMP_LEVEL) for trim in trims}
        return {trim: (OFFSETS.copy(), np.asarray(future.result(), float)) for trim, future in futures.items()}


def charge_folder(folder, trim):
    return Path(folder) / f"charge_trim{trim}"


# Figures

def worst_of(values, lowest):
    """The N.f and value that are worst among {N.f: value}: the lowest, or else the highest."""
    if not values:
        raise BenchError("no values to take the worst of")
    for n_f, value in values.items():
        if not np.isfinite(value):
            raise BenchError(f"the value at N.f {n_f:g} is {value}")
    pick = min if lowest else max
    n_f = pick(values, key=values.get)
    return n_f, values[n_f]


def trim_room(trim):
    if not 0 <= trim <= TRIM_TOP:
        raise BenchError(f"trim {trim} is outside 0 to {TRIM_TOP}")
    return min(trim, TRIM_TOP - trim)


def check_agreement(n_f, linear, modulation):
    """Fail when the modulation run disagrees with the linear model by more than the tolerances."""
    (bandwidth, margin), (checked_bandwidth, checked_margin) = linear, modulation
    if not (bandwidth > 0 and checked_bandwidth > 0):
        raise BenchError(f"N.f {n_f:g}: bandwidths {bandwidth:.4g} and {checked_bandwidth:.4g} Hz are not both positive")
    if abs(checked_bandwidth / bandwidth - 1) > BANDWIDTH_TOLERANCE:
        raise BenchError(f"N.f {n_f:g}: modulation bandwidth {checked_bandwidth / 1e6:.3f} MHz is more than "
                         f"{BANDWIDTH_TOLERANCE:.0%} from the linear {bandwidth / 1e6:.3f} MHz")
    if abs(checked_margin - margin) > MARGIN_TOLERANCE:
        raise BenchError(f"N.f {n_f:g}: modulation margin {checked_margin:.1f} deg is more than "
                         f"{MARGIN_TOLERANCE:g} deg from the linear {margin:.1f} deg")


def fraction_words(ordinary=ORDINARY_WORDS, n_f_values=N_F_VALUES):
    """Fraction words of the spur sweep by integer.

    The words just above an integer run at the integer of the lowest N.f and those just below the
    next integer at the integer below the highest N.f. The words of the N.f values themselves join
    their integer, a few words at the outer end of the LMS hold region (HOLD words from an integer)
    join the near-integer words, and the ordinary words are spread evenly outside the hold region and
    dealt to the integers in turn.
    """
    low, high = int(np.floor(min(n_f_values))), int(np.ceil(max(n_f_values))) - 1
    above = set(range(1, NEAR_INTEGER + 1)) | set(range(TRAINING_SPAN[0], TRAINING_SPAN[1] + 1)) | set(HOLD_EDGE)
    below = set(range(WORDS - NEAR_INTEGER, WORDS)) | {WORDS - word for word in HOLD_EDGE}
    plan = {low: above, high: below} if high != low else {low: above | below}
    for n_f in n_f_values:
        word = round((n_f % 1) * WORDS)
        if 0 < word < WORDS:
            plan.setdefault(int(np.floor(n_f)), set()).add(word)
    integers = sorted(plan)
    spread = np.round(np.linspace(HOLD, WORDS - HOLD, ordinary)).astype(int)
    for index, word in enumerate(spread.tolist()):
        plan[integers[index % len(integers)]].add(word)
    return {integer: np.array(sorted(words), dtype=np.int64) for integer, words in sorted(plan.items())}


def loop_figures(blocks, n_f_values, timer):
    """Bandwidth, margin and trim room at each N.f."""
    figures = {"bandwidth": {}, "margin": {}, "room": {}}
    for n_f in n_f_values:
        choice = choose(blocks, n_f)
        with timer.part(f"linear and modulation at N.f {n_f:g}"):
            linear = model.linear(blocks, choice, n_f)
            modulation = model.modulation(blocks, choice, n_f)
        spice.progress(f"N.f {n_f:g}, band {choice.band}, trim {choice.trim}: linear {linear[0] / 1e6:.3f} MHz, "
                       f"{linear[1]:.1f} deg; modulation {modulation[0] / 1e6:.3f} MHz, {modulation[1]:.1f} deg")
        check_agreement(n_f, linear, modulation)
        figures["bandwidth"][n_f], figures["margin"][n_f] = linear[0], linear[1]
        figures["room"][n_f] = trim_room(choice.trim)
    return figures


def reset_duty(corner, folder, trims, charges=None):
    """Reset overlap of the pump over the reference period at its bench trim, read from the charge table
    of that trim when the blocks took one, else from a run of its own.

    A charge table starts with the same aligned cycles, sources and step ticks as the overlap run, and
    ngspice gave both the very same samples up to the first offset at tt and ff (runs of 2026-12-22).
    """
    trim = pump_noise.BENCH_TRIM
    if charges is not None and trim in trims and PUMP_LEVEL == pump_noise.DUTY_LEVEL:
        spice.progress(f"pump reset overlap: read from the charge table at trim {trim}")
        return pump_noise.overlap_duty(corner, spice.read_table(charge_folder(charges, trim) / "cp.txt", 6))
    return pump_noise.measure_duty(corner, folder)


def noise_sources(corner, folder, blocks, n_f_values=NOISE_N_F, timer=None, charges=None):
    """{N.f: (choice, sources)} of device noise at the PFD and in the oscillator, at the lock point that the
    sequencer's choice gives at each N.f. charges is the folder of the bench's charge tables."""
    folder = Path(folder)
    timer = timer or Timer()
    with timer.part("pump reset overlap"):
        duty = reset_duty(corner, folder / "pump_duty", blocks.pump_tables, charges)
    spice.progress(f"pump: reset overlap {duty * cp.PERIOD * 1e12:.1f} ps in lock")
    with timer.part(f"edge noise with the DTC at code {NOISE_DTC_CODE}"):
        edges, detector = edge_noise.measure(corner, folder / "edge_noise", NOISE_DTC_CODE)
    spice.progress(f"detector: {detector * 1e15:.0f} fs rms of input-referred time noise, which acts on the "
                   "calibration and not on the loop's phase")
    found = {}
    for n_f in n_f_values:
        choice = choose(blocks, n_f)
        fraction, _ = lock_point(blocks, choice.band, n_f)
        with timer.part(f"oscillator noise at N.f {n_f:g}, band {choice.band}, {fraction:.4f} vdd"):
            oscillator = vco_noise.measure(corner, folder / f"vco_noise_{n_f:g}", choice.band, fraction,
                                           guess_hz=ratio(n_f) * blocks.reference_hz)
        with timer.part(f"pump noise at trim {choice.trim}"):
            pump = pump_noise.measure(corner, folder / f"pump_noise_{n_f:g}", choice.trim, duty,
                                      gain=pump_gain(blocks, choice.trim)[1],
                                      current=float(blocks.pump_currents[choice.trim]))
        spice.progress(f"N.f {n_f:g}: oscillator L(1 MHz) {oscillator.level('total', 1e6):.1f} dBc/Hz at "
                       f"{oscillator.frequency / 1e9:.4f} GHz")
        found[n_f] = (choice, list(edges) + pump + list(oscillator.sources))
    return found


def jitter_figures(blocks, found, folder):
    """{N.f: integrated jitter (s)}, with each source's share logged, and the phase noise by source at the
    loop bench's N.f written for the datasheet plot."""
    figures = {}
    for n_f, (choice, sources) in found.items():
        total, shares = noise_of.jitter(blocks, choice, n_f, sources, JITTER_BAND)
        figures[n_f] = total
        spice.progress(f"N.f {n_f:g}: jitter {total * 1e12:.3f} ps rms from 10 kHz to 125 MHz; "
                       + ", ".join(f"{name} {share * 100:.1f}%" for name, share in
                                   sorted(shares.items(), key=lambda item: -item[1])))
        for source in sources:
            spice.progress(f"N.f {n_f:g} source {source.name} at {source.at}: white {source.white:.4g}, "
                           f"flicker {source.flicker:.4g} ({source.bench})")
    n_f = max(found)
    choice, sources = found[n_f]
    # The sampled loop's gain repeats above half the reference, so the table stops there
    frequencies = np.geomspace(1e3, JITTER_BAND[1], 241)
    noise_of.write_spectra(Path(folder) / PHASE_NOISE_FILE, frequencies,
                           noise_of.output_spectra(blocks, choice, n_f, sources, frequencies),
                           ratio(n_f) * blocks.reference_hz)
    return figures


def spur_noise(blocks, found):
    """The time-domain model's noise for the fraction sweep: at each integer, the device noise measured at
    the nearest N.f."""
    return {n_f: noise_of.time_domain(sources, blocks.reference_hz, ratio(n_f) * blocks.reference_hz,
                                      pump_gain(blocks, choice.trim)[1])
            for n_f, (choice, sources) in found.items()}


def nearest_noise(noises, integer):
    return noises[min(noises, key=lambda n_f: abs(n_f - integer))]


def spur_chunk(blocks, integer, words, screen, noises=None):
    """Line of each word of a chunk (dBc) and the words whose gain had not settled, or the model's reason
    for giving no line."""
    options = {"cycles": SCREEN_RECORD, "settle": SCREEN_SETTLE} if screen else {}
    if noises:
        options["noise"] = nearest_noise(noises, integer)
    try:
        results = model.spurs(blocks, integer, words, **options)
    except BenchError as error:
        return None, str(error), []
    return [result[0] for result in results], None, [int(word) for word, result in zip(words, results) if not result[5]]


def check_chunks(results, name):
    """Fail on any chunk of (integer, words, levels, failure) that gave no spur, naming the first."""
    failed = [(integer, words, failure) for integer, words, _, failure in results if failure is not None]
    if failed:
        integer, words, failure = failed[0]
        raise BenchError(f"{len(failed)} of {len(results)} chunks of the {name} gave no spur, first at N "
                         f"{integer}, words {words[0]} to {words[-1]}: {failure}")


def spur_levels(results, name="fraction sweep"):
    """{(integer, word): dBc} from (integer, words, levels, failure) of every chunk. Any failure fails all."""
    check_chunks(results, name)
    levels = {}
    for integer, words, values, _ in results:
        if len(values) != len(words):
            raise BenchError(f"N {integer}: {len(values)} lines for {len(words)} words")
        for word, value in zip(words, values):
            if not np.isfinite(value):
                raise BenchError(f"N {integer}, word {word}: the line is {value}")
            levels[integer, int(word)] = float(value)
    if not levels:
        raise BenchError(f"the {name} read no words")
    return levels


def confirm_plan(levels, margin=CONFIRM_MARGIN):
    """Words by integer whose screened line lies within margin of the highest."""
    top = max(levels.values())
    plan = {}
    for (integer, word), value in sorted(levels.items()):
        if value >= top - margin:
            plan.setdefault(integer, []).append(word)
    return {integer: np.array(words, dtype=np.int64) for integer, words in plan.items()}


def spur_worst(levels):
    """(integer, word, dBc) of the highest line."""
    (integer, word), value = max(levels.items(), key=lambda item: item[1])
    return integer, word, value


def run_chunks(blocks, plan, screen, chunk, pool, unsettled, noises=None):
    """Every word of the plan through spur_chunk in the pool, chunk words at a time, with each chunk logged.
    Adds (integer, word) of each word whose gain had not settled to the set unsettled."""
    chunks = [(integer, words[start:start + chunk]) for integer, words in plan.items()
              for start in range(0, words.size, chunk)]
    futures = {pool.submit(spur_chunk, blocks, integer, words, screen, noises): (integer, words)
               for integer, words in chunks}
    results = []
    for future in concurrent.futures.as_completed(futures):
        integer, words = futures[future]
        values, failure, wandering = future.result()
        results.append((integer, words, values, failure))
        unsettled.update((integer, word) for word in wandering)
        outcome = f"worst {max(values):.1f} dBc" if failure is None else f"failed: {failure}"
        if wandering:
            outcome += f", gain unsettled at word {', '.join(map(str, wandering))}"
        spice.progress(f"N {integer}, words {words[0]} to {words[-1]}: {outcome}")
    return results


def spur_figure(blocks, timer, plan=None, noises=None):
    """Worst fractional spur over the words of each integer.

    Every word first runs with a short settling and record, and the words near the highest line run
    again in full. The words run in chunks in as many processes as ngspice may use, and the timer counts
    their CPU once the pool has closed. Every chunk runs even when one fails, so the log names every
    word that gives no spur. Returns the integer, word and line of the highest, and the words whose gain
    had not settled in either pass. noises maps N.f to the model's noise, the nearest of which each integer
    takes; without it the plan's budget values stand in.
    """
    plan = fraction_words() if plan is None else plan
    context = multiprocessing.get_context("spawn")
    count = sum(words.size for words in plan.values())
    unsettled = set()
    with timer.part(f"fraction sweep, {count} words at N " + " and ".join(map(str, plan))):
        with concurrent.futures.ProcessPoolExecutor(spice.workers(), mp_context=context) as pool:
            screened = spur_levels(run_chunks(blocks, plan, True, SPUR_CHUNK, pool, unsettled, noises),
                                   "screen")
            chosen = confirm_plan(screened)
            spice.progress(f"screen: highest {max(screened.values()):.2f} dBc; "
                           + "; ".join(f"N {integer}, words {', '.join(map(str, words))}" for integer, words in
                                       chosen.items()) + f" within {CONFIRM_MARGIN:g} dB run in full")
            confirmed = spur_levels(run_chunks(blocks, chosen, False, 1, pool, unsettled, noises))
    for (integer, word), value in sorted(confirmed.items(), key=lambda item: -item[1]):
        spice.progress(f"N {integer}, word {word}: {value:.2f} dBc in full, {screened[integer, word]:.2f} dBc screened")
    return (*spur_worst(confirmed), sorted(unsettled))


def step_figures(blocks, timer, noises, steps=INTEGER_STEPS):
    """Largest gain error (LSB) and worst line (dBc) over the integer steps, each with the device noise
    of the N.f nearest its goal while it trains."""
    errors, levels = [], []
    with timer.part(f"integer steps, {len(steps)} writes"):
        for start, goal in steps:
            error, level, _, _ = model.integer_step(blocks, start, goal, noise=nearest_noise(noises, goal[0]))
            errors.append(abs(error))
            levels.append(level)
    return max(errors), max(levels)


# Monitor

MONITOR_DUMPS = {False: "monitor_dump.txt", True: "monitor_dump_quiet.txt"}


def monitor_figure(blocks, found, folder, timer, n_f=monitor.N_F):
    """Accuracy of the monitor on the model's edges, with the device noise measured at the nearest N.f, and its
    counts written as the test chip's dumps."""
    nearest = min(found, key=lambda value: abs(value - ratio(n_f)))
    choice, sources = found[nearest]
    noise = noise_of.time_domain(sources, blocks.reference_hz, ratio(n_f) * blocks.reference_hz,
                                 pump_gain(blocks, choice.trim)[1])
    with timer.part(f"monitor at N.f {n_f[0]} + {n_f[1]}/65536, {monitor.SAMPLES} samples a record"):
        result = monitor.accuracy(blocks, noise, n_f)
    for quiet, name in MONITOR_DUMPS.items():
        dump = result.quiet_dump if quiet else result.dump
        (Path(folder) / name).write_text(f"# generated by jabtick.benches.model at corner {blocks.corner}"
                                         + (", every noise source off" if quiet else "") + "\n" + estimator.write(dump))
    for label, reading in (("noise on", result.reading), ("noise off", result.quiet_reading)):
        spice.progress(f"monitor, {label}: rising {reading.rising_s * 1e12:.3f} ps, falling "
                       f"{reading.falling_s * 1e12:.3f} ps, skew {reading.skew_s * 1e12:+.3f} ps against "
                       f"{monitor.DELAY * 1e12:g} ps and {monitor.SKEW * 1e12:+g} ps")
    spice.progress(f"monitor: noise from the device sources at N.f {nearest:g}, reference edges "
                   f"{noise.reference * 1e15:.0f} fs rms, oscillator {noise.vco_white:.1f} dBc/Hz at 1 MHz")
    return result


def main():
    corner = from_environment()
    timer = Timer()
    spice.progress(f"model at {corner.name}: blocks measured through the corner's netlist, then the loop model")
    blocks, measured = measure(corner, corner.folder, timer=timer)
    figures = loop_figures(blocks, N_F_VALUES, timer)

    # Report the worst of each
    source = "model with the blocks measured at this corner"
    for lowest in (True, False):
        n_f, value = worst_of(figures["bandwidth"], lowest)
        spice.progress(f"bandwidth_mhz at N.f {n_f:g}: {source}, linear, checked by modulation")
        spice.report("bandwidth_mhz", value / 1e6)
    n_f, value = worst_of(figures["margin"], lowest=True)
    spice.progress(f"phase_margin_deg at N.f {n_f:g}: {source}, linear, checked by modulation")
    spice.report("phase_margin_deg", value)
    n_f, value = worst_of(figures["room"], lowest=True)
    spice.progress(f"trim_room at N.f {n_f:g}: sequencer choice on the measured band table")
    spice.report("trim_room", value)

    try:
        # Integrate the device noise through the loop
        found = noise_sources(corner, corner.folder / "noise", blocks, timer=timer, charges=corner.folder)
        for n_f, value in jitter_figures(blocks, found, corner.folder).items():
            spice.progress(f"jitter_ps at N.f {n_f:g}: {source}, linear, from device-noise estimates (sensitivities "
                           "and .noise, not a periodic noise analysis)")
            spice.report("jitter_ps", value * 1e12)

        noises = spur_noise(blocks, found)
        integer, word, spur, unsettled = spur_figure(blocks, timer, noises=noises)
        spice.progress(f"frac_spur_dbc at N {integer}, word {word}: {source}, LMS from an untrained gain, "
                       "with the white device noise of the nearest N.f while it trains")
        spice.report("frac_spur_dbc", spur)
        spice.progress("unsettled_words: " + (", ".join(f"N {integer} word {word}" for integer, word in unsettled)
                                              or "none") + f", gain still moving after {model.LONGEST} cycles")
        spice.report("unsettled_words", len(unsettled))

        # Write a new integer in lock
        stepping = measure_steps(corner, corner.folder / "steps", blocks, measured, timer=timer)
        gain_error, spur = step_figures(stepping, timer, noises)
        spice.progress(f"retrain figures over {len(INTEGER_STEPS)} writes of N.f in lock that change only the "
                       f"integer: {source}, gain against the new Tvco/LSB and the worst line after the write")
        spice.report("retrain_gain_lsb", gain_error)
        spice.report("retrain_spur_dbc", spur)

        # Read the monitor on the model's edges
        accuracy = monitor_figure(blocks, found, corner.folder, timer)
        spice.progress(f"delay_error_pct at N.f {monitor.N_F[0]} + {monitor.N_F[1]}/65536: {source}, "
                       f"{monitor.SAMPLES} samples a record timed by its edges with the device-noise estimates, "
                       "read by the estimator")
        spice.report("delay_error_pct", accuracy.error_pct)
        spice.report("delay_error_quiet_pct", accuracy.quiet_error_pct)
        spice.report("monitor_phase_set", accuracy.phase_set)
    finally:
        for name, seconds in timer.parts.items():
            spice.progress(f"CPU {name}: {seconds:.1f} s")
        spice.progress(f"model at {corner.name}: {timer.total():.0f} s CPU in all")


if __name__ == "__main__":
    spice.bench_main(main, "model")
