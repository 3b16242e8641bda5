"""cocotb cases of the monitor registers of jt_logic"""

from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from bus import read, write
from stream import drive, known_stream

MONITOR, TOTAL, COUNT00 = 7, 8, 9
DONE = 1 << 8


async def start(dut):
    for name in ("clk_ref", "clk_div", "clk_smp", "bb", "sample_x", "sample_y", "addr", "wdata", "we"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    await Timer(1000, unit="ps")
    dut.rst_n.value = 1
    cocotb.start_soon(Clock(dut.clk_ref, 4000, unit="ps").start(start_high=False))
    cocotb.start_soon(Clock(dut.clk_smp, 1230, unit="ps").start(start_high=False))


async def read_counts(dut):
    return tuple([await read(dut, COUNT00 + index) for index in range(4)])


async def run(dut, counts, seed, swap):
    """Count a stream of known counts with the given swap and return the four counts read over the bus."""
    pairs = known_stream(counts, seed)
    await write(dut, TOTAL, len(pairs))
    await write(dut, MONITOR, 1 | (swap << 1))
    await drive(dut, dut.counters, pairs)

    # poll done
    for attempt in range(100):
        monitor = await read(dut, MONITOR)
        if monitor & DONE:
            break
    else:
        raise AssertionError(f"done was not set {attempt + 1} reads after the stream")
    assert monitor == DONE | (swap << 1)
    read_back = await read_counts(dut)
    dut._log.info(f"swap {swap}, total {len(pairs)}: COUNT00 to COUNT11 read {read_back}")
    return read_back


@cocotb.test()
async def swap_reaches_the_output(dut):
    await start(dut)
    assert int(dut.swap.value) == 0
    for data, swap in [(2, 1), (0, 0), (3, 1), (1, 0)]:
        await write(dut, MONITOR, data)
        await RisingEdge(dut.clk_ref)
        dut._log.info(f"MONITOR written {data}: swap {int(dut.swap.value)}")
        assert int(dut.swap.value) == swap
        assert (await read(dut, MONITOR)) & 2 == swap << 1


@cocotb.test()
async def counts_read_over_the_bus_after_done(dut):
    await start(dut)
    assert await read(dut, MONITOR) == 0
    expected = (900, 35, 65, 1000)
    pairs = known_stream(expected, 5)
    await write(dut, TOTAL, len(pairs))
    await write(dut, MONITOR, 1)

    # read zeros and no done while the stream runs
    driving = cocotb.start_soon(drive(dut, dut.counters, pairs))
    assert (await read(dut, MONITOR)) & DONE == 0
    assert await read_counts(dut) == (0, 0, 0, 0)
    await driving

    for _ in range(100):
        if (await read(dut, MONITOR)) & DONE:
            break
    read_back = await read_counts(dut)
    dut._log.info(f"counts read {read_back}, expected {expected}")
    assert read_back == expected
    assert await read(dut, TOTAL) == len(pairs)


def dump_text(n_integer, word, records):
    lines = ["# counter dump of the monitor registers", f"n_f {n_integer} {word}", "stimulus_ns 4"]
    for net, swap, total, counts in records:
        lines.append(" ".join(str(field) for field in (f"record {net}", swap, total, *counts)))
    return "\n".join(lines) + "\n"


@cocotb.test()
async def counter_dump_of_a_run(dut):
    await start(dut)
    nf = await read(dut, 0)
    n_integer, word = nf >> 16, nf & 0xFFFF

    # count the delay under test in both orders, then one net on both samplers
    plan = [("dut", 0, (1480, 70, 45, 1405), 21), ("dut", 1, (1478, 44, 72, 1406), 22),
            ("same", 0, (1490, 6, 4, 1500), 23)]
    records = []
    for net, swap, counts, seed in plan:
        read_back = await run(dut, counts, seed, swap)
        total = await read(dut, TOTAL)
        records.append((net, swap, total, read_back))

    path = Path.cwd() / "counter_dump.txt"
    path.write_text(dump_text(n_integer, word, records))
    dut._log.info(f"wrote {path}")

    # check the dump field by field
    lines = [line.split("#")[0].split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    assert lines[0] == ["n_f", str(n_integer), str(word)] and (n_integer, word) == (25, 52429)
    assert lines[1] == ["stimulus_ns", "4"]
    assert len(lines) == 2 + len(plan)
    for fields, (net, swap, counts, _) in zip(lines[2:], plan):
        assert len(fields) == 8, fields
        assert fields[0] == "record" and fields[1] == net and fields[2] == str(swap)
        total, *read_back = (int(field) for field in fields[3:])
        dut._log.info(f"record {net} {swap}: total {total}, counts {read_back}")
        assert total == sum(counts) and tuple(read_back) == counts and sum(read_back) == total
