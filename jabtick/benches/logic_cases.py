"""Logic cases closed around the loop model"""

import dataclasses
import json
import math
import os
import sys
import time
import traceback

import cocotb
import numpy as np

from jabtick.benches.logic_loop import (CAL_FAIL, CONTROL_REGISTER, GAIN_REGISTER, GAIN_USED_REGISTER, LOSS,
                                        NF_REGISTER, PRESET_REGISTER, STATUS_REGISTER, Loop, LoopError,
                                        ideal_gain, word_of)
from jabtick.model import blocks as figures_of
from jabtick.model import choose, core, synthetic
from jabtick.model.analysis import spur_dbc
from jabtick.spice import ROOT

FIGURES = ROOT / "tests" / "cases" / "repaired_loop.json"

# lf bench, force settling to 1 mV after a 0.2 vdd step at ss (signoff run of commit 83286a3)
FORCE_SETTLE_SS = 641e-9

SETTLE_LSB = 2.0
SERVO = 4096
TRAIN = 65536
SEARCH_PERIODS = 200_000
LOCK_PERIODS = 20_000

# integer step: the write comes this many divider periods after the search starts, the record of
# SPUR_RECORD periods after a full training and a settled run on the new word, and the line limit is
# the frac_spur row's
STEP_WRITE = 150_000
STEP_SETTLE = TRAIN + 16_384
SPUR_RECORD = 32_768
SPUR_LIMIT_DBC = -35.0


