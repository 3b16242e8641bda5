"""DTC delay against code."""

import concurrent.futures
import math
from pathlib import Path

import numpy as np

from jabtick import measure, spice
from jabtick.corner import BenchError, from_environment

DECK = spice.ROOT / "bench" / "dtc.sp"
CODES = 128
BITS = 7
FIRST_EDGE = 0.1e-9
PERIOD = 4e-9
EDGE = 30e-12
TAIL = 0.1e-9

# Change the code bits 0.3 ns before each rising edge of ref, while the loaded nodes are low. A bit turned off
# while its node is high, as on the falling edge of ref, leaves charge on its floating plate, and the DTC then
# remembers the previous code for some 20 periods (1.6 ps at the carry into code 64 at tt), so such a sweep
# would not give the static delay of each code.
SWITCH = FIRST_EDGE + PERIOD - 0.3e-9

# A 2.5 ps step limit, with crossings read from a cubic, holds the delays within 0.08 ps of a 2 ps run at ff
# and closer at tt and ss, and a 2 ps limit within 0.01 ps of a 1 ps run. At 3 ps ff moved by 0.16 ps. The
# limit, the source corners and the stop time must all fall on one grid, or ngspice ends up one tiny step
# short of a breakpoint and aborts with a timestep too small. A sweep that aborts anyway runs again at a
# finer limit.
STEPS = (2.5e-12, 1e-12, 0.5e-12)
GRID = 10e-12

# A sweep runs in parts of PART codes. The first part holds its first code for two more periods (settling,
# then the power window), and every other part for one settling period. ngspice aborts long sweeps with a
# timestep too small at code changes far into the run, so the parts stay short.
LEAD = 2
PART = 16

# Away from the edges that make the delays, the step governor lets the step grow to COARSE. It holds the
# fine limit from OPEN before each rising edge of ref until the period's rising edge of out is surely past:
# the delay that a fine probe of the lowest and the highest code gives for the period's code by straight
# interpolation, plus SPARE of the range between them for a bent table, plus HOLD. A sweep in which an
# out edge comes within GUARD of the end of its window runs again at the fine limit throughout. The code
# changes under the coarse limit. Against windows that opened before the code change, that moved no delay
# of codes 112 to 127 by more than 0.001 ps at ff or ss and saved about a tenth of the time points.
COARSE = 20e-12
OPEN = 20e-12
SPARE = 0.03
HOLD = 30e-12
GUARD = 20e-12

# The governor holds the fine limit in the same way from OPEN before each falling edge of ref, FALL after
# the rising one, until the falling edge of out is past, from the probe's falling delays. Without these
# windows a sweep at ff stopped with a timestep too small on the falling edge of out, although the step
# there was already fine, and stopped again with a 10 ps coarse limit. The windows start the falling edge
# from the same steps as a run at the fine limit throughout, which passes.
FALL = 2e-9

# Outside those windows the governor also holds the fine limit while the chain's nets move. With no window
# on the falling edge, a 20 ps coarse limit stopped every sweep at ff. With these nets alone there, sweeps
# at ff stopped with a 5 ps step inside their windows, and with the window on nd as narrow as on the other
# loaded nodes. With the falling windows, that narrow window on nd passes and saves 6 to 10% of the
# iterations against the loop's wider one.
GOVERNED = (("ref", 0.4), ("xdtc.x0", 0.4), ("xdtc.na", 0.4), ("xdtc.nb", 0.4), ("xdtc.nc", 0.4),
            ("xdtc.nd", 0.4), ("out", 0.3))


def _series(time, *values):
    time = np.asarray(time, float)
    values = [np.asarray(value, float) for value in values]
    if time.ndim != 1 or time.size < 2 or any(value.shape != time.shape for value in values):
        raise BenchError("a waveform needs matching time and value vectors of two or more samples")
    if np.any(np.diff(time) < 0) or not all(np.all(np.isfinite(value)) for value in values):
        raise BenchError("a waveform has time running backwards or values that are not numbers")
    return time, values


