"""DTC code timing bench."""

import concurrent.futures
import dataclasses
import math
import re
import shutil
from pathlib import Path

import numpy as np

from jabtick import cosim, measure, spice
from jabtick.benches import dtc, loop
from jabtick.corner import BenchError, from_environment

DECK = spice.ROOT / "bench" / "code_timing.sp"
SDC = spice.ROOT / "flow" / "jt_logic.sdc"
PORT = "code"
REFERENCE = 250e6

# N.f of each case as (integer, fraction word). At N.f = 22.5 the code alternates between one and half an
# oscillator period, and just above 23.0 the falling edge of div_r leaves the code the least time before
# the reference edge enters the DTC.
CASES = {"n22_32768": (22, 32768), "n23_1024": (23, 1024)}

# The supply ramps for 50 ps and reset ends at 320 ps, and the divider clears its power-up state within
# one output period, so the prelude takes the first rising div_r edge after this time.
SETTLED = 1e-9

# Leave out the first reference edge, which meets a DTC that has rested since the supply ramp.
LEFT_OUT = 1
JUDGED = 16

# The reference crosses vdd/2 at the DTC's input this long after its source starts to rise: half the
# 20 ps edge and the 1 kohm into the input buffer's gates.
ENTRY_LAG = 12e-12

# The run ends this long after the latest output edge that the table allows for the last judged edge.
TAIL = 0.3e-9

# Step limits (fine, coarse), each after the one before stops with a time step too small, with trap damped to
# xmu 0.4 as in the mmd bench. The fine limit holds while the step governor sees div_r, nd or ref_d move.
# Flat limits of 5 ps at ss and 3 ps at ff stopped where ref_d rose beside div_r. A 5 ps coarse limit stopped
# in the divider's first output period at tt (2.5 ns) and ff (2.8 ns), and a flat 4 ps at ff (6.5 ns), so
# those corners finish at the second or third limits.
STEPS = ((2e-12, 5e-12), (2e-12, 4e-12), (2e-12, 3e-12), (1e-12, 2e-12))

# Nets that the step governor senses, with the share of vdd that opens each window. Runs stopped where ref_d
# rose beside div_r, so the window on nd opens early, as in the loop bench, to have the fine step in place
# before ref_d switches. The governor's other inputs are tied to vss.
GOVERNED = (("div_r", 0.3), ("xdtc.nd", 0.1), ("ref_d", 0.3))
TABLE_GOVERNED = (("xdtc.nd", 0.1), ("out", 0.3))
GOVERNOR_INPUTS = 7

# A code bit at the logic's port that crosses vdd/2 this close to a reference edge makes the code meant for
# that edge ambiguous.
GUARD = 10e-12

SAVED = ("v(ref)", "v(ref_d)", "v(div_r)") + tuple(f"v(port{bit})" for bit in range(dtc.BITS)) \
    + tuple(f"v(c{bit})" for bit in range(dtc.BITS))

# The static table drives the reference and loads the DTC's output as the bench does, because a 30 ps edge
# through 500 ohm, as in the dtc bench, gave 1.6 to 1.8 ps more delay at every corner (0.8 LSB at ff).
# Its code sources change each bit 0.3 ns before the rising edge of the reference, as in the dtc bench.
TABLE_DECK = """* jabtick code timing: static DTC delays
{includes}{governor}
* supply the DTC
vdut vdd 0 {{vdd}}
vground vss 0 0

* drive the reference at 250 MHz with 20 ps edges through 1 kohm
vref ref_source vss pulse(0 {{vdd}} {first:.6g} 20p 20p {width:.6g} {period:.6g})
rref ref_source ref 1k
cw_ref ref vss {{cwire}}

* drive the code bits through 500 ohm
{code_drive}

* place the DTC
xdtc ref c0 c1 c2 c3 c4 c5 c6 out vdd vss jt_dtc

* load out with the PFD reference input and the BBPD clock
npfd_ref_p pfd_ref out vdd vdd pmos_lvt L=20n nfin=2
npfd_ref_n pfd_ref out vss vss nmos_lvt L=20n nfin=2
nbbpd_ref_p bbpd_ref out vdd vdd pmos_lvt L=20n nfin=4
nbbpd_ref_n bbpd_ref out vss vss nmos_lvt L=20n nfin=4
cw_pfd_ref pfd_ref vss {{cwire}}
cw_bbpd_ref bbpd_ref vss {{cwire}}

* set the code of each period
{sources}

.options method=trap xmu=0.4 rshunt=1e12
.control
tran 1p {stop:.6g} 0 {coarse:.6g}
rusage all
set filetype=binary
write {name}.raw v(ref) v(out) i(vdut)
.endc
.end
"""


