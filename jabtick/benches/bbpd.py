"""Bang-bang detector bench"""

import concurrent.futures
import os
from pathlib import Path

import numpy as np

from jabtick import spice
from jabtick.benches import cp
from jabtick.corner import BenchError, from_environment
from jabtick.measure import worst

CODES = 16
SPAN = 48e-12
STEPS = 10
DIFFERENCE = 20e-12
PUMP_TRIMS = (0, 7)

# Cells of the bisection in which codes 0 and 15 start. Their decision points lay at -5.0 to -15.4 ps and
# +10.4 to +28.4 ps at the three corners (bbpd bench in the clean-clone CI run of 2026-12-21), so the cells
# spare the first two and the first one of the ten halvings and give the same figures.
CELLS = {0: (-SPAN / 2, 0.0), CODES - 1: (0.0, SPAN)}

# The pump balances within 3 ps of zero at every corner, so three offsets 5 ps apart bracket it. A pump
# that balances outside them is measured again over the wide offsets. One aligned cycle goes before the
# offsets, as in the spur bench's lock run. Against two, it moved the balance points by 0.014 ps at most
# (signoff sim bbpd at tt, ss and ff, commit 8f69340 against 0f8905a).
PUMP_OFFSETS = np.linspace(-5e-12, 5e-12, 3)
PUMP_WIDE = np.linspace(-20e-12, 20e-12, 9)
PUMP_WARMUP = 1

# ngspice now and then ends a probe one tiny step short of its stop time and aborts with a timestep too small.
# The probe then runs again with its stop moved by a fraction of a step.
STOPS = (4600e-12, 4600.1e-12, 4600.3e-12)

# At ff with resistors and capacitors 20% high, probes stopped near 0.37 ns after the clock's first falling
# edge with a time step too small at clk_gate at every stop, and a shorter TMAX stopped them sooner. A probe
# that stops at every stop runs once more under trap damped to this xmu, which ran that case.
# At tt every probe of code 0 primed high stopped at 0.34 ns at each stop and ran damped (model and bbpd
# benches, runs of 2026-12-22). Such a stop comes in the priming cycle, which is the same for every offset
# of the test edge, so a detector's later probes start in the form that its last probe needed.
DAMPED_XMU = 0.4

# Steps: the decision window, from before the earliest test edge of d until q has regenerated, and the 30 ps
# ramps of the priming sources take breakpoints every FINE_GRID, so the step there stays near 0.5 ps, as a
# 0.5 ps limit throughout gave. The rest of the priming cycle, the clock's falling edge and the end of the
# run take them every COARSE_GRID, and TMAX holds elsewhere. A 4 ps grid in the decision window moved the
# decision point at code 0 by 0.4 ps at tt. With an 8 ps grid under a source ramp, and at ff after the
# priming clock edge, probes stopped with a time step too small at clk_gate, the bench driver's gate behind
# 500 ohm, until it carried its wire load.
TMAX = 50e-12
FINE_GRID = 2e-12
COARSE_GRID = 8e-12
DECISION = (4200e-12, 4450e-12)
RAMPS = (175e-12, 275e-12, 375e-12, 2175e-12, 2275e-12, 2375e-12)
RAMP_WINDOW = 50e-12
COARSE = ((150e-12, 600e-12), (2150e-12, 2550e-12), (4450e-12, 4600e-12))
PROBE = ("tclk", "td", "qprime", "qend")
BUFFER = ("ibuffer", "trise", "vhigh", "vlow")


def single(log, names):
    values = spice.measures(log, names)
    for name, found in values.items():
        if len(found) != 1:
            raise BenchError(f"measure {name} was printed {len(found)} times")
    return {name: found[0] for name, found in values.items()}


def level(value, vdd, name):
    if value > 0.8 * vdd:
        return True
    if value < 0.2 * vdd:
        return False
    raise BenchError(f"{name} sits at {value:.3f} V, not at a logic level")


