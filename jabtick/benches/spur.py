"""Reference spur bench"""

import concurrent.futures
import re
from pathlib import Path

import numpy as np

from jabtick import cosim, spice
from jabtick.benches import bbpd, cp, vco
from jabtick.benches.loop import N_F, filter_values, pump_trim
from jabtick.corner import BenchError, from_environment

REFERENCE = 250e6
PERIOD = 1 / REFERENCE
LOCK_HZ = 6.45e9
LOW_HZ = 5.0e9
SEQUENCER_N = (20.0, 26.0)
HARMONICS = 5
SEEDS = (1, 2, 3, 4, 5, 6)
CELLS = ("jt_pfd", "jt_cp", "jt_bbpd")
SUFFIX = "mc"
DECK = spice.ROOT / "bench" / "spur.sp"

# About the ring's current at 6.45 GHz (5 mW at 0.7 V) from a header node near 0.6 V
RING_LOAD = 85.0

# Gain sweep of the two bands, at the five levels of the vco bench's gain bands
GAIN_STEP = 0.1

# Balance search: the first cycle at each search offset, then lock runs until the net charge a cycle is
# within RESIDUAL. The charge falls by about 35 aC a ps at trim 5, and a charge q a cycle alone puts about
# q / (pi C2) on harmonic 1 of vctrl, 2 uV at 10 aC.
SEARCH_OFFSETS = (0.0, 4e-12)
SEARCH_CYCLES = 1
SEARCH_LIMIT = 0.5e-9
RESIDUAL = 10e-18
ATTEMPTS = 4

# Detector: halvings of the bbpd bench's 96 ps bracket, 3 ps in the end. At ff some mismatched detectors
# stop with a time step too small 0.35 ns into a probe, whatever the stop time. Each seed that met it ran
# in one of these forms (shunt on every node, tmax, gmin, trap damped to the bbpd bench's xmu), and none
# ran in all of them. With the gate-capacitor trim, seed 4 at ff stopped at clk_gate in the first four and
# ran under damped trap. A code's probes start in the form that its last round needed, so a detector that
# fails in the first forms fails there once a seed rather than once a probe.
BISECT_STEPS = 5
CELL = 2 * bbpd.SPAN / 2 ** BISECT_STEPS
PROBE_FORMS = ((None, bbpd.TMAX, None, None), (None, bbpd.TMAX, None, bbpd.DAMPED_XMU), (None, 20e-12, None, None),
               (1e12, bbpd.TMAX, None, None), (1e12, bbpd.TMAX, 1e-15, None), (1e12, 20e-12, 1e-15, bbpd.DAMPED_XMU))

# Without mismatch codes 0 and 15 decided at -16.49 and +22.49 ps at every corner, and mismatch moved them
# by two 3 ps cells at most (release run of commit 5daa3d4). So the seed without mismatch starts in the
# cells of START_CELLS, each seed with mismatch starts in that seed's cells, and each moves at most MOVES
# cells before it is bisected over the whole bracket. Either way ends in the same cell of the same grid,
# with the same probes at its ends.
START_CELLS = ((-18e-12, -15e-12), (21e-12, 24e-12))
MOVES = 2

# Lock run: started at the lock voltage, vctrl repeats from the second cycle on when the net charge is
# nil, so two cycles are read after one. A drift over the read cycles is taken out as a straight line.
# Against cycles 3 and 4, cycles 2 and 3 moved the charge by at most 0.4 aC, a harmonic by 0.19 uV, the
# spur by 0.11 dB and the overlap by less than 0.01 ps (the 26 lock runs of the release run of commit
# 5daa3d4, read both ways).
# The steps are the pump charge bench's (1 ps at the edges, 10 ps elsewhere), which leave a 14 uV line at
# 1 GHz in the ripple. A 2 ps tmax with 0.5 ps at the edges took it to 0.5 uV and harmonic 1 from 1.83 to
# 1.85 uV (tt, no mismatch) for 2.5 times the CPU, so the figure errs high by up to 6 dB where k = 4 is worst.
WARMUP = 1
READ = 2
PERIODIC_DB = 0.5
COLUMNS = 8