@dataclasses.dataclass(frozen=True)
class Constraint:
    """The output delay on the code's ports and the clock that it names, in seconds."""
    clock: str
    period: float
    rise: float
    fall: float
    output_delay: float
    clock_fall: bool


# Constraints

def _words(line):
    """The words of an SDC command, with each braced or bracketed group kept whole."""
    words, depth, current = [], 0, ""
    for character in line:
        if character in "{[":
            depth += 1
        elif character in "}]":
            depth -= 1
            if depth < 0:
                raise BenchError(f"unbalanced brackets in '{line}'")
        if character.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if depth != 0:
        raise BenchError(f"unbalanced brackets in '{line}'")
    return words + ([current] if current else [])


def _commands(text):
    """Every command of an SDC text as a list of words, comments dropped and continued lines joined."""
    joined = re.sub(r"\\\n", " ", text)
    commands = []
    for line in joined.splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            commands.append(_words(line))
    return commands


def _number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise BenchError(f"'{word}' is not a number in '{' '.join(line)}'") from None
    if not math.isfinite(value):
        raise BenchError(f"'{word}' is not a finite number in '{' '.join(line)}'")
    return value


def _ports(word):
    """Port names of a [get_ports ...] word, or None for any other object."""
    match = re.fullmatch(r"\[\s*get_ports\s+(.*)\]", word, re.S)
    if not match:
        return None
    return match.group(1).replace("{", " ").replace("}", " ").split()


def _clocks(commands):
    """Period, rise and fall (in ps) of every clock that create_clock defines, by name."""
    clocks = {}
    for words in commands:
        if words[0] != "create_clock":
            continue
        options, index, name, objects = {}, 1, None, []
        while index < len(words):
            word = words[index]
            if word in ("-name", "-period", "-waveform"):
                if index + 1 >= len(words):
                    raise BenchError(f"{word} has no value in '{' '.join(words)}'")
                options[word] = words[index + 1]
                index += 2
            elif word == "-add":
                index += 1
            elif word.startswith("-"):
                raise BenchError(f"cannot read option {word} of '{' '.join(words)}'")
            else:
                objects.append(word)
                index += 1
        if "-name" in options:
            name = options["-name"]
        elif len(objects) == 1 and (ports := _ports(objects[0])) and len(ports) == 1:
            name = ports[0]
        if name is None or "-period" not in options:
            raise BenchError(f"cannot read the clock of '{' '.join(words)}'")
        period = _number(options["-period"], words)
        edges = [0.0, period / 2]
        if "-waveform" in options:
            edges = [_number(edge, words) for edge in options["-waveform"].strip("{}").split()]
        if not period > 0 or len(edges) != 2 or not 0 <= edges[0] < edges[1] < edges[0] + period:
            raise BenchError(f"cannot read the period and waveform of '{' '.join(words)}'")
        clocks[name] = (period, edges[0], edges[1])
    return clocks