def decision(log, vdd, prime):
    """Pin offset of d against clk and whether q ended high, from one probe's log."""
    values = single(log, PROBE)
    if level(values["qprime"], vdd, "q after the priming edge") != bool(prime):
        raise BenchError(f"q did not take the priming level {prime} before the test edge")
    return values["td"] - values["tclk"], level(values["qend"], vdd, "q after the test edge")


def clock_to_q(log):
    values = single(log, ("tclk", "tq"))
    delay = values["tq"] - values["tclk"]
    if delay <= 0:
        raise BenchError(f"q switched {delay * 1e12:.1f} ps after the clock edge")
    return delay


def outbuf_figures(log, vdd):
    """Power in mW and 20-80% rise time in ps of the output buffer."""
    values = single(log, BUFFER)
    if values["vhigh"] < 0.9 * vdd or values["vlow"] > 0.1 * vdd:
        raise BenchError(f"clk_out swings from {values['vlow']:.3f} to {values['vhigh']:.3f} V, not rail to rail")
    power, rise = -values["ibuffer"] * vdd * 1e3, values["trise"] * 1e12
    if power <= 0 or rise <= 0:
        raise BenchError(f"buffer power {power:.3g} mW and rise {rise:.3g} ps are not both positive")
    return power, rise


def cell_steps(cell, low, high, steps):
    """Halvings left to a detector that starts in cell, a cell of the bisection of low to high."""
    cell_low, cell_high = cell
    if not low <= cell_low < cell_high <= high:
        raise BenchError(f"the cell {cell_low * 1e12:g} to {cell_high * 1e12:g} ps lies outside the bracket")
    depth = round(np.log2((high - low) / (cell_high - cell_low)))
    width = (high - low) / 2 ** depth
    start = (cell_low - low) / width
    if depth > steps or abs((cell_high - cell_low) / width - 1) > 1e-6 or abs(start - round(start)) > 1e-6:
        raise BenchError(f"the cell {cell_low * 1e12:g} to {cell_high * 1e12:g} ps is no cell of the bisection")
    return steps - depth


def bisect(decide, count, low=-SPAN, high=SPAN, steps=STEPS, cells=None):
    """Decision points of count detectors, as (pin offset, source offset) pairs in seconds.

    decide takes a list of (detector, source offset) and returns (pin offset, q high) for each. A detector
    with a cell (low, high) of the bisection starts there, and so probes the very offsets of a bisection over
    the whole bracket, and is bisected over the whole bracket when q does not change within its cell.
    """
    cells = [None] * count if cells is None else list(cells)
    if len(cells) != count:
        raise BenchError(f"{len(cells)} cells for {count} detectors")
    left = [steps if cell is None else cell_steps(cell, low, high, steps) for cell in cells]
    brackets = [(low, high) if cell is None else cell for cell in cells]

    # check that every bracket holds a change of sign, and widen a cell that does not
    early, late = [None] * count, [None] * count
    pending = list(range(count))
    while pending:
        ends = decide([(index, brackets[index][0]) for index in pending]
                      + [(index, brackets[index][1]) for index in pending])
        if len(ends) != 2 * len(pending):
            raise BenchError(f"{len(ends)} decisions for {2 * len(pending)} probes")
        widened = []
        for number, index in enumerate(pending):
            first, last = ends[number], ends[len(pending) + number]
            if first[1] and not last[1]:
                early[index], late[index] = (brackets[index][0], first[0]), (brackets[index][1], last[0])
            elif brackets[index] != (low, high):
                widened.append(index)
                brackets[index], left[index] = (low, high), steps
            else:
                raise BenchError(f"detector {index}: q is {int(first[1])} with d {-low * 1e12:.0f} ps early and "
                                 f"{int(last[1])} with d {high * 1e12:.0f} ps late")
        pending = widened

    # halve the brackets
    while any(left):
        active = [index for index in range(count) if left[index]]
        middles = [(early[index][0] + late[index][0]) / 2 for index in active]
        results = decide(list(zip(active, middles)))
        if len(results) != len(active):
            raise BenchError(f"{len(results)} decisions for {len(active)} probes")
        for index, middle, (pin, high_q) in zip(active, middles, results):
            if high_q:
                early[index] = (middle, pin)
            else:
                late[index] = (middle, pin)
            left[index] -= 1
    return [((early[index][1] + late[index][1]) / 2, (early[index][0] + late[index][0]) / 2) for index in range(count)]


