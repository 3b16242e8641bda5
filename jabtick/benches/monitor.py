"""Delay monitor bench."""

import concurrent.futures
import time

import numpy as np

from jabtick import corner as corners
from jabtick import cosim, measure, spice
from jabtick.corner import BenchError

RATIO = 8
STIMULUS = 4e-9
STIMULUS_START = 0.3e-9
DELAY_LOAD = 1.8e-15

# Input frequencies and samples a swap state. The sample phases of each half run lie within 84 ps of one
# another over the 4 ns stimulus at 5.053 and 6.534 GHz, so data edges come close to the clock edges.
# 7.3 GHz is the top of the band search, run for the divider's speed with fewer samples.
RUNS = ((5.053e9, 50), (6.534e9, 50), (7.3e9, 30))

# The other temperature end of each process corner (temperature in C, vdd in V): hot, where the divider's
# dynamic nodes leak most, and cold on the low supply, where its stages switch slowest. Each is run for a few
# sample periods over the output range and at the band search's top, and judged like the main runs.
EXTREMES = {"tt": ((125, 0.735), (-40, 0.665)), "ss": ((-40, 0.665),), "ff": ((125, 0.735), (125, 0.665))}
EXTREME_RUNS = ((5.0e9, 5), (6.5e9, 5), (7.3e9, 5))

# Leave the supply ramp and the divider's first periods out of every count. The three toggle stages hold
# no state that is not a count, so the ratio is right from the first whole period after the ramp.
START = 3

# Judge a sample only where d held a full level WINDOW either side of the sample clock edge at the
# sampler's pin. The samplers decide within a few ps of that edge.
WINDOW = 25e-12
FULL = 0.1

# Sample periods after the swap that are left out of the crossbar skew.
SWAP_SETTLE = 2

# Step limits, each after the one before stops with a time step too small.
STEPS = (4e-12, 3e-12, 2.5e-12, 2e-12)

# Decision times under a threshold offset on one sampler's input devices. Each run times a rising data
# edge against the second sample clock edge and a falling one against the third, on both samplers, and
# halves each bracket. BRACKET is wide enough for either sampler at every corner.
OFFSETS = (0.0, 0.010, -0.010)
BRACKET = (-30e-12, 30e-12)
HALVINGS = 12
OFFSET_STEP = 2.5e-12
CHANNELS = ("x_rise", "y_rise", "x_fall", "y_fall")

VECTORS = ("v(clk_out)", "v(clk_smp)", "v(dut_in)", "v(dut_out)", "v(xmon.x)", "v(xmon.y)",
           "v(sample_x)", "v(sample_y)", "v(swap)", "i(vmon)")


# Edges and periods

def _edges(edges, name):
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise BenchError(f"{name} edges are missing, out of order or not numbers")
    return edges


def period_errors(input_edges, sample_edges, skip=START, ratio=RATIO):
    """Sample clock periods after the first skip that do not hold exactly ratio input periods."""
    input_edges = _edges(input_edges, "input clock")
    sample_edges = _edges(sample_edges, "sample clock")[skip:]
    if sample_edges.size < 2:
        raise BenchError(f"fewer than two sample clock edges after the first {skip}")
    errors, counts = measure.count_errors(input_edges, sample_edges, np.full(sample_edges.size - 1, ratio))
    return errors, counts


def period_error(sample_edges, input_period, ratio=RATIO):
    """Largest distance of a sample clock period from ratio input periods."""
    return float(np.max(np.abs(np.diff(_edges(sample_edges, "sample clock")) - ratio * input_period)))


def duty_cycles(rising, falling):
    """High time over period for every whole period between rising edges."""
    rising, falling = _edges(rising, "rising"), np.asarray(falling, float)
    duties = []
    for start, stop in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < stop)]
        if inside.size != 1:
            raise BenchError(f"{inside.size} falling edges in the sample period from {start:g} s")
        duties.append((inside[0] - start) / (stop - start))
    return np.array(duties)


