"""Logic loop around the model"""

import collections
import dataclasses
import re

import numpy as np
from cocotb.handle import Immediate
from cocotb.triggers import FallingEdge, Timer

from jabtick.model import Analog, core
from jabtick.model import blocks as figures_of

PERIOD_PS = 4000
REFERENCE_HZ = 250e6

# register map of jt_regs
NF_REGISTER, CONTROL_REGISTER, PRESET_REGISTER, GAIN_REGISTER, STATUS_REGISTER, CHOSEN_REGISTER, \
    GAIN_USED_REGISTER = range(7)
LOCK, LOSS, CAL_FAIL, SEARCH_FAIL, SEARCH_DONE = range(5)

# bit values that cocotb resolves to 0 and 1
RESOLVED = re.compile(r"[01LH]+")
WEAK = str.maketrans("LH", "01")

# fields of the harness's step word
STEP_WAIT, STEP_HIGH, STEP_BB = 1, 32, 63
STEP_FIELD = (1 << 31) - 1


class LoopError(RuntimeError):
    """A logic output that the model cannot take."""


@dataclasses.dataclass(frozen=True)
class Outputs:
    modulus: int
    code: int
    band: int
    trim: int
    en: int
    force: int
    os: int
    lock: int
    cal_fail: int
    search_fail: int


def word_of(n_f):
    """N.f as (integer, 16-bit fraction word); a tuple passes through."""
    if isinstance(n_f, tuple):
        return int(n_f[0]), int(n_f[1])
    n_integer = int(np.floor(n_f))
    return n_integer, int(round((n_f - n_integer) * 65536))


def ideal_gain(blocks, n_f):
    """Tvco / LSB in DTC codes, the gain that the LMS must find."""
    n_integer, word = word_of(n_f)
    return 1.0 / ((n_integer + word / 65536) * REFERENCE_HZ) / figures_of.dtc_lsb(blocks)


class Loop:
    """jt_logic in the simulator, with its clocks and bb from the model.

    clk_ref is a plain 4 ns clock whose rising edges are the model's reference edges. Each divider
    period the logic outputs are read after the falling edge of clk_div, the model runs the period,
    and the next rising edge of clk_div is placed at the model's div_r edge. bb is applied with that
    edge, lag edges late, and jt_lms samples it on the falling edge.
    """

    def __init__(self, dut, blocks, lag=0, force_tau=None, offset=1e-9, seed=1):
        self.dut = dut
        self.blocks = blocks
        self.lag = lag
        self.force_tau = force_tau
        self.offset = offset
        self.seed = seed
        self.analog = None
        self.reference_start = 0
        self.origin = 0
        self.next_rise = 0
        self.decisions = collections.deque([0], maxlen=1)
        self.half_ps = 2000
        self.cycles = 0
        self.decoded = {}

    async def reset(self):
        dut = self.dut
        dut.ref_run.value = 0
        dut.step.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.we.value = 0
        dut.rst_n.value = 0
        await Timer(PERIOD_PS, unit="ps")
        dut.ref_run.value = 1
        await Timer(4 * PERIOD_PS, unit="ps")
        self.reference_start = cocotb_time_ps() - 4 * PERIOD_PS
        dut.rst_n.value = 1
        await Timer(PERIOD_PS, unit="ps")

    async def stop(self):
        self.dut.ref_run.value = 0
        await Timer(2 * PERIOD_PS, unit="ps")

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.dut.clk_ref)
        dut.addr.value = address
        dut.wdata.value = data
        dut.we.value = 1
        await FallingEdge(dut.dut.clk_ref)
        dut.we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.dut.clk_ref)
        dut.addr.value = address
        await FallingEdge(dut.dut.clk_ref)
        await FallingEdge(dut.dut.clk_ref)
        return int(dut.rdata.value)

    def start(self):
        """Place the model's time zero on the next rising edge of clk_ref."""
        now = cocotb_time_ps()
        self.origin = now - (now - self.reference_start) % PERIOD_PS + PERIOD_PS
        self.analog = Analog(self.blocks, seed=self.seed, offset=self.offset)
        if self.force_tau is not None:
            self.analog.figures[core.FORCE_TAU] = self.force_tau
        self.decisions = collections.deque([0] * (self.lag + 1), maxlen=self.lag + 1)
        self.next_rise = self.origin + round(self.analog.div_r * 1e12)
        self.half_ps = 2000

    def outputs(self):
        """The logic outputs, decoded once for each new word."""
        text = str(self.dut.outputs.value)
        if text in self.decoded:
            return self.decoded[text]
        if not RESOLVED.fullmatch(text):
            raise ValueError(f"outputs read {text}")
        bits = int(text.translate(WEAK), 2)
        legs = (bits >> 7) & 0x7F
        out = Outputs(modulus=16 + ((bits >> 27) & 0xF), code=(bits >> 20) & 0x7F, band=(bits >> 14) & 0x3F,
                      trim=bin(legs).count("1"), en=(bits >> 6) & 1, force=(bits >> 4) & 3, os=bits & 0xF,
                      lock=(bits >> 31) & 1, cal_fail=(bits >> 32) & 1, search_fail=(bits >> 33) & 1)
        self.decoded[text] = out
        return out

    async def run(self, periods, watch=None):
        """Run divider periods; watch(loop, outputs, ref_d, div_r, bb) may stop the run by returning True."""
        dut = self.dut
        done = dut.done.value_change
        step = dut.step
        decisions = self.decisions
        advance = self.analog.advance
        for _ in range(periods):
            wait = self.next_rise - cocotb_time_ps()
            if wait < 1:
                raise LoopError(f"divider edge {self.cycles} falls before the end of the last high time")
            if wait > STEP_FIELD or self.half_ps > STEP_FIELD:
                raise LoopError(f"divider edge {self.cycles} is {wait} ps away with a high time of "
                                f"{self.half_ps} ps, past the harness's {STEP_FIELD} ps")

            # Write at once, without waiting for the read-write phase, which would cost a second wake-up.
            step.value = Immediate(decisions[0] << STEP_BB | self.half_ps << STEP_HIGH | wait << STEP_WAIT
                                   | (self.cycles & 1 ^ 1))
            await done

            try:
                out = self.outputs()
            except ValueError as error:
                raise LoopError(f"a logic output is unknown after divider edge {self.cycles}: {error}") from error
            previous = self.analog.div_r
            ref_d, div_r, bb = advance(out.modulus, out.code, out.band, out.trim, out.en, out.force, out.os)
            decisions.append(bb)
            self.next_rise = self.origin + round(div_r * 1e12)
            self.half_ps = max(500, round((div_r - previous) * 0.5e12))
            self.cycles += 1
            if watch is not None and watch(self, out, ref_d, div_r, bb):
                return True
        return False


def cocotb_time_ps():
    from cocotb.simtime import get_sim_time
    return round(get_sim_time("ps"))
