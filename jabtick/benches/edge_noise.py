"""Edge noise of the reference and divider paths."""

import concurrent.futures
import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

from jabtick import device_noise, spice
from jabtick.benches.loop import spice_value
from jabtick.corner import BenchError, from_environment
from jabtick.model.noise import PFD, Source

REFERENCE = 250e6
CODES = 128
BITS = 7
FREQUENCIES = device_noise.decade_grid(1e4, 1e10, 1)

# Kicks are trapezoids with 1 ps edges and a 1 ps top, so a kick of charge q has a peak of q / 2 ps. A zero
# width would give the pulse ngspice's default width, the stop time, and turn the kick into a step. Every run of a
# deck carries every kick source, the unkicked run with all of them at zero, so all runs share one set of
# breakpoints and the shifts carry no change of time steps.
KICK_EDGE = 1e-12
GRID = 1e-12

# The step governor holds the step to the fine limit while a governed net lies between SHARE and 1 - SHARE
# of the supply, and to COARSE elsewhere. At code 64 and tt, kicks on na, nb, xb and x0 moved the edge
# within 6% of their shifts at a 0.5 ps limit throughout, at the cost of a 2.5 ps limit throughout, which
# was 12% off on xb and x0. A 5 ps limit throughout gave shifts 33% off on na and three of 24 kicks
# 0.7 ps off. A run that stops with a time step too small runs again at the next finer limit.
STEPS = (1e-12, 0.5e-12)
COARSE = 5e-12
SHARE = 0.1

# Kick offsets in units of the node's 20 to 80% transition time around its crossing, never narrower than
# MIN_WIDTH, and the kicks of one ngspice run. A held node on a large load keeps a kick for hundreds of ps
# before its edge, so it takes kicks from three transition times ahead. A node driven hard, such as an
# inverter output, drops a kick within a few ps, and a switch plate matters only while its node moves.
OFFSETS = (-3.0, -2.0, -1.25, -0.6, 0.0, 0.6, 1.25)
NEAR = (-1.25, -0.6, 0.0, 0.6, 1.25)
MIN_WIDTH = 5e-12

# Every kick source of a chunk sets breakpoints in every run of it, so a run of a chunk of 52 took twice the
# time points of a run alone. Chunks of 6 to 10 cost a fifth less CPU than chunks of 52 at code 127 and tt.
CHUNK = 8

# Kicks start CLEAR after the input edge starts, off the corners of its source. A node still sensitive at
# its first kick, such as one held at a rail by an on device, keeps that sensitivity back in time with
# the decay time of its first two kicks, or flat when it does not decay (a floating node), never longer
# than TAIL.
CLEAR = 5e-12
TAIL = 1e-9

# The chunks' unkicked edges differ only by the time steps that their kicks' breakpoints give, up to 0.6 ps
# at a 5 ps limit. Each chunk's shifts are taken against its own unkicked run. A wider spread means that a
# chunk started from another operating point.
BASE_SPREAD = 2e-12

# A kick that moves an edge by more than MAX_SHIFT is outside the linear range
MAX_SHIFT = 3e-12

# Kicked runs end MARGIN after the unkicked edge's last crossing. At ff the BBPD's runs stopped with a time
# step too small 28 ps after its crossings, at a 1 ps and a 0.5 ps limit alike, as its latch decided.
MARGIN = 20e-12

# The divider deck clocks the flop near the top of the oscillator's range, on the 1 ps grid
CLOCK = 6.25e9

# The BBPD runs at the trim code of its replica, near the middle of the span
BBPD_TRIM = 6


@dataclasses.dataclass(frozen=True)
class Device:
    """A device of a deck, with its nets named as in the deck's raw file."""
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    length: float
    fins: int
    group: str


@dataclasses.dataclass(frozen=True)
class Node:
    """A kicked net and the charge of each kick (C). The kicks fall at offsets transition times around the
    net's own crossing, or around that of follows for a net that does not move, in the direction given by
    rising, and tail more fall evenly from there to the next crossing of the path."""
    net: str
    charge: float
    rising: bool
    follows: str = ""
    tail: int = 0
    offsets: tuple = OFFSETS


@dataclasses.dataclass(frozen=True)
class EdgePath:
    """A deck, its kicked nodes in the order the edge passes them, its devices, the edge that the path
    hands on (a list of (net expression, rising, sign) whose signed crossing times add up), the time of
    its input edge, the last time at which its edge may come, and the nets that take the sensitivity of a
    kicked net as (net, kicked net) pairs."""
    name: str
    deck: str
    nodes: tuple
    devices: tuple
    edge: tuple
    start: float
    limit: float
    aliases: tuple = ()
    governed: tuple = ()


# Parsing the netlist

