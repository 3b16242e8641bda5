"""Detector and charge pump bench."""

from pathlib import Path

import numpy as np

from jabtick import measure, spice
from jabtick.corner import BenchError, from_environment

DC_DECK = spice.ROOT / "bench" / "cp_dc.sp"
CHARGE_DECK = spice.ROOT / "bench" / "cp_charge.sp"
LEGS = 7
TRIMS = LEGS + 1
LEVELS = (0.5, 0.3, 0.7)
PERIOD = 4e-9

# Charge curve: aligned cycles first, then each offset held for HOLD cycles and its last cycle measured
OFFSETS = np.linspace(-20e-12, 20e-12, 9)
WARMUP = 2
HOLD = 1
FIRST_EDGE = 1e-9
EDGE = 30e-12
LEAD = 1e-9
BENCH_TRIM = 4

# The drivers of ref and div are alike, so the offset at the PFD inputs must follow the sources closely
OFFSET_TOLERANCE = 1e-12

# Steps: FINE_STEP around every rising and falling edge of either source, TMAX elsewhere
FINE_STEP = 1e-12
RISE_WINDOW = (-10e-12, 150e-12)
FALL_WINDOW = (-10e-12, 80e-12)
TMAX = 10e-12

# rshunt of the charge deck, whose current from out does not reach the holding source
SHUNT = 1e9


def compose(corner, parameters, deck, extra=""):
    """The bench deck behind the corner's includes and this run's parameters, with extra lines at its end."""
    if not deck.is_file():
        raise BenchError(f"{deck} does not exist")
    title, _, body = deck.read_text().partition("\n")
    values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    line = f".param {values}\n" if values else ""
    return f"{title}\n{corner.includes}{line}{body}\n{extra}\n.end\n"


def static_legs(trim):
    """Thermometer legs t1 to t7 of a trim code, 1 for a leg that is on."""
    if not 0 <= trim <= LEGS:
        raise BenchError(f"trim {trim} is outside 0 to {LEGS}")
    return [int(leg <= trim) for leg in range(1, LEGS + 1)]


def window_means(time, value, starts, width):
    """Mean of value over [start, start + width] for each start, by the trapezoid rule."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise BenchError("a current needs matching, finite time and value vectors")
    means = []
    for start in starts:
        stop = start + width
        if start < time[0] or stop > time[-1]:
            raise BenchError(f"window {start:.3g} to {stop:.3g} s is outside the run")
        inside = (time > start) & (time < stop)
        t = np.concatenate([[start], time[inside], [stop]])
        v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
        means.append(np.trapezoid(v, t) / width)
    return np.array(means)


def pump_table(currents, direction):
    """Magnitudes by (trim, level) from currents into out. up must sink and dn must source."""
    currents = np.asarray(currents, float)
    if currents.size != TRIMS * len(LEVELS):
        raise BenchError(f"{currents.size} currents for {TRIMS} trims at {len(LEVELS)} levels")
    sign = {"up": -1.0, "dn": 1.0}[direction]
    if np.any(sign * currents <= 0):
        raise BenchError(f"{direction} current has the wrong sign: up must sink from out and dn source into it")
    return np.abs(currents).reshape(TRIMS, len(LEVELS))


def ratio_steps(currents):
    """Percent ratio step between adjacent trims."""
    currents = np.asarray(currents, float)
    if currents.size < 2 or np.any(currents <= 0):
        raise BenchError("ratio steps need two or more positive currents")
    return 100.0 * (currents[1:] / currents[:-1] - 1.0)


def mismatch(up, down):
    """Worst up-to-down difference in percent of their mean, with its sign (up larger is positive)."""
    up, down = np.asarray(up, float), np.asarray(down, float)
    if up.shape != down.shape or up.size == 0 or np.any(up <= 0) or np.any(down <= 0):
        raise BenchError("mismatch needs positive up and down currents of one shape")
    return measure.worst(200.0 * (up - down) / (up + down))


def compliance(table):
    """Worst percent deviation at 0.3 and 0.7 vdd from the 0.5 vdd current of the same trim."""
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[1] != len(LEVELS) or np.any(table <= 0):
        raise BenchError("compliance needs positive currents by trim at each level")
    middle = table[:, LEVELS.index(0.5)][:, None]
    return measure.worst((100.0 * (table / middle - 1.0)).ravel())


def overlaps(time, up, down, level, after=0.0):
    """Widths of the intervals after a time in which up and dn are both above level."""
    time, up, down = (np.asarray(x, float) for x in (time, up, down))
    if up.shape != time.shape or down.shape != time.shape:
        raise BenchError("up and dn need one time vector")
    both = np.minimum(up, down)
    rises = measure.crossings(time, both, level, rising=True)
    falls = measure.crossings(time, both, level, rising=False)
    rises = rises[rises >= after]
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise BenchError("up and dn never overlap")
    return np.array(widths)


def edge_schedule(offsets, warmup=WARMUP, hold=HOLD):
    """Active edge times of the reference and divider sources, and the index of each offset's measured cycle."""
    offsets = np.asarray(offsets, float)
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise BenchError("the charge curve needs a list of finite offsets")
    if np.any(np.abs(offsets) >= PERIOD / 4):
        raise BenchError(f"offsets must lie within a quarter period ({PERIOD / 4 * 1e9:g} ns)")
    per_cycle = np.concatenate([np.zeros(warmup), np.repeat(offsets, hold)])
    reference = FIRST_EDGE + PERIOD * np.arange(per_cycle.size)
    measured = warmup + hold * np.arange(offsets.size) + hold - 1
    return reference, reference + per_cycle, measured