# The dummy node sat up to 13 mV from out with mismatch (ff, seed 1). Where the buffer's load cannot
# carry the tails' mismatch, it lies some 0.26 V below out.
DUMMY_LIMIT = 0.1


# Mismatch

def device_offsets(count, seed, sigma):
    """Threshold offsets (V) of count devices for one seed, none for seed None."""
    if seed is None:
        return np.zeros(count)
    if not sigma > 0:
        raise BenchError(f"a threshold sigma of {sigma} V is not positive")
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def mismatched(netlist, cells, seed, sigma):
    """Copies of cells from the netlist, each named cell_mc, whose devices carry DELVTRAND offsets drawn
    in the order of cells and their devices, with the offsets of each cell."""
    found = cosim.subcircuits(netlist)
    layouts = []
    for cell in cells:
        if cell not in found:
            raise BenchError(f"the netlist holds no subcircuit {cell}")
        ports, elements = found[cell]
        for words in elements:
            kind = words[0][0].lower()
            if kind == "x":
                raise BenchError(f"{cell} instantiates {words[-1]}, whose devices would get no offset")
            if kind == "n" and (len(words) < 6 or not re.fullmatch(r"[np]mos_\w+", words[5].lower())):
                raise BenchError(f"{cell}: device line '{' '.join(words)}' is not d g s b model")
            if kind == "n" and any(word.lower().startswith("delvtrand") for word in words):
                raise BenchError(f"{cell}: {words[0]} already carries a threshold offset")
        layouts.append((cell, ports, elements, sum(words[0][0].lower() == "n" for words in elements)))

    draws = device_offsets(sum(layout[3] for layout in layouts), seed, sigma)
    texts, offsets, used = [], {}, 0
    for cell, ports, elements, count in layouts:
        values = iter(draws[used:used + count])
        offsets[cell] = draws[used:used + count]
        used += count
        lines = [f".subckt {cell}_{SUFFIX} {' '.join(ports)}"]
        for words in elements:
            if words[0][0].lower() == "n":
                words = words + [f"delvtrand={next(values):.6e}"]
            lines.append(" ".join(words))
        lines.append(f".ends {cell}_{SUFFIX}")
        texts.append("\n".join(lines))
    return "\n".join(texts) + "\n", offsets


def renamed(deck, cell):
    """The deck with every instance of cell turned to its mismatched copy."""
    pattern = re.compile(rf"(?im)^(x\S*\s.*\s){re.escape(cell)}(\s*)$")
    text, count = pattern.subn(rf"\g<1>{cell}_{SUFFIX}\g<2>", deck)
    if count == 0:
        raise BenchError(f"the deck has no instance of {cell}")
    return text


def with_copies(deck, copies, cells):
    """The deck with the mismatched copies placed before its end and its instances turned to them."""
    for cell in cells:
        deck = renamed(deck, cell)
    head, end, tail = deck.rpartition("\n.end")
    if not end:
        raise BenchError("the deck has no .end line")
    return f"{head}\n{copies}.end{tail}"


# Waveform to figures

def harmonics(time, value, start, periods, count=HARMONICS, period=PERIOD):
    """Peak amplitudes of harmonics 1 to count of value over whole periods from start, after a straight
    line through the values at both ends of the window is taken out, and that drift per period."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise BenchError("a ripple needs matching, finite time and value vectors")
    stop = start + periods * period
    if periods < 1 or start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise BenchError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, value)
    drift = (samples[-1] - samples[0]) / periods
    samples = samples - drift * (grid - start) / period
    amplitudes = []
    for k in range(1, count + 1):
        phasor = samples * np.exp(-2j * np.pi * k * (grid - start) / period)
        amplitudes.append(2 * abs(np.trapezoid(phasor, grid)) / (stop - start))
    return np.array(amplitudes), float(drift)


def spurs_dbc(amplitudes, kvco, reference=REFERENCE):
    """Narrow-band FM sidebands (dBc) of the control ripple's harmonics 1, 2, ... at a gain of kvco Hz/V."""
    amplitudes = np.asarray(amplitudes, float)
    if amplitudes.ndim != 1 or amplitudes.size == 0 or not np.all(np.isfinite(amplitudes)):
        raise BenchError("spurs need one or more finite ripple amplitudes")
    if not np.isfinite(kvco) or kvco == 0:
        raise BenchError(f"an oscillator gain of {kvco} Hz/V gives no spur")
    beta = abs(kvco) * np.abs(amplitudes) / (np.arange(1, amplitudes.size + 1) * reference)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(beta / 2)