def subcircuit_devices(netlist, cell, instance, connections, group):
    """The devices of a subcircuit of the netlist text as placed by instance with the given port nets."""
    pattern = re.compile(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+([^\n]*(?:\n\+[^\n]*)*)\n(.*?)^\.ends\b")
    match = pattern.search(netlist)
    if not match:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    ports = match.group(1).replace("\n+", " ").split()
    if len(ports) != len(connections):
        raise BenchError(f"{cell} has {len(ports)} ports, not {len(connections)}")
    mapping = {port.lower(): net.lower() for port, net in zip(ports, connections)}

    def net(local):
        local = local.lower()
        return mapping.get(local, f"{instance}.{local}")

    devices = []
    for line in match.group(2).splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0].lower() != "n":
            continue
        if len(words) < 6:
            raise BenchError(f"{cell}: device line '{line.strip()}' is cut short")
        parameters = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "l" not in parameters or "nfin" not in parameters:
            raise BenchError(f"{cell}: device {words[0]} has no L or nfin")
        devices.append(Device(f"{instance}.{words[0].lower()}", net(words[1]), net(words[2]), net(words[3]),
                              net(words[4]), words[5].lower(), spice_value(parameters["l"], {}),
                              int(parameters["nfin"]), group))
    if not devices:
        raise BenchError(f"{cell} holds no devices")
    return devices


def deck_devices(text, group):
    """Devices placed at the top level of a deck of the bench's own, by the name prefix Ncopy."""
    devices = []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("ncopy"):
            parameters = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            devices.append(Device(words[0].lower(), *[word.lower() for word in words[1:5]], words[5].lower(),
                                  spice_value(parameters["l"], {}), int(parameters["nfin"]), group))
    return devices


# Sensitivity and noise integrals

def sensitivities(reference, kicked, charges):
    """Impulse sensitivity (s/C) of an edge from its unkicked time and its times with each kick."""
    kicked, charges = np.asarray(kicked, float), np.asarray(charges, float)
    if kicked.shape != charges.shape or kicked.ndim != 1 or kicked.size == 0:
        raise BenchError("each kick needs one edge time and one charge")
    if not (np.isfinite(reference) and np.all(np.isfinite(kicked))) or np.any(charges == 0):
        raise BenchError("an edge time is not a number or a kick has no charge")
    return (kicked - reference) / charges


def linearity(small, large, ratio=2.0):
    """Largest departure of the shifts at a kick ratio times larger from ratio times the small shifts,
    against the largest shift."""
    small, large = np.asarray(small, float), np.asarray(large, float)
    if small.shape != large.shape or small.size == 0:
        raise BenchError("the two kick sizes need the same number of shifts")
    scale = np.max(np.abs(large))
    if scale == 0:
        raise BenchError("no kick moved the edge")
    return float(np.max(np.abs(large - ratio * small)) / scale)


def white_variance(times, sensitivity, white, decay=0.0):
    """Edge variance (s^2) from a white current density W(t) (A^2/Hz single-sided): the integral of h^2 W/2,
    with h and W held before the first time with a decay time of h."""
    times, sensitivity, white = _integrand(times, sensitivity, white)
    held = sensitivity[0] ** 2 * white[0] / 2 * decay / 2
    return float(np.trapezoid(sensitivity ** 2 * white / 2, times) + held)


def flicker_coefficient(times, sensitivity, flicker, decay=0.0):
    """Flicker coefficient (s^2) of the edge from a current density F(t)/f: (integral of h sqrt(F))^2, with h
    and F held before the first time with a decay time of h."""
    times, sensitivity, flicker = _integrand(times, sensitivity, flicker)
    held = sensitivity[0] * np.sqrt(flicker[0]) * decay
    return float((np.trapezoid(sensitivity * np.sqrt(flicker), times) + held) ** 2)


def decay_time(times, sensitivity, limit=TAIL):
    """How fast a sensitivity fades back in time from its first point, from its first two points: the decay
    time where it grows from the first to the second, else limit, and never over limit."""
    times, sensitivity = np.asarray(times, float), np.abs(np.asarray(sensitivity, float))
    if times.size < 2 or sensitivity.shape != times.shape:
        raise BenchError("a decay time needs two or more points")
    if sensitivity[0] == 0:
        return 0.0
    if sensitivity[1] <= sensitivity[0]:
        return float(limit)
    return float(min(limit, (times[1] - times[0]) / np.log(sensitivity[1] / sensitivity[0])))


def _integrand(times, sensitivity, density):
    times, sensitivity, density = (np.asarray(value, float) for value in (times, sensitivity, density))
    if times.ndim != 1 or times.size < 2 or sensitivity.shape != times.shape or density.shape != times.shape:
        raise BenchError("an integral needs matching times, sensitivities and densities of two or more points")
    if not all(np.all(np.isfinite(value)) for value in (times, sensitivity, density)):
        raise BenchError("an integral holds values that are not numbers")
    if np.any(np.diff(times) <= 0) or np.any(density < 0):
        raise BenchError("an integral needs rising times and non-negative densities")
    return times, sensitivity, density


def sample_sensitivity(times, kick_times, sensitivity):
    """A node's sensitivity at times, straight between its kicks and zero outside them."""
    return np.interp(times, kick_times, sensitivity, left=0.0, right=0.0)


# Edge times

def crossing(time, value, level, rising, after=0.0):
    """The first crossing of level in the given direction after a time, straight between samples."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise BenchError("a waveform needs matching time and value vectors of two or more numbers")
    above = value >= level
    index = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    index = index[time[index + 1] > after]
    if index.size == 0:
        direction = "rising" if rising else "falling"
        raise BenchError(f"no {direction} crossing of {level:.3g} V after {after * 1e12:.0f} ps")
    k = index[0]
    return float(time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k]))


def transition(time, value, vdd, rising, after=0.0):
    """The node's 20 to 80% transition time."""
    low = crossing(time, value, 0.2 * vdd, rising, after)
    high = crossing(time, value, 0.8 * vdd, rising, after)
    return abs(high - low)


