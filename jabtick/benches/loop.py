"""Closed-loop bench: preset from the block benches, then the loop from a 200 ps phase step."""

import concurrent.futures
import dataclasses
import math
import os
import re
import shutil
import time as clock
from pathlib import Path

import numpy as np

from jabtick import cosim, measure, spice
from jabtick import corner as corners
from jabtick.benches import dtc, vco
from jabtick.corner import BenchError
from jabtick.logic import accum

N_F = 25.8
REFERENCE = 250e6
STEP = 200e-12
CYCLES = 10

# loop design: bandwidth from Icp x R x Kvco / (2 pi N) with the nominal pump and filter
BANDWIDTH = 4.9e6
R_FILTER = 4.8e3
ICP_TRIM0 = 17.5e-6
TRIM_RATIO = 1.16
OFFSET_TRIM = 8

# The supply ramps for 50 ps and reset ends at 320 ps, and the divider clears its power-up state
# within one output period, so its first edge is taken after this time.
SETTLED = 1e-9

# The preludes run a quarter of a reference period past the latest first divider edge. At commit 817909c
# the transistor prelude took 3,062 steps at tt against 4,073 for 8 ns in the release run, and found the
# same first edge.
PRELUDE = SETTLED + 1.25 / REFERENCE

# The supply ramp couples into vctrl through the oscillator header's gate, and this is the time
# at which that kick is read, just after the ramp.
RAMPED = 0.1e-9

OSCILLATOR = "v(xloop.ck)"
DEVIATION = "v(xloop.xvco_mmd.deviation)"
COMMON = ("v(ref_d)", "v(div_r)", "v(p0)", "v(p1)", "v(p2)", "v(p3)", "v(vctrl)", "v(xloop.xlf.zero)", "i(vsupply)")
SAVED = COMMON + (OSCILLATOR,)
SETTLING_SAVED = COMMON + (DEVIATION,)

# Transistor runs hold the step to 2 ps with a 1 Tohm shunt on every node, because a 3 ps step
# stopped trap at ff with a time step too small at reference edges. Run 2 under the step governor,
# 2 ps in its windows and 3 ps elsewhere, ran clean at every corner, but the ring's frequency moves
# with the step (a prelude at ss read 6.4510 GHz against 6.4547 GHz at 2 ps), so the run drifted
# about 1.2 ps a cycle away from its prelude's start at ss for 9% less CPU at tt (2026-12-21).
TRANSISTOR_STEP = 2e-12
TRANSISTOR_SHUNT = 1e12
FINEST_STEP = 1e-12

# The settling run joins the oscillator, divider and retime flop into one stand-in that needs no
# step limit of its own. Its transistor blocks fail with a time step too small once ngspice takes a
# step of 5 ps or more across a fast edge, such as the DTC's output inverter: Newton diverges, and
# ngspice starts every shorter retry from the diverged iterate, so the step shrinks to nothing.
# The step governor bounds the step to the transistor runs' 2 ps from just before each rising edge of
# the DTC chain, each edge of ref_d, the detector's reset and each rising div_r edge until the
# detectors and pump have answered it, to a middle step across the other falling edges, and lets
# the step grow to 20 ps between them.
SETTLING_STEP = TRANSISTOR_STEP
SETTLING_COARSE = 20e-12
SETTLING_SHUNT = TRANSISTOR_SHUNT

# Only the rising edges of ref_d and div_r make phase, so the falling edges of the DTC's first stages
# and of div_r need only a step that Newton survives. The governor bounds them to this middle step.
# The falling edge of ref_d must keep the fine step: with nd's window also at the middle step, 150 ns
# probes stopped with a time step too small at that edge at tt and ff with 5 ps, at ff with 4 ps, and
# at ff 72 ns in with 3 ps (2026-12-21). With it kept, run 1 took 105,067, 147,054 and 86,614 steps
# at tt, ss and ff against 117,201, 166,041 and 95,373, and its lock figures moved by -0.19, -0.01
# and -0.02 ps (loop bench, signoff sim of 2026-12-21, against the clean-clone CI run of 362c5eb).
SETTLING_MIDDLE = 5e-12

# Nets the governor senses, each with the share of vdd that opens its window and whether its window
# asks only for the middle step while ref is low. ref comes first, as the governor reads the
# direction of the chain's edges from it. The chain's rising edges ended at least 0.17 ns before ref
# fell in a 150 ns probe at ss.
GOVERNED = (("ref", 0.4, False), ("xloop.xdtc.x0", 0.4, True), ("xloop.xdtc.na", 0.4, True),
            ("xloop.xdtc.nb", 0.4, True), ("xloop.xdtc.nc", 0.4, True), ("xloop.xpfd.rstd", 0.3, False),
            ("xloop.xdtc.nd", 0.1, False))
GOVERNED_FLAG = "xloop.xvco_mmd.near"

# The governor also holds the fine step through the supply ramp and the release of reset. At ff a
# 20 ps limit stopped the settling prelude 28 ps into the supply ramp.
GOVERNED_START = 1e-9

# The settling run ends once the step model, on the blocks measured at its corner, reads the worst of the
# last ten cycles within TAIL of what it reads at LONGEST_SETTLING, and never beyond it in a longer run.
# The tail decays with the filter's zero at 0.9 MHz and comes within 2 ps of lock only after 470 to 530 ns,
# so the run ends where the tail has fallen to a quarter of the lock limit. The model tracked run 1 within
# 1.9 ps a cycle from cycle 60 on at every corner of the release run (commit 5daa3d4). A corner whose blocks
# the model cannot take runs the longest length.
# At commit 817909c (signoff sim of the loop bench at each corner) run 1 took 380, 300 and 328 ns and 66,889,
# 73,660 and 47,706 steps at tt, ss and ff, and the worst of its last ten cycles read 8.29, 14.94 and 8.12 ps
# against 4.11, 10.97 and 3.90 ps at 600 ns in the release run. A TAIL of 8 ps would end the runs at 320, 268
# and 296 ns, where the release run's own cycles read 12.72, 17.83 and 11.78 ps.
LONGEST_SETTLING = 600e-9
TAIL = 5e-12

# The settling run takes one step a corner, its sign alternating over the corners, so that both
# signs are run and each corner costs one run.
STEP_SIGNS = {"tt": 1, "ss": -1, "ff": 1}

# Run 2 starts this far late of the pump's balance point, well beyond the static phase offset, and
# halfway through the judged cycles the reference edges move twice as far later, so that the divider
# is as far early. It judges the correction of every cycle farther than the threshold from the
# balance point of its cycles.
NUDGE = 10e-12
SIGN_THRESHOLD = 2e-12

# reference periods of the deck's first source, far beyond any run unless a run shifts the reference
UNSHIFTED = 1e6