# Sampled levels

def _level(value, vdd):
    """1 or 0 for a full level, None for a level between."""
    if value >= (1 - FULL) * vdd:
        return 1
    if value <= FULL * vdd:
        return 0
    return None


def _held(time, wave, start, stop, vdd):
    """The full level that wave holds over [start, stop], or None."""
    inside = (time > start) & (time < stop)
    values = np.concatenate([np.interp([start, stop], time, wave), wave[inside]])
    levels = {_level(value, vdd) for value in values}
    return levels.pop() if len(levels) == 1 and None not in levels else None


def samples(time, d, q, clock, vdd, window=WINDOW):
    """Judge each sample between two clock edges: q at the next edge against d's level at this one.

    Returns one row a sample: (clock edge, expected level or -1 where d moved within the window, level of q
    at the next edge or -1 where q is between levels, settling time of q, clock-to-q or nan where q held).
    """
    time, d, q = np.asarray(time, float), np.asarray(d, float), np.asarray(q, float)
    if not time.shape == d.shape == q.shape or time.size < 2:
        raise BenchError("d, q and time do not match")
    clock = _edges(clock, "sample clock")
    if clock[0] - window < time[0] or clock[-1] > time[-1]:
        raise BenchError("the sample clock edges lie outside the run")
    rows = []
    for edge, following in zip(clock[:-1], clock[1:]):
        expected = _held(time, d, edge - window, edge + window, vdd)
        level = _level(np.interp(following, time, q), vdd)
        inside = (time > edge) & (time < following)
        between = np.flatnonzero([_level(value, vdd) is None for value in q[inside]])
        if between.size == 0:
            settled = edge
        elif between[-1] + 1 == np.count_nonzero(inside):
            settled = following
        else:
            settled = time[inside][between[-1] + 1]
        changes = measure.crossings(time[inside], q[inside], vdd / 2, True)
        changes = np.concatenate([changes, measure.crossings(time[inside], q[inside], vdd / 2, False)])
        to_q = changes.min() - edge if changes.size else np.nan
        rows.append((edge, -1 if expected is None else expected, -1 if level is None else level,
                     settled - edge, to_q))
    return np.array(rows)


def sample_errors(rows):
    """Samples whose q is between levels at the next edge, or differs from a judged d."""
    rows = np.atleast_2d(rows)
    between = rows[:, 2] < 0
    wrong = (rows[:, 1] >= 0) & (rows[:, 2] >= 0) & (rows[:, 1] != rows[:, 2])
    return int(np.count_nonzero(between | wrong))


def settle_margin(rows, clock):
    """Least time from q settling to a full level to the next clock edge."""
    rows, clock = np.atleast_2d(rows), _edges(clock, "sample clock")
    if rows.shape[0] != clock.size - 1:
        raise BenchError(f"{rows.shape[0]} samples for {clock.size - 1} sample periods")
    return float(np.min(np.diff(clock) - rows[:, 3]))


# Crossbar

def path_delays(time, source, pin, vdd, start, stop, longest=60e-12):
    """Delay from each source crossing in [start, stop] to the same crossing at the pin, both directions."""
    delays = []
    for rising in (True, False):
        sent = measure.crossings(time, source, vdd / 2, rising)
        seen = measure.crossings(time, pin, vdd / 2, rising)
        for edge in sent[(sent > start) & (sent < stop)]:
            after = seen[(seen >= edge - 5e-12) & (seen < edge + longest)]
            if after.size != 1:
                raise BenchError(f"{after.size} pin crossings follow the source edge at {edge:g} s")
            delays.append(after[0] - edge)
    if not delays:
        raise BenchError("no source edge to time the crossbar by")
    return np.array(delays)


def crossbar_skew(time, waves, vdd, start, stop, swapped):
    """x's delay from its source less y's from its source, over the source edges in [start, stop]."""
    sources = ("v(dut_out)", "v(dut_in)") if swapped else ("v(dut_in)", "v(dut_out)")
    x = path_delays(time, waves[sources[0]], waves["v(xmon.x)"], vdd, start, stop)
    y = path_delays(time, waves[sources[1]], waves["v(xmon.y)"], vdd, start, stop)
    return float(x.mean() - y.mean())