def kick_times(node, waves, vdd, start, following):
    """Kick times of a node on the grid, none before start."""
    wave = waves[f"v({node.follows or node.net})"]
    cross = crossing(waves["time"], wave, vdd / 2, node.rising, start)
    width = max(transition(waves["time"], wave, vdd, node.rising, start), MIN_WIDTH)
    times = cross + width * np.array(node.offsets)
    if node.tail and following > times[-1] + width:
        times = np.concatenate([times, np.linspace(times[-1], following, node.tail + 1)[1:]])
    return np.unique(on_grid(np.maximum(times, start + CLEAR)))


# Decks

def _kick_sources(kicks):
    """One current source a kick into its net, each at zero, named by its index."""
    _check_grid(kicks)
    lines = ["* kick sources, each held at zero but in the run that kicks"]
    for index, (net, at, _) in enumerate(kicks):
        lines.append(f"Ik{index} vss {net} PULSE(0 0 {at:.6g} {KICK_EDGE:.3g} {KICK_EDGE:.3g} {KICK_EDGE:.3g} 1)")
    return "\n".join(lines)


def _check_grid(kicks):
    # Kick corners off the grid of the sources' corners leave ngspice steps of a few fs near an edge, where
    # it can stop with a time step too small.
    for _, at, _ in kicks:
        if abs(at / GRID - round(at / GRID)) > 1e-6:
            raise BenchError(f"a kick at {at * 1e12:.4f} ps is off the {GRID * 1e12:g} ps grid")


def on_grid(times):
    return np.round(np.asarray(times, float) / GRID) * GRID


def _pulse(index, at, amplitude):
    return f"alter @ik{index}[pulse] = [ 0 {amplitude:.6g} {at:.6g} {KICK_EDGE:.3g} {KICK_EDGE:.3g} {KICK_EDGE:.3g} 1 ]"


def control(kicks, stop, edge, name, step, limit=None):
    """Control lines: the unkicked run, written whole, then one run a kick, each with the edge's crossings
    and the last time that it reached."""
    def measures(tag):
        lines = []
        for index, (expression, rising, _) in enumerate(edge):
            lines.append(f"meas tran e{index}_{tag} when {expression} {'rise' if rising else 'fall'}=1")
        return lines + [f"let end_{tag} = time[length(time)-1]", f"print end_{tag}"]

    run = f"tran {step:.3g} {stop:.6g} 0 {limit or step:.3g}"
    lines = [".control", "set num_threads=1", run] + measures("base")
    lines += ["set filetype=binary", f"write {name}.raw"]
    for index, (_, at, charge) in enumerate(kicks):
        lines += [_pulse(index, at, charge / (2 * KICK_EDGE)), run] + measures(str(index))
        lines.append(_pulse(index, at, 0.0))
    lines += ["rusage time traniter tranpoints", ".endc"]
    return "\n".join(lines)


def edge_times(log, edge, count, skip=()):
    """The edge time of the unkicked run and of each kicked run but those in skip (not a number there),
    from the signed crossings in the log, and the unkicked run's last crossing."""
    tags = ["base"] + [str(k) for k in range(count) if str(k) not in skip]
    names = [f"e{index}_{tag}" for tag in tags for index in range(len(edge))]
    found = spice.measures(log, names)
    for name, values in found.items():
        if len(values) != 1:
            raise BenchError(f"measure {name} was printed {len(values)} times")

    def total(tag):
        if tag in skip:
            return np.nan
        return sum(sign * found[f"e{index}_{tag}"][0] for index, (_, _, sign) in enumerate(edge))

    last = max(found[f"e{index}_base"][0] for index in range(len(edge)))
    return total("base"), np.array([total(str(k)) for k in range(count)]), last


def stopped_runs(log, count, stop):
    """Tags of the runs (base or the kick's index) that ended before the stop time. ngspice writes the
    reasons to its error stream, apart from the results, so the lines that a stopped run leaves are taken
    out, and any other error fails."""
    stopped = set()
    for tag in ["base"] + [str(k) for k in range(count)]:
        ends = re.findall(rf"(?m)^end_{tag}\s*=\s*([-+0-9.eE]+)", log)
        if len(ends) != 1:
            raise BenchError(f"run {tag} printed {len(ends)} end times, not one")
        if float(ends[0]) < stop * (1 - 1e-9):
            stopped.add(tag)
    leftovers = [r"timestep too small", r"simulation\(s\) aborted"]
    if "base" in stopped:
        leftovers += [r"incomplete or empty netlist", r"no \"\.plot\", \"\.print\""]
    leftovers += [rf"error: measure\s+e\d+_{tag}\b.*out of interval" for tag in stopped]
    rest = "\n".join(line for line in log.splitlines()
                     if not stopped or not any(re.search(pattern, line, re.I) for pattern in leftovers))
    if match := spice.FATAL.search(rest):
        raise BenchError(f"ngspice: '{match.group(0).strip()}'")
    return stopped


def code_bits(code):
    if not 0 <= int(code) < CODES:
        raise BenchError(f"DTC code {code} is outside 0 to {CODES - 1}")
    return [(int(code) >> bit) & 1 for bit in range(BITS)]