def read_constraint(text, port=PORT):
    """The setup output delay on the port's bits and its clock, from an SDC text in ps.

    Only the port's set_output_delay line (one, or one with -max) is taken, and -min lines, which bound
    hold, are skipped. A missing or unreadable line fails.
    """
    commands = _commands(text)
    found = []
    for words in commands:
        if words[0] != "set_output_delay":
            continue
        values, flags, clock, objects, index = [], set(), None, [], 1
        while index < len(words):
            word = words[index]
            if word == "-clock":
                if index + 1 >= len(words):
                    raise BenchError(f"-clock has no value in '{' '.join(words)}'")
                clock = words[index + 1]
                index += 2
                continue
            if word in ("-clock_fall", "-max", "-min", "-add_delay"):
                flags.add(word)
            elif word.startswith("[") or word.startswith("{"):
                objects.append(word)
            elif word.startswith("-") and not re.fullmatch(r"-[0-9.]+(e[-+]?\d+)?", word):
                raise BenchError(f"cannot read option {word} of '{' '.join(words)}'")
            else:
                values.append(word)
            index += 1
        names = [name for word in objects for name in (_ports(word) or [])]
        if not any(re.fullmatch(rf"{re.escape(port)}(\[[^\]]*\])?", name) for name in names):
            continue
        if "-min" in flags and "-max" not in flags:
            continue
        if len(values) != 1 or clock is None:
            raise BenchError(f"cannot read the delay and clock of '{' '.join(words)}'")
        found.append((_number(values[0], words), clock, "-clock_fall" in flags, words))
    if not found:
        raise BenchError(f"no set_output_delay names the {port} ports")
    if len(found) > 1:
        raise BenchError(f"{len(found)} set_output_delay lines name the {port} ports, so the bench cannot tell which holds")
    delay, clock, clock_fall, words = found[0]
    clocks = _clocks(commands)
    if clock not in clocks:
        raise BenchError(f"the clock {clock} of '{' '.join(words)}' is not defined by create_clock")
    period, rise, fall = clocks[clock]
    return Constraint(clock, period * 1e-12, rise * 1e-12, fall * 1e-12, delay * 1e-12, clock_fall)


def latest_arrival(constraint):
    """Latest time after the clock edge that the constraint names, on which jt_accum changes the code, at
    which the code may leave the logic: the next such edge, one period later, less the output delay."""
    latest = constraint.period - constraint.output_delay
    if not latest > 0:
        edge = "falling" if constraint.clock_fall else "rising"
        raise BenchError(f"an output delay of {constraint.output_delay * 1e12:g} ps on the {edge} edge of "
                         f"{constraint.clock} leaves the code no time after that edge")
    return latest


def code_delay(path=SDC):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    constraint = read_constraint(path.read_text())
    return constraint, latest_arrival(constraint)


# Judging

def late_edges(delays, codes, table, lsb):
    """Edges whose delay departs from the table's delay for their code by more than one LSB, and every
    departure. A delay that is not a number (no output edge) counts as late."""
    delays = np.asarray(delays, float)
    codes = np.asarray(codes)
    table = np.asarray(table, float)
    if delays.ndim != 1 or delays.shape != codes.shape or delays.size == 0:
        raise BenchError(f"{delays.size} delays for {codes.size} codes")
    if not lsb > 0:
        raise BenchError(f"an LSB of {lsb:g} s")
    if table.shape != (dtc.CODES,):
        raise BenchError(f"a table of {table.size} codes, not {dtc.CODES}")
    if np.any((codes < 0) | (codes >= dtc.CODES)) or np.any(codes != np.round(codes)):
        raise BenchError("a code lies outside 0 to 127")
    codes = codes.astype(int)
    expected = table[codes]
    if not np.all(np.isfinite(expected)):
        missing = sorted(set(codes[~np.isfinite(expected)].tolist()))
        raise BenchError(f"the table holds no delay for codes {missing}")
    departures = delays - expected
    late = ~np.isfinite(departures) | (np.abs(departures) > lsb)
    return int(np.count_nonzero(late)), departures


def port_codes(time, bits, vdd, moments, guard=GUARD):
    """The code at the logic's port at each moment, from its seven bit waveforms, least significant first.
    A bit that crosses vdd/2 within guard of a moment fails."""
    time = np.asarray(time, float)
    moments = np.asarray(moments, float)
    codes = np.zeros(moments.size, int)
    for bit, wave in enumerate(bits):
        wave = np.asarray(wave, float)
        changes = np.concatenate([measure.crossings(time, wave, vdd / 2, rising) for rising in (True, False)])
        if changes.size:
            near = np.min(np.abs(moments[:, None] - changes[None, :]), axis=1) < guard
            if np.any(near):
                edge = int(np.flatnonzero(near)[0])
                raise BenchError(f"code bit {bit} changes at the logic's port within {guard * 1e12:g} ps of "
                                 f"reference edge {edge}")
        codes |= (np.interp(moments, time, wave) > vdd / 2).astype(int) << bit
    return codes


def edge_delays(time, ref, ref_d, vdd, entries, stop):
    """Delay from each entry (ref rising through vdd/2) to the first rise of ref_d after it and before the
    next entry or stop, nan where ref_d does not rise."""
    outputs = dtc.rising_crossings(time, ref_d, vdd / 2)
    closes = np.append(np.asarray(entries[1:], float), stop)
    delays = []
    for entry, end in zip(entries, closes):
        inside = outputs[(outputs > entry) & (outputs < end)]
        delays.append(inside[0] - entry if inside.size else np.nan)
    return np.array(delays)