def trim_figures(points, balances):
    """offset_ps, trim_margin_ps and trim_range_ps from the decision points of codes 0 and 15, or of codes 0 to 15
    with trim_step_max_ps as well, and the pump's balance points, in seconds. trim_margin_ps is how far the
    balance point nearest an end lies inside the trim's span, negative where one lies outside."""
    points, balances = np.asarray(points, float), np.asarray(balances, float)
    if points.shape not in ((2,), (CODES,)) or not np.all(np.isfinite(points)):
        raise BenchError(f"need 2 or {CODES} finite decision points, got {points.size}")
    if balances.ndim != 1 or balances.size == 0 or not np.all(np.isfinite(balances)):
        raise BenchError("need one or more finite balance points of the pump")
    low, high = sorted((points[0], points[-1]))
    margin = min(np.min(balances - low), np.min(high - balances))
    figures = {"offset_ps": points[0] * 1e12, "trim_margin_ps": margin * 1e12,
               "trim_range_ps": (points[-1] - points[0]) * 1e12}
    if points.size == CODES:
        figures["trim_step_max_ps"] = worst(np.diff(points)) * 1e12
    return figures


def hysteresis(primed_low, primed_high):
    """Shift of the decision point in ps when q holds low rather than high before the edge."""
    shift = (primed_low - primed_high) * 1e12
    if not np.isfinite(shift):
        raise BenchError("a decision point is not a number")
    return shift


def primed_low(decide, index, source, low=-SPAN, high=SPAN, steps=STEPS):
    """Decision point of detector index, primed low, from the final cell of the detector primed high, whose
    middle is source. The detector is bisected over the whole bracket when q does not change within that
    cell. Without hysteresis the two ends of the cell are the last two probes of that bisection."""
    width = (high - low) / 2 ** steps
    cell = (source - width / 2, source + width / 2)
    return bisect(lambda probes: decide([(index, offset) for _, offset in probes]), 1, low, high, steps,
                  [cell])[0][0]


def tick_source():
    """A PWL line on its own node whose corners hold the time step short around the probe's edges."""
    windows = [(start, stop, COARSE_GRID) for start, stop in COARSE] + [(*DECISION, FINE_GRID)]
    windows += [(start, start + RAMP_WINDOW, FINE_GRID) for start in RAMPS]
    ticks = np.unique(np.round(np.concatenate([np.arange(start, stop, grid) for start, stop, grid in windows]), 15))
    text = " ".join(f"{time:.6e} {index % 2}" for index, time in enumerate(ticks))
    return f"Vtick tick 0 PWL(0 0 {text})\n"


def deck(corner, outbuf=0, offset=0.0, code=0, prime=1, timing=0, stop=None, damped=False):
    title, body = (spice.ROOT / "bench" / "bbpd.sp").read_text().split("\n", 1)
    stop = STOPS[0] if stop is None else stop
    parameters = (f".param outbuf={outbuf} offset={offset:.6e} code={code} prime={prime} timing={timing} "
                  f"stop={stop:.7e} tmax={TMAX:.4g}\n")
    if damped:
        parameters += f".options xmu={DAMPED_XMU}\n"
    ticks = tick_source() if not outbuf else ""
    return f"{title}\n{corner.includes}{parameters}{ticks}{body}"


def form_order(first, count):
    """Indices of the forms of a probe in the order they are tried: first, then those before it, then the rest."""
    if not 0 <= first < count:
        raise BenchError(f"form {first} is not one of {count}")
    return [first] + list(range(first)) + list(range(first + 1, count))