# Decision times

def bisect(probe, bracket=BRACKET, halvings=HALVINGS, channels=CHANNELS):
    """Decision time of each channel, the middle of its bracket after halvings halvings.

    probe(times) takes {channel: data edge time against its clock edge} and returns {channel: True where
    the sampler took the new level}. The two ends are probed first, and the early end must take the new
    level and the late end must not.
    """
    early, late = bracket
    ends = (probe({channel: early for channel in channels}), probe({channel: late for channel in channels}))
    for channel in channels:
        if not ends[0][channel] or ends[1][channel]:
            raise BenchError(f"{channel}: the sampler does not decide inside {early * 1e12:g} to {late * 1e12:g} ps")
    low, high = dict.fromkeys(channels, early), dict.fromkeys(channels, late)
    for _ in range(halvings):
        middle = {channel: 0.5 * (low[channel] + high[channel]) for channel in channels}
        taken = probe(middle)
        for channel in channels:
            if taken[channel]:
                low[channel] = middle[channel]
            else:
                high[channel] = middle[channel]
    return {channel: 0.5 * (low[channel] + high[channel]) for channel in channels}


def offset_copy(netlist, shift):
    """jt_sampler as jt_sampler_offset, with shift (V) of DELVTRAND on the devices gated by its data input."""
    found = cosim.subcircuits(netlist)
    if "jt_sampler" not in found:
        raise BenchError("the netlist holds no subcircuit jt_sampler")
    ports, elements = found["jt_sampler"]
    lines, shifted = [f".subckt jt_sampler_offset {' '.join(ports)}"], 0
    for words in elements:
        if words[0][0].lower() == "n" and len(words) > 5 and words[2].lower() == ports[0].lower():
            words = words + [f"delvtrand={shift:g}"]
            shifted += 1
        lines.append(" ".join(words))
    if shifted != 2:
        raise BenchError(f"{shifted} devices of jt_sampler are gated by {ports[0]}, two expected")
    return "\n".join(lines + [".ends jt_sampler_offset"]) + "\n"


def decision_skews(decisions):
    """Rising and falling skew, x's decision time less y's."""
    return decisions["x_rise"] - decisions["y_rise"], decisions["x_fall"] - decisions["y_fall"]


def offset_skews(decisions):
    """Rising and falling skew of each offset case. An offset that moves x's decision by no more than the
    bisection's resolution did not reach the devices."""
    base = decisions[0]
    resolution = (BRACKET[1] - BRACKET[0]) / 2 ** HALVINGS
    for decision in decisions[1:]:
        moved = abs(decision["x_rise"] - base["x_rise"]) + abs(decision["x_fall"] - base["x_fall"])
        if moved <= 2 * resolution:
            raise BenchError(f"the threshold offset moved x's decision by {moved * 1e12:.3f} ps only")
    return [decision_skews(decision) for decision in decisions]


def decide(log, vdd):
    """Edge times and levels of one offset run: {channel: True where q took the new level}."""
    found = spice.measures(log, ("clock_rise", "clock_fall") + CHANNELS)
    taken = {}
    for channel in CHANNELS:
        level = _level(found[channel][-1], vdd)
        if level is None:
            raise BenchError(f"{channel}: q is between levels 300 ps after the clock edge")
        taken[channel] = level == (1 if channel.endswith("rise") else 0)
    return found["clock_rise"][-1], found["clock_fall"][-1], taken


