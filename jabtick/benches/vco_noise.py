"""Oscillator phase noise from device noise"""

import argparse
import dataclasses
import time
from pathlib import Path

import numpy as np

from jabtick import device_noise, spice
from jabtick import measure as timing
from jabtick.benches import vco
from jabtick.benches.loop import spice_value
from jabtick.corner import BenchError, from_environment
from jabtick.model.noise import VCO, Source

TEMPLATE = spice.ROOT / "bench" / "vco_noise.sp"
GUESS_HZ = 6.45e9

# Ring node starts as fractions of vdd. From the first, ring3 can sit at the switching point of the output
# buffer's skewed first inverter, whose operating point then has no solution (tap near 1e26 V, tt band 19), so
# both runs of the pair start again from the next.
STARTS = ((0.38, 0.44, 0.41), (0.3, 0.5, 0.4))
SETTLE = 1.0e-9
# Kicks follow each other by a golden-ratio number of periods, so each node's kicks fall at
# well-spread phases of the cycle whatever the exact period. At tt (band 17, 0.517 VDD) a spacing
# of 2.618 periods moved every source by 0.1 dB or less against this one.
SPACING_PERIODS = (1 + np.sqrt(5)) / 2
STEPS_PER_PERIOD = 200
# Kicks of 4 fC at tt gave every ring node's ISF rms within 0.4% of these, so 2 fC is linear.
KICK_CHARGE = 2e-15
KICK_HALF_WIDTH = 1e-12
RING_KICKS = 20
BANK_KICKS = 6
PHASES = 32
FREQUENCIES = device_noise.decade_grid(1e3, 1e10, 5)
OFFSETS = (1e5, 1e6, 1e7)
THRESHOLD = 0.25
RING_NODES = ("ring1", "ring2", "ring3")
SUPPLY_NODE = "vring"
# Every bank node on ring1 is kicked, and the banks on ring2 and ring3 take its ISF shifted by
# their node's delay behind ring1, because the three stages are alike.
BANK_NODES = tuple(f"sw1{bit}" for bit in range(6))
PORTS = {"vctrl": "vctrl", **{f"band{bit}": f"band{bit}" for bit in range(6)}, "ck": "ck"}
GROUPS = ("ring", "header", "bank")


@dataclasses.dataclass(frozen=True)
class Transistor:
    """One device line of jt_vco with its nodes inside the cell."""
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    length: float
    fins: int


@dataclasses.dataclass
class Result:
    frequency: float
    power: float
    supply: float
    sources: list
    isf: dict
    levels: dict
    cpu_seconds: float
    corner: str = ""

    def level(self, name, offset):
        """L(offset) in dBc/Hz of one source, or of all of them under the name total."""
        chosen = self.sources if name == "total" else [source for source in self.sources if source.name == name]
        if not chosen:
            raise BenchError(f"no noise source named {name}")
        return single_sideband(chosen, offset)


# Cell netlist

def transistors(text, cell="jt_vco"):
    """The device lines of one subcircuit, with their ports."""
    found, ports, inside = [], None, False
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            if inside:
                ports = [word.lower() for word in words[2:]]
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("n"):
            settings = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            if len(words) < 6 or "l" not in settings or "nfin" not in settings:
                raise BenchError(f"device line '{line.strip()}' has no length or fins")
            found.append(Transistor(words[0], *(word.lower() for word in words[1:6]),
                                    spice_value(settings["l"], {}), int(spice_value(settings["nfin"], {}))))
    if ports is None or not found:
        raise BenchError(f"no subcircuit {cell} with devices in the netlist")
    return ports, found


def group_of(device):
    """The noise group of a device, or None for the output buffer, whose noise does not reach the ring."""
    ends = (device.drain, device.source)
    if any(node in RING_NODES for node in ends):
        return "ring"
    if SUPPLY_NODE in ends:
        return "header"
    if any(node.startswith("sw") for node in ends):
        return "bank"
    return None


# Kicks and phase shifts

def kick_schedule(period, ring_kicks=RING_KICKS, bank_kicks=BANK_KICKS):
    """(node, time) of every kick, each node's kicks in one block."""
    nodes = [node for node in RING_NODES + (SUPPLY_NODE,) for _ in range(ring_kicks)]
    nodes += [node for node in BANK_NODES for _ in range(bank_kicks)]
    times = SETTLE + period * SPACING_PERIODS * np.arange(len(nodes))
    return list(zip(nodes, times))