# The loop starts with the pump's reference and the detector's reset bias at their operating
# points, as they are when the loop is preset. From the supply ramp alone the pump's reference
# reaches its current in 26 ns at tt and 52 ns at ss, which the settling run would spend on the ramp,
# so every node of its reference loop starts at its operating point.
BIAS_DECK = """* jabtick loop bias points
{includes}
vsupply vdd 0 {{vdd}}
vground vss 0 0
xcp vss vss vdd {trims} vctrl vdd vss jt_cp
vcontrol vctrl 0 {vctrl:.6g}
xpfd vss vss up dn vdd vss jt_pfd
cup up vss 1f
cdn dn vss 1f
.options rshunt=1e12
.control
op
print v(xcp.pbias) v(xpfd.vbias) v(xcp.na) v(xcp.nbias) v(xcp.vref)
.endc
.end
"""

# The preset fits the DTC's LSB and offset to 16 codes spread over its range, in one transient, and then
# measures the codes that a run visits with the LMS off. Against the 128-code sweep of the clean-clone CI
# run of 2026-12-21, the gain word came out 1 higher at tt, 7 higher at ss and 1 lower at ff (of 1024 a
# code), with the same reset code. At ss the DTC remembers earlier codes, so a delay moves with the order of
# the sweep (by up to 1.5 ps at code 68, and 0.5 ps at the codes of the step), which moved the fit.
# step_error_pct of that run's settling, with the model on the new table at the old gain word, read 4.34,
# 5.23 and 7.56% against 4.34, 5.36 and 7.56%.
FIT_CODES = tuple(int(code) for code in np.round(np.arange(16) * 127 / 15))

# Cycles that the step codes cover beyond the run's reference cycles, because the divider can run a few
# edges ahead of the reference after the step.
SPARE_CYCLES = 16

# Phase offsets of the pump's charge curve for the step model. Against eleven offsets (also -20, -5, +5 and
# +20 ps) the curve took 43 s of CPU at tt instead of 58 s, side by side, and step_error_pct of the CI run of
# 2026-12-21 moved from 4.34, 5.45 and 7.57% to 4.23, 5.44 and 7.53% at tt, ss and ff. The whole loop bench at
# tt with these offsets and the 16-code DTC fit then read 4.23%, with run 1's phase error unchanged at 3.756 ps
# (signoff sim of commit c2eb1f8).
PUMP_OFFSETS = 1e-12 * np.array([-40.0, -10.0, -2.0, 0.0, 2.0, 10.0, 40.0])

# Run 2 keeps its start when the prelude finds the oscillator within this share of the target
# frequency, about 0.4 ps of drift a reference cycle, and otherwise moves the start once.
START_TOLERANCE = 1e-4

# Start the band switches' floating nodes near their running level, as a share of vdd at time zero.
# From zero, the off capacitors' switch nodes sat 0.3 to 0.35 V below that level after the supply
# ramp and rose through the keepers with a time constant near 5 ns. In a prelude at tt the ring ran
# 12 MHz fast 1 ns in and still 7 MHz fast at 2.75 ns, so the start search read it fast and run 2
# drifted late. A switch node follows its ring node's mean through the capacitor during the ramp
# (0.29 V at tt) and runs near 0.66 V at tt and 0.61 to 0.63 V at ss (preludes of 2026-12-21).
SWITCH_START = 0.54



@dataclasses.dataclass(frozen=True)
class Form:
    """How the loop deck is put together for one kind of run."""
    netlist: str
    loop: str
    saved: tuple
    max_step: float
    shunt: float | None
    stand_ins: tuple = ()
    joined: bool = False
    fine_step: float | None = None
    middle_step: float | None = None


def transistor_form(leaves):
    return Form(leaves, loop_netlist(), SAVED, TRANSISTOR_STEP, TRANSISTOR_SHUNT)


def settling_form(leaves, stand_ins=()):
    """The loop with the joined oscillator and divider stand-in, and any other stand-ins named, under the
    step governor."""
    netlist = cosim.swap_cells(leaves, stand_ins) if stand_ins else leaves
    netlist += (spice.ROOT / "bench" / "models" / "jt_vco_mmd.sp").read_text()
    loop = cosim.join_vco_mmd(loop_netlist())
    check_governed(netlist, loop)
    return Form(netlist, loop, SETTLING_SAVED, SETTLING_COARSE, SETTLING_SHUNT, tuple(stand_ins), True,
                SETTLING_STEP, SETTLING_MIDDLE)


def check_governed(netlist, loop):
    """Fail unless every net that the governor senses is a net of its block, because a net that is
    not there would read zero and leave the step at its coarse bound across the edges."""
    blocks = {words[0].lower(): words[-1] for _, _, words in cosim.instances(loop)}
    nodes = {name: set(ports) | {word for words in elements if not words[0].startswith(".")
                                 for word in words[1:] if "=" not in word}
             for name, (ports, elements) in cosim.subcircuits(netlist).items()}
    for net in [net for net, _, _ in GOVERNED] + [GOVERNED_FLAG]:
        parts = net.split(".")
        if len(parts) == 1:
            continue
        if len(parts) != 3 or parts[0] != "xloop":
            raise BenchError(f"the governor cannot sense {net}")
        block = blocks.get(parts[1])
        if block is None or parts[2] not in nodes.get(block, ()):
            raise BenchError(f"the governor senses {net}, which is no net of the loop")


def governor_lines(fine, middle):
    """The governor's instance and model for the settling deck."""
    if GOVERNED[0][0] != "ref" or GOVERNED[0][2]:
        raise BenchError("the governor reads the direction of the DTC chain's edges from ref, its first net")
    nets = " ".join(net for net, _, _ in GOVERNED)
    shares = " ".join(f"share{index}={share:g}" for index, (_, share, _) in enumerate(GOVERNED, 1))
    relaxed = " ".join(f"relaxed{index}=1" for index, (_, _, loose) in enumerate(GOVERNED, 1) if loose)
    return (f"* bound the time step near the edges\n"
            f"ngovernor {nets} {GOVERNED_FLAG} step_governor_model\n"
            f".model step_governor_model step_governor supply={{vdd}} fine={fine:.6g} middle={middle:.6g} "
            f"coarse={{max_step}} start={GOVERNED_START:g} {shares} {relaxed}\n")


def loop_netlist():
    return (spice.ROOT / "spice" / "loop.sp").read_text()


def pump_trim(kvco, n_f=N_F):
    """Trim code that holds Icp x Kvco / N at the bandwidth target, as the sequencer sets it."""
    wanted = 2 * math.pi * BANDWIDTH * n_f / (R_FILTER * abs(kvco))
    return int(np.clip(round(math.log(wanted / ICP_TRIM0) / math.log(TRIM_RATIO)), 0, 7))


def dtc_gain(frequency, lsb):
    """DTC gain word: oscillator period in DTC LSB, with 10 fractional bits, within its 17 bits."""
    gain = round(1 / frequency / lsb * 1024)
    if not 0 < gain < 2 ** 17:
        raise BenchError(f"a DTC LSB of {lsb * 1e12:.2f} ps gives a gain word of {gain}, outside 17 bits")
    return gain


def reset_code(gain):
    """The code that jt_codereg loads at the release of reset: the logic's code of acc = 0 at the reset
    gain, with the dither at its seed."""
    return int(accum.new(0, gain)[accum.CODE])