def straddles(low_code_high, high_code_high):
    """Whether the detector at code 0 calls the divider late and at code 15 early, from q at each."""
    return (not low_code_high) and bool(high_code_high)


def trim_margin(balance, low_point, high_point):
    """How far the balance lies inside the span between the decision points of codes 0 and 15 (s)."""
    if not all(np.isfinite(value) for value in (balance, low_point, high_point)):
        raise BenchError("a balance or decision point is not a number")
    low, high = sorted((low_point, high_point))
    return float(min(balance - low, high - balance))


# Running

def gains(corner, folder):
    """Oscillator presets at the lock band for 6.45 GHz and at a 5.0 GHz band, from short jt_vco runs."""
    found = {}
    for name, target in (("lock", LOCK_HZ), ("low", LOW_HZ)):
        chosen = vco.preset(corner, Path(folder) / name, target, step=GAIN_STEP)
        if not chosen["kvco"] < 0:
            raise BenchError(f"the oscillator gain at {target / 1e9:g} GHz is {chosen['kvco']:g} Hz/V, not negative")
        found[name] = chosen
        spice.progress(f"{corner.name}: {target / 1e9:g} GHz in band {chosen['band']} at "
                       f"{chosen['vctrl']:.3f} V, gain {chosen['kvco'] / 1e9:+.3f} GHz/V")
    return found


def bench_trim(presets):
    """The highest pump trim that the loop or the sequencer picks, with the control voltage of its band,
    and every trim by name: the loop's at the lock band, and the sequencer's at N.f 26.0 with the lock
    band's gain and at 20.0 with the 5.0 GHz band's."""
    cases = {"loop": ("lock", N_F), f"N.f {SEQUENCER_N[1]:g}": ("lock", SEQUENCER_N[1]),
             f"N.f {SEQUENCER_N[0]:g}": ("low", SEQUENCER_N[0])}
    trims = {name: pump_trim(presets[band]["kvco"], n_f) for name, (band, n_f) in cases.items()}
    chosen = max(trims, key=lambda name: trims[name])
    return trims[chosen], presets[cases[chosen][0]]["vctrl"], trims


def lock_deck(corner, copies, trim, vstart, offset, cycles):
    """The lock deck with div at the offset for cycles reference periods, and its reference edges."""
    edges = cp.FIRST_EDGE + PERIOD * np.arange(cycles)
    divider = edges + offset
    stop = edges[-1] + PERIOD - cp.LEAD + 0.1e-9
    values = {"tstep": cp.FINE_STEP, "tmax": cp.TMAX, "tstop": stop, "vstart": vstart, "ring_load": RING_LOAD}
    values.update({f"on{leg}": on for leg, on in zip(range(1, cp.LEGS + 1), cp.static_legs(trim))})
    sources = "\n".join([cp.pwl_source("Vref", "ref_src", edges, corner.vdd),
                         cp.pwl_source("Vdiv", "div_src", divider, corner.vdd), cp.tick_source(edges, divider)])
    return cp.compose(corner, values, DECK, sources + "\n" + copies), edges


def cycle_charges(time, vctrl, zero, starts, c1, c2):
    """Net charge into the filter over each cycle from one start to the next, C1 dv(zero) + C2 dv(vctrl)."""
    starts = np.asarray(starts, float)
    if starts.size < 2 or starts[0] < time[0] or starts[-1] > time[-1]:
        raise BenchError("the charge cycles lie outside the run")
    return c1 * np.diff(np.interp(starts, time, zero)) + c2 * np.diff(np.interp(starts, time, vctrl))