def kick_source(node, times, charge, half_width=KICK_HALF_WIDTH):
    """A PWL current source that puts charge into node as a triangle around each time."""
    peak = charge / half_width
    points = [(0.0, 0.0)]
    for when in times:
        points += [(when - half_width, 0.0), (when, peak), (when + half_width, 0.0)]
    body = " ".join(f"{when:.6g} {value:.6g}" for when, value in points)
    return f"ikick_{node} 0 xvco.{node} PWL({body})"


def start_line(start):
    return ".param " + " ".join(f"ring{node}_start={value:g}" for node, value in enumerate(start, 1)) + "\n"


def deck(corner, band, fraction, schedule, charge, period, saves, start=STARTS[0]):
    if not TEMPLATE.is_file():
        raise BenchError(f"{TEMPLATE} does not exist")
    if not 0 <= band < 64:
        raise BenchError(f"band {band} is not a 6-bit code")
    bits = " ".join(f"bit{bit}={(band >> bit) & 1}" for bit in range(6))
    stop = schedule[-1][1] + SPACING_PERIODS * period
    # Leave room for a period up to 3% shorter than asked, which measure() accepts without a rerun
    step = 0.97 * period / STEPS_PER_PERIOD
    kicks = {}
    for node, when in schedule:
        kicks.setdefault(node, []).append(when)
    return (f"* jt_vco band {band} at {fraction:.4f} VDD with {len(schedule)} kicks of {charge:.3g} C, "
            f"written by jabtick.benches.vco_noise\n" + corner.includes + f".param {bits}\n"
            + start_line(start) + f"vcontrol control 0 {fraction * corner.vdd:.6g}\n"
            + "\n".join(kick_source(node, times, charge) for node, times in kicks.items()) + "\n"
            + TEMPLATE.read_text()
            + ".control\nsave " + " ".join(saves) + "\n"
            + f"tran 0.5p {stop:.6g} 0 {step:.4g}\nwrite vco_noise.raw\n.endc\n.end\n")


def phase_shifts(reference, kicked, kicks, period, window=0.5, margin=2 * KICK_HALF_WIDTH):
    """Time shift (s, positive late) that each kick leaves on the edges.

    reference and kicked hold matching lists of crossing times, one list per signal, from the unkicked and
    kicked runs. A kick's shift is the mean edge delay in the window of period fractions before the next kick
    less the mean in the window before this kick.
    """
    if len(reference) != len(kicked) or not reference:
        raise BenchError("the kicked and unkicked runs need the same signals")
    times, delays = [], []
    for before, after in zip(reference, kicked):
        before, after = np.asarray(before, float), np.asarray(after, float)

        # Pair edges in order, which holds while no kick moves the edges by a large part of a period
        count = min(before.size, after.size)
        if abs(before.size - after.size) > 1 or count < 2:
            raise BenchError(f"the kicked run has {after.size} edges where the unkicked one has {before.size}")
        before, after = before[:count], after[:count]
        delay = after - before
        if abs(delay[0]) > period / 8 or np.any(np.abs(np.diff(delay)) > period / 8):
            raise BenchError("a kick moved the edges by more than an eighth of a period, so the kicks are too large")
        times.append(before)
        delays.append(delay)
    times, delays = np.concatenate(times), np.concatenate(delays)
    kicks = np.asarray(kicks, float)
    if kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise BenchError("kick times must rise")
    ends = np.append(kicks[1:], kicks[-1] + np.median(np.diff(kicks)) if kicks.size > 1 else kicks[-1] + period)

    def mean_delay(end):
        inside = (times >= end - window * period) & (times < end - margin)
        if not np.any(inside):
            raise BenchError(f"no edge in the window before {end:.4g} s")
        return float(np.mean(delays[inside]))

    return np.array([mean_delay(end) - mean_delay(start) for start, end in zip(kicks, ends)])


def kick_phases(reference_edges, kicks, period):
    """Phase (fraction of a period) of each kick after the rising edge of the reference node before it."""
    reference_edges, kicks = np.asarray(reference_edges, float), np.asarray(kicks, float)
    index = np.searchsorted(reference_edges, kicks) - 1
    if np.any(index < 0):
        raise BenchError("a kick comes before the first reference edge")
    return np.mod((kicks - reference_edges[index]) / period, 1.0)