# Runs

def governor_lines(fine, nets):
    """The step governor's instance and model, which holds the step to fine while any of the nets moves."""
    if not 0 < len(nets) <= GOVERNOR_INPUTS:
        raise BenchError(f"the step governor senses 1 to {GOVERNOR_INPUTS} nets, not {len(nets)}")
    names = " ".join([net for net, _ in nets] + ["vss"] * (GOVERNOR_INPUTS - len(nets)))
    shares = " ".join(f"share{index}={share:g}" for index, (_, share) in enumerate(nets, 1))
    return (f".control\npre_osdi {spice.GOVERNOR.stem}.osdi\n.endc\n"
            f"* bound the time step while the DTC's output or div_r moves\n"
            f"ngovernor {names} vss step_governor_model\n"
            f".model step_governor_model step_governor supply={{vdd}} fine={fine:.6g} coarse={{max_step}} {shares}\n")


def deck(corner, parameters, limits):
    """The bench deck at the step limits (fine, coarse)."""
    if not DECK.is_file():
        raise BenchError(f"{DECK} does not exist")
    fine, coarse = limits
    title, _, body = DECK.read_text().partition("\n")
    values = " ".join(f"{name}={value:.9g}" for name, value in {**parameters, "max_step": coarse}.items())
    governor = governor_lines(fine, GOVERNED) if fine < coarse else ""
    return f"{title}\n{corner.includes}.param {values}\n{governor}{body}\n.end\n"


def describe(limits):
    fine, coarse = limits
    if fine < coarse:
        return f"{fine * 1e12:g} ps at the edges of the DTC's output and div_r and {coarse * 1e12:g} ps elsewhere"
    return f"{coarse * 1e12:g} ps"


def run_ladder(decks, folder, name, first):
    """Run the decks of STEPS[first:] in turn while ngspice stops with a time step too small, each with its own
    log, and return the log and the index in STEPS of the run that finished."""
    folder = Path(folder)
    for index, text in enumerate(decks, first):
        try:
            return spice.run(text, folder, f"{name}_{index}"), index
        except BenchError:
            log = folder / f"{name}_{index}.log"
            stopped = re.search(r"timestep too small; time = ([-+0-9.eE]+)", log.read_text(errors="replace"), re.I) \
                if log.is_file() else None
            if stopped is None or index + 1 == first + len(decks):
                raise
            spice.progress(f"{folder.parent.name} {folder.name} {name}: time step too small at "
                           f"{float(stopped.group(1)) * 1e9:.3f} ns "
                           f"with {describe(STEPS[index])}, running again with {describe(STEPS[index + 1])}")
    raise BenchError(f"no deck to run in {folder}")


def simulate(corner, folder, parameters, first=0):
    """Run the bench deck in folder down the step limits from STEPS[first], and return its vectors and the
    index of the limits that it finished at."""
    folder = Path(folder)
    spice.compile_governor(folder)
    decks = [deck(corner, parameters, limits) for limits in STEPS[first:]]
    log, index = run_ladder(decks, folder, "code_timing", first)
    seconds, steps = cosim.run_statistics(log)
    waves = spice.read_raw(folder / "code_timing.raw")
    spice.progress(f"{folder.parent.name} {folder.name}: {steps} steps, {seconds:.0f} s of CPU to "
                   f"{waves['time'][-1] * 1e9:.1f} ns at {describe(STEPS[index])}")
    missing = [name for name in SAVED if name not in waves]
    if missing:
        raise BenchError(f"the run in {folder} saved no {', '.join(missing)}")
    return waves, index


def table_deck(corner, periods, stop, name, limits):
    fine, coarse = limits
    drive = "\n".join(f"rc{bit} code{bit} c{bit} 500\ncw_c{bit} c{bit} vss {{cwire}}" for bit in range(dtc.BITS))
    sources = "\n".join(dtc.bit_source(bit, periods, corner.vdd) for bit in range(dtc.BITS))
    governor = ""
    if fine < coarse:
        governor = f".param max_step={coarse:.6g}\n" + governor_lines(fine, TABLE_GOVERNED)
    return TABLE_DECK.format(includes=corner.includes, governor=governor, first=dtc.FIRST_EDGE,
                             width=dtc.PERIOD / 2 - 20e-12, period=dtc.PERIOD, code_drive=drive, sources=sources,
                             stop=stop, coarse=coarse, name=name)


