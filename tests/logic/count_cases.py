"""cocotb cases of jt_count"""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

from stream import drive, known_stream

LARGEST_TOTAL = (1 << 24) - 1


async def reset(dut):
    dut.start.value = 0
    dut.total.value = 0
    dut.sample_x.value = 0
    dut.sample_y.value = 0
    dut.rst_n.value = 0
    await Timer(1000, unit="ps")
    dut.rst_n.value = 1


async def start(dut):
    await reset(dut)
    cocotb.start_soon(Clock(dut.clk_ref, 4000, unit="ps").start(start_high=False))
    cocotb.start_soon(Clock(dut.clk_smp, 1230, unit="ps").start(start_high=False))


def counts(dut):
    return tuple(int(getattr(dut, name).value) for name in ("count00", "count01", "count10", "count11"))


async def begin(dut, total):
    await RisingEdge(dut.clk_ref)
    dut.total.value = total
    await RisingEdge(dut.clk_ref)
    dut.start.value = 1
    await RisingEdge(dut.clk_ref)
    dut.start.value = 0


async def wait_done(dut, total):
    # allow the samples at the slowest sample clock and the crossings both ways
    cycles = total * 1600 // 4000 + 40
    for _ in range(cycles):
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        if int(dut.done.value):
            read = counts(dut)
            await Timer(1, unit="ps")
            return read
    raise AssertionError(f"done did not rise within {cycles} reference cycles of a run of {total}")


@cocotb.test()
async def counts_sum_to_the_total_and_stop(dut):
    await start(dut)
    generator = random.Random(11)
    cocotb.start_soon(drive_forever(dut, generator))
    for total in (1, 2, 777, 3000):
        await begin(dut, total)
        read = await wait_done(dut, total)
        dut._log.info(f"total {total}: counts {read}, sum {sum(read)}")
        assert sum(read) == total

        # hold the counts for 500 more sample cycles
        await ClockCycles(dut.clk_smp, 500)
        await ReadOnly()
        assert int(dut.done.value) == 1 and counts(dut) == read


async def drive_forever(dut, generator):
    while True:
        await FallingEdge(dut.clk_smp)
        dut.sample_x.value = generator.getrandbits(1)
        dut.sample_y.value = generator.getrandbits(1)


@cocotb.test()
async def each_pair_counted_exactly(dut):
    await start(dut)
    for seed, expected in [(1, (4000, 250, 150, 3600)), (2, (10, 2000, 30, 5)), (3, (0, 0, 1, 0))]:
        pairs = known_stream(expected, seed)
        total = len(pairs)
        await begin(dut, total)
        taken = await drive(dut, dut, pairs)
        read = await wait_done(dut, total)
        dut._log.info(f"seed {seed}: counts {read}, expected {expected}")
        assert taken == total
        assert read == expected


@cocotb.test()
async def restart_clears(dut):
    await start(dut)

    # restart a long run part way
    dut.sample_x.value = 1
    dut.sample_y.value = 1
    await begin(dut, 100_000)
    await ClockCycles(dut.clk_smp, 300)
    assert int(dut.done.value) == 0 and counts(dut) == (0, 0, 0, 0)
    dut.sample_x.value = 0
    dut.sample_y.value = 1
    await begin(dut, 500)
    read = await wait_done(dut, 500)
    dut._log.info(f"after a restart of a run of 100000 after 300 samples: {read}")
    assert read == (0, 500, 0, 0)

    # restart a finished run, and drop done at once
    dut.sample_x.value = 1
    dut.sample_y.value = 0
    await begin(dut, 200)
    await ReadOnly()
    assert int(dut.done.value) == 0 and counts(dut) == (0, 0, 0, 0)
    read = await wait_done(dut, 200)
    dut._log.info(f"after a restart of a finished run: {read}")
    assert read == (0, 0, 200, 0)


@cocotb.test()
async def total_of_zero_counts_nothing(dut):
    await start(dut)
    dut.sample_x.value = 1
    await begin(dut, 0)
    read = await wait_done(dut, 0)
    await ClockCycles(dut.clk_smp, 200)
    await ReadOnly()
    dut._log.info(f"total 0: done {int(dut.done.value)}, counts {counts(dut)}")
    assert read == (0, 0, 0, 0) and counts(dut) == (0, 0, 0, 0) and int(dut.done.value) == 1


@cocotb.test()
async def counts_read_zero_until_done(dut):
    await start(dut)
    assert int(dut.done.value) == 0 and counts(dut) == (0, 0, 0, 0)
    dut.sample_y.value = 1
    await begin(dut, 2000)
    for _ in range(100):
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        assert counts(dut) == (0, 0, 0, 0), "a count passed before done"

    # the counter itself moves meanwhile
    inside = (int(dut.counts.value) >> 24) & 0xFF_FFFF
    dut._log.info(f"after 100 reference cycles COUNT01 reads 0 and its counter holds {inside}")
    assert 0 < inside < 2000
    read = await wait_done(dut, 2000)
    assert read == (0, 2000, 0, 0)