def lock_figures(corner, table, edges, offset, capacitors, warmup):
    """Net charge a cycle after the warmup cycles, and over those read cycles the ripple harmonics of vctrl
    and of the detector and pump's supply current, vctrl's drift per cycle, its mean and the change of its
    largest harmonic in the last cycle against the whole read."""
    time = table[:, 0]
    seen = cp.input_offsets(time, table[:, 3], table[:, 4], 0.5 * corner.vdd, edges.size)
    if np.max(np.abs(seen - offset)) > cp.OFFSET_TOLERANCE:
        raise BenchError(f"the PFD inputs saw offsets up to {np.max(np.abs(seen - offset)) * 1e12:.2f} ps "
                         f"from the sources' {offset * 1e12:+.2f} ps")
    read = edges.size - warmup
    start = edges[warmup] - cp.LEAD
    dummy = float(np.interp(start, time, table[:, 6]) - np.interp(start, time, table[:, 1]))
    if abs(dummy) > DUMMY_LIMIT:
        raise BenchError(f"the pump's dummy node sits {dummy * 1e3:+.0f} mV from vctrl after {warmup} cycles, "
                         f"so the pump is not in its lock state")
    starts = start + PERIOD * np.arange(read + 1)
    charge = float(np.mean(cycle_charges(time, table[:, 1], table[:, 2], starts, *capacitors)))
    ripple, drift = harmonics(time, table[:, 1], start, read)
    last, _ = harmonics(time, table[:, 1], starts[-2], 1)
    supply, _ = harmonics(time, table[:, 5], start, read)
    inside = (time >= start) & (time <= starts[-1])
    overlap = cp.overlaps(time[inside], table[inside, 7], table[inside, 8], 0.5 * corner.vdd, after=start)
    return {"charge": charge, "ripple": ripple, "drift": drift, "supply": supply,
            "change": float(20 * np.log10(np.max(last) / np.max(ripple))), "vctrl": float(np.mean(table[inside, 1])),
            "overlap": float(np.mean(overlap))}


def next_offset(points):
    """The offset at which the net charge a cycle crosses zero, from points (offset, charge): interpolated
    between the nearest points on either side of zero where there are such, else by the secant through
    the two points of smallest charge. A flat or rising pair fails, because the charge must fall as the
    divider comes later."""
    early = [point for point in points if point[1] > 0]
    late = [point for point in points if point[1] < 0]
    if early and late:
        pair = [max(early), min(late)]
    else:
        pair = sorted(points, key=lambda point: abs(point[1]))[:2]
    (first, q1), (second, q2) = pair
    if first == second or not (q2 - q1) / (second - first) < 0:
        raise BenchError(f"the charge a cycle is {q1 * 1e18:+.1f} aC at {first * 1e12:+.2f} ps and "
                         f"{q2 * 1e18:+.1f} aC at {second * 1e12:+.2f} ps, so it does not fall as the divider comes later")
    found = first - q1 * (second - first) / (q2 - q1)
    if abs(found) > SEARCH_LIMIT:
        raise BenchError(f"the pump balances at {found * 1e12:+.1f} ps, beyond {SEARCH_LIMIT * 1e12:.0f} ps")
    return float(found)