def _supplies():
    return ["Vdut vdd 0 {vdd}", "Vss vss 0 0", "Vload vdd_load 0 {vdd}"]


def _edge_gate(net, prefix):
    """Load a detector input inverter's output with the NAND edge gate behind it, its other input high as
    in lock (jt_pfd N5 to N8 or N23 to N26)."""
    return [f"* load {net} with the PFD's edge gate",
            f"Nload_{prefix}_n {prefix} {net} {prefix}_s vss nmos_lvt L=20n nfin=2",
            f"Nload_{prefix}_s {prefix}_s vdd_load vss vss nmos_lvt L=20n nfin=2",
            f"Nload_{prefix}_p {prefix} {net} vdd_load vdd_load pmos_lvt L=20n nfin=1",
            f"Nload_{prefix}_q {prefix} vdd_load vdd_load vdd_load pmos_lvt L=20n nfin=1",
            f"Cw_{prefix} {prefix} vss {{cwire}}", f"Cw_{prefix}_s {prefix}_s vss {{cwire}}"]


def reference_deck(corner, code):
    """The reference source, the DTC at code, the PFD's reference input inverter and the BBPD clock input."""
    lines = ["* edge noise: reference path", ".options method=trap", corner.includes.rstrip(), *_supplies(),
             "* drive one reference edge with 30 ps edges through 500 ohm",
             "Vref source vss PULSE(0 {vdd} 0.1n 30p 30p 3.97n 8n)", "Rref source ref 500",
             "Cw_ref ref vss {cwire}", "* hold the code bits through 500 ohm"]
    for bit, level in enumerate(code_bits(code)):
        lines += [f"Vc{bit} code{bit} vss {{{level}*vdd}}", f"Rc{bit} code{bit} c{bit} 500",
                  f"Cw_c{bit} c{bit} vss {{cwire}}"]
    lines += ["Xdtc ref c0 c1 c2 c3 c4 c5 c6 ref_d vdd vss jt_dtc",
              "* copy the PFD's reference input inverter (jt_pfd N1 and N2)",
              "Ncopy_pfd_n refb ref_d vss vss nmos_lvt L=20n nfin=2",
              "Ncopy_pfd_p refb ref_d vdd vdd pmos_lvt L=20n nfin=2",
              "Cw_refb refb vss {cwire}", *_edge_gate("refb", "ra"),
              "* load ref_d with the BBPD clock input (jt_bbpd N1 and N2)",
              "Nload_bb_n clkn ref_d vss vss nmos_lvt L=20n nfin=2",
              "Nload_bb_p clkn ref_d vdd_load vdd_load pmos_lvt L=20n nfin=2",
              "Cw_clkn clkn vss {cwire}"]
    return "\n".join(lines)


def reference_path(corner, code):
    """The reference path at code, to the falling edge of the PFD's refb."""
    bits = code_bits(code)
    text = reference_deck(corner, code)
    devices = subcircuit_devices(corner.netlist.read_text(), "jt_dtc", "xdtc",
                                 ["ref", "c0", "c1", "c2", "c3", "c4", "c5", "c6", "ref_d", "vdd", "vss"],
                                 "reference_path")
    devices += deck_devices(text, "pfd_reference_input")

    # Kick the switch plate of the largest bit that is on at each loaded node, and give its sensitivity to
    # the other plates that are on there. The bits have equal RC, so a kick drains from every plate that is
    # on in the same time. The plate of a bit that is off floats and passes its kick to the node whole.
    nodes, aliases = [Node("xdtc.x0", 2e-17, False, tail=1, offsets=NEAR)], []
    for stage in "abcd":
        node = f"xdtc.n{stage}"
        plates = [bit for bit in range(BITS) if any(d.drain == f"xdtc.m{stage}{bit}" for d in devices)]
        on = [bit for bit in plates if bits[bit]]
        nodes.append(Node(node, 5e-16, True))
        if on:
            nodes.append(Node(f"xdtc.m{stage}{max(on)}", 2e-16, True, node, offsets=NEAR))
        aliases += [(f"xdtc.m{stage}{bit}", f"xdtc.m{stage}{max(on)}" if bits[bit] else node)
                    for bit in plates if not (on and bit == max(on))]
        nodes.append(Node(f"xdtc.x{stage}", 2e-17, False, tail=1 if stage != "d" else 0, offsets=NEAR))
    nodes += [Node("ref_d", 1e-17, True), Node("refb", 3e-18, False)]
    edge = ((f"v(refb)={corner.vdd / 2:.6g}", False, 1),)
    governed = ("ref", "xdtc.x0", "xdtc.xa", "xdtc.xb", "xdtc.xc", "xdtc.xd", "ref_d")
    return EdgePath("reference", text, tuple(nodes), tuple(devices), edge, 0.1e-9, 3.9e-9, tuple(aliases),
                    governed)