def rising_crossings(time, value, level):
    """Times at which value rises through level, from the cubic through the two samples on either side.

    At a 2.5 ps step a straight line between the two samples around the crossing misplaces a fast edge by
    up to 0.05 ps. An edge without two samples on either side keeps the straight line.
    """
    time, (value,) = _series(time, value)
    found = measure.crossings(time, value, level, rising=True)
    above = value >= level
    index = np.flatnonzero(above[1:] & ~above[:-1])
    inner = (index >= 1) & (index + 2 < time.size)
    if not np.any(inner):
        return found
    first = index[inner]

    # Fit each cubic in units of the step that holds the crossing
    span = time[first + 1] - time[first]
    points = (time[first[:, None] + np.arange(-1, 3)] - time[first][:, None]) / span[:, None]
    samples = value[first[:, None] + np.arange(-1, 3)] - level
    coefficients = np.linalg.solve(points[:, :, None] ** np.arange(4), samples[:, :, None])[:, :, 0]

    # Polish the straight-line estimate by Newton steps, and keep it where they leave the step
    x = (found[inner] - time[first]) / span
    for _ in range(8):
        height = ((coefficients[:, 3] * x + coefficients[:, 2]) * x + coefficients[:, 1]) * x + coefficients[:, 0]
        slope = (3 * coefficients[:, 3] * x + 2 * coefficients[:, 2]) * x + coefficients[:, 1]
        x = x - height / np.where(slope > 0, slope, np.inf)
    good = (x >= 0) & (x <= 1)
    refined = found.copy()
    refined[np.flatnonzero(inner)[good]] = time[first][good] + x[good] * span[good]
    return refined


def edge_delays(time, ref, out, level, end=None):
    """Delay from each rising edge of ref but the last to the one rising edge of out that follows it, or with
    end from every rising edge of ref, the last period closing at end."""
    time, (ref, out) = _series(time, ref, out)
    ref_edges = rising_crossings(time, ref, level)
    out_edges = rising_crossings(time, out, level)
    if end is not None:
        if ref_edges.size and end <= ref_edges[-1]:
            raise BenchError(f"the last period closes at {end * 1e9:.3f} ns, before its rising edge of ref")
        ref_edges = np.append(ref_edges, end)
    if ref_edges.size < 2:
        raise BenchError(f"ref crosses {level:.3g} V rising {ref_edges.size} times, not at least twice")
    if out[0] >= level or ref[0] >= level:
        raise BenchError("ref or out does not start low, so the edges cannot be paired")
    if out_edges.size and out_edges[0] <= ref_edges[0]:
        raise BenchError("out rises before the first rising edge of ref")

    # Pair each reference period with exactly one rise of out
    counts = np.histogram(out_edges, bins=ref_edges)[0]
    if np.any(counts != 1):
        period = int(np.flatnonzero(counts != 1)[0])
        raise BenchError(f"out rises {counts[period]} times in reference period {period}, not once, "
                         "so the delay is missing or longer than a period")
    return out_edges[:ref_edges.size - 1] - ref_edges[:-1]


def _table(codes, delays):
    codes = np.asarray(codes, float)
    delays = np.asarray(delays, float)
    if codes.ndim != 1 or codes.shape != delays.shape or codes.size < 3:
        raise BenchError("a delay table needs one delay for each of three or more codes")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(delays))):
        raise BenchError("a delay table holds values that are not numbers")
    if np.unique(codes).size != codes.size:
        raise BenchError("a delay table repeats a code")
    order = np.argsort(codes)
    return codes[order], delays[order]


def fit(codes, delays):
    """Least-squares gain and offset of delay against code, and the largest deviation from that line."""
    codes, delays = _table(codes, delays)
    gain, offset = np.polyfit(codes, delays, 1)
    inl = float(np.max(np.abs(delays - (gain * codes + offset))))
    return float(gain), float(offset), inl


def figures(codes, delays):
    """The bench figures in ps from a delay table in seconds that holds codes 0 and 127."""
    codes, delays = _table(codes, delays)
    if codes[0] != 0 or codes[-1] != CODES - 1:
        raise BenchError(f"the table runs from code {codes[0]:g} to {codes[-1]:g}, not 0 to {CODES - 1}")
    gain, _, inl = fit(codes, delays)
    steps = np.diff(delays) - gain * np.diff(codes)
    return {
        "range_ps": (delays[-1] - delays[0]) * 1e12,
        "inl_ps": inl * 1e12,
        "lsb_ps": gain * 1e12,
        "dnl_ps": float(np.max(np.abs(steps))) * 1e12,
        "offset_ps": delays[0] * 1e12,
    }


def check_codes(codes):
    codes = [int(code) for code in codes]
    if not codes or len(set(codes)) != len(codes) or min(codes) < 0 or max(codes) >= CODES:
        raise BenchError(f"codes must be distinct and within 0 to {CODES - 1}")
    return codes


