"""Oscillator bench"""

from pathlib import Path

import numpy as np

from jabtick import measure, spice
from jabtick.corner import BenchError, from_environment

BANDS = 64
# The band limits, overlap and tuning come from the end levels, so the sweep runs three levels, and only the
# bands around the gain point run the five that the gains need. Against the five-level sweep this moved the
# table by at most 0.07% and the gains by at most 0.7% at tt, ss and ff, and took 36%, 36% and 21% less
# ngspice CPU (vco bench, runs of 2026-12-21).
FRACTIONS = (0.3, 0.5, 0.7)
GAIN_FRACTIONS = (0.3, 0.4, 0.5, 0.6, 0.7)
PERIODS = 3
SETTLE_EDGES = 2
START = 0.3e-9
SETTLE = 0.15e-9
RAMP = 20e-12
MARGIN = 1.05
STEPS_PER_PERIOD = 50
FIRST_GUESS = (80e-12, 5e-12)
ROUNDS = 3
PUSH_DELTA = 0.02
PUSH_PERIODS = 10
PUSH_SETTLE = 1.5e-9
WINDOW = (5.0e9, 6.5e9)
GAIN_TARGET = 6.45e9
POWER_TARGET = 6.5e9
TEMPLATE = spice.ROOT / "bench" / "vco.sp"
# Ring node starts as fractions of vdd. The first puts ring3 at the switching point of the output buffer's
# skewed first inverter at ss, vdd 0.665 V and -40 C, where the operating point of the buffer chain found
# no solution (tap near 1e26 V) and the run stopped at its first time point, so such a run starts again
# from the second.
RING_START = (0.38, 0.44, 0.41)
SECOND_START = (0.3, 0.5, 0.4)
FILTER = spice.ROOT / "spice" / "jt_lf.sp"


class ShortRun(BenchError):
    """A run that ended before it held enough settled periods."""

    def __init__(self, message, needed, period=None):
        super().__init__(message)
        self.needed, self.period = needed, period


# Waveform to figures