def phase_edges(time, deviation, f0):
    """Times at which the joined stand-in's phase, f0 x time plus its deviation, passes half a cycle.

    div_r rises where the phase passes a whole cycle, so these edges never coincide with it.
    """
    time, deviation = np.asarray(time, float), np.asarray(deviation, float)
    if time.shape != deviation.shape or time.size < 2 or not np.all(np.isfinite(deviation)):
        raise BenchError("the phase deviation does not match the time vector")

    # drop the repeated time points that ngspice writes at some breakpoints
    if np.any(np.diff(time) < 0):
        raise BenchError("time runs backwards in the run")
    kept = np.concatenate([[True], np.diff(time) > 0])
    time, deviation = time[kept], deviation[kept]
    phase = f0 * time + deviation
    if time.size < 2 or np.any(np.diff(phase) <= 0):
        raise BenchError("the stand-in's phase does not rise throughout the run")
    halves = np.arange(math.ceil(phase[0] - 0.5), math.floor(phase[-1] - 0.5) + 1) + 0.5
    return np.interp(halves, phase, time)


def lock_figures(time, waves, vdd, cycles=CYCLES, f0=None):
    """Phase error, count errors and power over the last reference cycles of a run.

    The phase error is div_r minus ref_d at each divider edge, positive when the divider is late.
    The modulus of each divider period is read from p 100 ps after the edge that starts it, and the
    oscillator periods are counted on ck, or with f0 given, on the joined stand-in's phase.
    """
    time = np.asarray(time, float)
    saved = SAVED if f0 is None else SETTLING_SAVED
    missing = [name for name in saved if name not in waves]
    if missing:
        raise BenchError(f"the run saved no {', '.join(missing)}")
    level = vdd / 2
    reference = measure.crossings(time, waves["v(ref_d)"], level)
    divider = measure.crossings(time, waves["v(div_r)"], level)
    if f0 is None:
        oscillator = measure.crossings(time, waves[OSCILLATOR], level)
    else:
        oscillator = phase_edges(time, waves[DEVIATION], f0)
    window_start = time[-1] - cycles / REFERENCE
    last = divider[divider >= window_start]
    if last.size < cycles - 1 or divider.size < cycles + 2:
        raise BenchError(f"only {last.size} divider edges in the last {cycles} reference cycles")
    errors = measure.phase_errors(reference, last)

    # read the commanded modulus and count the oscillator edges
    starts = divider[divider >= window_start - 1 / REFERENCE]
    sample = starts[:-1] + 100e-12
    bits = [np.interp(sample, time, np.asarray(waves[f"v(p{bit})"], float)) > level for bit in range(4)]
    moduli = 16 + sum(bit.astype(int) << index for index, bit in enumerate(bits))
    count_errors, counted = measure.count_errors(oscillator, starts, moduli)

    power = measure.average_power(time, waves["i(vsupply)"], vdd, window_start, time[-1])
    first = measure.phase_errors(reference, divider[divider > reference[0]][:1])
    return {"phase_error": measure.worst(errors), "first_phase_error": float(first[0]),
            "count_errors": count_errors, "periods": int(counted.size), "power": power}


def cycle_errors(time, waves, vdd):
    """Phase error of every divider edge from the first reference edge on."""
    reference = measure.crossings(time, waves["v(ref_d)"], vdd / 2)
    divider = measure.crossings(time, waves["v(div_r)"], vdd / 2)
    divider = divider[divider > reference[0] - 1 / REFERENCE / 2]
    return divider, measure.phase_errors(reference, divider)


def step_cycles(stop):
    """Reference cycles whose codes the step model may read in a run of stop seconds."""
    return math.ceil(stop * REFERENCE) + SPARE_CYCLES


def step_codes(gain, cycles):
    """The reset code and every code that the accumulator gives over the cycles with the LMS off, by the
    logic's own arithmetic, as the step model runs it."""
    n_integer, word = int(N_F), round((N_F - int(N_F)) * 65536)
    state = accum.new((n_integer - 16) & 0xF, gain)
    codes = {int(state[accum.CODE])}
    for _ in range(cycles):
        accum.rise(state, n_integer, word, 0, 0, gain)
        codes.add(int(state[accum.CODE]))
    return sorted(codes)


def dtc_table(corner, folder, target, cycles):
    """LSB, offset and gain word from the fit codes, and a 128-code table that holds the fit codes and the
    codes of the step, with nan at every other code, so that the model cannot read a code that was not
    measured."""
    spice.progress(f"loop preset: DTC fit at {len(FIT_CODES)} codes")
    table = np.full(dtc.CODES, np.nan)
    table[list(FIT_CODES)] = swept(corner, Path(folder) / "dtc", FIT_CODES)
    lsb, offset, _ = dtc.fit(FIT_CODES, table[list(FIT_CODES)])
    gain = dtc_gain(target, lsb)

    # measure the codes of the step that the fit left out
    codes = step_codes(gain, cycles)
    missing = [code for code in codes if np.isnan(table[code])]
    spice.progress(f"loop preset: the step visits codes {', '.join(map(str, codes))}, "
                   f"{len(missing)} of them beyond the fit")
    if missing:
        table[missing] = swept(corner, Path(folder) / "dtc_step", missing)
    return lsb, offset, gain, table


def swept(corner, folder, codes):
    delays = np.asarray(dtc.sweep(corner, folder, codes), float)
    if delays.shape != (len(codes),) or not np.all(np.isfinite(delays)):
        raise BenchError(f"the DTC sweep gave {delays.size} delays for {len(codes)} codes, or delays that are not numbers")
    return delays


def settling_cycles(errors, tail=TAIL, cycles=CYCLES):
    """Reference cycles of the shortest settling run whose worst phase error over its last cycles, and that
    of every longer run, lies within tail of the longest run's, from per-cycle errors over the longest run."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size < 2 * cycles or not np.all(np.isfinite(errors)):
        raise BenchError(f"{errors.size} step errors, or errors that are not numbers, to set the settling run by")
    magnitudes = np.abs(errors)
    worst = np.array([magnitudes[end - cycles:end].max() for end in range(cycles, errors.size + 1)])
    beyond = np.flatnonzero(worst > worst[-1] + tail)
    return int(max(cycles + (beyond[-1] + 1 if beyond.size else 0), 2 * cycles))


def settling_length(blocks, settings, step, longest=LONGEST_SETTLING):
    """Length (s) of the settling run from the step model's response to its step over the longest run."""
    total = round(longest * REFERENCE)
    modelled = model_step(blocks, settings, step, total)
    cycles = settling_cycles(modelled)
    worst = [np.max(np.abs(modelled[end - CYCLES:end])) * 1e12 for end in (cycles, total)]
    spice.progress(f"run 1 length: {cycles} cycles, where the model reads {worst[0]:.2f} ps over the last "
                   f"{CYCLES} against {worst[1]:.2f} ps at {total} cycles")
    return cycles / REFERENCE


