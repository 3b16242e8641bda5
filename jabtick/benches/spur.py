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
# ran under damped trap.
BISECT_STEPS = 5
PROBE_FORMS = ((None, bbpd.TMAX, None, None), (None, bbpd.TMAX, None, bbpd.DAMPED_XMU), (None, 20e-12, None, None),
               (1e12, bbpd.TMAX, None, None), (1e12, bbpd.TMAX, 1e-15, None), (1e12, 20e-12, 1e-15, bbpd.DAMPED_XMU))

# Lock run: started at the lock voltage, vctrl repeats from the second cycle on when the net charge is
# nil, and two cycles are read after two. A drift over the read cycles is taken out as a straight line.
# The steps are the pump charge bench's (1 ps at the edges, 10 ps elsewhere), which leave a 14 uV line at
# 1 GHz in the ripple. A 2 ps tmax with 0.5 ps at the edges took it to 0.5 uV and harmonic 1 from 1.83 to
# 1.85 uV (tt, no mismatch) for 2.5 times the CPU, so the figure errs high by up to 6 dB where k = 4 is worst.
WARMUP = 2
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
    spice.run_many(jobs, minutes=10)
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
        spice.run(deck, run_folder, "spur", minutes=20)
        found = lock_figures(corner, spice.read_table(run_folder / "spur.txt", COLUMNS), edges, offset, capacitors, WARMUP)
        points.append((offset, found["charge"]))
        if abs(found["charge"]) <= RESIDUAL:
            break
        offset = next_offset(points) if len(points) > 1 else offset - found["charge"] / slope
    found.update(balance=points[-1][0], points=search + points)
    if abs(found["change"]) > PERIODIC_DB:
        raise BenchError(f"vctrl is not periodic: its largest harmonic moved {found['change']:+.2f} dB in the last cycle")
    return found


def probe(corner, folder, copies, name, offset, code):
    """Run one detector probe with d at the offset and q primed high, and return its (pin offset, q high).
    A probe that stops with a time step too small runs again in the next of PROBE_FORMS."""
    decks = []
    for shunt, tmax, gmin, xmu in PROBE_FORMS:
        deck = with_copies(bbpd.deck(corner, offset=offset, code=code, prime=1), copies, CELLS[2:])
        deck, count = re.subn(r"(?m)^(\.param outbuf=.*\s)tmax=\S+", rf"\g<1>tmax={tmax:.4g}", deck)
        if count != 1:
            raise BenchError("the bbpd deck has no tmax on its parameter line")
        title, body = deck.split("\n", 1)
        options = (f" rshunt={shunt:g}" if shunt else "") + (f" gmin={gmin:g}" if gmin else "") \
            + (f" xmu={xmu:g}" if xmu else "")
        decks.append(f"{title}\n.options{options}\n{body}" if options else deck)
    log = spice.run_forms(decks, folder, name,
                          lambda index: f"{corner.name}: {name} stopped with a time step too small, running it in "
                                        f"form {index + 1} of {len(PROBE_FORMS)}")
    return bbpd.decision(log, corner.vdd, 1)


class Prober:
    """Rounds of probes of the mismatched detector at codes 0 and 15, run side by side."""

    def __init__(self, corner, folder, copies, codes):
        self.corner, self.folder, self.copies, self.codes, self.round = corner, Path(folder), copies, codes, 0

    def __call__(self, probes):
        self.round += 1
        with concurrent.futures.ThreadPoolExecutor(spice.workers()) as pool:
            futures = [pool.submit(probe, self.corner, self.folder, self.copies,
                                   f"round{self.round:02d}_{number:02d}_code{self.codes[index]}", offset,
                                   self.codes[index])
                       for number, (index, offset) in enumerate(probes)]
            return [future.result() for future in futures]


def decision_points(corner, folder, copies):
    """Decision points (s, pin offset) of the mismatched detector at codes 0 and 15, from BISECT_STEPS
    halvings of the bbpd bench's bracket, started in its cells."""
    codes = (0, bbpd.CODES - 1)
    found = bbpd.bisect(Prober(corner, folder, copies, codes), len(codes), steps=BISECT_STEPS,
                        cells=[bbpd.CELLS[code] for code in codes])
    return [point for point, _ in found]


def seed_run(corner, folder, netlist, seed, trim, vstart, capacitors):
    """Figures of one seed: the lock run at the pump's balance point, the detector's decisions there, and
    its decision points at the ends of the trim."""
    label = "none" if seed is None else str(seed)
    folder = Path(folder) / f"seed_{label}"
    copies, offsets = mismatched(netlist, CELLS, seed, corner.vtsigma)
    found = lock(corner, folder / "lock", copies, trim, vstart, capacitors)
    decisions = Prober(corner, folder / "balance", copies, (0, bbpd.CODES - 1))([(0, found["balance"]),
                                                                                 (1, found["balance"])])
    points = decision_points(corner, folder / "bbpd", copies)
    found.update(decisions=decisions, bbpd_points=points, offsets=offsets, label=label)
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
    failures = []
    for seed in (None,) + SEEDS:
        found = seed_run(corner, folder, netlist, seed, trim, vstart, (c1, c2))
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
        (_, low), (_, high) = found["decisions"]
        points = found["bbpd_points"]
        margin = trim_margin(found["balance"], *points)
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