def schedule(codes, lead=LEAD):
    """The code of every reference period of a sweep."""
    codes = check_codes(codes)
    return [codes[0]] * lead + codes


def stop_time(periods):
    """End of a sweep of the given number of periods, just after the rising edge that closes the last one."""
    return GRID * math.ceil((FIRST_EDGE + periods * PERIOD + TAIL) / GRID - 1e-6)


def bit_source(bit, periods, vdd):
    """PWL source of one code bit that takes each period's level shortly before its rising edge of ref."""
    levels = [vdd if (code >> bit) & 1 else 0.0 for code in periods]
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = SWITCH + (index - 1) * PERIOD
            points += [(start, levels[index - 1]), (start + EDGE, levels[index])]
    pairs = [f"{time:.6g} {level:.6g}" for time, level in points]
    lines = [f"Vc{bit} code{bit} vss PWL("]
    for first in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[first:first + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def fine_spans(periods, rises, falls, power=()):
    """Spans (start, stop) in which the step stays fine: from OPEN before each rising edge of ref until
    rises[index] after it, from OPEN before each falling edge until falls[index] after it, through the
    closing edge to the end, and over whole power periods. Spans are widened to the grid and joined where
    they meet."""
    if not len(rises) == len(falls) == len(periods):
        raise BenchError(f"{len(rises)} rising and {len(falls)} falling windows for a sweep of {len(periods)} periods")
    spans = []
    for index, (rise, fall) in enumerate(zip(rises, falls)):
        edge = FIRST_EDGE + index * PERIOD
        spans += [(edge - OPEN, edge + rise), (edge + FALL - OPEN, edge + FALL + fall)]
    spans.append((FIRST_EDGE + len(periods) * PERIOD - OPEN, math.inf))
    spans += [(FIRST_EDGE + index * PERIOD, FIRST_EDGE + (index + 1) * PERIOD) for index in power]
    joined = []
    for start, stop in sorted(spans):
        start = max(0.0, GRID * math.floor(start / GRID + 1e-6))
        stop = stop if math.isinf(stop) else GRID * math.ceil(stop / GRID - 1e-6)
        if joined and start <= joined[-1][1] + 2 * GRID:
            joined[-1] = (joined[-1][0], max(joined[-1][1], stop))
        else:
            joined.append((start, stop))
    return joined


def window_source(spans, stop, vdd):
    """PWL source of the governor's flag, high over each span and low elsewhere."""
    points = [] if spans and spans[0][0] == 0 else [(0.0, 0.0)]
    for start, end in spans:
        if start > 0:
            points += [(start - GRID, 0.0)]
        points += [(start, vdd)]
        if end < stop:
            points += [(end, vdd), (end + GRID, 0.0)]
    pairs = [f"{time:.6g} {level:.6g}" for time, level in points]
    lines = ["Vfine fine vss PWL("]
    for first in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[first:first + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def compose(corner, periods, stop, name, step=STEPS[0], spans=None, end=None):
    """A deck that runs the code of each period in one transient and writes ref, out and the supply current.

    With spans the step governor bounds the step to step inside them and to COARSE elsewhere. The sources
    are written for a run to stop, and the transient ends at end where given.
    """
    if not DECK.is_file():
        raise BenchError(f"{DECK} does not exist")
    title, _, body = DECK.read_text().partition("\n")
    sources = "\n".join(bit_source(bit, periods, corner.vdd) for bit in range(BITS))
    limit, governor = step, ""
    if spans is not None:
        limit = COARSE
        nets = " ".join(net for net, _ in GOVERNED)
        shares = " ".join(f"share{index}={share:g}" for index, (_, share) in enumerate(GOVERNED, 1))
        governor = (f".control\npre_osdi {spice.GOVERNOR.stem}.osdi\n.endc\n"
                    f"* bound the time step near the edges that make the delays\n"
                    f"ngovernor {nets} fine step_governor_model\n"
                    f".model step_governor_model step_governor supply={{vdd}} fine={step:.6g} coarse={COARSE:.6g} "
                    f"{shares}\n"
                    f"{window_source(spans, stop, corner.vdd)}\n")
    control = [".control", f"tran {step:.3g} {stop if end is None else end:.6g} 0 {limit:.3g}",
               "rusage traniter tranpoints time", "set filetype=binary",
               f"write {name}.raw v(ref) v(out) i(vdut)", ".endc"]
    return f"{title}\n{corner.includes}{governor}{body}\n{sources}\n" + "\n".join(control) + "\n.end\n"


def read_sweep(waves, vdd, periods, stop, power=None, closed=True):
    """Delay of every period, and the power in the given periods (the second and the last unless told),
    from a sweep's vectors. A sweep that is not closed stops inside its last period, after the rise of out."""
    try:
        time, ref, out, current = (waves[name] for name in ("time", "v(ref)", "v(out)", "i(vdut)"))
    except KeyError as missing:
        raise BenchError(f"the sweep wrote no vector {missing}") from None
    if time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"the sweep stopped at {time[-1] * 1e9:.3f} ns, not {stop * 1e9:.3f} ns")
    delays = edge_delays(time, ref, out, vdd / 2, None if closed else stop)
    if delays.size != len(periods):
        raise BenchError(f"{delays.size} reference periods in a sweep of {len(periods)}")
    chosen = (1, len(periods) - 1) if power is None else power
    windows = [(FIRST_EDGE + index * PERIOD, FIRST_EDGE + (index + 1) * PERIOD) for index in chosen]
    return delays, [measure.average_power(time, current, vdd, *window) for window in windows]


def attempts(spans):
    """Step limit and spans of each run of a sweep, in the order they are tried."""
    return ([] if spans is None else [(STEPS[0], spans)]) + [(step, None) for step in STEPS]


def simulate(corner, folder, periods, part=0, spans=None, end=None):
    """Run a sweep and return its vectors and the time at which it ended, stepping finer throughout when
    ngspice aborts on the time step. The sweep ends after the closing edge unless told to end sooner."""
    stop = stop_time(len(periods))
    tries = attempts(spans)
    for attempt, (step, governed) in enumerate(tries):
        name = f"sweep{part}_{attempt}"
        (folder / f"{name}.raw").unlink(missing_ok=True)
        try:
            spice.run(compose(corner, periods, stop, name, step, governed, end), folder, name)
            return spice.read_raw(folder / f"{name}.raw"), stop if end is None else end
        except BenchError:
            log = folder / f"{name}.log"
            if attempt + 1 == len(tries) or not log.is_file() or "timestep too small" not in log.read_text().lower():
                raise
            spice.progress(f"dtc at {corner.name}: sweep {part} hit a timestep too small, running again at "
                           f"{tries[attempt + 1][0] * 1e12:.1f} ps throughout")


def falling_delays(time, ref, out, level):
    """Delay from each falling edge of ref to the first falling edge of out after it."""
    time, (ref, out) = _series(time, ref, out)
    ref_edges = measure.crossings(time, ref, level, rising=False)
    out_edges = measure.crossings(time, out, level, rising=False)
    following = np.searchsorted(out_edges, ref_edges)
    if ref_edges.size == 0 or np.any(following >= out_edges.size):
        raise BenchError("out does not fall after every falling edge of ref")
    return out_edges[following] - ref_edges


def probe(corner, folder, codes):
    """The rising and the falling delay of every code by straight interpolation between the lowest and the
    highest code, and the range of the rising delay between them, from one short run at the fine limit
    throughout.

    The probe takes no settling period, because its delays need only be good to a few ps.
    """
    codes = check_codes(codes)
    ends = sorted({min(codes), max(codes)})
    periods = schedule(ends, lead=0)
    waves, stop = simulate(corner, folder, periods, "probe")
    rises, _ = read_sweep(waves, corner.vdd, periods, stop, power=())
    falls = falling_delays(waves["time"], waves["v(ref)"], waves["v(out)"], corner.vdd / 2)[:len(periods)]
    if falls.size != len(periods):
        raise BenchError(f"{falls.size} falling edges in a probe of {len(periods)} periods")

    def line(delays):
        if len(ends) == 1:
            return lambda code: delays[0]
        return lambda code: delays[0] + (delays[-1] - delays[0]) * (code - ends[0]) / (ends[1] - ends[0])

    return line(rises), line(falls), abs(rises[-1] - rises[0])


def sweep_part(corner, folder, codes, part, estimate=None, power=()):
    """Delays of the codes, and the power at the periods of the schedule named in power. With an estimate
    from the probe the step stays fine only near the edges of ref and out."""
    lead = LEAD if part == 0 else 1
    periods = schedule(codes, lead)
    spans, cut = None, None
    if estimate is not None:
        rise, fall, spread = estimate
        holds = np.array([rise(code) + SPARE * spread + HOLD for code in periods])
        falls = [fall(code) + SPARE * spread + HOLD for code in periods]
        spans = fine_spans(periods, holds, falls, power)

        # End a sweep without power in its last period where that period's fine window ends, soon after
        # the rise of out, because the rest of the period gives no delay. ngspice takes the same steps up to
        # there, and all 128 delays came out the same to the last bit at tt and ff (model bench DTC table
        # against the runs of 2026-12-22, 3.5% fewer time points at tt).
        if len(periods) - 1 not in power:
            cut = GRID * math.ceil((FIRST_EDGE + (len(periods) - 1) * PERIOD + holds[-1]) / GRID - 1e-6)
    waves, stop = simulate(corner, folder, periods, part, spans, cut)
    late = None
    try:
        delays, powers = read_sweep(waves, corner.vdd, periods, stop, power, cut is None)
    except BenchError as error:
        # A rise of out after the end of the run leaves its period without a delay
        if cut is None:
            raise
        late = f"period {len(periods) - 1} gave no delay by the end of the run ({error})"
    else:
        if spans is not None and np.any(delays + GUARD > holds):
            period = int(np.flatnonzero(delays + GUARD > holds)[0])
            late = f"period {period} took {delays[period] * 1e12:.1f} ps, within {GUARD * 1e12:.0f} ps of its fine window"
    if late is not None:
        spice.progress(f"dtc at {corner.name}: sweep {part} {late}, running again at the fine limit throughout")
        waves, stop = simulate(corner, folder, periods, f"{part}_fine")
        delays, powers = read_sweep(waves, corner.vdd, periods, stop, power)
    return delays[lead:], powers


def _run(corner, folder, codes, power=False):
    """Delays for the codes in order, and with power the power at the first and the last code."""
    codes = check_codes(codes)
    folder.mkdir(parents=True, exist_ok=True)
    spice.compile_governor(folder)
    estimate = probe(corner, folder, codes)

    # Split the codes into transients of PART codes, which run side by side and cost little to repeat
    parts = [codes[first:first + PART] for first in range(0, len(codes), PART)]
    spice.progress(f"dtc at {corner.name}: {len(codes)} codes in {len(parts)} transients of up to "
                   f"{stop_time(len(schedule(parts[0]))) * 1e9:.1f} ns, {spice.workers()} at a time")
    watched = [[] for _ in parts]
    if power:
        watched[0].append(1)
        watched[-1].append(len(schedule(parts[-1], LEAD if len(parts) == 1 else 1)) - 1)
    with concurrent.futures.ThreadPoolExecutor(spice.workers()) as pool:
        futures = [pool.submit(sweep_part, corner, folder, part, index, estimate, tuple(watched[index]))
                   for index, part in enumerate(parts)]
        results = [future.result() for future in futures]
    delays = np.concatenate([part_delays for part_delays, _ in results])
    if not power:
        return delays, {}
    return delays, {codes[0]: results[0][1][0], codes[-1]: results[-1][1][-1]}


def sweep(corner, folder, codes=range(CODES)):
    """Delay in seconds at each code, in the order given."""
    delays, _ = _run(corner, Path(folder), codes)
    return delays


def main():
    corner = from_environment()
    codes = np.arange(CODES)
    delays, power = _run(corner, corner.folder, codes, power=True)
    for code in (codes[0], codes[-1]):
        spice.progress(f"code {code}: {delays[code] * 1e12:.2f} ps, {power[code] * 1e6:.1f} uW")

    # Keep the table beside the run
    table = corner.folder / "dtc_delays.txt"
    lines = [f"# generated by jabtick.benches.dtc at corner {corner.name}", "# code delay_s"]
    lines += [f"{code} {delay:.6e}" for code, delay in zip(codes, delays)]
    table.write_text("\n".join(lines) + "\n")

    # Report the figures
    result = figures(codes, delays)
    spice.progress(f"dtc at {corner.name}: range {result['range_ps']:.1f} ps, LSB {result['lsb_ps']:.3f} ps, "
                   f"INL {result['inl_ps']:.3f} ps, DNL {result['dnl_ps']:.3f} ps")
    for name, value in result.items():
        spice.report(name, value)
    spice.report("power_uw", max(power.values()) * 1e6)


if __name__ == "__main__":
    spice.bench_main(main, "dtc")