def divider_deck(corner):
    """An oscillator stand-in, the retime flop with div rising between two clock edges, the PFD's divider
    input inverter and the BBPD data input."""
    period = 1 / CLOCK
    lines = ["* edge noise: divider retime", ".options method=trap", corner.includes.rstrip(), *_supplies(),
             f"* clock at {CLOCK / 1e9:g} GHz with 15 ps edges through 100 ohm and two inverters",
             f"Vosc osc vss PULSE(0 {{vdd}} 100p 15p 15p {(period / 2 - 15e-12) * 1e12:.6g}p {period * 1e12:.6g}p)",
             "Rosc osc ck0 100",
             "Nbuf1 ckm ck0 vdd_load vdd_load pmos_lvt L=20n nfin=4", "Nbuf2 ckm ck0 vss vss nmos_lvt L=20n nfin=4",
             "Nbuf3 ck ckm vdd_load vdd_load pmos_lvt L=20n nfin=4", "Nbuf4 ck ckm vss vss nmos_lvt L=20n nfin=4",
             "Cw_ck0 ck0 vss {cwire}", "Cw_ckm ckm vss {cwire}", "Cw_ck ck vss {cwire}",
             "* raise div through 500 ohm between the first and the second rising clock edge",
             f"Vdiv dsource vss PWL(0 0 {(100e-12 + period / 2) * 1e12:.6g}p 0 "
             f"{(130e-12 + period / 2) * 1e12:.6g}p {{vdd}})",
             "Rdiv dsource div 500", "Cw_div div vss {cwire}",
             "xretime div ck div_r vdd vss jt_retime",
             "* copy the PFD's divider input inverter (jt_pfd N3 and N4)",
             "Ncopy_pfd_n divb div_r vss vss nmos_lvt L=20n nfin=2",
             "Ncopy_pfd_p divb div_r vdd vdd pmos_lvt L=20n nfin=2",
             "Cw_divb divb vss {cwire}", *_edge_gate("divb", "da"),
             "* load div_r with the BBPD data input (jt_bbpd N9 and N10)",
             "Nload_bb_n dly1 div_r vss vss nmos_lvt L=20n nfin=2",
             "Nload_bb_p dly1 div_r vdd_load vdd_load pmos_lvt L=20n nfin=2",
             "Cw_dly1 dly1 vss {cwire}"]
    return "\n".join(lines)


def divider_path(corner):
    """The retime flop's clock-to-q path from the second rising clock edge to the falling edge of divb."""
    text = divider_deck(corner)
    devices = subcircuit_devices(corner.netlist.read_text(), "jt_retime", "xretime",
                                 ["div", "ck", "div_r", "vdd", "vss"], "divider_retime")
    devices += deck_devices(text, "pfd_divider_input")
    # The master is closed when the edge comes. Kicks on its mb moved the edge by under 3 fs at tt, as little
    # as the runs' numerical noise, so mb takes none.
    nodes = (Node("xretime.ckb", 3e-18, False), Node("xretime.ckt", 3e-18, True),
             Node("xretime.m", 3e-18, True, "xretime.ckt"),
             Node("xretime.s1", 3e-18, False, "xretime.qb"), Node("xretime.s2", 3e-18, False, "xretime.qb"),
             Node("xretime.k3", 3e-18, False, "xretime.qb"), Node("xretime.k4", 3e-18, False, "xretime.qb"),
             Node("xretime.qb", 3e-18, False), Node("div_r", 5e-18, True), Node("divb", 3e-18, False))
    start = 100e-12 + 1 / CLOCK
    edge = ((f"v(divb)={corner.vdd / 2:.6g}", False, 1),)
    governed = ("ck", "xretime.ckb", "xretime.ckt", "xretime.s2", "xretime.qb", "div_r", "divb")
    return EdgePath("divider", text, nodes, tuple(devices), edge, start, start + 1e-9, (), governed)


def bbpd_deck(corner, trim=BBPD_TRIM):
    """The BBPD with clock and data rising together, each from a bench inverter through 500 ohm, and loaded
    like the PFD inputs."""
    lines = ["* edge noise: bbpd inputs", ".options method=trap", corner.includes.rstrip(), *_supplies(),
             "* set the trim code"]
    lines += [f"Vos{bit} os{bit} vss {{{(trim >> bit) & 1}*vdd}}" for bit in range(4)]
    for net in ("clk", "d"):
        lines += [f"* drive {net} from a falling source through 500 ohm and an inverter",
                  f"V{net} {net}_source vss PWL(0 {{vdd}} 100p {{vdd}} 130p 0)",
                  f"R{net} {net}_source {net}_gate 500", f"Cw_{net}_gate {net}_gate vss {{cwire}}",
                  f"Nbench_{net}_n {net} {net}_gate vss vss nmos_lvt L=20n nfin=4",
                  f"Nbench_{net}_p {net} {net}_gate vdd_load vdd_load pmos_lvt L=20n nfin=4",
                  f"Cw_{net} {net} vss {{cwire}}",
                  f"Nload_pfd_{net}_n pfd_{net} {net} vss vss nmos_lvt L=20n nfin=2",
                  f"Nload_pfd_{net}_p pfd_{net} {net} vdd_load vdd_load pmos_lvt L=20n nfin=2",
                  f"Cw_pfd_{net} pfd_{net} vss {{cwire}}"]
    lines += ["xbbpd clk d os0 os1 os2 os3 q vdd vss jt_bbpd",
              "* hold the decision latch at q low for the operating point, which otherwise balances at mid-rail",
              "* at ff, where a nodeset alone leaves it",
              f".ic v(q)=0 v(xbbpd.qb)={corner.vdd:.6g}",
              "Nload_q_n q_load q vss vss nmos_lvt L=20n nfin=2",
              "Nload_q_p q_load q vdd_load vdd_load pmos_lvt L=20n nfin=2", "Cw_q_load q_load vss {cwire}"]
    return "\n".join(lines)