def run_probe(corner, folder, name, forms=None, **parameters):
    """Run one probe deck and return its log, moving the stop time when ngspice aborts on the time step, and
    damping trap when it aborts at every stop.

    forms, shared by the probes of one detector run, holds the form that last ran for each code and
    priming, and the next probe of that detector tries it first.
    """
    attempts = [(stop, False) for stop in STOPS] + [(STOPS[0], True)]
    key = form_key(parameters)
    order = form_order(forms.get(key, 0) if forms is not None else 0, len(attempts))
    decks = [deck(corner, stop=attempts[index][0], damped=attempts[index][1], **parameters) for index in order]
    tried = [0]

    def describe(index):
        stop, damped = attempts[order[index]]
        return f"to {stop * 1e12:.1f} ps" + (f" under trap at xmu {DAMPED_XMU}" if damped else "")

    def note(index):
        tried.append(index)
        return f"{name}: timestep too small, running again {describe(index)}"

    if order[0]:
        spice.progress(f"{name}: running {describe(0)} first, as the last probe at code {key[0]}, primed "
                       f"{key[1]}, needed")
    log = spice.run_forms(decks, folder, name, note)
    if forms is not None:
        forms[key] = order[tried[-1]]
    return log


def form_key(parameters):
    return parameters.get("code", 0), parameters.get("prime", 1)


def run_probes(corner, jobs, forms=None):
    """Run (folder, name, parameters) probe jobs side by side and return their logs in order.

    With forms, a detector that has no form yet and several probes here runs one of them first, so the
    others start in the form that it needed.
    """
    keys = [form_key(parameters) for _, _, parameters in jobs]
    leads = []
    if forms is not None:
        leads = [keys.index(key) for key in dict.fromkeys(keys) if key not in forms and keys.count(key) > 1]
    logs = {}
    with concurrent.futures.ThreadPoolExecutor(spice.workers()) as pool:
        for batch in (leads, [index for index in range(len(jobs)) if index not in leads]):
            futures = {index: pool.submit(run_probe, corner, jobs[index][0], jobs[index][1], forms, **jobs[index][2])
                       for index in batch}
            logs.update({index: future.result() for index, future in futures.items()})
    return [logs[index] for index in range(len(jobs))]


class Prober:
    """Runs rounds of probe decks. Detector i sits at trim code detectors[i][0] with q primed to detectors[i][1].

    Each detector's probes start in the form that its last probe needed. At tt every probe at code 0
    primed high aborted at all three stops and ran damped (release run of commit 5daa3d4), so it now aborts
    three times in its first probe alone.
    """

    def __init__(self, corner, folder, detectors):
        self.corner, self.folder, self.detectors, self.round = corner, folder, list(detectors), 0
        self.forms = {}

    def __call__(self, probes):
        self.round += 1
        spice.progress(f"{self.corner.name}: probe round {self.round}, {len(probes)} decks")
        jobs, primes = [], []
        for number, (index, offset) in enumerate(probes):
            code, prime = self.detectors[index]
            jobs.append((self.folder, f"probe_{self.round:02d}_{number:02d}_code{code}_prime{prime}",
                         {"offset": offset, "code": code, "prime": prime}))
            primes.append(prime)
        logs = run_probes(self.corner, jobs, self.forms)
        return [decision(log, self.corner.vdd, prime) for log, prime in zip(logs, primes)]


def decision_points(corner, folder, codes, steps=STEPS):
    """Decision offsets of d against clk in seconds at the given trim codes, with q primed high, from steps
    halvings of the bracket."""
    codes = [int(code) for code in codes]
    if not codes or min(codes) < 0 or max(codes) >= CODES:
        raise BenchError(f"trim codes must lie within 0 to {CODES - 1}")
    found = bisect(Prober(corner, Path(folder), [(code, 1) for code in codes]), len(codes), steps=steps,
                   cells=[CELLS.get(code) for code in codes])
    return np.array([point for point, _ in found])


def decision_point(corner, folder, code):
    """Phase offset in seconds (div_r minus ref_d) at which q changes, at one trim code."""
    return float(decision_points(corner, folder, [code])[0])


def trim_step(corner, folder):
    """Mean move of the decision point per trim code in seconds, from codes 0 and 15."""
    first, last = decision_points(corner, folder, [0, CODES - 1])
    return float((last - first) / (CODES - 1))