def pwl_source(name, node, edges, vdd):
    """A PWL line that idles at vdd and falls for half a period at each edge, so the bench inverter's output rises."""
    points = [(0.0, vdd)]
    for edge in edges:
        points += [(edge, vdd), (edge + EDGE, 0.0), (edge + PERIOD / 2, 0.0), (edge + PERIOD / 2 + EDGE, vdd)]
    text = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
    return f"{name} {node} 0 PWL({text})"


def cycle_charges(time, current, edges):
    """Charge over one period that opens LEAD before each reference edge."""
    return window_means(time, current, np.asarray(edges, float) - LEAD, PERIOD) * PERIOD


def input_offsets(time, reference, divider, level, count):
    """div minus ref at the PFD inputs, one per cycle. Each input must rise exactly count times."""
    rises = [measure.crossings(time, wave, level) for wave in (reference, divider)]
    rises = [edges[edges > time[0]] for edges in rises]
    if any(edges.size != count for edges in rises):
        raise BenchError(f"ref rose {rises[0].size} and div {rises[1].size} times, not {count}")
    return rises[1] - rises[0]


def balance_point(offsets, charges):
    """The offset at which the charge per cycle crosses zero, by linear interpolation."""
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise BenchError("a balance point needs matching offsets and charges, two or more of each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise BenchError("offsets or charges are not numbers")
    if np.any(np.diff(offsets) <= 0):
        raise BenchError("offsets must rise")
    positive = charges > 0
    changes = np.flatnonzero(positive[1:] != positive[:-1])
    if changes.size != 1:
        raise BenchError(f"the charge changes sign {changes.size} times, not once")
    k = changes[0]
    return float(offsets[k] - charges[k] * (offsets[k + 1] - offsets[k]) / (charges[k + 1] - charges[k]))


def check_polarity(offsets, charges):
    """up sinks from out, so the charge must fall from the earliest to the latest divider."""
    order = np.argsort(offsets)
    charges = np.asarray(charges, float)[order]
    if charges.size < 2 or not charges[-1] < charges[0]:
        raise BenchError("the charge does not fall as the divider comes later: up must sink and dn source")


def step_windows(reference, divider):
    """Disjoint (start, stop) spans, rising, that hold the fine step around every edge of either source."""
    edges = np.concatenate([reference, divider])
    spans = [(edge + RISE_WINDOW[0], edge + RISE_WINDOW[1]) for edge in edges]
    spans += [(edge + PERIOD / 2 + FALL_WINDOW[0], edge + PERIOD / 2 + FALL_WINDOW[1]) for edge in edges]
    merged = []
    for start, stop in sorted(spans):
        if merged and start <= merged[-1][1] + FINE_STEP:
            merged[-1] = (merged[-1][0], max(merged[-1][1], stop))
        else:
            merged.append((start, stop))
    return merged


def tick_source(reference, divider):
    """A PWL line on an unloaded node whose corners hold the time step to FINE_STEP around each edge."""
    times = np.concatenate([np.arange(start, stop + FINE_STEP / 2, FINE_STEP)
                            for start, stop in step_windows(reference, divider)])
    values = np.arange(times.size) % 2
    text = " ".join(f"{time:.6e} {value}" for time, value in zip(times, values))
    return f"Vtick tick 0 PWL(0 0 {text})"


def charge_job(corner, folder, trim, offsets, level, warmup=WARMUP, stop=None):
    """Deck, folder and name of one run over the offsets after warmup aligned cycles, and its edge schedule.
    The run ends just after the last offset's window, or at stop."""
    if not 0 < level < 1:
        raise BenchError(f"level {level} is not a fraction of vdd")
    reference, divider, measured = edge_schedule(offsets, warmup)
    stop = reference[-1] + PERIOD - LEAD + 0.1e-9 if stop is None else stop
    values = {"level": level, "tstep": FINE_STEP, "tmax": TMAX, "tstop": stop}
    values.update({f"on{leg}": on for leg, on in zip(range(1, LEGS + 1), static_legs(trim))})
    sources = "\n".join([pwl_source("Vref", "ref_src", reference, corner.vdd),
                         pwl_source("Vdiv", "div_src", divider, corner.vdd), tick_source(reference, divider)])
    deck = compose(corner, values, CHARGE_DECK, sources)
    return (deck, Path(folder), "cp"), (reference, divider, measured)


def charge_figures(corner, table, schedule, offsets, level=0.5):
    """Charges at the measured cycles, after checking the offsets that reached the PFD inputs."""
    reference, divider, measured = schedule
    seen = input_offsets(table[:, 0], table[:, 2], table[:, 3], 0.5 * corner.vdd, reference.size)
    wanted = divider - reference
    if np.max(np.abs(seen - wanted)) > OFFSET_TOLERANCE:
        raise BenchError(f"the PFD inputs saw offsets up to {np.max(np.abs(seen - wanted)) * 1e12:.2f} ps from the sources")
    shunted = level * corner.vdd / SHUNT * PERIOD
    return cycle_charges(table[:, 0], table[:, 1], reference[measured]) + shunted


def charge_curve(corner, folder, trim, offsets, level=0.5, warmup=WARMUP):
    """Net charge into out per reference cycle (C) at each phase offset (s, div minus ref) at the PFD inputs,
    after warmup aligned cycles."""
    offsets = np.asarray(offsets, float)
    job, schedule = charge_job(corner, folder, trim, offsets, level, warmup)
    spice.run_many([job])
    table = spice.read_table(Path(folder) / "cp.txt", 6)
    return charge_figures(corner, table, schedule, offsets, level)


def dc_jobs(corner, folder):
    """One level sweep for each trim with up on, and one with dn on."""
    jobs = []
    for side in ("up", "dn"):
        for trim in range(TRIMS):
            values = {"upon": int(side == "up"), "dnon": int(side == "dn")}
            values.update({f"on{leg}": on for leg, on in zip(range(1, LEGS + 1), static_legs(trim))})
            jobs.append((compose(corner, values, DC_DECK), Path(folder) / f"{side}{trim}", "cp_dc"))
    return jobs


def level_tables(corner, sweeps):
    """Up and dn magnitudes by trim and level from {(side, trim): rows of (level, current into out)}."""
    tables = {}
    for side in ("up", "dn"):
        currents = []
        for trim in range(TRIMS):
            if (side, trim) not in sweeps:
                raise BenchError(f"no level sweep for {side} at trim {trim}")
            sweep = np.asarray(sweeps[side, trim], float)
            if sweep.ndim != 2 or sweep.shape[1] != 2:
                raise BenchError(f"the level sweep for {side} at trim {trim} is garbled")
            for level in LEVELS:
                match = np.flatnonzero(np.abs(sweep[:, 0] - level * corner.vdd) < 1e-4)
                if match.size != 1:
                    raise BenchError(f"the level sweep for {side} at trim {trim} holds {match.size} points at {level} vdd")
                currents.append(sweep[match[0], 1])
        tables[side] = pump_table(currents, side)
    return tables["up"], tables["dn"]


def read_levels(corner, folder):
    sweeps = {(side, trim): spice.read_table(Path(folder) / f"{side}{trim}" / "cp_dc.txt", 1)
              for side in ("up", "dn") for trim in range(TRIMS)}
    return level_tables(corner, sweeps)


def currents(corner, folder):
    """Up and dn current magnitudes (A) at out = 0.5 vdd for trims 0 to 7."""
    spice.run_many(dc_jobs(corner, folder))
    up, down = read_levels(corner, folder)
    middle = LEVELS.index(0.5)
    return up[:, middle].copy(), down[:, middle].copy()


def main():
    corner = from_environment()
    folder = corner.folder
    spice.progress(f"cp at {corner.name}: currents at three levels, and the charge curve at trim {BENCH_TRIM}")
    charge, schedule = charge_job(corner, folder / "charge", BENCH_TRIM, OFFSETS, 0.5)
    spice.run_many([charge] + dc_jobs(corner, folder / "dc"))

    # Tabulate the currents
    up, down = read_levels(corner, folder / "dc")
    for trim in range(TRIMS):
        spice.progress(f"trim {trim}: up {up[trim, 0] * 1e6:.2f} uA, dn {down[trim, 0] * 1e6:.2f} uA at 0.5 vdd")

    # Figures of the currents
    middle = LEVELS.index(0.5)
    steps = np.concatenate([ratio_steps(up[:, middle]), ratio_steps(down[:, middle])])
    spice.report("icp_ua", down[0, middle] * 1e6)
    spice.report("icp_max_ua", down[-1, middle] * 1e6)
    spice.report("trim_step_min_pct", steps.min())
    spice.report("trim_step_max_pct", steps.max())
    spice.report("mismatch_pct", abs(mismatch(up[:, middle], down[:, middle])))
    spice.report("compliance_pct", max(abs(compliance(up)), abs(compliance(down))))

    # Charge curve and balance point
    table = spice.read_table(folder / "charge" / "cp.txt", 6)
    charges = charge_figures(corner, table, schedule, OFFSETS)
    for offset, charge in zip(OFFSETS, charges):
        spice.progress(f"offset {offset * 1e12:+.1f} ps: {charge * 1e15:+.2f} fC a cycle")
    check_polarity(OFFSETS, charges)
    spice.report("offset_ps", balance_point(OFFSETS, charges) * 1e12)

    # Overlap and power over the aligned cycles after the first
    time = table[:, 0]
    start, stop = FIRST_EDGE + PERIOD - LEAD, FIRST_EDGE + WARMUP * PERIOD - LEAD
    aligned = time <= stop
    widths = overlaps(time[aligned], table[aligned, 4], table[aligned, 5], 0.5 * corner.vdd, after=start)
    spice.report("reset_ps", widths.mean() * 1e12)
    spice.report("power_mw", measure.average_power(time, table[:, 6], corner.vdd, start, stop) * 1e3)


if __name__ == "__main__":
    spice.bench_main(main, "cp")