def bbpd_path(corner, trim=BBPD_TRIM):
    """The BBPD's clock buffer to the tail's gate and its data delay to the crossing of the input pair's
    gates, whose times differ by the detector's input-referred time error."""
    text = bbpd_deck(corner, trim)
    devices = subcircuit_devices(corner.netlist.read_text(), "jt_bbpd", "xbbpd",
                                 ["clk", "d", "os0", "os1", "os2", "os3", "q", "vdd", "vss"], "bbpd")
    # The trim and replica plates hang on falling nodes, which push the plate of a bit that is off below vss
    # and turn its switch on during the edge, so the largest bit that is on and the largest that is off
    # are kicked for all the bits of their kind. The replica holds bits 1 and 2 on, as at trim code 6.
    nodes, aliases = [Node("xbbpd.clkn", 3e-17, False, tail=1)], []
    for node, plate, bits in (("xbbpd.clkn", "xbbpd.trim", trim), ("xbbpd.dn", "xbbpd.replica", 6)):
        if node == "xbbpd.dn":
            nodes += [Node("xbbpd.clkp", 1e-17, True), Node("xbbpd.dly1", 5e-18, False, tail=1),
                      Node("xbbpd.dly2", 5e-18, True, tail=2), Node("xbbpd.dn", 3e-17, False, tail=1)]
        for state in (1, 0):
            kind = [bit for bit in range(4) if (bits >> bit) & 1 == state]
            if kind:
                nodes.append(Node(f"{plate}{max(kind)}", 3e-17, False, node))
                aliases += [(f"{plate}{bit}", f"{plate}{max(kind)}") for bit in kind if bit != max(kind)]
    nodes.append(Node("xbbpd.dp", 1e-17, True))
    edge = (("v(xbbpd.dp)=v(xbbpd.dn)", True, 1), (f"v(xbbpd.clkp)={corner.vdd / 2:.6g}", True, -1))
    governed = ("clk", "xbbpd.clkn", "xbbpd.clkp", "xbbpd.dly1", "xbbpd.dly2", "xbbpd.dn", "xbbpd.dp")
    return EdgePath("bbpd", text, tuple(nodes), tuple(devices), edge, 0.1e-9, 1e-9, tuple(aliases), governed)


# Running the kicks

def governor(path, step):
    """Lines that bound the time step to step while a governed net of the path moves, and to COARSE
    elsewhere."""
    if not path.governed:
        return ""
    nets = list(path.governed) + [path.governed[-1]] * (7 - len(path.governed))
    shares = " ".join(f"share{index}={SHARE:g}" for index in range(1, 8))
    return (f".control\npre_osdi {spice.GOVERNOR.stem}.osdi\n.endc\n"
            f"ngovernor {' '.join(nets)} vss step_governor_model\n"
            f".model step_governor_model step_governor supply={{vdd}} fine={step:.6g} coarse={COARSE:.6g} "
            f"{shares}\n")


def _deck(path, kicks, name, stop, step, start=()):
    nodeset = "".join(f".nodeset v({net})={value:.9g}\n" for net, value in start)
    limit = COARSE if path.governed else step
    title, _, body = path.deck.partition("\n")
    return (f"{title}\n{governor(path, step)}{body}\n{_kick_sources(kicks)}\n{nodeset}"
            f"{control(kicks, stop, path.edge, name, step, limit)}\n.end\n")


def nodesets(waves):
    """The probe's operating point as nodesets, which spare every kicked run ngspice's gmin stepping."""
    return [(name[2:-1], float(values[0])) for name, values in waves.items()
            if name.startswith("v(") and "#" not in name]


def _run_chunk(corner, folder, path, kicks, name, stop, start=(), steps=None):
    """Shifts of the edge for a chunk of kicks in one ngspice process, its unkicked edge and last crossing.
    Runs that stop with a time step too small run again as a chunk of their own at the next finer limit."""
    folder, steps = Path(folder), steps or STEPS
    try:
        log = spice.run(_deck(path, kicks, name, stop, steps[0], start), folder, name)
    except BenchError:
        log_file = folder / f"{name}.log"
        log = log_file.read_text() if log_file.is_file() else ""
        if "end_base" not in log:
            raise
    stopped = stopped_runs(log, len(kicks), stop)
    if stopped:
        if len(steps) == 1:
            raise BenchError(f"{len(stopped)} runs of {name} stopped with a time step too small at the finest limit")
        if "base" in stopped:
            spice.progress(f"edge noise: {name} stopped unkicked with a time step too small, running again "
                           f"at {steps[1] * 1e12:g} ps")
            return _run_chunk(corner, folder, path, kicks, f"{name}_fine", stop, start, steps[1:])
    base, edges, last = edge_times(log, path.edge, len(kicks), stopped)
    shifts = edges - base
    if stopped:
        again = sorted(int(tag) for tag in stopped)
        spice.progress(f"edge noise: {len(again)} runs of {name} stopped with a time step too small, running "
                       f"them again at {steps[1] * 1e12:g} ps")
        shifts[again] = _run_chunk(corner, folder, path, [kicks[k] for k in again], f"{name}_fine", stop, start,
                                   steps[1:])[0]
    return shifts, base, last