def offset_decisions(corner, shift, folder):
    """Decision times of both samplers with shift on x's input devices."""
    body = (spice.ROOT / "bench" / "monitor_offset.sp").read_text()
    title, rest = body.split("\n", 1)
    copy = offset_copy(corner.netlist.read_text(), shift)
    runs = []

    # place each edge against its clock edge, timed by the first run
    edges = {"clock_rise": 1.0e-9, "clock_fall": 1.8e-9}

    def probe(times):
        absolute = {channel: edges["clock_" + channel.split("_")[1]] + value for channel, value in times.items()}
        params = " ".join(f"{channel.replace('_', '')}={value:.9g}" for channel, value in absolute.items())
        deck = f"{title}\n{corner.includes}{copy}.param tstep={OFFSET_STEP:g} {params}\n{rest}"
        log = spice.run(deck, folder, f"probe{len(runs)}")
        edges["clock_rise"], edges["clock_fall"], taken = decide(log, corner.vdd)
        runs.append(absolute)
        return taken

    probe(dict.fromkeys(CHANNELS, 0.0))
    decisions = bisect(probe)
    spice.progress(f"offset {shift * 1e3:+.0f} mV: {len(runs)} runs, decisions " +
                   ", ".join(f"{channel} {value * 1e12:+.2f} ps" for channel, value in decisions.items()))
    return decisions


# Runs

def run_name(frequency):
    return f"f{frequency / 1e9:.3f}".replace(".", "p")


def timing(frequency, count):
    """Swap time and stop time of a run of count samples in each swap state."""
    period = RATIO / frequency
    swap = 0.2e-9 + (START + count + 0.5) * period
    stop = 0.2e-9 + (START + 2 * count + 2.5) * period
    return swap, stop


def deck(body, includes, monitor, frequency, count, step=STEPS[0]):
    swap, stop = timing(frequency, count)
    title, rest = body.split("\n", 1)
    return (f"{title}\n{includes}{monitor}.param fck={frequency:g} tstop={stop:.6g} tsel={swap:.6g} tstep={step:g} "
            f"tref={STIMULUS_START:g} cdelay={DELAY_LOAD:g}\n{rest}")


def simulate(body, includes, monitor, frequency, count, folder):
    """Run one monitor deck, again at the finer step limit if ngspice stops with a time step too small."""
    decks = [deck(body, includes, monitor, frequency, count, step) for step in STEPS]
    return spice.run_forms(decks, folder, "monitor",
                           note=lambda index: f"{folder.name}: time step too small at a {STEPS[index - 1] * 1e12:g} "
                                              f"ps limit, running again at {STEPS[index] * 1e12:g} ps")


def load(path):
    """The run's vectors from its raw file, every one that the bench reads."""
    try:
        waves = spice.read_raw(path)
    except (IndexError, ValueError) as error:
        raise BenchError(f"{path} is garbled: {error}") from None
    missing = [name for name in ("time",) + VECTORS if name not in waves]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    return waves


def evaluate(waves, vdd, frequency, count):
    """Figures of one run."""
    time = waves["time"]
    swap_time, _ = timing(frequency, count)
    clock_in = measure.crossings(time, waves["v(clk_out)"], vdd / 2)
    rising = measure.crossings(time, waves["v(clk_smp)"], vdd / 2)
    falling = measure.crossings(time, waves["v(clk_smp)"], vdd / 2, rising=False)
    if rising.size < START + 2 * count + 1:
        raise BenchError(f"only {rising.size} sample clock edges, {START + 2 * count + 1} expected")
    figures = {"periods": rising.size - START - 1}
    figures["period_errors"], _ = period_errors(clock_in, rising)
    judged = rising[START:]
    figures["period_error"] = period_error(judged, 1 / frequency)
    duties = duty_cycles(judged, falling)
    figures["duty"] = (float(duties.min()), float(duties.max()))

    # judge both samplers
    figures["sample_errors"], figures["judged"], margins, to_q, closest = 0, 0, [], [], []
    for pin, q in (("v(xmon.x)", "v(sample_x)"), ("v(xmon.y)", "v(sample_y)")):
        rows = samples(time, waves[pin], waves[q], judged, vdd)
        figures["sample_errors"] += sample_errors(rows)
        figures["judged"] += int(np.count_nonzero(rows[:, 1] >= 0))
        margins.append(settle_margin(rows, judged))
        to_q.extend(rows[np.isfinite(rows[:, 4]), 4])
        edges = np.sort(np.concatenate([measure.crossings(time, waves[pin], vdd / 2, edge) for edge in (True, False)]))
        nearest = np.abs(edges[None, :] - judged[:, None]).min(axis=1) if edges.size else np.array([np.inf])
        closest.append(float(nearest.min()))
    if not to_q:
        raise BenchError("no sample changed q")
    figures["settle_margin"] = min(margins)
    figures["clock_to_q"] = float(np.max(to_q))
    figures["closest"] = min(closest)

    # crossbar skew in each swap state
    period = RATIO / frequency
    figures["skew"] = (
        crossbar_skew(time, waves, vdd, judged[0], swap_time - period, swapped=False),
        crossbar_skew(time, waves, vdd, swap_time + SWAP_SETTLE * period, judged[-1], swapped=True))

    figures["power"] = measure.average_power(time, waves["i(vmon)"], vdd, judged[0], judged[-1])
    return figures