def isf_on_grid(phases, values, grid):
    """Periodic linear interpolation of samples of an ISF onto grid phases."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if phases.size < 4 or phases.shape != values.shape or not np.all(np.isfinite(values)):
        raise BenchError("an ISF needs four or more finite samples")
    return np.interp(grid, phases, values, period=1.0)


# Noise

def combine(sensitivity, white, flicker):
    """Source coefficients (white, flicker) at the oscillator of one device from its ISF and noise over the cycle.

    sensitivity (rad/C), white (A^2/Hz) and flicker (A^2) are sampled at evenly spread phases. White noise is
    cyclostationary and adds in power over the cycle, while the flicker source is one slow current whose
    level the cycle modulates, so it adds in amplitude.
    """
    sensitivity, white, flicker = (np.asarray(array, float) for array in (sensitivity, white, flicker))
    if not (sensitivity.shape == white.shape == flicker.shape) or sensitivity.ndim != 1 or sensitivity.size < 2:
        raise BenchError("an ISF and its noise must be sampled at the same phases")
    if np.any(white < 0) or np.any(flicker < 0) or not np.all(np.isfinite(sensitivity)):
        raise BenchError("noise levels must be non-negative and the ISF finite")
    scale = (2 * np.pi) ** 2
    return float(np.mean(sensitivity ** 2 * white) / scale), float(np.mean(sensitivity * np.sqrt(flicker)) ** 2 / scale)


def single_sideband(sources, offset):
    """L(offset) in dBc/Hz of free-running phase sources at the oscillator."""
    total = sum(float(source.spectrum(offset)) for source in sources)
    if total <= 0:
        raise BenchError("the noise sources sum to zero")
    return 10 * np.log10(total / 2)


def hajimiri_level(power, frequency, offset, vdd, threshold, temperature, gamma=2 / 3, eta=1.0):
    """The usual white-noise estimate of L(offset) in dBc/Hz for a ring of inverters,
    8/(3 eta) kT/P VDD/Vchar (f0/offset)^2 with Vchar = (VDD - VT)/gamma."""
    kt = 1.380649e-23 * (temperature + 273.15)
    characteristic = (vdd - threshold) / gamma
    return 10 * np.log10(8 / (3 * eta) * kt / power * vdd / characteristic * (frequency / offset) ** 2)


# Running

def node_vector(node):
    """The saved vector of a node of the cell."""
    if node == "vdd":
        return None
    if node == "vss":
        return None
    return f"v({PORTS[node]})" if node in PORTS else f"v(xvco.{node})"


def crossings_of(data, node, time, level):
    wave = vector(data, f"v(xvco.{node})")
    return [timing.crossings(time, wave, level[node], rising=True),
            timing.crossings(time, wave, level[node], rising=False)]


def vector(data, name):
    bare = name[2:-1] if name.startswith("v(") else name
    branch = f"{name[2:-1]}#branch" if name.startswith("i(") else name
    for key in (name, bare, branch):
        if key in data:
            return data[key]
    raise BenchError(f"the run saved no {name}")


def stopped_at_start(jobs):
    """Whether a run of the pair stopped at its first time point."""
    logs = [run_folder / f"{name}.log" for _, run_folder, name in jobs]
    return any(log.is_file() and "initial timepoint" in log.read_text() for log in logs)


def run_pair(corner, folder, band, fraction, period, charge, ring_kicks, bank_kicks, saves):
    schedule = kick_schedule(period, ring_kicks, bank_kicks)
    for attempt, start in enumerate(STARTS):
        jobs = [(deck(corner, band, fraction, schedule, size, period, saves, start), folder / name, name)
                for size, name in ((0.0, "unkicked"), (charge, "kicked"))]
        for _, run_folder, _ in jobs:
            (run_folder / "vco_noise.raw").unlink(missing_ok=True)
        try:
            spice.run_many(jobs)
            break
        except BenchError:
            if attempt == len(STARTS) - 1 or not stopped_at_start(jobs):
                raise
            spice.progress(f"vco noise: band {band} stopped at its first time point, so both runs start again "
                           "from the next ring start")
    runs = [spice.read_raw(run_folder / "vco_noise.raw") for _, run_folder, _ in jobs]
    for _, run_folder, _ in jobs:
        (run_folder / "vco_noise.raw").unlink()
    return schedule, runs


def measure(corner, folder, band, fraction, charge=KICK_CHARGE, ring_kicks=RING_KICKS, bank_kicks=BANK_KICKS,
            phases=PHASES, guess_hz=GUESS_HZ):
    """Phase noise sources of jt_vco at one band and control fraction, from its ISF and device noise.

    This is an estimate from simulated sensitivities and device noise at the cycle's bias points, not a
    periodic noise analysis, which ngspice does not have.
    """
    started = spice.cpu_seconds()
    folder = Path(folder)
    ports, devices = transistors(Path(corner.netlist).read_text())
    if ports != ["vctrl", "band0", "band1", "band2", "band3", "band4", "band5", "ck", "vdd", "vss"]:
        raise BenchError(f"jt_vco has ports {' '.join(ports)}, which the noise bench does not drive")
    noisy = [device for device in devices if group_of(device) is not None]
    nodes = sorted({node for device in noisy for node in (device.drain, device.gate, device.source, device.bulk)})
    saves = sorted({saved for node in nodes if (saved := node_vector(node)) is not None}) + ["i(vsupply)"]

    # Run the kicked and unkicked ring, again at the measured period if the guess was far off
    period = 1 / guess_hz
    for attempt in range(2):
        spice.progress(f"vco noise {corner.name}: band {band} at {fraction:.3f} VDD, "
                       f"{ring_kicks} kicks a ring node and {bank_kicks} a bank node, period {period * 1e12:.1f} ps")
        schedule, (reference, kicked) = run_pair(corner, folder / "isf", band, fraction, period, charge,
                                                 ring_kicks, bank_kicks, saves)
        clock = reference["time"]
        settled = clock >= SETTLE / 2
        level = {node: 0.5 * (vector(reference, f"v(xvco.{node})")[settled].max()
                              + vector(reference, f"v(xvco.{node})")[settled].min()) for node in RING_NODES}
        edges = timing.crossings(clock, vector(reference, "v(xvco.ring1)"), level["ring1"], rising=True)
        edges = edges[edges >= SETTLE / 2]
        measured = float(np.mean(np.diff(edges)))
        if abs(measured / period - 1) < 0.03:
            break
        period = measured
    else:
        raise BenchError(f"the period moved from {1e12 / guess_hz:.1f} to {measured * 1e12:.1f} ps and did not settle")
    period = measured

    # Read each kick's phase shift against the unkicked run
    signals = [edges for node in RING_NODES for edges in crossings_of(reference, node, clock, level)]
    moved = [edges for node in RING_NODES for edges in crossings_of(kicked, node, kicked["time"], level)]
    kick_times = np.array([when for _, when in schedule])
    shifts = phase_shifts(signals, moved, kick_times, period)
    sensitivity = -2 * np.pi * shifts / (period * charge)
    at = kick_phases(edges, kick_times, period)
    grid = np.arange(phases) / phases
    kicked_nodes = np.array([node for node, _ in schedule])
    isf = {node: isf_on_grid(at[kicked_nodes == node], sensitivity[kicked_nodes == node], grid)
           for node in dict.fromkeys(kicked_nodes)}
    samples = {node: (at[kicked_nodes == node], sensitivity[kicked_nodes == node]) for node in isf}

    # Map the ring1 bank onto ring2 and ring3 by their delay behind ring1
    for index, node in enumerate(RING_NODES[1:], 2):
        rising = crossings_of(reference, node, clock, level)[0]
        lag = float(np.median(kick_phases(edges, rising[rising > edges[0]], period)))
        for bit in range(6):
            isf[f"sw{index}{bit}"] = isf_on_grid(np.mod(samples[f"sw1{bit}"][0] + lag, 1.0),
                                                 samples[f"sw1{bit}"][1], grid)

    # Take every device's terminal voltages at the grid phases of one settled cycle
    start = edges[-3]
    instants = start + grid * period

    def voltage(node):
        if node == "vdd":
            return np.full(phases, corner.vdd)
        if node == "vss":
            return np.zeros(phases)
        return np.interp(instants, clock, vector(reference, node_vector(node)))

    biased = []
    for device in noisy:
        drain, gate, source, bulk = (voltage(node) for node in (device.drain, device.gate, device.source, device.bulk))
        biased += [device_noise.Device(device.model, device.length, device.fins, drain[k], gate[k], source[k], bulk[k])
                   for k in range(phases)]
    spectra = device_noise.channel_noise(corner, folder / "noise", biased, FREQUENCIES)
    split = np.array([device_noise.split(FREQUENCIES, spectrum) for spectrum in spectra]).reshape(len(noisy), phases, 2)

    # Combine each device's noise with its sensitivity and sum by group
    zero = np.zeros(phases)
    totals = {group: [0.0, 0.0] for group in GROUPS}
    for device, noise in zip(noisy, split):
        response = isf.get(device.source, zero) - isf.get(device.drain, zero)
        if device.source not in isf and device.source not in ("vdd", "vss"):
            raise BenchError(f"{device.name} has its source on {device.source}, which has no ISF")
        if device.drain not in isf and device.drain not in ("vdd", "vss"):
            raise BenchError(f"{device.name} has its drain on {device.drain}, which has no ISF")
        white, flicker = combine(response, noise[:, 0], noise[:, 1])
        totals[group_of(device)][0] += white
        totals[group_of(device)][1] += flicker
    bench = f"vco_noise {corner.name}"
    sources = [Source("vco ring white", VCO, totals["ring"][0], 0.0, bench),
               Source("vco ring flicker", VCO, 0.0, totals["ring"][1], bench),
               Source("vco header", VCO, *totals["header"], bench),
               Source("vco band bank", VCO, *totals["bank"], bench)]

    # Gather the figures
    power = timing.average_power(clock, vector(reference, "i(vsupply)"), corner.vdd, edges[0], edges[-1])
    figures = {node: (float(np.sqrt(np.mean(values ** 2))), float(np.mean(values))) for node, values in isf.items()
               if node in RING_NODES + (SUPPLY_NODE,) + BANK_NODES}
    levels = {source.name: {offset: single_sideband([source], offset) for offset in OFFSETS} for source in sources}
    levels["total"] = {offset: single_sideband(sources, offset) for offset in OFFSETS}
    inside = (clock > edges[0]) & (clock < edges[-1])
    grid_times = np.concatenate(([edges[0]], clock[inside], [edges[-1]]))
    supply = float(np.trapezoid(np.interp(grid_times, clock, vector(reference, "v(xvco.vring)")), grid_times)
                   / (edges[-1] - edges[0]))
    return Result(1 / period, power, supply, sources, figures, levels, spice.cpu_seconds() - started, corner.name)


def main():
    parser = argparse.ArgumentParser(description="Phase noise of jt_vco at one corner from its ISF and device noise")
    parser.add_argument("band", type=int, nargs="?", help="6-bit band code; found for 6.45 GHz when left out")
    parser.add_argument("fraction", type=float, nargs="?", help="control voltage as a fraction of VDD")
    parser.add_argument("--charge", type=float, default=KICK_CHARGE, help="kick charge in C")
    arguments = parser.parse_args()
    corner = from_environment()
    folder = corner.folder / "vco_noise"
    band, fraction = arguments.band, arguments.fraction
    if band is None or fraction is None:
        found = vco.preset(corner, folder / "preset", GUESS_HZ)
        band, fraction = found["band"], found["vctrl"] / corner.vdd
    started = time.monotonic()
    result = measure(corner, folder, band, fraction, charge=arguments.charge)
    spice.progress(f"vco noise {corner.name}: band {band} at {fraction:.4f} VDD, {result.frequency / 1e9:.4f} GHz, "
                   f"{result.power * 1e3:.2f} mW, {result.cpu_seconds:.1f} s of CPU, "
                   f"{time.monotonic() - started:.0f} s of wall time")
    for node, (rms, dc) in result.isf.items():
        spice.progress(f"ISF {node}: rms {rms:.4g} rad/C, dc {dc:.4g} rad/C")
    for source in result.sources:
        spice.progress(f"{source.name}: white {source.white:.4g} Hz, flicker {source.flicker:.4g} Hz^2")
    for name, levels in result.levels.items():
        spice.progress(f"L {name}: " + ", ".join(f"{value:.1f} dBc/Hz at {offset:g} Hz"
                                                 for offset, value in levels.items()))
    white = sum(source.white for source in result.sources)
    estimate = hajimiri_level(result.power, result.frequency, 1e6, result.supply, THRESHOLD, corner.temp)
    spice.progress(f"white noise of every source at 1 MHz {10 * np.log10(white / 1e12 / 2):.1f} dBc/Hz against "
                   f"{estimate:.1f} dBc/Hz from the usual ring estimate with vring {result.supply:.3f} V "
                   f"and an assumed threshold of {THRESHOLD} V")


if __name__ == "__main__":
    spice.bench_main(main, "vco_noise")