def static_delays(corner, folder, codes, first=0):
    """Static delay of each code, in transients of up to dtc.PART codes run side by side, each code held for a
    reference period after dtc.LEAD periods of the first, at STEPS[first] or finer."""
    codes = dtc.check_codes(codes)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parts = []
    for index, start in enumerate(range(0, len(codes), dtc.PART)):
        periods = dtc.schedule(codes[start:start + dtc.PART])
        parts.append((f"table{index}", periods, dtc.stop_time(len(periods))))
    spice.compile_governor(folder)
    jobs = [([table_deck(corner, periods, stop, name, limits) for limits in STEPS[first:]], folder, name)
            for name, periods, stop in parts]
    results = spice.run_many(jobs, runner=lambda decks, where, name: run_ladder(decks, where, name, first))
    delays = []
    for (name, periods, stop), _ in zip(parts, results):
        waves = spice.read_raw(folder / f"{name}.raw")
        found, _ = dtc.read_sweep(waves, corner.vdd, periods, stop, power=())
        delays.append(found[dtc.LEAD:])
    delays = np.concatenate(delays)
    if delays.shape != (len(codes),) or not np.all(np.isfinite(delays)):
        raise BenchError(f"the static sweep gave {delays.size} delays for {len(codes)} codes")
    return delays, max(index for _, index in results)


def ends(corner, folder):
    """Static delays of codes 0 and 127, and the LSB as their mean step."""
    (first, last), _ = static_delays(corner, folder, [0, dtc.CODES - 1])
    lsb = (last - first) / (dtc.CODES - 1)
    if not lsb > 0:
        raise BenchError(f"code 127 reads {last * 1e12:.1f} ps against {first * 1e12:.1f} ps at code 0")
    return float(first), float(last), float(lsb)


def train_tail(table_ends, lsb, frequency):
    """Time from the last reference edge to the end of the run: the delay of a code one oscillator period
    and a tenth of an LSB above code 0, with 5% to spare, and TAIL."""
    return table_ends[0] + (lsb * 1.1 + 1 / frequency) * 1.05 + TAIL


def prelude(corner, folder, frequency, delay, integer, first):
    """The first rising div_r edge after SETTLED and the code at the logic's port at that edge, from a run
    with the reference held low, and the index of the step limits that the run finished at."""
    stop = SETTLED + (integer + 1) / frequency + 0.2e-9
    waves, index = simulate(corner, folder, {"fck": frequency, "reference_delay": 1.0, "code_delay": delay,
                                             "stop_time": stop}, first)
    time = waves["time"]
    edges = measure.crossings(time, waves["v(div_r)"], corner.vdd / 2)
    edges = edges[edges > SETTLED]
    if edges.size == 0:
        raise BenchError(f"the divider gave no edge between {SETTLED * 1e9:g} and {stop * 1e9:.2f} ns")
    bits = [waves[f"v(port{bit})"] for bit in range(dtc.BITS)]
    return float(edges[0]), int(port_codes(time, bits, corner.vdd, edges[:1])[0]), index


def placement(divider_edge, code, table_ends):
    """Time at which the first reference edge reaches the DTC's input.

    With an ideal clock at N.f x 250 MHz the code moves each reference edge with its divider edge, so a
    reference edge that met the prelude's divider edge in lock, one DTC delay at its code before it, places
    every later one. The train starts one period after that edge. The delay at the code comes from the
    straight line through codes 0 and 127.
    """
    low, high = table_ends
    return divider_edge - (low + (high - low) * code / (dtc.CODES - 1)) + 1 / REFERENCE