def lock(corner, folder, copies, trim, vstart, capacitors):
    """Figures of the lock run at the pump's balance point, and the offsets and charges of the lock runs.

    Short runs at SEARCH_OFFSETS give the first offset and the slope of the charge. The first cycle
    carries the start of the pump's dummy node, so later offsets come from the lock runs alone, by one
    step along that slope and then from the lock runs' own points.
    """
    jobs, search = [], []
    for number, offset in enumerate(SEARCH_OFFSETS):
        deck, edges = lock_deck(corner, copies, trim, vstart, offset, SEARCH_CYCLES)
        jobs.append((deck, Path(folder) / f"search{number}", "spur"))
    spice.run_many(jobs)
    for offset, (_, run_folder, _) in zip(SEARCH_OFFSETS, jobs):
        table = spice.read_table(run_folder / "spur.txt", COLUMNS)
        search.append((offset, lock_figures(corner, table, edges, offset, capacitors, SEARCH_CYCLES - 1)["charge"]))
    offset = next_offset(search)
    (first, q1), (second, q2) = search
    slope = (q2 - q1) / (second - first)

    # Lock runs until the charge a cycle is within RESIDUAL
    points = []
    for attempt in range(ATTEMPTS):
        deck, edges = lock_deck(corner, copies, trim, vstart, offset, WARMUP + READ)
        run_folder = Path(folder) / f"lock{attempt}"
        spice.run(deck, run_folder, "spur")
        found = lock_figures(corner, spice.read_table(run_folder / "spur.txt", COLUMNS), edges, offset, capacitors, WARMUP)
        points.append((offset, found["charge"]))
        if abs(found["charge"]) <= RESIDUAL:
            break
        offset = next_offset(points) if len(points) > 1 else offset - found["charge"] / slope
    found.update(balance=points[-1][0], points=search + points)
    if abs(found["change"]) > PERIODIC_DB:
        raise BenchError(f"vctrl is not periodic: its largest harmonic moved {found['change']:+.2f} dB in the last cycle")
    return found


def probe(corner, folder, copies, name, offset, code, first=0):
    """Run one detector probe with d at the offset and q primed high, and return its (pin offset, q high) and
    the index of the form that ran. The probe starts in form first of PROBE_FORMS, and one that stops with a
    time step too small runs again in the next."""
    decks = []
    for shunt, tmax, gmin, xmu in PROBE_FORMS[first:]:
        deck = with_copies(bbpd.deck(corner, offset=offset, code=code, prime=1), copies, CELLS[2:])
        deck, count = re.subn(r"(?m)^(\.param outbuf=.*\s)tmax=\S+", rf"\g<1>tmax={tmax:.4g}", deck)
        if count != 1:
            raise BenchError("the bbpd deck has no tmax on its parameter line")
        title, body = deck.split("\n", 1)
        options = (f" rshunt={shunt:g}" if shunt else "") + (f" gmin={gmin:g}" if gmin else "") \
            + (f" xmu={xmu:g}" if xmu else "")
        decks.append(f"{title}\n.options{options}\n{body}" if options else deck)
    used = [first]

    def note(index):
        used[0] = first + index
        return f"{corner.name}: {name} stopped with a time step too small, running it in form {first + index + 1} " \
               f"of {len(PROBE_FORMS)}"

    log = spice.run_forms(decks, folder, name, note)
    return bbpd.decision(log, corner.vdd, 1), used[0]


class Prober:
    """Rounds of probes of the mismatched detector at codes 0 and 15, run side by side. forms holds the form
    that each code's last round needed, and may be shared between probers of one seed."""

    def __init__(self, corner, folder, copies, codes, forms=None):
        self.corner, self.folder, self.copies, self.codes, self.round = corner, Path(folder), copies, codes, 0
        self.forms = {} if forms is None else forms
        self.count = 0

    def __call__(self, probes):
        self.round += 1
        self.count += len(probes)
        with concurrent.futures.ThreadPoolExecutor(spice.workers()) as pool:
            futures = [pool.submit(probe, self.corner, self.folder, self.copies,
                                   f"round{self.round:02d}_{number:02d}_code{self.codes[index]}", offset,
                                   self.codes[index], self.forms.get(self.codes[index], 0))
                       for number, (index, offset) in enumerate(probes)]
            found = [future.result() for future in futures]

        # Start each code's next round in the earliest form that ran it in this one
        used = {}
        for (index, _), (_, form) in zip(probes, found):
            used[self.codes[index]] = min(form, used.get(self.codes[index], form))
        self.forms.update(used)
        return [decision for decision, _ in found]