def preset(corner, folder, cycles=step_cycles(LONGEST_SETTLING)):
    """Band, control voltage, gain and trim at this corner, from the oscillator and DTC benches, with
    the band's fine tuning curve and the DTC table for the model over the cycles of a step."""
    target = N_F * REFERENCE
    spice.progress(f"loop preset: oscillator at {target / 1e9:.3f} GHz")
    chosen = vco.preset(corner, Path(folder) / "vco", target)
    lsb, offset, gain, delays = dtc_table(corner, folder, target, cycles)
    settings = {"band": int(chosen["band"]), "vctrl": float(chosen["vctrl"]), "kvco": float(chosen["kvco"]),
                "trim": pump_trim(chosen["kvco"]), "gain": gain, "lsb": float(lsb), "offset": float(offset),
                "os": OFFSET_TRIM}
    settings.update(bias_points(corner, Path(folder) / "bias", settings["trim"], settings["vctrl"]))
    return settings, {"curve": tuple(np.asarray(part, float) for part in chosen["curve"]), "dtc_delays": delays}


def bias_points(corner, folder, trim, vctrl):
    """Operating points of the pump's reference gate (pbias) and the detector's reset bias (vbias), with the
    pump on at the trim and its output at vctrl."""
    trims = " ".join("vdd" if leg <= trim else "vss" for leg in range(1, 8))
    log = spice.run(BIAS_DECK.format(includes=corner.includes, trims=trims, vctrl=vctrl), folder, "bias")
    return read_bias(log, corner.vdd)


def read_bias(log, vdd):
    names = ["v(xcp.pbias)", "v(xpfd.vbias)", "v(xcp.na)", "v(xcp.nbias)", "v(xcp.vref)"]
    found = {name: values[-1] for name, values in spice.measures(log, names).items()}
    pump, reset = found["v(xcp.pbias)"], found["v(xpfd.vbias)"]
    if not 0.2 * vdd < pump < 0.8 * vdd:
        raise BenchError(f"the pump's reference gate sits at {pump:.3f} V, so its reference did not start")
    if not 0.1 * vdd < reset < 0.9 * vdd:
        raise BenchError(f"the detector's reset bias sits at {reset:.3f} V")
    for name in names[2:]:
        if not 0.1 * vdd < found[name] < 0.9 * vdd:
            raise BenchError(f"the pump's reference node {name} sits at {found[name]:.3f} V, so its reference did not start")
    return {"pump_bias": float(pump), "reset_bias": float(reset), "pump_loop": float(found["v(xcp.na)"]),
            "pump_sink": float(found["v(xcp.nbias)"]), "pump_reference": float(found["v(xcp.vref)"])}


def deck(corner, form, parameters):
    body = (spice.ROOT / "bench" / "loop.sp").read_text().split("\n", 1)[1]
    values = {"reference_pulses": UNSHIFTED, "reference_shift": 0.0, **parameters, "max_step": form.max_step}
    values = " ".join(f"{name}={value:.9g}" for name, value in values.items())
    shunt = "" if form.shunt is None else f".options rshunt={form.shunt:g}\n"
    governor = "" if form.fine_step is None else \
        f".control\npre_osdi {spice.GOVERNOR.stem}.osdi\n.endc\n{governor_lines(form.fine_step, form.middle_step)}"
    switches = "" if form.joined else switch_start(form.netlist)
    return (f"* jabtick loop at {corner.name}\n.include \"{corner.header}\"\n{form.netlist}\n{form.loop}\n"
            f".param {values}\n{shunt}{governor}{switches}.save {' '.join(form.saved)}\n{body}.end\n")


def switch_start(netlist):
    """Initial conditions that start every band switch node of the transistor oscillator near its running
    level. An on switch pulls its node to vss within a few ps of its band bit."""
    _, elements = cosim.subcircuits(netlist).get("jt_vco", ((), ()))
    nodes = [words[2] for words in elements
             if words[0].lower().startswith("c") and len(words) >= 4 and re.fullmatch(r"sw\d+", words[2])]
    if not nodes:
        raise BenchError("jt_vco in the netlist has no band switch nodes to start")
    levels = " ".join(f"v(xloop.xvco.{node})={{{SWITCH_START:g}*vdd}}" for node in nodes)
    return f"* start the band switch nodes near their running level\n.ic {levels}\n"


def run_loop(corner, folder, form, parameters, name):
    """Run the loop deck in its own folder and return the waveforms, CPU seconds and steps.

    A run that stops with a time step too small runs once more at half the step limit, down to
    FINEST_STEP. At ss a transistor run from 10 ps late stopped so at 30 ns with a 2 ps limit.

    The joined stand-in's counter runs in Icarus, which cannot go back in time. When ngspice rejects
    a step after the counter has taken an input event in it and tries a shorter one, the shim reports
    a time reversal, which the run's log holds as an error. A run under the governor that reports one
    runs once more with half the coarse step and its fine and middle steps kept, and a reversal in
    that run stands as the bench's error. With the stand-in's targets ramped over 200 ps, the settling
    runs with the code register in the loop reported one at tt and ss, each where ngspice had tried a
    step to the counter's input event 6 ps after the end of a target's ramp and then took a shorter one
    (see bench/models/jt_vco_mmd.sp).
    """
    folder = Path(folder)
    try:
        log = spice.run(deck(corner, form, parameters), folder, name)
    except BenchError:
        path = folder / f"{name}.log"
        text = path.read_text(errors="replace").lower() if path.is_file() else ""
        stopped = "timestep too small" in text
        if not stopped and "time reversal" in text and form.fine_step is not None \
                and form.max_step >= SETTLING_COARSE:
            coarse = dataclasses.replace(form, max_step=form.max_step / 2)
            spice.progress(f"{folder.name}: time reversal in the stand-in's counter with a "
                           f"{form.max_step * 1e12:g} ps coarse step, running again with {coarse.max_step * 1e12:g} ps")
            return run_loop(corner, folder, coarse, parameters, name)
        if not stopped or min(form.max_step, form.fine_step or form.max_step) / 2 < FINEST_STEP:
            raise
        finer = dataclasses.replace(form, max_step=form.max_step / 2,
                                    fine_step=None if form.fine_step is None else form.fine_step / 2,
                                    middle_step=None if form.middle_step is None else form.middle_step / 2)
        spice.progress(f"{folder.name}: time step too small with a {form.max_step * 1e12:g} ps limit, "
                       f"running again with {finer.max_step * 1e12:g} ps"
                       + ("" if finer.fine_step is None else f" and {finer.fine_step * 1e12:g} ps near edges")
                       + ("" if finer.middle_step is None else f", {finer.middle_step * 1e12:g} ps near falling ones"))
        return run_loop(corner, folder, finer, parameters, name)
    seconds, steps = cosim.run_statistics(log)
    return spice.read_raw(folder / "loop.raw"), seconds, steps


def logic_presets(settings):
    return {"band": settings["band"], "trim": settings["trim"], "gain": settings["gain"], "os": settings["os"],
            "n": int(N_F), "fraction": round((N_F - int(N_F)) * 65536)}