def run_case(corner, folder, name, frequency, delay, library, table_ends, lsb):
    """Prelude and run of one case. Returns the judged edges' entry times, codes and delays, with the run's
    vectors and the index of its step limits.

    The run takes the prelude's step limits, so that its divider repeats the prelude's. When the run needs
    finer limits, the prelude runs again at them.
    """
    integer = CASES[name][0]
    folder = Path(folder)
    edges = LEFT_OUT + JUDGED
    first = 0
    while True:
        prelude_folder = folder / "prelude"
        prelude_folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(library, prelude_folder / "jt_loop_cosim.so")
        found, code, first = prelude(corner, prelude_folder, frequency, delay, integer, first)
        entry = placement(found, code, table_ends)
        spice.progress(f"{name}: first divider edge {found * 1e9:.4f} ns at code {code}, first reference edge at "
                       f"the DTC {entry * 1e9:.4f} ns")

        # run the reference through the judged edges
        run_folder = folder / "run"
        run_folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(library, run_folder / "jt_loop_cosim.so")
        stop = entry + (edges - 1) / REFERENCE + train_tail(table_ends, lsb, frequency)
        waves, index = simulate(corner, run_folder, {"fck": frequency, "reference_delay": entry - ENTRY_LAG,
                                                     "code_delay": delay, "stop_time": stop}, first)
        if index == first:
            break
        first = index

    # The divider must repeat the prelude's edge, or the reference is misplaced.
    time = waves["time"]
    divider = measure.crossings(time, waves["v(div_r)"], corner.vdd / 2)
    if divider.size == 0 or np.min(np.abs(divider - found)) > 1e-12:
        raise BenchError(f"{name}: the run has no divider edge within 1 ps of the prelude's at {found * 1e9:.4f} ns")
    entries = dtc.rising_crossings(time, waves["v(ref)"], corner.vdd / 2)
    if entries.size != edges:
        raise BenchError(f"{name}: {entries.size} reference edges reached the DTC, not {edges}")

    judged = entries[LEFT_OUT:]
    bits = [waves[f"v(port{bit})"] for bit in range(dtc.BITS)]
    codes = port_codes(time, bits, corner.vdd, judged)
    delays = edge_delays(time, waves["v(ref)"], waves["v(ref_d)"], corner.vdd, entries, time[-1])[LEFT_OUT:]
    return {"entries": judged, "codes": codes, "delays": delays, "waves": waves, "divider": divider,
            "limits": index}


def timing(waves, vdd, entries):
    """Time from the falling div_r edge before each entry to the entry, and to the last change of the
    code at the DTC's pins before the next falling edge (nan where no bit changed)."""
    time = waves["time"]
    falling = measure.crossings(time, waves["v(div_r)"], vdd / 2, rising=False)
    pins = np.sort(np.concatenate([measure.crossings(time, waves[f"v(c{bit})"], vdd / 2, rising)
                                   for bit in range(dtc.BITS) for rising in (True, False)]))
    to_entry, to_pins = [], []
    for index, entry in enumerate(entries):
        before = falling[falling < entry]
        if before.size == 0:
            raise BenchError(f"no falling div_r edge before reference edge {index}")
        edge = before[-1]
        following = falling[falling > edge]
        changed = pins[(pins > edge) & (pins < (following[0] if following.size else time[-1]))]
        to_entry.append(entry - edge)
        to_pins.append(changed[-1] - edge if changed.size else np.nan)
    return np.array(to_entry), np.array(to_pins)


def alignment(entries, codes, table, divider, frequency):
    """ref_d by the table against the nearest div_r edge, for each judged edge. A divider that miscounts
    moves this by a whole oscillator period."""
    expected = np.asarray(entries) + np.asarray(table)[np.asarray(codes)]
    nearest = np.clip(np.searchsorted(divider, expected), 1, divider.size - 1)
    before, after = divider[nearest - 1], divider[nearest]
    paired = np.where(expected - before < after - expected, before, after)
    offsets = expected - paired
    if np.any(np.abs(offsets) > 0.5 / frequency):
        raise BenchError(f"ref_d by the table lies {np.max(np.abs(offsets)) * 1e12:.0f} ps from div_r, beyond half "
                         "an oscillator period, so the divider miscounted or the reference is misplaced")
    return offsets


def write_edges(path, result, table, departures, timings):
    rows = [f"{entry:.6e},{code},{delay:.6e},{table[code]:.6e},{departure:.6e},{to_entry:.6e},{to_pins:.6e}"
            for entry, code, delay, departure, to_entry, to_pins
            in zip(result["entries"], result["codes"], result["delays"], departures, *timings)]
    Path(path).write_text("entry_s,code,delay_s,table_s,departure_s,entry_after_fall_s,pins_after_fall_s\n"
                          + "\n".join(rows) + "\n")