def measure_run(time, ck, current, vdd, periods=PERIODS, settle_edges=SETTLE_EDGES, start=None, stop=None,
                settle=0.0):
    """Frequency (Hz) and supply power (W) over the last periods of ck in one level of a run.

    The level runs from start to stop (the whole run by default). Edges before start + settle and the
    first settle_edges edges of the level are skipped. A ShortRun carries the level length needed.
    """
    time, ck, current = (np.asarray(array, float) for array in (time, ck, current))
    if current.shape != time.shape:
        raise BenchError("supply current and time differ in length")
    if not np.all(np.isfinite(current)):
        raise BenchError("supply current holds values that are not numbers")
    if time.size < 2:
        raise BenchError("a run needs two or more samples")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BenchError(f"level {start:.4g} to {stop:.4g} s lies outside the run")
    edges = measure.crossings(time, ck, vdd / 2, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    settled = edges[settle_edges:]
    settled = settled[settled >= start + settle]
    if settled.size < periods + 1:
        needed, period = 2 * (stop - start), None
        if edges.size >= 2:
            period = (edges[-1] - edges[0]) / (edges.size - 1)
            needed = max(settle, settle_edges * period) + 1.1 * (periods + 2) * period
        raise ShortRun(f"{settled.size} settled edges of ck, {periods + 1} needed", needed, period)

    # Average over whole periods only
    window = settled[-(periods + 1):]
    frequency = measure.frequency(window, skip=0)
    inside = (time > window[0]) & (time < window[-1])
    grid = np.concatenate(([window[0]], time[inside], [window[-1]]))
    samples = np.interp(grid, time, current)
    charge = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    power = -charge / (window[-1] - window[0]) * vdd
    if power <= 0:
        raise BenchError(f"supply power of {power:.3g} W is not positive")
    return frequency, power


def check_table(table, fractions=None):
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[0] < 1 or table.shape[1] < 2:
        raise BenchError(f"a frequency table needs bands by fractions, not shape {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise BenchError("a frequency table holds a missing or non-positive frequency")
    if fractions is not None:
        fractions = np.asarray(fractions, float)
        if fractions.shape != (table.shape[1],) or np.any(np.diff(fractions) <= 0):
            raise BenchError("fractions must rise and match the table's columns")
        return table, fractions
    return table


def band_limits(table):
    """Lowest and highest frequency that any band reaches."""
    table = check_table(table)
    return float(table.min()), float(table.max())


def overlap_pct(table, window=WINDOW):
    """Least overlap of adjacent bands whose joint range meets the window, in percent; negative for a gap.

    The slower band of a pair is the one with the lower mean frequency, so a band that runs faster
    than its neighbour of lower code shows up as a gap.
    """
    table = check_table(table)
    if table.shape[0] < 2:
        raise BenchError("overlap needs two or more bands")
    worst = None
    for band in range(table.shape[0] - 1):
        pair = table[band:band + 2]
        if pair.max() < window[0] or pair.min() > window[1]:
            continue
        slow, fast = (pair[0], pair[1]) if pair[0].mean() < pair[1].mean() else (pair[1], pair[0])
        top, bottom = slow.max(), fast.min()
        value = 100 * (top - bottom) / (0.5 * (top + bottom))
        worst = value if worst is None else min(worst, value)
    if worst is None:
        raise BenchError(f"no pair of bands meets {window[0] / 1e9:g} to {window[1] / 1e9:g} GHz")
    return float(worst)


def tuning_pct(table, fractions, low=0.3, high=0.7):
    """Tuning range of each band from low to high VDD, in percent of the mean of the two ends."""
    table, fractions = check_table(table, fractions)
    columns = [int(np.flatnonzero(np.isclose(fractions, value))[0]) if np.any(np.isclose(fractions, value))
               else None for value in (low, high)]
    if None in columns:
        raise BenchError(f"the table has no column at {low} or {high} VDD")
    start, end = table[:, columns[0]], table[:, columns[1]]
    return 100 * (start - end) / (0.5 * (start + end))


def hold_fraction(fractions, frequencies, target):
    """Control fraction at which a band crosses target, interpolated, or None if the band does not hold it."""
    fractions, frequencies = np.asarray(fractions, float), np.asarray(frequencies, float)
    for index in range(fractions.size - 1):
        f0, f1 = frequencies[index], frequencies[index + 1]
        if min(f0, f1) <= target <= max(f0, f1) and f0 != f1:
            return float(fractions[index] + (target - f0) * (fractions[index + 1] - fractions[index]) / (f1 - f0))
    return None


def choose_band(table, fractions, target, centre=0.5):
    """Band that holds target at the control fraction nearest centre, with that fraction."""
    table, fractions = check_table(table, fractions)
    found = [(abs(point - centre), band, point) for band in range(table.shape[0])
             if (point := hold_fraction(fractions, table[band], target)) is not None]
    if not found:
        raise BenchError(f"no band holds {target / 1e9:g} GHz")
    _, band, point = min(found)
    return band, point


def local_gain(fractions, frequencies, vdd, at):
    """Central-difference gain (Hz/V) of one band at control fraction at."""
    fractions, frequencies = np.asarray(fractions, float), np.asarray(frequencies, float)
    if vdd <= 0:
        raise BenchError("vdd must be positive")
    match = np.flatnonzero(np.isclose(fractions, at))
    if match.size != 1 or match[0] == 0 or match[0] == fractions.size - 1:
        raise BenchError(f"no inner column at {at} VDD for a central difference")
    index = match[0]
    return float((frequencies[index + 1] - frequencies[index - 1])
                 / ((fractions[index + 1] - fractions[index - 1]) * vdd))


def nearest_power(table, powers, target=POWER_TARGET):
    """Supply power at the band and voltage whose frequency is nearest target."""
    table = check_table(table)
    powers = np.asarray(powers, float)
    if powers.shape != table.shape or not np.all(np.isfinite(powers)):
        raise BenchError("the power table does not match the frequency table")
    index = np.unravel_index(np.argmin(np.abs(table - target)), table.shape)
    return float(powers[index])


def filter_rail(text):
    """The rail (vdd or vss) that both filter capacitors C1 and C2 of jt_lf return to."""
    rails, inside = {}, False
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "jt_lf"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower() in ("c1", "c2") and len(words) >= 4:
            rails[words[0].lower()] = words[2].lower()
    if set(rails) != {"c1", "c2"}:
        raise BenchError("jt_lf has no C1 and C2 to read the filter rail from")
    if rails["c1"] != rails["c2"] or rails["c1"] not in ("vdd", "vss"):
        raise BenchError(f"C1 returns to {rails['c1']} and C2 to {rails['c2']}, not both to vdd or vss")
    return rails["c1"]


# Running

def pwl(values, lengths, ramp=RAMP):
    """A PWL source that holds each value for its length, with a ramp into each new value."""
    points, now = [(0.0, values[0])], 0.0
    for index in range(1, len(values)):
        now += lengths[index - 1]
        points += [(now, values[index - 1]), (now + ramp, values[index])]
    return "PWL(" + " ".join(f"{when:.6g} {value:.6g}" for when, value in points) + ")"


def start_line(start):
    return ".param " + " ".join(f"ring{node}_start={value:g}" for node, value in enumerate(start, 1)) + "\n"


def deck(corner, band, controls, supplies, lengths, step):
    if not TEMPLATE.is_file():
        raise BenchError(f"{TEMPLATE} does not exist")
    bits = " ".join(f"bit{bit}={(band >> bit) & 1}" for bit in range(6))
    stop = float(np.sum(lengths)) + RAMP
    return (f"* jt_vco band {band} at {len(controls)} levels, written by jabtick.benches.vco\n" + corner.includes
            + f".param {bits} stop={stop:.9g} step={step:.4g}\n" + start_line(RING_START)
            + f"vcontrol control 0 {pwl(controls, lengths)}\n"
            + f"vsupply supply 0 {pwl(supplies, lengths)}\n"
            + TEMPLATE.read_text() + ".end\n")


def run_either_start(text, folder, name):
    """Run a deck, and run it again from the second ring start when it stopped at its first time point."""
    try:
        return spice.run(text, folder, name)
    except BenchError:
        log = Path(folder) / f"{name}.log"
        if not log.is_file() or "initial timepoint" not in log.read_text():
            raise
    first, second = start_line(RING_START), start_line(SECOND_START)
    if text.count(first) != 1:
        raise BenchError(f"the deck of {name} holds no single ring start to change")
    spice.progress(f"vco: {name} stopped at its first time point, so it runs again from the second ring start")
    return spice.run(text.replace(first, second), folder, name)


class Plan:
    """One band's run: control and supply levels, with the settling and periods of each level."""

    def __init__(self, band, controls, supplies, settles, periods):
        self.band, self.controls, self.supplies = band, list(controls), list(supplies)
        self.settles, self.periods = list(settles), periods
        # Guess the slowest period from the band code until a run of the sweep is measured
        self.slow = FIRST_GUESS[0] + FIRST_GUESS[1] * band
        self.fast = self.slow / 1.2
        self.extra = [0.0] * len(self.controls)
        self.step = None
        self.seeded = False

    def seed(self, slow, fast):
        """Take the slowest and fastest period from an earlier run of the band."""
        self.slow, self.fast, self.seeded = float(slow), float(fast), True

    def lengths(self):
        # The first edge of a level may come a whole period after its start
        return [MARGIN * max(settle + (self.periods + 1) * self.slow, (SETTLE_EDGES + self.periods + 1) * self.slow)
                + extra for settle, extra in zip(self.settles, self.extra)]

    def step_limit(self):
        if self.step is not None:
            return self.step
        return 0.9 * self.fast / STEPS_PER_PERIOD


def guess_periods(plans, known):
    """Set each plan's period guess by linear interpolation in band code between the measured bands."""
    codes = sorted(known)
    for plan in plans:
        if plan.band in known or plan.seeded or not codes:
            continue
        plan.slow = float(np.interp(plan.band, codes, [known[code][0] for code in codes]))
        plan.fast = float(np.interp(plan.band, codes, [known[code][1] for code in codes]))


def run_plans(corner, folder, plans):
    """Frequency and power at each level of each plan, rerunning a band whose run was short or coarse.

    The lowest and highest band codes run first, and the others take their level lengths from those.
    """
    folder = Path(folder)
    results, known = {}, {}
    codes = sorted({plan.band for plan in plans})
    first = [plan for plan in plans if plan.band in (codes[0], codes[-1])] if len(codes) > 2 else list(plans)
    waves = [first, [plan for plan in plans if plan not in first]]
    for wave in waves:
        if not wave:
            continue
        guess_periods(wave, known)
        for attempt in range(ROUNDS):
            pending = [plan for plan in wave if id(plan) not in results]
            if not pending:
                break
            spice.progress(f"vco {corner.name}: round {attempt + 1}, {len(pending)} runs of "
                           f"{len(pending[0].controls)} levels")
            jobs = []
            for plan in pending:
                name = f"b{plan.band:02d}_run{plans.index(plan)}"
                jobs.append((deck(corner, plan.band, plan.controls, plan.supplies, plan.lengths(), plan.step_limit()),
                             folder / name, name))
            spice.run_many(jobs, runner=run_either_start)
            for plan, (_, run_folder, _) in zip(pending, jobs):
                finished = read_plan(plan, run_folder)
                if finished is not None:
                    results[id(plan)] = finished
                    periods = 1 / finished[0]
                    known[plan.band] = (float(periods.max()), float(periods.min()))
        missing = [plan for plan in wave if id(plan) not in results]
        if missing:
            raise BenchError(f"{len(missing)} runs still short or coarse after {ROUNDS} rounds, "
                             f"first band {missing[0].band}")
    return [results[id(plan)] for plan in plans]


def read_plan(plan, run_folder):
    """Measure every level of a finished run, or widen the plan and return None when a level was short or coarse."""
    data_path = run_folder / "vco.txt"
    data = spice.read_table(data_path, 2)
    data_path.unlink()
    lengths, step = plan.lengths(), plan.step_limit()
    edges = np.concatenate(([0.0], np.cumsum(lengths)))
    frequencies, powers, short = [], [], False
    for level in range(len(lengths)):
        try:
            frequency, power = measure_run(data[:, 0], data[:, 1], data[:, 2], plan.supplies[level], plan.periods,
                                           SETTLE_EDGES, edges[level], edges[level + 1], plan.settles[level])
        except ShortRun as found:
            # Lengthen the slowest guess, or this level alone when it is short for another reason
            if found.period is not None and found.period > 1.02 * plan.slow:
                plan.slow = found.period
            else:
                plan.extra[level] += max(found.needed - lengths[level], 0.5 * lengths[level])
            short = True
            continue
        frequencies.append(frequency)
        powers.append(power)
    if short:
        return None
    frequencies, powers = np.array(frequencies), np.array(powers)
    plan.slow, plan.fast = float(1 / frequencies.min()), float(1 / frequencies.max())
    finest = 1 / (STEPS_PER_PERIOD * frequencies.max())
    if step > 1.05 * finest:
        plan.step = 0.9 * finest
        return None
    return frequencies, powers


def sweep_with_power(corner, folder, bands=range(BANDS), fractions=FRACTIONS, periods=None):
    """Frequency and power tables of each band at each control fraction, one run per band.

    Each run steps the control voltage through the fractions in rising order. periods may give some bands'
    slowest and fastest periods from an earlier run.
    """
    bands, fractions = list(bands), [float(value) for value in fractions]
    if not bands or not fractions:
        raise BenchError("a sweep needs bands and fractions")
    levels = sorted(set(fractions))
    controls = [level * corner.vdd for level in levels]
    settles = [START] + [SETTLE] * (len(levels) - 1)
    plans = [Plan(band, controls, [corner.vdd] * len(levels), settles, PERIODS) for band in bands]
    for plan in plans:
        if periods and plan.band in periods:
            plan.seed(*periods[plan.band])
    results = run_plans(corner, folder, plans)
    columns = [levels.index(value) for value in fractions]
    table = np.array([frequencies[columns] for frequencies, _ in results])
    powers = np.array([powers[columns] for _, powers in results])
    return table, powers


def sweep(corner, folder, bands=range(BANDS), fractions=FRACTIONS):
    """Frequency (Hz) of each band (rows) at each control fraction of VDD (columns)."""
    return sweep_with_power(corner, folder, bands, fractions)[0]


def pushing(corner, folder, band, fraction, delta=PUSH_DELTA, periods=None):
    """Frequency change (Hz/V) of one band for a change of vdd, with vctrl held to vss and carried with vdd.

    One run holds the control at fraction x vdd while the supply steps to vdd - delta and vdd + delta,
    then moves the control with the supply through the same steps. periods may give the slowest and
    fastest period to expect.
    """
    vdd, control = corner.vdd, fraction * corner.vdd
    controls = [control, control, control - delta, control + delta]
    supplies = [vdd - delta, vdd + delta, vdd - delta, vdd + delta]
    settles = [START + PUSH_SETTLE] + [PUSH_SETTLE] * 3
    plan = Plan(band, controls, supplies, settles, PUSH_PERIODS)
    if periods:
        plan.seed(*periods)
    (frequencies, _), = run_plans(corner, folder, [plan])
    return {"vss": float((frequencies[1] - frequencies[0]) / (2 * delta)),
            "vdd": float((frequencies[3] - frequencies[2]) / (2 * delta))}


def bracket_band(corner, folder, target_hz, fraction=0.5, bands=BANDS):
    """Band whose frequency at fraction is at or above target_hz while the next band's is below, or an end band.

    Frequency falls with the band code, so each round probes three codes inside the bracket side by side.
    """
    folder = Path(folder)
    low, high = 0, bands - 1
    known = {}
    round_number = 0
    while True:
        probes = sorted({low + (high - low) * part // 4 for part in (1, 2, 3)} | {low, high})
        probes = [band for band in probes if band not in known]
        if probes:
            round_number += 1
            table = sweep(corner, folder / f"probe{round_number}", bands=probes, fractions=[fraction])
            known.update({band: float(value) for band, value in zip(probes, table[:, 0])})
        if known[low] < target_hz:
            return low
        if known[high] >= target_hz:
            return high
        inside = sorted(band for band in known if low <= band <= high)
        for band, after in zip(inside, inside[1:]):
            if known[band] >= target_hz > known[after]:
                low, high = band, after
                break
        if high - low == 1:
            return low


def preset(corner, folder, target_hz, table=None, fractions=FRACTIONS, step=0.025):
    """Band, control voltage and local gain that hold target_hz nearest 0.5 VDD, and the band's fine
    tuning curve as (fractions of VDD, Hz).

    Without a sweep table (and its fractions) the band is found by bisection at 0.5 VDD, and only the
    two bands around the target get the fine sweep.
    """
    folder = Path(folder)
    if table is None:
        band = bracket_band(corner, folder / "bracket", target_hz)
        bands = sorted({max(band, 0), min(band + 1, BANDS - 1)})
    else:
        table, fractions = check_table(table, fractions)
        candidates = [band for band in range(table.shape[0])
                      if hold_fraction(fractions, table[band], target_hz) is not None]
        if not candidates:
            raise BenchError(f"no band holds {target_hz / 1e9:g} GHz at {corner.name}")

        # Refine the three candidates nearest the centre
        candidates.sort(key=lambda band: abs(hold_fraction(fractions, table[band], target_hz) - 0.5))
        bands = sorted(candidates[:3])

    fractions = np.asarray(fractions, float)
    fine = np.round(np.arange(fractions[0], fractions[-1] + step / 2, step), 6)
    fine_table = sweep(corner, folder / "fine", bands=bands, fractions=fine)
    row, point = choose_band(fine_table, fine, target_hz)

    # Take the slope of the segment that holds the target
    index = min(int(np.searchsorted(fine, point, side="right")) - 1, fine.size - 2)
    kvco = (fine_table[row, index + 1] - fine_table[row, index]) / ((fine[index + 1] - fine[index]) * corner.vdd)
    spice.progress(f"vco {corner.name}: {target_hz / 1e9:g} GHz in band {bands[row]} at {point:.3f} VDD")
    return {"band": bands[row], "vctrl": point * corner.vdd, "kvco": float(kvco),
            "curve": (fine, fine_table[row])}


def gain_band(corner, folder, table, fractions=FRACTIONS, target=GAIN_TARGET):
    """Band and control fraction that hold target nearest 0.5 VDD, from the bands around the sweep's choice
    run at GAIN_FRACTIONS, with those bands' codes, frequencies and powers.

    The hold point falls with the band code, so a choice inside the bands run is final, and a choice at
    either end of them brings in the next band out.
    """
    table, fractions = check_table(table, fractions)
    first, _ = choose_band(table, fractions, target)
    bands = sorted({max(first - 1, 0), first, min(first + 1, table.shape[0] - 1)})
    rows, powers = {}, {}
    while True:
        # Start each run from the band's periods in the sweep, which holds both end levels
        missing = [band for band in bands if band not in rows]
        if missing:
            periods = {band: (1 / table[band].min(), 1 / table[band].max()) for band in missing}
            found, found_powers = sweep_with_power(corner, Path(folder) / f"round{len(rows)}", missing,
                                                   GAIN_FRACTIONS, periods)
            rows.update(zip(missing, found))
            powers.update(zip(missing, found_powers))
        chosen = np.array([rows[band] for band in bands])
        row, point = choose_band(chosen, GAIN_FRACTIONS, target)
        if row == 0 and bands[0] > 0:
            bands.insert(0, bands[0] - 1)
        elif row == len(bands) - 1 and bands[-1] < table.shape[0] - 1:
            bands.append(bands[-1] + 1)
        else:
            return bands[row], point, bands, chosen, np.array([powers[band] for band in bands])


def main():
    corner = from_environment()
    folder = corner.folder / "vco"
    table, powers = sweep_with_power(corner, folder)
    fractions = np.array(FRACTIONS)

    # Print the table for the record
    for band in range(BANDS):
        spice.progress(f"band {band:2d}: " + " ".join(f"{value / 1e9:6.3f}" for value in table[band]) + " GHz")

    low, high = band_limits(table)
    spice.report("low_ghz", low / 1e9)
    spice.report("high_ghz", high / 1e9)
    spice.report("overlap_pct", overlap_pct(table))
    spice.report("tuning_min_pct", float(tuning_pct(table, fractions).min()))

    # Report gain where the loop locks
    band, point, bands, rows, row_powers = gain_band(corner, folder / "gain", table)
    for code, row in zip(bands, rows):
        spice.progress(f"gain band {code:2d}: " + " ".join(f"{value / 1e9:6.3f}" for value in row) + " GHz")
    spice.progress(f"gain band {band}, 6.45 GHz at {point:.3f} VDD")
    gain_row = rows[bands.index(band)]
    for at, name in ((0.4, "kvco_04_ghz_v"), (0.5, "kvco_05_ghz_v"), (0.6, "kvco_06_ghz_v")):
        spice.report(name, local_gain(GAIN_FRACTIONS, gain_row, corner.vdd, at) / 1e9)
    # Take power at the point nearest 6.5 GHz among every level run
    points = np.concatenate([table.ravel(), rows.ravel()])[None, :]
    point_powers = np.concatenate([powers.ravel(), row_powers.ravel()])[None, :]
    spice.report("power_mw", nearest_power(points, point_powers) * 1e3)

    # Supply pushing at the lock point, for either control reference
    # The filter's capacitors set which reference the loop gives vctrl above its bandwidth.
    if not FILTER.is_file():
        raise BenchError(f"{FILTER} does not exist")
    rail = filter_rail(FILTER.read_text())
    push = pushing(corner, folder / "pushing", band, point, periods=(1 / gain_row.min(), 1 / gain_row.max()))
    for reference in ("vss", "vdd"):
        spice.progress(f"pushing with vctrl held to {reference}: {push[reference] / 1e9:+.3f} MHz/mV")
        spice.report(f"pushing_{reference}_mhz_per_mv", abs(push[reference]) / 1e9)
    spice.progress(f"the filter returns to {rail}")
    spice.report("pushing_mhz_per_mv", abs(push[rail]) / 1e9)


if __name__ == "__main__":
    spice.bench_main(main, "vco")