def logic_library(root, settings):
    """The logic's d_cosim library at the presets, built once under root and reused by later runs."""
    presets = logic_presets(settings)
    folder = Path(root) / "logic" / "_".join(f"{key}{value}" for key, value in presets.items())
    library = folder / "jt_loop_cosim.so"
    if not library.is_file():
        library = cosim.build(folder, **presets)
    return library


def prepare(root, folder, settings, form):
    """A run folder with a copy of the logic's library at the presets, built once under root, and the
    stand-in counters where they are used."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(logic_library(root, settings), folder / "jt_loop_cosim.so")
    if "jt_mmd" in form.stand_ins:
        cosim.build_divider(folder)
    if form.joined:
        cosim.build_vco_mmd(folder)
    if form.fine_step is not None:
        spice.compile_governor(folder)
    return folder


def stand_in_parameters(settings):
    """Values that fit the oscillator and DTC stand-ins to this corner's benches, which transistor blocks
    ignore, and the bias points that every run starts from."""
    return {"vco_f0": N_F * REFERENCE, "vco_kvco": settings["kvco"], "vco_v0": settings["vctrl"],
            "dtc_offset": settings["offset"], "dtc_lsb": settings["lsb"],
            "pump_bias_start": settings["pump_bias"], "reset_bias_start": settings["reset_bias"],
            "pump_loop_start": settings["pump_loop"], "pump_sink_start": settings["pump_sink"],
            "pump_reference_start": settings["pump_reference"]}


def chosen_stand_ins(text):
    """Blocks named in JABTICK_STAND_INS (comma separated, or all) that run as behavioural stand-ins.

    The oscillator, divider and retime flop of the settling run are always the joined stand-in.
    """
    joined = ("jt_vco", "jt_mmd", "jt_div23", "jt_retime")
    names = [name.strip() for name in text.split(",") if name.strip()]
    if names == ["all"]:
        return [name for name in cosim.STAND_INS if name not in joined]
    unknown = [name for name in names if name not in cosim.STAND_INS or name in joined]
    if unknown:
        raise BenchError(f"no separate stand-in for {', '.join(unknown)} in the settling run")
    return names


def prelude(corner, folder, form, parameters):
    """A short run with the reference held low: the first rising div_r edge, and on transistors the
    oscillator's frequency and mean vctrl before it, while the pump has nothing to act on."""
    waves, _, _ = run_loop(corner, folder, form, {**parameters, "reference_delay": 1.0, "stop_time": PRELUDE},
                           "prelude")
    time = waves["time"]
    edges = measure.crossings(time, waves["v(div_r)"], corner.vdd / 2)
    edges = edges[edges > SETTLED]
    if edges.size == 0:
        raise BenchError(f"the divider gave no edge between {SETTLED * 1e9:g} and {PRELUDE * 1e9:g} ns")
    found = {"divider": float(edges[0]), "ramped": float(np.interp(RAMPED, time, np.asarray(waves["v(vctrl)"], float)))}
    if form.joined:
        return found
    clock = measure.crossings(time, waves[OSCILLATOR], corner.vdd / 2)
    clock = clock[(clock > SETTLED) & (clock < edges[0])]
    window = (time >= clock[0]) & (time <= clock[-1]) if clock.size > 2 else None
    if window is None or np.count_nonzero(window) < 2:
        raise BenchError("too few oscillator edges before the first divider edge")
    return {**found, "frequency": measure.frequency(clock, skip=0),
            "vctrl": float(np.mean(np.asarray(waves["v(vctrl)"], float)[window]))}


def window_mean(time, value, starts, stops):
    """Mean of value over each window from starts[k] to stops[k], by the trapezoid rule."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    means = []
    for begin, end in zip(np.atleast_1d(starts), np.atleast_1d(stops)):
        if begin < time[0] or end > time[-1] or not end > begin:
            raise BenchError(f"the window {begin:.4g} to {end:.4g} s lies outside the run")
        inside = (time > begin) & (time < end)
        grid = np.concatenate([[begin], time[inside], [end]])
        means.append(np.trapezoid(np.interp(grid, time, value), grid) / (end - begin))
    return np.array(means)


def pump_charges(time, waves, vdd, c1, c2, after=1e-9, periods=6):
    """Phase error and pump charge into the filter of each divider edge after the first.

    The charge held on the filter, C1 v(zero) + C2 v(vctrl), moves only with the pump, while R
    shares it between the two capacitors. It is averaged over whole oscillator periods from the
    first ck edge a little after each divider edge, clear of the pump pulses and of the ring's
    ripple on vctrl, and its change from one edge to the next is the charge of the later edge.
    """
    if not c1 > 0 or not c2 > 0:
        raise BenchError(f"filter capacitors of {c1:g} F and {c2:g} F")
    missing = [name for name in ("v(ref_d)", "v(div_r)", "v(vctrl)", "v(xloop.xlf.zero)", OSCILLATOR) if name not in waves]
    if missing:
        raise BenchError(f"the run saved no {', '.join(missing)}")
    time = np.asarray(time, float)
    reference = measure.crossings(time, waves["v(ref_d)"], vdd / 2)
    divider = measure.crossings(time, waves["v(div_r)"], vdd / 2)
    clock = measure.crossings(time, waves[OSCILLATOR], vdd / 2)
    if reference.size < 2 or clock.size < periods + 2:
        raise BenchError("too few reference or oscillator edges to judge the correction")

    # window each divider edge on whole oscillator periods
    first = np.searchsorted(clock, divider + after)
    whole = first + periods < clock.size
    divider, first = divider[whole], first[whole]
    keep = divider > reference[0] - 1e-9
    divider, first = divider[keep], first[keep]
    if divider.size < 3:
        raise BenchError("too few divider edges to judge the correction")
    errors = measure.phase_errors(reference, divider)
    held = c1 * np.asarray(waves["v(xloop.xlf.zero)"], float) + c2 * np.asarray(waves["v(vctrl)"], float)
    return errors[1:], np.diff(window_mean(time, held, clock[first], clock[first + periods]))


def balance_point(errors, charges):
    """Phase error at which a straight line through the cycles' pump charges crosses zero.

    The line must fall, as a late divider sinks charge from vctrl.
    """
    errors, charges = np.asarray(errors, float), np.asarray(charges, float)
    if errors.shape != charges.shape or errors.size < 4:
        raise BenchError(f"{errors.size} errors and {charges.size} charges; four pairs or more are needed")
    if not np.all(np.isfinite(errors)) or not np.all(np.isfinite(charges)):
        raise BenchError("a phase error or pump charge is not a number")
    if np.ptp(errors) < SIGN_THRESHOLD:
        raise BenchError(f"the phase errors span only {np.ptp(errors) * 1e12:.2f} ps, too little to fit")
    slope, intercept = np.polyfit(errors, charges, 1)
    if not slope < 0:
        raise BenchError(f"the pump charge rises with the phase error ({slope * 1e-12:.3g} C per ps), "
                         "so the loop does not correct")
    return float(-intercept / slope)


def corrections(errors, charges, balance, threshold=SIGN_THRESHOLD):
    """Cycles farther than the threshold from the balance point whose charge has the sign of their error.

    A divider later than the balance point must sink charge from vctrl, because the oscillator gain
    is negative. Returns the count of wrong cycles and the count judged.
    """
    errors, charges = np.asarray(errors, float), np.asarray(charges, float)
    if errors.shape != charges.shape or errors.size == 0:
        raise BenchError(f"{errors.size} errors and {charges.size} charges to judge")
    offset = errors - balance
    judged = np.abs(offset) > threshold
    wrong = judged & (np.sign(charges) != -np.sign(offset))
    return int(np.count_nonzero(wrong)), int(np.count_nonzero(judged))


def filter_values(netlist, rscale, cscale):
    """R1 in ohms and C1 and C2 in farads of jt_lf, with rscale and cscale, from the netlist's own values."""
    values, found = {"rscale": rscale, "cscale": cscale}, {}
    _, elements = cosim.subcircuits(netlist).get("jt_lf", ((), ()))
    for words in elements:
        keyword = words[0].lower()
        if keyword == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(words[1:])):
                values[name.lower()] = spice_value(value, values)
        elif keyword in ("r1", "c1", "c2") and len(words) >= 4:
            found[keyword] = (words[1], words[2], spice_value(words[3], values))
    if set(found) != {"r1", "c1", "c2"}:
        raise BenchError("jt_lf in the netlist lacks R1, C1 or C2")
    if found["r1"][:2] != ("vctrl", "zero") or found["c1"][0] != "zero" or found["c2"][0] != "vctrl":
        raise BenchError("jt_lf must hold R1 from vctrl to zero, C1 on zero and C2 on vctrl")
    return found["r1"][2], found["c1"][2], found["c2"][2]


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_value(text, names):
    """A SPICE number or a braced product and quotient of numbers and known parameters."""
    text = text.strip().lower()
    braced = text.startswith("{") and text.endswith("}")
    factors = re.split(r"([*/])", text[1:-1] if braced else text)
    value, operation = None, "*"
    for index, factor in enumerate(factors):
        factor = factor.strip()
        if index % 2:
            operation = factor
            continue
        if factor in names:
            number = names[factor]
        elif match := re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", factor):
            number = float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)
        else:
            raise BenchError(f"cannot read the value '{text}'")
        value = number if value is None else (value * number if operation == "*" else value / number)
    if value is None or (len(factors) > 1 and not braced):
        raise BenchError(f"cannot read the value '{text}'")
    return float(value)