def progress(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def corner_blocks(corner):
    return synthetic.load(FIGURES, corner)


def balance(blocks, trim):
    return figures_of.balance_point(*figures_of.pump_table(blocks, trim))


def with_offset(blocks, trim, offset):
    """The detector deciding offset seconds after the pump's balance point at os = 8."""
    return dataclasses.replace(blocks, bbpd_code=8, bbpd_offset=balance(blocks, trim) + offset)


def short_dtc(blocks, n_f, share=0.8):
    """The DTC table squeezed to share of one oscillator period from code 0 to 127."""
    n_integer, word = word_of(n_f)
    period = 1.0 / ((n_integer + word / 65536) * blocks.reference_hz)
    delays = blocks.dtc_delays
    squeezed = delays[0] + (delays - delays[0]) * share * period / (delays[-1] - delays[0])
    return dataclasses.replace(blocks, dtc_delays=squeezed)


def overlapped(blocks, overlap=0.03, target_band=40, target_hz=6.1e9):
    """Bands of one shape whose neighbours overlap by exactly overlap over the measured span, and the
    N.f in the middle of the overlap of target_band and target_band + 1."""
    shape = blocks.band_hz[target_band] / blocks.band_hz[target_band].max()
    step = (1 + overlap) * shape[-1] / shape[0]
    scales = step ** (np.arange(figures_of.BANDS) - target_band)
    band_hz = np.outer(scales, shape)
    faster_bottom = band_hz[target_band, -1]
    slower_top = band_hz[target_band + 1, 0]
    scale = target_hz / math.sqrt(faster_bottom * slower_top)
    band_hz *= scale
    middle = math.sqrt(band_hz[target_band, -1] * band_hz[target_band + 1, 0])
    n_f = word_of(middle / blocks.reference_hz)
    curves = {band: (blocks.band_fractions.copy(), band_hz[band].copy()) for band in range(figures_of.BANDS)}
    return dataclasses.replace(blocks, band_hz=band_hz, curves=curves), n_f


def short_band(blocks, band, n_f, shortfall=0.003):
    """A band that tops out shortfall below N.f x reference, as with vctrl at its limit."""
    n_integer, word = word_of(n_f)
    top = (n_integer + word / 65536) * blocks.reference_hz * (1 - shortfall)
    fractions, hz = figures_of.curve(blocks, band)

    # Extend the fast end almost flat down to -1 vdd, because the model runs on linearly past the knots.
    plateau = np.array([-1.0, -0.5, 0.0, fractions[0] / 2])
    fractions = np.concatenate([plateau, fractions])
    hz = np.concatenate([top * (1 + 1e-5 * (fractions[0] / 2 - plateau)), hz * top * (1 - 1e-5) / hz[0]])
    curves = dict(blocks.curves)
    curves[band] = (fractions, hz)
    return dataclasses.replace(blocks, curves=curves)


class Result:
    def __init__(self, name, rule):
        self.name = name
        self.rule = rule
        self.misses = []
        self.figures = {}

    def check(self, passed, text):
        if not passed:
            self.misses.append(text)

    def note(self, **figures):
        self.figures.update(figures)


class Case:
    """One run of jt_logic around the model, from reset."""

    def __init__(self, dut, blocks, lag=0, force_tau=None):
        self.loop = Loop(dut, blocks, lag=lag, force_tau=force_tau)
        self.blocks = blocks
        self.lock_seen = False
        self.lock_lost = 0
        self.cal_fail_seen = False

    async def begin(self):
        await self.loop.reset()

    async def preset(self, n_f, band, trim, gain, os=8, mu_shift=10):
        n_integer, word = word_of(n_f)
        loop = self.loop
        await loop.write(CONTROL_REGISTER, 1 | (mu_shift << 4))
        await loop.write(PRESET_REGISTER, band | (trim << 8) | (os << 16))
        await loop.write(GAIN_REGISTER, gain)
        await loop.write(NF_REGISTER, (n_integer << 16) | word)
        loop.start()

    async def lock(self, result, n_f, choice, gain, **settings):
        """Preset the twin's band and trim with a gain in codes, and run until lock."""
        await self.begin()
        await self.preset(n_f, choice.band, choice.trim, round(gain * 1024), **settings)
        periods = await self.until(LOCK_PERIODS, lambda out: out.lock)
        result.check(periods is not None, "no lock")
        return periods

    async def cold(self, n_f, mu_shift=10):
        n_integer, word = word_of(n_f)
        loop = self.loop
        await loop.write(CONTROL_REGISTER, mu_shift << 4)
        await loop.write(NF_REGISTER, (n_integer << 16) | word)
        loop.start()

    def watch(self, stop=None):
        def watcher(loop, out, ref_d, div_r, bb):
            if out.lock:
                self.lock_seen = True
            elif self.lock_seen:
                self.lock_lost += 1
            self.cal_fail_seen |= bool(out.cal_fail)
            return stop is not None and stop(out)
        return watcher

    async def until(self, periods, stop):
        """Run until stop(outputs) holds; the periods it took, or None."""
        first = self.loop.cycles
        if await self.loop.run(periods, self.watch(stop)):
            progress(f"stop condition met after {self.loop.cycles - first} divider periods")
            return self.loop.cycles - first
        progress(f"stop condition not met in {periods} divider periods")
        return None

    async def hold(self, periods):
        """Run periods and return whether lock stayed up through them."""
        self.lock_lost = 0
        self.lock_seen = True
        await self.loop.run(periods, self.watch())
        return self.lock_lost == 0

    async def gains(self, periods, samples=8, watch=None):
        """Run periods and read the gain register samples times, spread over the last quarter."""
        values = []
        loop = self.loop
        watch = watch or self.watch()

        async def sample():
            while True:
                values.append(await loop.read(GAIN_USED_REGISTER) / 1024)

        head = periods - periods // 4
        await loop.run(head, watch)
        progress(f"reading the gain over the last {periods - head} of {periods} divider periods")
        spacing = max(1, (periods - head) // samples)
        for _ in range(samples):
            task = cocotb.start_soon(sample())
            await loop.run(spacing, watch)
            task.cancel()
        return values

    def deviations(self, n_f, record):
        """A watcher that appends to record each div_r edge's deviation from an ideal clock at N.f."""
        n_integer, word = word_of(n_f)
        period = 1.0 / ((n_integer + word / 65536) * self.blocks.reference_hz)
        watch = self.watch()

        def watcher(loop, out, ref_d, div_r, bb):
            record.append(div_r - loop.analog.integers[core.COUNT] * period)
            return watch(loop, out, ref_d, div_r, bb)
        return watcher

    async def status(self, periods=64):
        """Read the status register while the loop runs, after the crossing has had periods to settle."""
        await self.loop.run(periods, self.watch())
        task = cocotb.start_soon(self.loop.read(STATUS_REGISTER))
        await self.loop.run(8, self.watch())
        return await task

    def settled(self, result, values, target, cal_fail=False):
        error = max(abs(value - target) for value in values)
        result.note(gain_first=round(values[0], 3), gain_last=round(values[-1], 3), gain_target=round(target, 3),
                    gain_error=round(error, 3), os=self.loop.outputs().os)
        result.check(error <= SETTLE_LSB, f"gain {values[-1]:.2f} codes, {error:.2f} from Tvco/LSB = {target:.2f}")
        if not cal_fail:
            result.check(not self.cal_fail_seen, "cal_fail rose")

    async def end(self):
        await self.loop.stop()


def preset_case(dut, n_f, offset=None, lag=0):
    """A case at tt on the twin's choice, with the detector offset seconds from the pump's balance point."""
    blocks = corner_blocks("tt")
    choice = choose(blocks, n_f)
    if offset is not None:
        blocks = with_offset(blocks, choice.trim, offset)
    return Case(dut, blocks, lag=lag), choice, ideal_gain(blocks, n_f)


# cases

async def cold_start(dut, result, corner):
    blocks = corner_blocks(corner)
    n_f = 25.8
    choice = choose(blocks, n_f)
    case = Case(dut, blocks)
    await case.begin()
    await case.cold(n_f, mu_shift=8)
    periods = await case.until(SEARCH_PERIODS, lambda out: out.lock or out.search_fail)
    out = case.loop.outputs()
    result.note(band=out.band, trim=out.trim, twin_band=choice.band, twin_trim=choice.trim, lock_periods=periods)
    result.check(not out.search_fail, "search_fail rose")
    result.check((out.band, out.trim) == (choice.band, choice.trim),
                 f"band {out.band} trim {out.trim}, the twin chose {choice.band} and {choice.trim}")
    result.check(periods is not None and out.lock, "no lock")
    if periods is not None and out.lock:
        values = await case.gains(SERVO + 40_000)
        case.settled(result, values, ideal_gain(blocks, n_f))
    await case.end()


async def late_decision(dut, result, lag, n_f):
    case, choice, target = preset_case(dut, n_f, lag=lag)
    await case.lock(result, n_f, choice, target + 6, mu_shift=9)
    values = await case.gains(SERVO + 24_000)
    case.settled(result, values, target)
    await case.end()


async def detector_offset(dut, result, n_f, offset, periods=64_000):
    case, choice, target = preset_case(dut, n_f, offset)
    lock = await case.lock(result, n_f, choice, target + 4)
    held = await case.hold(SERVO + 2048)
    os_code = case.loop.outputs().os
    result.note(lock_periods=lock, servo_os=os_code)
    result.check(held, f"lock fell {case.lock_lost} times")
    result.check(0 < os_code < 15, f"the offset servo railed at os {os_code}")
    values = await case.gains(periods)
    result.check(case.lock_lost == 0, "lock fell during the LMS")
    case.settled(result, values, target)
    await case.end()


async def near_integer(dut, result, n_f, offset=2e-12):
    case, choice, target = preset_case(dut, n_f, offset)
    await case.lock(result, n_f, choice, target + 4)
    await case.loop.run(SERVO + TRAIN, case.watch())
    values = await case.gains(4096)
    result.check(max(values) - min(values) < 1 / 64, f"the gain moved from {min(values):.3f} to {max(values):.3f} "
                                                      "while held")
    case.settled(result, values, target)
    await case.end()


async def high_gain(dut, result):
    n_f = (25, 100)
    case, choice, target = preset_case(dut, n_f)
    await case.lock(result, n_f, choice, target + 50e-12 / figures_of.dtc_lsb(case.blocks))
    await case.loop.run(SERVO + TRAIN, case.watch())
    values = await case.gains(4096)
    case.settled(result, values, target)
    await case.end()


async def retune(dut, result):
    blocks = corner_blocks("tt")
    start, goal = 20.5, (25, 8)
    case = Case(dut, blocks)
    await case.begin()
    await case.cold(start)
    periods = await case.until(SEARCH_PERIODS, lambda out: out.lock or out.search_fail)
    result.check(periods is not None and case.loop.outputs().lock, f"no lock at N.f = {start}")
    await case.loop.run(SERVO + 2048, case.watch())

    # write the new channel while the gain is still untrained
    n_integer, word = goal
    writing = cocotb.start_soon(case.loop.write(NF_REGISTER, (n_integer << 16) | word))
    case.lock_seen = False
    await case.loop.run(64, case.watch())
    await writing
    choice = choose(blocks, goal)
    periods = await case.until(SEARCH_PERIODS, lambda out: out.lock or out.search_fail)
    out = case.loop.outputs()
    result.note(band=out.band, trim=out.trim, twin_band=choice.band, twin_trim=choice.trim)
    result.check(periods is not None and out.lock, "no lock after the retune")
    result.check((out.band, out.trim) == (choice.band, choice.trim),
                 f"band {out.band} trim {out.trim}, the twin chose {choice.band} and {choice.trim}")
    await case.loop.run(SERVO + TRAIN, case.watch())
    values = await case.gains(4096)
    case.settled(result, values, ideal_gain(blocks, goal))
    await case.end()


async def shortfall(dut, result):
    n_f = 25.8
    base = corner_blocks("tt")
    choice = choose(base, n_f)
    blocks = short_band(base, choice.band, n_f)
    case = Case(dut, blocks)
    await case.begin()
    await case.preset(n_f, choice.band, choice.trim, round(ideal_gain(base, n_f) * 1024))
    periods = await case.until(LOCK_PERIODS, lambda out: out.lock)
    result.note(lock_periods=periods)
    await case.loop.run(16_384, case.watch())
    status = await case.status()
    result.note(status=status)
    result.check(bool(status >> LOSS & 1), "loss of lock never rose")
    await case.end()


async def step_size(dut, result, mu_shift, periods):
    n_f = 25.8
    blocks = corner_blocks("tt")
    choice = choose(blocks, n_f)
    target = ideal_gain(blocks, n_f)
    case = Case(dut, blocks)
    await case.begin()
    await case.preset(n_f, choice.band, choice.trim, round((target + 4) * 1024), mu_shift=mu_shift)
    lock = await case.until(LOCK_PERIODS, lambda out: out.lock)
    result.check(lock is not None, "no lock")
    values = await case.gains(SERVO + periods)
    case.settled(result, values, target)
    await case.end()


async def band_overlap(dut, result):
    blocks, n_f = overlapped(corner_blocks("tt"))
    choice = choose(blocks, n_f)
    case = Case(dut, blocks)
    await case.begin()
    await case.cold(n_f)
    periods = await case.until(SEARCH_PERIODS, lambda out: out.lock or out.search_fail)
    out = case.loop.outputs()
    result.note(n_f=list(n_f), band=out.band, twin_band=choice.band, lock_periods=periods)
    result.check(not out.search_fail, "search_fail rose")
    result.check(out.band == choice.band, f"band {out.band}, the twin chose {choice.band}")
    result.check(periods is not None and out.lock, "no lock")
    if periods is not None:
        held = await case.hold(8192)
        result.check(held, f"lock fell {case.lock_lost} times")
    await case.end()


async def force_settling(dut, result):
    blocks = corner_blocks("ss")
    n_f = 25.8
    tau = FORCE_SETTLE_SS / math.log(0.2 * blocks.vdd / 1e-3)
    choice = choose(blocks, n_f)
    case = Case(dut, blocks, force_tau=tau)
    await case.begin()
    await case.cold(n_f)
    periods = await case.until(SEARCH_PERIODS, lambda out: out.en or out.search_fail)
    out = case.loop.outputs()
    result.note(force_tau_ns=round(tau * 1e9, 1), band=out.band, trim=out.trim, twin_band=choice.band,
                twin_trim=choice.trim)
    result.check(periods is not None and not out.search_fail, "the search did not end")
    result.check((out.band, out.trim) == (choice.band, choice.trim),
                 f"band {out.band} trim {out.trim}, the settled twin chose {choice.band} and {choice.trim}")
    await case.end()


async def channel_steps(dut, result):
    blocks = corner_blocks("tt")
    case = Case(dut, blocks)
    await case.begin()
    await case.cold(25.8)
    periods = await case.until(SEARCH_PERIODS, lambda out: out.lock or out.search_fail)
    result.check(periods is not None and case.loop.outputs().lock, "no lock at N.f = 25.8")
    await case.loop.run(2048, case.watch())
    for n_f in (20.0, 26.0):
        n_integer, word = word_of(n_f)
        writing = cocotb.start_soon(case.loop.write(NF_REGISTER, (n_integer << 16) | word))
        case.lock_seen = False
        await case.loop.run(64, case.watch())
        await writing
        choice = choose(blocks, n_f)
        periods = await case.until(SEARCH_PERIODS, lambda out: out.lock or out.search_fail)
        out = case.loop.outputs()
        result.note(**{f"band_{n_f}": out.band, f"twin_band_{n_f}": choice.band})
        result.check(periods is not None and out.lock, f"no lock after the step to {n_f}")
        result.check(out.band == choice.band, f"band {out.band} at {n_f}, the twin chose {choice.band}")
        if periods is not None:
            held = await case.hold(4096)
            result.check(held, f"lock fell after the step to {n_f}")
    await case.end()


async def short_range(dut, result):
    n_f = 25.8
    base = corner_blocks("tt")
    choice = choose(base, n_f)
    blocks = short_dtc(base, n_f)
    case = Case(dut, blocks)
    await case.begin()
    await case.preset(n_f, choice.band, choice.trim, 120 * 1024, mu_shift=8)
    periods = await case.until(LOCK_PERIODS, lambda out: out.lock)
    result.check(periods is not None, "no lock")
    raised = await case.until(SERVO + 2 * TRAIN, lambda out: out.cal_fail)
    status = await case.status()
    result.note(cal_fail_periods=raised, status=status)
    result.check(raised is not None, "cal_fail never rose")
    result.check(bool(status >> CAL_FAIL & 1), "the status register does not show cal_fail")
    await case.end()


async def integer_step(dut, result, start, goal):
    """Search, lock and train at start, then write goal, which changes only the integer, in lock."""
    blocks = corner_blocks("tt")
    case = Case(dut, blocks)
    await case.begin()
    await case.cold(start)
    periods = await case.until(SEARCH_PERIODS, lambda out: out.lock or out.search_fail)
    before = case.loop.outputs()
    result.check(periods is not None and before.lock, "no lock before the write")
    if periods is None or not before.lock or case.loop.cycles >= STEP_WRITE:
        result.check(case.loop.cycles < STEP_WRITE, f"lock took {case.loop.cycles} divider periods")
        await case.end()
        return
    trained = (await case.gains(STEP_WRITE - case.loop.cycles, samples=4))[-1]

    # write the new integer in lock
    n_integer, word = word_of(goal)
    writing = cocotb.start_soon(case.loop.write(NF_REGISTER, (n_integer << 16) | word))
    held = await case.hold(64)
    await writing
    held &= await case.hold(STEP_SETTLE)
    record = []
    values = await case.gains(SPUR_RECORD, samples=4, watch=case.deviations(goal, record))
    after = case.loop.outputs()
    held &= case.lock_lost == 0

    # judge the gain against the new period and the line of the record
    target = ideal_gain(blocks, goal)
    level, frequency = spur_dbc(np.array(record), (n_integer + word / 65536) * blocks.reference_hz,
                                blocks.reference_hz)
    error = max(abs(value - target) for value in values)
    result.note(band_before=before.band, band_after=after.band, trim_before=before.trim, trim_after=after.trim,
                gain_before_write=round(trained, 3), gain_after=round(values[-1], 3), gain_target=round(target, 3),
                gain_error=round(error, 3), spur_dbc=round(level, 2), spur_mhz=round(frequency / 1e6, 4))
    result.check(after.band == before.band, f"band {after.band} after the write, not the band {before.band} kept")
    result.check(held, f"lock fell {case.lock_lost} times after the write")
    result.check(error <= SETTLE_LSB, f"gain {values[-1]:.2f} codes, {error:.2f} from Tvco/LSB = {target:.2f} "
                                      f"at the new N.f")
    result.check(level <= SPUR_LIMIT_DBC, f"line of {level:.1f} dBc at {frequency / 1e6:.3f} MHz")
    result.check(not case.cal_fail_seen, "cal_fail rose")
    await case.end()


CASES = {
    "cold_tt": ("search, trim, lock and gain within 2 LSB of Tvco/LSB at N.f = 25.8", cold_start, ("tt",)),
    "cold_ss": ("the same at ss", cold_start, ("ss",)),
    "cold_ff": ("the same at ff", cold_start, ("ff",)),
    **{f"late{lag}_{n_f}": (f"bb {lag} divider edges late at N.f = {n_f}: gain within 2 LSB, cal_fail low",
                            late_decision, (lag, n_f))
       for lag in (0, 1, 2) for n_f in (20.25, 20.5, 25.8)},
    "offset_4ps": ("4 ps detector offset: lock declared and held, servo inside its range, gain within 2 LSB",
                   detector_offset, (25.8, 4e-12)),
    **{f"integer_{name}": (f"N.f = {name} with a 2 ps offset: trained gain within 2 LSB and held, cal_fail low",
                           near_integer, (n_f,))
       for name, n_f in (("20.0", (20, 0)), ("26.0", (26, 0)), ("20+1", (20, 1)), ("20+64", (20, 64)),
                         ("25+64", (25, 64)))},
    "word100_high": ("word 100 with the gain 50 ps high: converges within 2 LSB", high_gain, ()),
    "retune": ("20.5 to 25 + 8/65536 from an untrained gain: new band, lock, gain within 2 LSB", retune, ()),
    "shortfall": ("band 0.3% short of the target: loss of lock rises", shortfall, ()),
    "mu8": ("mu = 2^-8 from 4 LSB high: gain within 2 LSB", step_size, (8, 16_000)),
    "mu12": ("mu = 2^-12 from 4 LSB high: gain within 2 LSB", step_size, (12, 64_000)),
    "overlap": ("target in a 3% band overlap: the twin's band, lock held", band_overlap, ()),
    "force_tau": ("search at ss with the force time constant of the lf bench: the settled twin's band and trim",
                  force_settling, ()),
    "steps": ("N.f stepped 25.8, 20.0, 26.0 in lock: the twin's band and lock each time", channel_steps, ()),
    "cal_fail": ("DTC range of 0.8 oscillator period: cal_fail rises", short_range, ()),
    "integer_step": ("21 + 100/65536 to 20 + 100/65536 in lock after training: band kept, lock held, gain within "
                     f"2 LSB of the new Tvco/LSB and no line above {SPUR_LIMIT_DBC:g} dBc", integer_step,
                     ((21, 100), (20, 100))),
}


@cocotb.test()
async def logic_cases(dut):
    """Run the cases named in LOGIC_CASES (all when empty) and write their results."""
    names = [name for name in os.environ.get("LOGIC_CASES", "").split(",") if name] or list(CASES)
    unknown = [name for name in names if name not in CASES]
    if unknown:
        raise ValueError(f"no such logic case: {', '.join(unknown)}")
    path = os.environ["LOGIC_RESULTS"]
    with open(path, "w") as handle:
        for name in names:
            rule, function, arguments = CASES[name]
            result = Result(name, rule)
            progress(f"{name}: {rule}")
            cpu = time.process_time()
            record = {"name": name, "rule": rule}
            try:
                await function(dut, result, *arguments)
            except LoopError as error:
                result.check(False, str(error))
            except Exception:
                record["error"] = traceback.format_exc()
                progress(f"{name}: could not run\n{record['error']}")
            record.update(passed=not result.misses and "error" not in record, misses=result.misses,
                          figures=result.figures, cpu_s=round(time.process_time() - cpu, 1))
            verdict = "pass" if record["passed"] else "fail: " + "; ".join(result.misses or ["error"])
            progress(f"{name}: {verdict} ({record['cpu_s']} s CPU, {json.dumps(result.figures)})")
            handle.write(json.dumps(record) + "\n")
            handle.flush()
