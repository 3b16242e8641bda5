"""cocotb cases of jt_accum against its Python twin"""

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from jabtick.logic import accum

PERIOD_PS = 4000
STEPS = 4000


def word(generator, choices, weights):
    return int(generator.choice(choices, p=np.asarray(weights) / sum(weights)))


def resets(dut):
    return int(dut.RESET_P.value), int(dut.RESET_GAIN.value)


@cocotb.test()
async def twin_follows_rtl(dut):
    generator = np.random.default_rng(7)
    inputs = dict(n_integer=25, n_fraction=52429, gain=53556, hold=0, count_mode=0)
    for name, value in inputs.items():
        getattr(dut, name).value = value

    # reset both
    dut.clk_div.value = 0
    dut.rst_n.value = 0
    await Timer(1000, unit="ps")
    twin = accum.new(*resets(dut))
    assert int(dut.p.value) == twin[accum.P] and int(dut.code.value) == twin[accum.CODE]
    dut.rst_n.value = 1
    await Timer(1000, unit="ps")
    cocotb.start_soon(Clock(dut.clk_div, PERIOD_PS, unit="ps").start(start_high=False))

    # run random inputs through both
    for index in range(STEPS):
        await RisingEdge(dut.clk_div)
        accum.rise(twin, inputs["n_integer"], inputs["n_fraction"], inputs["hold"], inputs["count_mode"],
                   inputs["gain"])
        await Timer(PERIOD_PS // 4, unit="ps")
        rtl = [int(dut.acc.value), int(dut.carry.value), int(dut.step.value), int(dut.p.value), int(dut.code.value)]
        assert rtl == [twin[accum.ACC], twin[accum.CARRY], twin[accum.STEP], twin[accum.P], twin[accum.CODE]], \
            f"step {index}: rtl {rtl}, twin {twin}"
        if generator.random() < 0.1:
            inputs["gain"] = word(generator, [0, (1 << 17) - 1, int(generator.integers(1 << 17))], [1, 1, 8])
            dut.gain.value = inputs["gain"]

        await FallingEdge(dut.clk_div)
        await Timer(PERIOD_PS // 4, unit="ps")
        assert int(dut.code.value) == twin[accum.CODE], f"step {index}: code {int(dut.code.value)}, twin {twin}"
        if generator.random() < 0.05:
            inputs["n_integer"] = int(generator.integers(20, 27))
            inputs["n_fraction"] = word(generator, [0, 1, 65535, int(generator.integers(1 << 16))], [1, 1, 1, 7])
            inputs["hold"] = int(generator.random() < 0.1)
            inputs["count_mode"] = int(generator.random() < 0.1)
            for name, value in inputs.items():
                getattr(dut, name).value = value
        if index % 1000 == 0:
            dut._log.info(f"step {index} of {STEPS}, acc {twin[accum.ACC]}, code {twin[accum.CODE]}")


@cocotb.test()
async def reset_code_before_the_first_edge(dut):
    reset_p, reset_gain = resets(dut)
    dut.n_integer.value = 25
    dut.n_fraction.value = 52429
    dut.gain.value = 77777
    dut.hold.value = 0
    dut.count_mode.value = 0

    # hold clk_div high through reset, so that a falling edge comes first
    dut.clk_div.value = 1
    dut.rst_n.value = 0
    await Timer(1000, unit="ps")
    dut.rst_n.value = 1
    await Timer(1000, unit="ps")
    cocotb.start_soon(Clock(dut.clk_div, PERIOD_PS, unit="ps").start(start_high=True))

    # The code must be that of acc = 0 at the reset gain until the first rising edge, whatever the gain
    # input holds.
    await FallingEdge(dut.clk_div)
    await Timer(PERIOD_PS // 4, unit="ps")
    expected = min(127, (((reset_gain + 32) >> 6) + (accum.LFSR_SEED & 0xF)) >> 4)
    twin = accum.new(reset_p, reset_gain)
    dut._log.info(f"code {int(dut.code.value)} before the first rising edge at reset gain {reset_gain}, "
                  f"expected {expected}")
    assert int(dut.code.value) == expected == twin[accum.CODE]

    # follow the twin from there
    for index in range(200):
        await RisingEdge(dut.clk_div)
        accum.rise(twin, 25, 52429, 0, 0, 77777)
        await FallingEdge(dut.clk_div)
        await Timer(PERIOD_PS // 4, unit="ps")
        assert int(dut.code.value) == twin[accum.CODE], f"step {index}: code {int(dut.code.value)}, twin {twin}"