def walk(decide, cells, wide=None, low=-bbpd.SPAN, high=bbpd.SPAN, steps=BISECT_STEPS, moves=MOVES):
    """Decision points of detectors that start in final cells of the bisection of low to high, as bisect
    returns them. Each cell's ends are probed, and a cell in which q does not change moves one cell
    towards the change. A detector that moves more than moves cells, leaves the bracket or calls late
    before early is bisected from its cell in wide, or over the whole bracket."""
    width = (high - low) / 2 ** steps
    count = len(cells)
    starts = []
    for cell_low, cell_high in cells:
        start = round((cell_low - low) / width)
        if abs(cell_low - low - start * width) > 1e-3 * width or abs(cell_high - cell_low - width) > 1e-3 * width \
                or not 0 <= start < 2 ** steps:
            raise BenchError(f"the cell {cell_low * 1e12:g} to {cell_high * 1e12:g} ps is no final cell of the bisection")
        starts.append(start)

    # Probe the ends of each cell and move it towards the change
    known = [{} for _ in range(count)]
    positions, moved = list(starts), [0] * count
    pending, stray = list(range(count)), []
    while pending:
        probes = [(index, point) for index in pending for point in (positions[index], positions[index] + 1)
                  if point not in known[index]]
        results = decide([(index, low + point * width) for index, point in probes])
        if len(results) != len(probes):
            raise BenchError(f"{len(results)} decisions for {len(probes)} probes")
        for (index, point), result in zip(probes, results):
            known[index][point] = result
        waiting = []
        for index in pending:
            (_, early), (_, late) = known[index][positions[index]], known[index][positions[index] + 1]
            if early and not late:
                continue
            step = 1 if early and late else -1 if not early and not late else 0
            moved[index] += 1
            if step == 0 or moved[index] > moves or not 0 <= positions[index] + step < 2 ** steps:
                stray.append(index)
            else:
                positions[index] += step
                waiting.append(index)
        pending = waiting

    found = []
    for index in range(count):
        (early_pin, _), (late_pin, _) = known[index][positions[index]], known[index][positions[index] + 1]
        found.append(((early_pin + late_pin) / 2, low + (positions[index] + 0.5) * width))

    # Bisect the detectors that strayed from their cells
    if stray:
        again = bbpd.bisect(lambda probes: decide([(stray[number], offset) for number, offset in probes]),
                            len(stray), low, high, steps, None if wide is None else [wide[index] for index in stray])
        for index, point in zip(stray, again):
            found[index] = point
    return found


def balance_decisions(prober, balance, found):
    """Whether q ends high at the balance point at each code, from the final cell of each code's decision
    point where the balance lies outside it, since q there is that of the cell's nearer end, and from a
    probe where it lies inside."""
    decisions, inside = [], []
    for index, (_, middle) in enumerate(found):
        if balance <= middle - CELL / 2:
            decisions.append(True)
        elif balance >= middle + CELL / 2:
            decisions.append(False)
        else:
            decisions.append(None)
            inside.append(index)
    if inside:
        for index, (_, high) in zip(inside, prober([(index, balance) for index in inside])):
            decisions[index] = high
    return decisions, len(inside)


def seed_run(corner, folder, netlist, seed, trim, vstart, capacitors, cells=None):
    """Figures of one seed: the lock run at the pump's balance point, the detector's decision points at the
    ends of the trim, walked from cells (START_CELLS by default), and its decisions at the balance point."""
    label = "none" if seed is None else str(seed)
    folder = Path(folder) / f"seed_{label}"
    copies, offsets = mismatched(netlist, CELLS, seed, corner.vtsigma)
    found = lock(corner, folder / "lock", copies, trim, vstart, capacitors)
    codes, forms = (0, bbpd.CODES - 1), {}
    prober = Prober(corner, folder / "bbpd", copies, codes, forms)
    points = walk(prober, START_CELLS if cells is None else cells, [bbpd.CELLS[code] for code in codes])
    decisions, probed = balance_decisions(Prober(corner, folder / "balance", copies, codes, forms),
                                          found["balance"], points)
    found.update(decisions=decisions, bbpd_points=[point for point, _ in points], offsets=offsets, label=label,
                 cells=[(middle - CELL / 2, middle + CELL / 2) for _, middle in points],
                 probes=prober.count + probed, balance_probes=probed)
    return found