def run_steps(corner, folder, form, settings, steps, start, stop, divider=None, extra=None):
    """Loop runs side by side, one for each phase step, after a prelude that finds the first divider edge
    (unless it is given), each with its own logic build and the extra deck parameters given."""
    parameters = {"vctrl_start": start["vctrl"], "zero_start": start["zero"], "stop_time": stop,
                  **stand_in_parameters(settings), **(extra or {})}
    if divider is None:
        prelude_folder = prepare(corner.folder, Path(folder) / "prelude", settings, form)
        divider = prelude(corner, prelude_folder, form, parameters)["divider"]
    spice.progress(f"{Path(folder).name}: first div_r edge at {divider * 1e9:.3f} ns")

    # Place the first reference edge so that the first pair starts the step.
    # The source's ramp reaches mid-rail 15 ps after its delay, and the DTC holds its reset code.
    delay = settings["offset"] + reset_code(settings["gain"]) * settings["lsb"] + 15e-12
    jobs = {key: (prepare(corner.folder, Path(folder) / key, settings, form), {**parameters, "reference_delay": divider - step - delay})
            for key, step in steps.items()}
    with concurrent.futures.ThreadPoolExecutor(len(jobs)) as pool:
        futures = {key: pool.submit(run_loop, corner, run_folder, form, values, "loop")
                   for key, (run_folder, values) in jobs.items()}
        return {key: future.result() for key, future in futures.items()}, divider


def write_transient(path, time, waves, vdd):
    """Per-cycle phase error and vctrl of a run, for the datasheet's lock plot."""
    divider, errors = cycle_errors(time, waves, vdd)
    vctrl = np.interp(divider + 1e-9, time, np.asarray(waves["v(vctrl)"], float))
    rows = "\n".join(f"{edge:.6e},{error:.6e},{level:.6e}" for edge, error, level in zip(divider, errors, vctrl))
    Path(path).write_text("time_s,phase_error_s,vctrl_v\n" + rows + "\n")


def report_lock(name, figures, phase=True):
    """Progress line and figures of a run. A run started off lock on purpose reports no phase error."""
    spice.progress(f"{name}: first phase error {figures['first_phase_error'] * 1e12:+.1f} ps, worst of the last "
                   f"{CYCLES} cycles {figures['phase_error'] * 1e12:+.2f} ps, {figures['count_errors']} count errors "
                   f"in {figures['periods']} periods")
    if phase:
        spice.report("phase_error_ps", abs(figures["phase_error"]) * 1e12)
    spice.report("count_errors", figures["count_errors"])


def transistor_start(corner, folder, form, settings, first):
    """Start voltages that put the transistor oscillator at the target from the first cycle, and the
    first divider edge from that start.

    The transistor oscillator in the loop runs a little off its stand-in, which was fitted to the
    oscillator bench with a lighter load, and the supply ramp kicks vctrl through the header's
    gate. One prelude from the first filter voltages measures the oscillator. When it is off the target,
    the R-C1 node moves by the frequency error over the gain, and vctrl starts below it by the kick,
    so that the two meet once the supply is up. The first divider edge then moves by the change of
    period over the edges before it.
    """
    target = N_F * REFERENCE
    start = dict(first)
    found = prelude(corner, prepare(corner.folder, Path(folder) / "start", settings, form), form,
                    {"vctrl_start": start["vctrl"], "zero_start": start["zero"], **stand_in_parameters(settings)})
    spice.progress(f"start: {found['frequency'] / 1e9:.5f} GHz at vctrl {found['vctrl']:.4f} V, "
                   f"kick {(found['ramped'] - start['vctrl']) * 1e3:+.2f} mV")
    return moved_start(start, found, target, settings["kvco"])


def moved_start(start, found, target, kvco):
    """The start and first divider edge after one prelude, moved to the target frequency unless the
    prelude was within START_TOLERANCE of it."""
    if not found["frequency"] > 0 or not found["divider"] > 0 or not kvco < 0:
        raise BenchError(f"a prelude at {found['frequency']:g} Hz with its edge at {found['divider']:g} s "
                         f"and a gain of {kvco:g} Hz/V")
    if abs(target - found["frequency"]) / target < START_TOLERANCE:
        return dict(start), found["divider"]
    needed = found["vctrl"] + (target - found["frequency"]) / kvco
    moved = {"vctrl": needed - (found["ramped"] - start["vctrl"]), "zero": needed}
    return moved, found["divider"] * found["frequency"] / target