def judge(corner, folder, delay):
    """Late edges over both cases with the code delay given, with progress lines for each case."""
    folder = Path(folder)

    # measure the ends of the DTC's range
    first, last, lsb = ends(corner, folder / "table_ends")
    spice.progress(f"DTC at {corner.name}: {first * 1e12:.1f} ps at code 0, {last * 1e12:.1f} ps at code 127, "
                   f"LSB {lsb * 1e12:.3f} ps")

    # build the logic of each case at its gain
    frequencies = {name: (integer + word / 65536) * REFERENCE for name, (integer, word) in CASES.items()}
    gains = {name: loop.dtc_gain(frequency, lsb) for name, frequency in frequencies.items()}
    with concurrent.futures.ThreadPoolExecutor(len(CASES)) as pool:
        builds = {name: pool.submit(cosim.build, folder / name / "logic", gain=gains[name], n=integer,
                                    fraction=word)
                  for name, (integer, word) in CASES.items()}
        libraries = {name: future.result() for name, future in builds.items()}

    # run the cases side by side
    for name, frequency in frequencies.items():
        spice.progress(f"{name}: N.f = {CASES[name][0]} + {CASES[name][1]}/65536, {frequency / 1e9:.4f} GHz, "
                       f"gain word {gains[name]} ({gains[name] / 1024:.2f} LSB a period)")
    with concurrent.futures.ThreadPoolExecutor(max(1, min(spice.workers(), len(CASES)))) as pool:
        futures = {name: pool.submit(run_case, corner, folder / name, name, frequencies[name], delay,
                                     libraries[name], (first, last), lsb)
                   for name in CASES}
        results = {name: future.result() for name, future in futures.items()}

    # measure the codes that the judged edges were meant to get, at the step limits of the runs
    needed = sorted({int(code) for result in results.values() for code in result["codes"]})
    first_limits = max(result["limits"] for result in results.values())
    spice.progress(f"static delays of codes {', '.join(map(str, needed))} at {describe(STEPS[first_limits])}")
    table = np.full(dtc.CODES, np.nan)
    table[needed], _ = static_delays(corner, folder / "table", needed, first_limits)

    # judge every edge against the table
    total = 0
    for name, result in results.items():
        count, departures = late_edges(result["delays"], result["codes"], table, lsb)
        offsets = alignment(result["entries"], result["codes"], table, result["divider"], frequencies[name])
        timings = timing(result["waves"], corner.vdd, result["entries"])
        write_edges(folder / name / "edges.csv", result, table, departures, timings)
        changed = timings[1][np.isfinite(timings[1])]
        pins = (f"the code reached its pins {np.min(changed) * 1e12:.0f} to {np.max(changed) * 1e12:.0f} ps after it"
                if changed.size else "the code at its pins never changed")
        spice.progress(f"{name}: reference edges {LEFT_OUT} to {LEFT_OUT + JUDGED - 1} reached the DTC "
                       f"{np.min(timings[0]) * 1e12:.0f} to {np.max(timings[0]) * 1e12:.0f} ps after the falling "
                       f"div_r edge, and {pins}")
        spice.progress(f"{name}: ref_d by the table lies {np.min(offsets) * 1e12:+.1f} to "
                       f"{np.max(offsets) * 1e12:+.1f} ps from div_r")
        worst = int(np.argmax(np.where(np.isfinite(departures), np.abs(departures), np.inf)))
        spice.progress(f"{name}: worst departure {departures[worst] * 1e12:+.2f} ps at edge {LEFT_OUT + worst} "
                       f"(code {result['codes'][worst]}), LSB {lsb * 1e12:.3f} ps, {count} of {JUDGED} edges "
                       f"beyond one LSB")
        total += count
    return total


def main():
    corner = from_environment()
    constraint, delay = code_delay()
    edge = "falling" if constraint.clock_fall else "rising"
    spice.progress(f"code delay {delay * 1e12:.0f} ps after the logic changes the code: {constraint.clock} period "
                   f"{constraint.period * 1e12:g} ps, output delay {constraint.output_delay * 1e12:g} ps on its "
                   f"{edge} edge ({SDC.relative_to(spice.ROOT)})")
    spice.report("code_late_edges", judge(corner, corner.folder, delay))


if __name__ == "__main__":
    spice.bench_main(main, "code_timing")