def main():
    corner = from_environment()
    folder = corner.folder / "spur"
    netlist = corner.netlist.read_text()
    spice.progress(f"spur at {corner.name}: threshold sigma {corner.vtsigma * 1e3:g} mV a device of "
                   f"{', '.join(CELLS)}, seeds none and {', '.join(map(str, SEEDS))}")

    # Oscillator gain and pump trim
    presets = gains(corner, folder / "vco")
    kvco = max(abs(presets["lock"]["kvco"]), abs(presets["low"]["kvco"]))
    trim, vstart, trims = bench_trim(presets)
    spice.progress(f"{corner.name}: gain {kvco / 1e9:.3f} GHz/V, pump trims "
                   + ", ".join(f"{name} {value}" for name, value in trims.items())
                   + f", bench trim {trim} at {vstart:.3f} V")
    spice.report("kvco_ghz_v", kvco / 1e9)

    _, c1, c2 = filter_values(netlist, corner.rscale, corner.cscale)
    failures, cells = [], None
    for seed in (None,) + SEEDS:
        found = seed_run(corner, folder, netlist, seed, trim, vstart, (c1, c2), cells)
        cells = found["cells"] if cells is None else cells
        spurs = spurs_dbc(found["ripple"], kvco)
        worst = int(np.argmax(spurs))
        spice.progress(f"{corner.name} seed {found['label']}: charge a cycle "
                       + ", ".join(f"{charge * 1e18:+.1f} aC at {offset * 1e12:+.2f} ps" for offset, charge in found["points"]))
        spice.progress(
            f"{corner.name} seed {found['label']}: pump balance {found['balance'] * 1e12:+.2f} ps, vctrl "
            f"{found['vctrl']:.4f} V, ripple "
            + " ".join(f"{value * 1e6:.2f}" for value in found["ripple"]) + f" uV at k = 1 to {HARMONICS}, "
            f"spur {spurs[worst]:.1f} dBc at k = {worst + 1}, supply current "
            + " ".join(f"{value * 1e6:.1f}" for value in found["supply"]) + " uA")
        low, high = found["decisions"]
        points = found["bbpd_points"]
        margin = trim_margin(found["balance"], *points)
        spice.progress(f"{corner.name} seed {found['label']}: {found['probes']} detector probes, "
                       f"{found['balance_probes']} of them at the balance point")
        spice.progress(f"{corner.name} seed {found['label']}: detector decides at {points[0] * 1e12:+.2f} ps "
                       f"at code 0 and {points[1] * 1e12:+.2f} ps at code {bbpd.CODES - 1}, q {int(low)} "
                       f"and {int(high)} at the balance point, margin {margin * 1e12:+.2f} ps")
        spice.report("ref_spur_dbc", float(spurs[worst]))
        spice.report("pump_balance_ps", found["balance"] * 1e12)
        spice.report("bbpd_code0_ps", points[0] * 1e12)
        spice.report(f"bbpd_code{bbpd.CODES - 1}_ps", points[1] * 1e12)
        spice.report("trim_span_margin_ps", margin * 1e12)
        spice.progress(f"{corner.name} seed {found['label']}: up and dn overlap {found['overlap'] * 1e12:.2f} ps in lock")
        spice.report("reset_ps", found["overlap"] * 1e12)
        if not straddles(low, high):
            failures.append(found["label"])
    spice.progress(f"{corner.name}: the detector's offset trim "
                   + (f"does not span the pump's balance point at seed {', '.join(failures)}: codes 0 and "
                      f"{bbpd.CODES - 1} do not decide on either side of it" if failures
                      else "spans the pump's balance point at every seed"))
    spice.report("trim_span_misses", len(failures))


if __name__ == "__main__":
    spice.bench_main(main, "spur")