def timing_run(corner, folder, form, settings, stop):
    """The whole transistor loop for a short time, to scale its CPU time to the full run."""
    start = {"vctrl": settings["vctrl"], "zero": settings["vctrl"]}
    results, _ = run_steps(corner, folder / "timing", form, settings, {"whole": STEP}, start, stop)
    _, seconds, steps = results["whole"]
    spice.progress(f"whole transistor loop: {steps} steps and {seconds:.0f} s of CPU in {stop * 1e9:.0f} ns")
    spice.report("steps", steps)
    spice.report("mean_step_ps", stop / steps * 1e12)
    spice.report("cpu_s", seconds)
    spice.report("cpu_min_per_600ns", seconds / 60 * 600e-9 / stop)


def settling_steps(name):
    """The settling run's phase step at this corner: the divider late at tt and ff, early at ss."""
    sign = STEP_SIGNS.get(name, 1)
    return {"divider_late": STEP} if sign > 0 else {"divider_early": -STEP}


def settling(corner, folder, form, settings, steps, stop):
    """Run 1: the loop from each phase step, with its lock figures. Returns the runs and the lock point of the
    first."""
    start = {"vctrl": settings["vctrl"], "zero": settings["vctrl"]}
    started = clock.monotonic()
    runs, _ = run_steps(corner, folder, form, settings, steps, start, stop)
    spice.progress(f"run 1 took {clock.monotonic() - started:.0f} s")
    for key, (waves, seconds, steps_taken) in runs.items():
        spice.progress(f"run 1 {key}: {steps_taken} steps, {seconds:.0f} s of CPU")
        report_lock(f"run 1 {key}", lock_figures(waves["time"], waves, corner.vdd,
                                                 f0=N_F * REFERENCE if form.joined else None))
        write_transient(Path(folder) / key / "lock_transient.csv", waves["time"], waves, corner.vdd)
    waves = runs[next(iter(steps))][0]
    last = waves["time"] >= waves["time"][-1] - CYCLES / REFERENCE
    reference = measure.crossings(waves["time"], waves["v(ref_d)"], corner.vdd / 2)
    divider = measure.crossings(waves["time"][last], waves["v(div_r)"][last], corner.vdd / 2)
    lock_point = float(np.mean(measure.phase_errors(reference, divider)))
    spice.progress(f"run 1: lock point {lock_point * 1e12:+.2f} ps, vctrl {float(waves['v(vctrl)'][-1]):.4f} V")
    return runs, lock_point