def extreme_header(text, temp, vdd):
    """The corner's header at another temperature and supply."""
    lines = text.splitlines()
    for key, value in ((".temp", f".temp {temp:g}"), (".param vdd=", f".param vdd={vdd:g}")):
        found = [index for index, line in enumerate(lines) if line.lower().startswith(key)]
        if len(found) != 1:
            raise BenchError(f"the corner header has {len(found)} lines that start with {key}, one expected")
        lines[found[0]] = value
    return "\n".join(lines) + "\n"


def extreme_name(temp, vdd, frequency):
    return f"t{temp:+g}_v{vdd * 1e3:.0f}_{run_name(frequency)}".replace("+", "p").replace("-", "m")


def extreme_errors(waves, vdd, frequency, count):
    """Wrong sample clock periods and wrong samples of a short run, with the periods judged."""
    time = waves["time"]
    clock_in = measure.crossings(time, waves["v(clk_out)"], vdd / 2)
    rising = measure.crossings(time, waves["v(clk_smp)"], vdd / 2)

    # drop a sample edge that the run's last input edge does not precede, which a wrong ratio can leave
    rising = rising[rising < clock_in[-1]] if clock_in.size else rising
    expected = START + 2 * count + 1
    if rising.size < 2 + START:
        raise BenchError(f"only {rising.size} sample clock edges, {expected} expected")
    periods, _ = period_errors(clock_in, rising)
    judged = rising[START:]
    wrong = 0
    for pin, q in (("v(xmon.x)", "v(sample_x)"), ("v(xmon.y)", "v(sample_y)")):
        wrong += sample_errors(samples(time, waves[pin], waves[q], judged, vdd))

    # a divider that stops short of the run's last edges has missed periods too
    missing = max(0, expected - rising.size)
    return periods + missing, wrong, judged.size - 1


def simulate_extreme(body, corner, monitor, temp, vdd, frequency, count):
    folder = corner.folder / extreme_name(temp, vdd, frequency)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(extreme_header(corner.header.read_text(), temp, vdd))
    simulate(body, f'.include "{header}"\n.include "{corner.netlist}"\n', monitor, frequency, count, folder)
    return folder


def combine(results):
    results = list(results)
    if len(results) != len(RUNS):
        raise BenchError(f"{len(results)} runs measured, {len(RUNS)} expected")
    return {
        "count_errors": sum(figures["period_errors"] + figures["sample_errors"] for figures in results),
        "period_error_ps": max(figures["period_error"] for figures in results) * 1e12,
        "duty_min_pct": min(figures["duty"][0] for figures in results) * 100,
        "duty_max_pct": max(figures["duty"][1] for figures in results) * 100,
        "clock_to_q_ps": max(figures["clock_to_q"] for figures in results) * 1e12,
        "settle_margin_ps": min(figures["settle_margin"] for figures in results) * 1e12,
        "skew_swap0_ps": measure.worst([figures["skew"][0] for figures in results]) * 1e12,
        "skew_swap1_ps": measure.worst([figures["skew"][1] for figures in results]) * 1e12,
        "power_uw": max(figures["power"] for figures in results) * 1e6,
    }


