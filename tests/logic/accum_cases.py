"""cocotb cases of jt_accum"""

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

PERIOD_PS = 4000
GAIN = 53556  # 52.30 LSB a period, with fractional bits set


async def start(dut, n_integer, n_fraction, gain):
    dut.n_integer.value = n_integer
    dut.n_fraction.value = n_fraction
    dut.gain.value = gain
    dut.hold.value = 0
    dut.count_mode.value = 0
    dut.clk_div.value = 0
    dut.rst_n.value = 0
    await Timer(1000, unit="ps")
    dut.rst_n.value = 1
    await Timer(1000, unit="ps")
    cocotb.start_soon(Clock(dut.clk_div, PERIOD_PS, unit="ps").start(start_high=False))


async def collect(dut, steps):
    """acc, p and the code after each rising edge, the code read half a period later."""
    acc, modulus, code = np.zeros(steps), np.zeros(steps), np.zeros(steps)
    for step in range(steps):
        await RisingEdge(dut.clk_div)
        await Timer(PERIOD_PS // 4, unit="ps")
        acc[step] = int(dut.acc.value)
        modulus[step] = 16 + int(dut.p.value)
        await FallingEdge(dut.clk_div)
        await Timer(PERIOD_PS // 4, unit="ps")
        code[step] = int(dut.code.value)
        if step % 10000 == 0:
            dut._log.info(f"step {step} of {steps}")
    return acc, modulus, code


async def check_long_run(dut, n_integer, n_fraction, steps, phases):
    await start(dut, n_integer, n_fraction, GAIN)
    acc, modulus, code = await collect(dut, steps)

    # compare the mean modulus with N.f
    target = n_integer + n_fraction / 65536
    dut._log.info(f"mean modulus {modulus.mean():.6f} against {target:.6f}")
    assert abs(modulus.mean() - target) <= 2 / steps

    # check the mean code error at each accumulator phase
    error = code - GAIN / 1024 * (1 - acc / 65536)
    phase = np.rint(acc * phases / 65536).astype(int) % phases
    for index in range(phases):
        chosen = error[phase == index]
        assert chosen.size > steps // (2 * phases), f"phase {index} holds {chosen.size} steps"
        dut._log.info(f"phase {index}/{phases}: {chosen.size} steps, mean error {chosen.mean():+.4f} LSB")
        assert abs(chosen.mean()) < 1 / 16


@cocotb.test()
async def long_run_at_25_8(dut):
    await check_long_run(dut, 25, round(0.8 * 65536), steps=40000, phases=5)


@cocotb.test()
async def long_run_at_20_25(dut):
    await check_long_run(dut, 20, 16384, steps=8000, phases=4)


@cocotb.test()
async def code_clips_at_127(dut):
    await start(dut, 25, 1, (1 << 17) - 1)
    _, _, code = await collect(dut, 200)
    dut._log.info(f"code with the largest gain runs from {code.min():.0f} to {code.max():.0f}")
    assert code.max() == 127 and code.min() == 127


@cocotb.test()
async def code_clips_at_0(dut):
    await start(dut, 25, round(0.8 * 65536), 0)
    _, _, code = await collect(dut, 200)
    dut._log.info(f"code with zero gain runs from {code.min():.0f} to {code.max():.0f}")
    assert code.max() == 0 and code.min() == 0


@cocotb.test()
async def hold_and_count_mode(dut):
    await start(dut, 25, round(0.8 * 65536), GAIN)
    await collect(dut, 5)

    # hold the accumulator
    dut.hold.value = 1
    await RisingEdge(dut.clk_div)
    await Timer(PERIOD_PS // 4, unit="ps")
    held = int(dut.acc.value)
    acc, modulus, _ = await collect(dut, 20)
    dut._log.info(f"held at {held}, modulus {set(modulus)}")
    assert np.all(acc == held) and np.all(modulus == 25) and int(dut.step.value) == 0

    # force modulus 16
    dut.hold.value = 0
    dut.count_mode.value = 1
    await RisingEdge(dut.clk_div)
    _, modulus, _ = await collect(dut, 20)
    dut._log.info(f"count mode, modulus {set(modulus)}")
    assert np.all(modulus == 16)


async def record_changes(signal, times):
    while True:
        await ValueChange(signal)
        times.append(get_sim_time(unit="ps"))


async def record_edges(clock, rising, falling):
    while True:
        await ValueChange(clock)
        (rising if int(clock.value) else falling).append(get_sim_time(unit="ps"))


@cocotb.test()
async def code_and_p_on_rising_edges(dut):
    rising, falling, code_changes, p_changes = [], [], [], []
    await start(dut, 20, 16384 + 77, GAIN)
    cocotb.start_soon(record_edges(dut.clk_div, rising, falling))
    cocotb.start_soon(record_changes(dut.code, code_changes))
    cocotb.start_soon(record_changes(dut.p, p_changes))
    await collect(dut, 400)

    dut._log.info(f"{len(code_changes)} code changes and {len(p_changes)} p changes over 400 steps")
    assert len(code_changes) > 100 and len(p_changes) > 100
    assert set(code_changes) <= set(rising), "the code changed away from a rising edge"
    assert set(p_changes) <= set(rising), "p changed away from a rising edge"