def balance_point(corner, folder, trim):
    """Phase offset in seconds at which the pump's charge per cycle is zero at one trim."""
    charges = cp.charge_curve(corner, Path(folder) / f"trim{trim}", trim, PUMP_OFFSETS, warmup=PUMP_WARMUP)
    try:
        return cp.balance_point(PUMP_OFFSETS, charges)
    except BenchError as error:
        spice.progress(f"{corner.name}: pump trim {trim}: {error} within the near offsets, measuring the wide ones")
    return cp.balance_point(PUMP_WIDE, cp.charge_curve(corner, Path(folder) / f"trim{trim}_wide", trim, PUMP_WIDE,
                                                       warmup=PUMP_WARMUP))


def balance_points(corner, folder):
    """Phase offsets in seconds at which the pump's charge per cycle is zero, at its lowest and highest trims."""
    with concurrent.futures.ThreadPoolExecutor(min(spice.workers(), len(PUMP_TRIMS))) as pool:
        balances = list(pool.map(lambda trim: balance_point(corner, folder, trim), PUMP_TRIMS))
    for trim, balance in zip(PUMP_TRIMS, balances):
        spice.progress(f"{corner.name}: pump trim {trim} balances at {balance * 1e12:+.2f} ps")
    return np.array(balances)


def measure_clock_to_q(corner, folder, source, forms=None):
    """Worst clock-to-q delay at code 0 with d DIFFERENCE ahead of and behind its decision point."""
    jobs, primes = [], (0, 1)
    for prime, offset in zip(primes, (source - DIFFERENCE, source + DIFFERENCE)):
        jobs.append((folder, f"clock_to_q_prime{prime}", {"offset": offset, "prime": prime, "timing": 1}))
    delays = []
    for prime, log in zip(primes, run_probes(corner, jobs, forms)):
        pin, high = decision(log, corner.vdd, prime)
        if high == bool(prime):
            raise BenchError(f"q stayed at {prime} with d {pin * 1e12:.1f} ps from clk")
        delays.append(clock_to_q(log))
    return max(delays)


def measure(corner):
    """Every figure of the bench at one corner."""
    folder = corner.folder

    # find the loop's lock point
    spice.progress(f"{corner.name}: balance point of the pump at trims {PUMP_TRIMS}")
    balances = balance_points(corner, folder / "cp")

    # Bisect the ends of the trim, or every code for make bbpd-sweep. Every code costs 204 probes,
    # about 40 CPU minutes a corner, so sign-off takes the ends that its row needs.
    codes = list(range(CODES)) if os.environ.get("JABTICK_BBPD_EVERY_CODE") == "1" else [0, CODES - 1]
    spice.progress(f"{corner.name}: bisecting the decision point of codes {codes}, and of code 0 from q low")
    prober = Prober(corner, folder, [(code, 1) for code in codes] + [(0, 0)])
    found = bisect(prober, len(codes), cells=[CELLS.get(code) for code in codes])
    for code, (point, _) in zip(codes, found):
        spice.progress(f"{corner.name}: code {code:2d} decides at {point * 1e12:+.2f} ps")
    figures = trim_figures([point for point, _ in found], balances)
    figures["hysteresis_ps"] = hysteresis(primed_low(prober, len(codes), found[0][1]), found[0][0])

    # time the decision
    spice.progress(f"{corner.name}: clock-to-q at {DIFFERENCE * 1e12:.0f} ps from the decision point")
    figures["clk_to_q_ps"] = measure_clock_to_q(corner, folder, found[0][1], prober.forms) * 1e12

    # drive the monitor load
    spice.progress(f"{corner.name}: output buffer at 6.5 GHz into 50 fF")
    log = spice.run(deck(corner, outbuf=1), folder, "outbuf")
    figures["outbuf_power_mw"], figures["outbuf_rise_ps"] = outbuf_figures(log, corner.vdd)
    return figures


def main():
    for name, value in measure(from_environment()).items():
        spice.report(name, value)


if __name__ == "__main__":
    spice.bench_main(main, "bbpd")