def main():
    corner = corners.from_environment()
    body = (spice.ROOT / "bench" / "monitor.sp").read_text()
    monitor = (spice.ROOT / "spice" / "monitor.sp").read_text()
    started = time.monotonic()

    if corner.process not in EXTREMES:
        raise BenchError(f"no temperature and supply ends are set for process {corner.process}")
    spice.progress(f"running {len(RUNS)} monitor runs, {len(EXTREMES[corner.process]) * len(EXTREME_RUNS)} at the "
                   f"temperature and supply ends and {len(OFFSETS)} offset bisections at {corner.name} "
                   f"on {spice.workers()} workers")
    with concurrent.futures.ThreadPoolExecutor(spice.workers()) as pool:
        futures = [pool.submit(simulate, body, corner.includes, monitor, frequency, count,
                               corner.folder / run_name(frequency)) for frequency, count in RUNS]
        extremes = {(temp, vdd, frequency, count):
                    pool.submit(simulate_extreme, body, corner, monitor, temp, vdd, frequency, count)
                    for temp, vdd in EXTREMES[corner.process] for frequency, count in EXTREME_RUNS}
        offsets = [pool.submit(offset_decisions, corner, shift, corner.folder / f"offset{index}")
                   for index, shift in enumerate(OFFSETS)]
        for future in futures:
            future.result()
        decisions = [future.result() for future in offsets]
        extremes = {key: future.result() for key, future in extremes.items()}
    spice.progress(f"simulated in {time.monotonic() - started:.0f} s")

    # measure each run
    results = []
    for frequency, count in RUNS:
        name = run_name(frequency)
        figures = evaluate(load(corner.folder / name / "monitor.raw"), corner.vdd, frequency, count)
        results.append(figures)
        spice.progress(f"{name}: {figures['period_errors']} wrong of {figures['periods']} sample periods, "
                       f"{figures['sample_errors']} wrong samples ({figures['judged']} judged), "
                       f"duty {figures['duty'][0] * 100:.2f} to {figures['duty'][1] * 100:.2f}%, "
                       f"clock-to-q {figures['clock_to_q'] * 1e12:.1f} ps, "
                       f"settle margin {figures['settle_margin'] * 1e12:.0f} ps, "
                       f"closest data edge {figures['closest'] * 1e12:.1f} ps, "
                       f"skew {figures['skew'][0] * 1e12:+.2f} and {figures['skew'][1] * 1e12:+.2f} ps, "
                       f"power {figures['power'] * 1e6:.1f} uW")

    for name, value in combine(results).items():
        spice.report(name, value)

    # judge the temperature and supply ends
    extreme_total = 0
    for (temp, vdd, frequency, count), folder in extremes.items():
        periods, wrong, judged = extreme_errors(load(folder / "monitor.raw"), vdd, frequency, count)
        extreme_total += periods + wrong
        spice.progress(f"{corner.process} at {temp:g} C and {vdd:g} V, {frequency / 1e9:g} GHz: {periods} wrong of "
                       f"{judged} sample periods, {wrong} wrong samples")
    spice.report("extreme_count_errors", extreme_total)

    # report the offset skews
    for (rise, fall), shift, name in zip(offset_skews(decisions), OFFSETS,
                                         ("decision_skew", "offset_skew_plus", "offset_skew_minus")):
        spice.progress(f"{shift * 1e3:+.0f} mV on x's input devices: skew {rise * 1e12:+.2f} ps on rising "
                       f"and {fall * 1e12:+.2f} ps on falling data")
        spice.report(f"{name}_rise_ps", rise * 1e12)
        spice.report(f"{name}_fall_ps", fall * 1e12)


if __name__ == "__main__":
    spice.bench_main(main, "monitor")