def in_lock(corner, folder, form, settings, pump_balance, capacitors):
    """Run 2: the transistor loop from either side of the pump's balance point, with its count, power and
    correction.

    The run starts at the preset control voltage, moved by one prelude to the target frequency, with the
    divider late of the pump's balance point at the PFD inputs, and the reference moves later halfway
    through the judged cycles, so that the divider is early for the rest. Nothing in it comes from run 1,
    so the two runs go side by side. The count of oscillator periods in each divider period is the only
    one on transistors, because run 1 takes its moduli from the stand-in's own counter. The phase error
    rests on run 1. Returns the runs and the balance point of the judged cycles.
    """
    started = clock.monotonic()
    spice.progress(f"run 2, transistors: {CYCLES} cycles, half from {NUDGE * 1e12:.0f} ps late of the pump's "
                   f"balance point and half from {NUDGE * 1e12:.0f} ps early")
    preset_start = {"vctrl": settings["vctrl"], "zero": settings["vctrl"]}
    start, divider = transistor_start(corner, folder, form, settings, preset_start)
    # Judge every cycle from the second divider edge on. With the biases and switch nodes started at
    # their running levels, four extra cycles ahead of the judged ones gave -0.031 to -0.036 fC per ps
    # of error from the balance point at tt, ss and ff, as the judged cycles did (runs of 2026-12-21).
    length = 2.5e-9 + (CYCLES + 1.5) / REFERENCE
    shift = {"reference_pulses": 1 + CYCLES // 2, "reference_shift": 2 * NUDGE}
    runs, _ = run_steps(corner, folder, form, settings, {"nudged": pump_balance + NUDGE}, start, length,
                        divider, shift)
    waves, seconds, steps_taken = runs["nudged"]
    spice.progress(f"run 2: {steps_taken} steps, {seconds:.0f} s of CPU")
    figures = lock_figures(waves["time"], waves, corner.vdd)
    report_lock("run 2", figures, phase=False)
    spice.report("power_mw", figures["power"] * 1e3)

    # judge every cycle after the first divider edge
    errors, charges = pump_charges(waves["time"], waves, corner.vdd, *capacitors)
    for error, value in zip(errors, charges):
        spice.progress(f"run 2: error {error * 1e12:+6.2f} ps, pump charge {value * 1e15:+8.3f} fC")
    spice.progress(f"run 2 took {clock.monotonic() - started:.0f} s")

    # judge the cycles on both sides against their balance point
    balance = balance_point(errors, charges)
    wrong, judged = corrections(errors, charges, balance)
    spice.progress(f"run 2: balance point {balance * 1e12:+.2f} ps (pump {pump_balance * 1e12:+.2f} ps), "
                   f"{wrong} of {judged} judged cycles corrected the wrong way")
    spice.report("correction_errors", wrong)
    return runs, balance


def pump_curve(corner, folder, settings):
    """The pump's charge per reference cycle at PUMP_OFFSETS, on the PFD and pump at the preset trim with
    the pump's output at the preset vctrl, and the offset at which it crosses zero."""
    from jabtick.benches import cp

    level = settings["vctrl"] / corner.vdd
    spice.progress(f"pump charge at trim {settings['trim']} and {level:.3f} vdd")
    charges = np.asarray(cp.charge_curve(corner, Path(folder) / "charge", settings["trim"], PUMP_OFFSETS,
                                         level=level), float)
    balance = cp.balance_point(PUMP_OFFSETS, charges)
    spice.progress(f"pump balance point {balance * 1e12:+.2f} ps at the PFD inputs")
    return charges, balance


def model_blocks(corner, folder, leaves, settings, measured, charges):
    """The figures that the step model reads at the preset, as model.Blocks, with the pump's charge curve
    at the preset trim.

    Only the preset band, the preset trim and the DTC codes of the step enter a step with the LMS off, so
    the other bands' rows repeat the preset band's curve, the other trims' currents follow the nominal
    ratio, the detector's figures are left at zero offset, and the other codes hold nan.
    """
    from jabtick import model

    resistor, c1, c2 = filter_values(leaves, corner.rscale, corner.cscale)
    trim = settings["trim"]
    current = trim_current(corner, Path(folder) / "current", trim)
    fractions, hz = measured["curve"]
    return model.Blocks(
        corner=corner.name, vdd=corner.vdd, r_filter=resistor, c1=c1, c2=c2, dtc_delays=measured["dtc_delays"],
        pump_currents=current * TRIM_RATIO ** (np.arange(8) - trim), pump_tables={trim: (PUMP_OFFSETS.copy(), np.asarray(charges, float))},
        band_fractions=fractions, band_hz=np.tile(hz, (64, 1)), curves={settings["band"]: (fractions, hz)},
        bbpd_offset=0.0, bbpd_code=settings["os"], bbpd_step=0.0, reference_hz=REFERENCE)


def trim_current(corner, folder, trim):
    """Mean of the up and dn currents (A) at 0.5 vdd at one trim, from the cp bench's own level sweeps."""
    from jabtick.benches import cp

    jobs = [job for job in cp.dc_jobs(corner, folder) if job[1].name in (f"up{trim}", f"dn{trim}")]
    if len(jobs) != 2:
        raise BenchError(f"the cp bench has no level sweeps of up and dn at trim {trim}")
    spice.run_many(jobs)
    return read_trim_current([spice.read_table(run_folder / f"{name}.txt", 1) for _, run_folder, name in jobs],
                             corner.vdd)


def read_trim_current(sweeps, vdd):
    """Mean magnitude of the up and dn currents into out at 0.5 vdd from their (level, current) sweeps.
    up must sink and dn source."""
    magnitudes = []
    for side, sweep in zip(("up", "dn"), sweeps):
        sweep = np.asarray(sweep, float)
        if sweep.ndim != 2 or sweep.shape[1] != 2:
            raise BenchError(f"the level sweep of {side} is garbled")
        match = np.flatnonzero(np.abs(sweep[:, 0] - 0.5 * vdd) < 1e-4)
        if match.size != 1:
            raise BenchError(f"the level sweep of {side} holds {match.size} points at 0.5 vdd")
        value = sweep[match[0], 1]
        if not (value < 0 if side == "up" else value > 0):
            raise BenchError(f"{side} current has the wrong sign: up must sink from out and dn source into it")
        magnitudes.append(abs(value))
    return float(np.mean(magnitudes))


def model_step(blocks, settings, step, cycles):
    """Per-cycle phase errors of the model from the same step and presets as the loop run."""
    from jabtick import model

    chosen = model.Settings(n_integer=int(N_F), n_fraction=round((N_F - int(N_F)) * 65536), band=settings["band"],
                            trim=settings["trim"], gain=settings["gain"], os=settings["os"], lms=False)
    return np.asarray(model.step(blocks, chosen, step, cycles), float)


def agreement(model_errors, transistor_errors):
    """100 x rms(model - transistors) / rms(transistors) over the cycles of the transistor run."""
    model_errors, transistor_errors = np.asarray(model_errors, float), np.asarray(transistor_errors, float)
    if model_errors.ndim != 1 or model_errors.shape != transistor_errors.shape or model_errors.size < 2:
        raise BenchError(f"{model_errors.size} model cycles against {transistor_errors.size} transistor cycles")
    if not np.all(np.isfinite(model_errors)) or not np.all(np.isfinite(transistor_errors)):
        raise BenchError("a phase error of the model or the transistor run is not a number")
    scale = np.sqrt(np.mean(transistor_errors ** 2))
    if not scale > 0:
        raise BenchError("the transistor run has no phase error to compare with")
    return float(100 * np.sqrt(np.mean((model_errors - transistor_errors) ** 2)) / scale)


def compare(blocks, settings, runs, vdd, steps, folder):
    """step_error_pct of each step of a loop run against the model, with a per-cycle table beside the run."""
    for key, (waves, _, _) in runs.items():
        _, errors = cycle_errors(waves["time"], waves, vdd)
        modelled = model_step(blocks, settings, steps[key], errors.size)
        if modelled.shape != errors.shape:
            raise BenchError(f"the model gave {modelled.size} cycles for {errors.size}")
        figure = agreement(modelled, errors)
        spice.progress(f"{key}: model against transistors {figure:.1f}% over {errors.size} cycles")
        spice.report("step_error_pct", figure)
        rows = "\n".join(f"{cycle},{error:.6e},{value:.6e}" for cycle, (error, value) in enumerate(zip(errors, modelled)))
        (Path(folder) / key / "step_comparison.csv").write_text("cycle,transistor_s,model_s\n" + rows + "\n")


def main():
    corner = corners.from_environment()
    folder = corner.folder
    leaves = corner.netlist.read_text()
    chosen = os.environ.get("JABTICK_LOOP_NS", "")
    stop = float(chosen) * 1e-9 if chosen else LONGEST_SETTLING
    whole = os.environ.get("JABTICK_LOOP_WHOLE", "") == "1"
    # measure the preset at this corner
    settings, measured = preset(corner, folder, step_cycles(stop))
    spice.progress("loop preset: " + ", ".join(f"{key} {value:.4g}" for key, value in settings.items()))
    if stop < 100e-9:
        timing_run(corner, folder, transistor_form(leaves), settings, stop)
        return 0

    # Run the whole transistor loop from the step instead of the two runs, outside sign-off.
    if whole:
        runs, _ = run_steps(corner, folder / "whole", transistor_form(leaves), settings, {"divider_late": STEP},
                            {"vctrl": settings["vctrl"], "zero": settings["vctrl"]}, stop)
        waves, seconds, steps_taken = runs["divider_late"]
        spice.progress(f"whole transistor loop: {steps_taken} steps, {seconds:.0f} s of CPU")
        report_lock("whole transistor loop", lock_figures(waves["time"], waves, corner.vdd))
        charges, _ = pump_curve(corner, folder / "model", settings)
        blocks = model_blocks(corner, folder / "model", leaves, settings, measured, charges)
        compare(blocks, settings, runs, corner.vdd, {"divider_late": STEP}, folder / "whole")
        return 0

    # measure the pump's charge curve, which places run 2 and enters the step model
    charges, pump_balance = pump_curve(corner, folder / "model", settings)

    # set the settling run's length from the step model at this corner
    steps = settling_steps(corner.name)
    try:
        blocks = model_blocks(corner, folder / "model", leaves, settings, measured, charges)
        if not chosen:
            stop = settling_length(blocks, settings, next(iter(steps.values())))
    except BenchError as missing:
        # The lock rows stand on their own, so a step model that can't be built leaves agreement unmeasured.
        spice.progress(f"no step model, so no step_error_pct and run 1 at {stop * 1e9:.0f} ns: {missing}")
        blocks = None

    # Run 1 settles from the 200 ps step with the joined oscillator and divider stand-in, and run 2 runs
    # the transistors alone from either side of the pump's balance point, side by side.
    stand_ins = chosen_stand_ins(os.environ.get("JABTICK_STAND_INS", ""))
    spice.progress(f"run 1, settling for {stop * 1e9:.0f} ns: the joined oscillator and divider stand-in"
                   + "".join(f", {name}" for name in stand_ins))
    capacitors = filter_values(leaves, corner.rscale, corner.cscale)[1:]
    logic_library(folder, settings)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        settled = pool.submit(settling, corner, folder / "settling", settling_form(leaves, stand_ins), settings,
                              steps, stop)
        locked = pool.submit(in_lock, corner, folder / "transistors", transistor_form(leaves), settings,
                             pump_balance, capacitors)
        settled_runs, lock_point = settled.result()
        _, balance = locked.result()
    spice.progress(f"run 1 lock point {lock_point * 1e12:+.2f} ps, run 2 balance point {balance * 1e12:+.2f} ps")

    # the model from the same step, against run 1
    if blocks is not None:
        try:
            compare(blocks, settings, settled_runs, corner.vdd, steps, folder / "settling")
        except BenchError as missing:
            spice.progress(f"no step_error_pct: {missing}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "loop")