def probe(corner, folder, path):
    """The unkicked waveforms of a path, its edge time and the time of its last crossing."""
    name = f"{path.name}_probe"
    _, base, last = _run_chunk(corner, folder, path, [], name, path.limit)
    return spice.read_raw(Path(folder) / f"{name}.raw"), base, last


def plan(path, waves, vdd, edge):
    """Kick times of every node of the path, each as an array."""
    times = {}
    leaders = [node for node in path.nodes if not node.follows]
    for node in path.nodes:
        following = edge
        if not node.follows:
            index = leaders.index(node)
            if index + 1 < len(leaders):
                following = crossing(waves["time"], waves[f"v({leaders[index + 1].net})"], vdd / 2,
                                     leaders[index + 1].rising, path.start)
        times[node.net] = kick_times(node, waves, vdd, path.start, following)
    return times


def sensitivity_of(corner, folder, path, times, last, start=(), scale=1.0):
    """Shifts and sensitivities (s/C) of the path's edge for each node at its kick times, and the unkicked
    waveforms that share the kicks' breakpoints. Chunks of kicks run side by side."""
    kicks = [(node.net, float(at), node.charge * scale) for node in path.nodes for at in times[node.net]]
    chunks = [kicks[first:first + CHUNK] for first in range(0, len(kicks), CHUNK)]
    stop = float(on_grid(last + MARGIN))
    names = [f"{path.name}_kick{index:02d}" + ("" if scale == 1 else f"_x{scale:g}") for index in range(len(chunks))]
    with concurrent.futures.ThreadPoolExecutor(spice.workers()) as pool:
        futures = [pool.submit(_run_chunk, corner, folder, path, chunk, name, stop, start)
                   for chunk, name in zip(chunks, names)]
        results = [future.result() for future in futures]
    shifts = np.concatenate([chunk_shifts for chunk_shifts, _, _ in results])
    spread = max(base for _, base, _ in results) - min(base for _, base, _ in results)
    if spread > BASE_SPREAD:
        raise BenchError(f"the unkicked {path.name} edge moves by {spread * 1e15:.1f} fs between chunks, which "
                         f"differ only in the breakpoints of their kicks")
    waves = spice.read_raw(Path(folder) / f"{names[0]}.raw")
    found = {}
    for node in path.nodes:
        pick = [index for index, (net, _, _) in enumerate(kicks) if net == node.net]
        found[node.net] = (np.array([kicks[k][1] for k in pick]), shifts[pick],
                           shifts[pick] / np.array([kicks[k][2] for k in pick]))
    return found, waves


# Device noise along the edge

def _voltage(waves, net, times):
    key = f"v({net})"
    if key not in waves:
        raise BenchError(f"the run wrote no voltage of net {net}")
    return np.interp(times, waves["time"], waves[key])


def device_terms(corner, folder, path, found, waves):
    """White variance (s^2) and flicker coefficient (s^2) of each device whose drain or source is kicked or
    takes a kicked net's sensitivity."""
    sources = {net: net for net in found} | dict(path.aliases)
    chosen, samples = [], []
    for device in path.devices:
        nets = [sources[net] for net in (device.drain, device.source) if net in sources]
        if not nets:
            continue
        times = np.unique(np.concatenate([found[net][0] for net in nets]))
        chosen.append((device, times))
        for at in times:
            voltages = [float(_voltage(waves, net, at)) for net in (device.drain, device.gate, device.source,
                                                                    device.bulk)]
            samples.append(device_noise.Device(device.model, device.length, device.fins, *voltages))
    spectra = device_noise.channel_noise(corner, Path(folder) / f"{path.name}_noise", samples, FREQUENCIES)
    terms, first = [], 0
    for device, times in chosen:
        parts = [device_noise.split(FREQUENCIES, spectrum) for spectrum in spectra[first:first + times.size]]
        first += times.size
        white, flicker = (np.array(values) for values in zip(*parts))

        def h(net):
            if net not in sources:
                return np.zeros(times.size)
            kicks, _, sensitivity = found[sources[net]]
            return sample_sensitivity(times, kicks, sensitivity)

        response = h(device.source) - h(device.drain)
        decay = decay_time(times, response)
        terms.append((device, white_variance(times, response, white, decay),
                      flicker_coefficient(times, response, flicker, decay)))
    return terms


def _check_shifts(path, found):
    for net, (times, shifts, _) in found.items():
        if np.max(np.abs(shifts)) > MAX_SHIFT:
            raise BenchError(f"a kick on {net} moved the {path.name} edge by {np.max(np.abs(shifts)) * 1e12:.2f} ps, "
                             f"over the {MAX_SHIFT * 1e12:g} ps of the linear range")


def _prepare(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.compile_governor(folder)
    return folder


def path_noise(corner, folder, path):
    """Device terms of one path, and the shifts and sensitivities of its nodes, which are also written to
    the folder as a table."""
    folder = _prepare(folder)
    waves, _, last = probe(corner, folder, path)
    times = plan(path, waves, corner.vdd, last)
    count = sum(len(value) for value in times.values())
    spice.progress(f"edge noise at {corner.name}: {path.name} path, {count} kicks on {len(times)} nodes")
    found, waves = sensitivity_of(corner, folder, path, times, last, nodesets(waves))
    _check_shifts(path, found)
    lines = [f"# generated by jabtick.benches.edge_noise at corner {corner.name}: {path.name} path",
             "# net kick_time_s charge_c shift_s sensitivity_s_per_c"]
    charges = {node.net: node.charge for node in path.nodes}
    for net, (kicks, shifts, sensitivity) in found.items():
        lines += [f"{net} {at:.6e} {charges[net]:.3e} {shift:.6e} {value:.6e}"
                  for at, shift, value in zip(kicks, shifts, sensitivity)]
    (folder / f"{path.name}_sensitivity.txt").write_text("\n".join(lines) + "\n")
    return device_terms(corner, folder, path, found, waves), found


def totals(terms):
    """White variance and flicker coefficient (s^2) of each group of device terms."""
    groups = {}
    for device, white, flicker in terms:
        total = groups.setdefault(device.group, [0.0, 0.0])
        total[0] += white
        total[1] += flicker
    return {group: tuple(values) for group, values in groups.items()}


def sources(terms, bench):
    """Sources at the PFD from device terms, each group's edges independent from one edge to the next."""
    return [Source(group, PFD, 2 * white / REFERENCE, flicker, bench)
            for group, (white, flicker) in totals(terms).items()]


def bbpd_sigma(terms):
    """The BBPD's input-referred time noise (s rms) from its white terms."""
    if not terms:
        raise BenchError("the BBPD has no device terms")
    return float(np.sqrt(sum(white for _, white, _ in terms)))


def measure(corner, folder, code):
    """Edge noise sources at the PFD for the DTC at code, and the BBPD's input-referred time noise (s rms).

    ngspice's devices are silent in transient, so every figure is an estimate from the edges' impulse
    sensitivities to charge kicks and the devices' channel noise from .noise at the bias points along
    the edges."""
    folder = Path(folder)
    reference, _ = path_noise(corner, folder / f"reference_{int(code)}", reference_path(corner, code))
    divider, _ = path_noise(corner, folder / "divider", divider_path(corner))
    bbpd, _ = path_noise(corner, folder / "bbpd", bbpd_path(corner))
    return sources(reference + divider, f"edge_noise at {corner.name}, DTC code {int(code)}"), bbpd_sigma(bbpd)


def check_linearity(corner, folder, path, ratio=2.0):
    """Largest departure from proportion of the shifts at ratio times the kick charges, against the largest
    shift, over the path's kicks."""
    folder = _prepare(folder)
    waves, _, last = probe(corner, folder, path)
    times = plan(path, waves, corner.vdd, last)
    start = nodesets(waves)
    small, _ = sensitivity_of(corner, folder, path, times, last, start)
    large, _ = sensitivity_of(corner, folder, path, times, last, start, scale=ratio)
    return linearity(np.concatenate([small[net][1] for net in small]),
                     np.concatenate([large[net][1] for net in small]), ratio)


def main():
    corner = from_environment()
    arguments = sys.argv[1:]
    linear = "--linearity" in arguments
    codes = [int(argument) for argument in arguments if argument != "--linearity"] or [0, 64, 127]
    for code in codes:
        code_bits(code)
    folder = corner.folder / "edge_noise"

    # Run the paths that do not depend on the code once
    started = spice.cpu_seconds()
    divider, _ = path_noise(corner, folder / "divider", divider_path(corner))
    bbpd, _ = path_noise(corner, folder / "bbpd", bbpd_path(corner))
    shared = spice.cpu_seconds() - started
    spice.progress(f"edge noise at {corner.name}: divider and BBPD paths in {shared:.1f} s of CPU")
    sigma = bbpd_sigma(bbpd)
    for group, (white, flicker) in totals(divider).items():
        spice.report(f"{group}_sigma_fs", np.sqrt(white) * 1e15)
        spice.report(f"{group}_flicker_s2", flicker)
    spice.report("bbpd_sigma_fs", sigma * 1e15)
    spice.report("bbpd_flicker_s2", sum(flicker for _, _, flicker in bbpd))

    # Run the reference path at each code
    for code in codes:
        started = spice.cpu_seconds()
        reference, _ = path_noise(corner, folder / f"reference_{code}", reference_path(corner, code))
        spent = spice.cpu_seconds() - started
        spice.progress(f"edge noise at {corner.name}, code {code}: reference path in {spent:.1f} s of CPU, "
                       f"{spent + shared:.1f} s for a whole call")
        for group, (white, flicker) in totals(reference).items():
            spice.report(f"{group}_sigma_fs_code{code}", np.sqrt(white) * 1e15)
            spice.report(f"{group}_flicker_s2_code{code}", flicker)
        spice.report(f"call_cpu_s_code{code}", spent + shared)

    # Check that the shifts scale with the kicks
    if linear:
        paths = [reference_path(corner, codes[-1]), divider_path(corner), bbpd_path(corner)]
        for path in paths:
            departure = check_linearity(corner, folder / f"linearity_{path.name}", path)
            spice.progress(f"edge noise at {corner.name}: {path.name} shifts at twice the kicks depart from "
                           f"twice by {departure * 100:.1f}% of the largest shift")
            spice.report(f"{path.name}_linearity_pct", departure * 100)


if __name__ == "__main__":
    spice.bench_main(main, "edge_noise")
