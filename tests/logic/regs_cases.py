"""cocotb cases of jt_regs"""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from bus import read, write

STATUS_INPUTS = dict(lock=1, loss=0, cal_fail=1, search_fail=0, search_done=1, band=45, trim=5, gain=70000,
                     monitor_done=1, count00=0xA00001, count01=0x0B0002, count10=0x00C003, count11=0xFFFFFF)


async def start(dut):
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.we.value = 0
    for name, value in STATUS_INPUTS.items():
        getattr(dut, name).value = value
    dut.rst_n.value = 0
    await Timer(1000, unit="ps")
    dut.rst_n.value = 1
    cocotb.start_soon(Clock(dut.clk_ref, 4000, unit="ps").start(start_high=False))




@cocotb.test()
async def reset_values(dut):
    await start(dut)
    expected = {0: (int(dut.N_INTEGER.value) << 16) | int(dut.N_FRACTION.value),
                1: (int(dut.MU_SHIFT.value) << 4) | int(dut.PRESET.value),
                2: int(dut.BAND.value) | (int(dut.TRIM.value) << 8) | (int(dut.OS.value) << 16),
                3: int(dut.GAIN.value)}
    for address, value in expected.items():
        got = await read(dut, address)
        dut._log.info(f"register {address}: {got:#x}, expected {value:#x}")
        assert got == value


@cocotb.test()
async def write_and_read_back(dut):
    await start(dut)
    writes = {0: ((21 << 16) | 0xBEEF, (21 << 16) | 0xBEEF), 1: (0xB1, 0xB1),
              2: ((13 << 16) | (6 << 8) | 44, (13 << 16) | (6 << 8) | 44), 3: (0x1_2345, 0x1_2345)}
    for address, (data, _) in writes.items():
        await write(dut, address, data)
    for address, (_, expected) in writes.items():
        got = await read(dut, address)
        dut._log.info(f"register {address}: wrote {writes[address][0]:#x}, read {got:#x}")
        assert got == expected
    assert (int(dut.n_integer.value), int(dut.n_fraction.value)) == (21, 0xBEEF)
    assert (int(dut.preset.value), int(dut.mu_shift.value)) == (1, 11)
    assert (int(dut.preset_band.value), int(dut.preset_trim.value), int(dut.preset_os.value)) == (44, 6, 13)
    assert int(dut.preset_gain.value) == 0x1_2345


@cocotb.test()
async def mu_shift_stays_within_8_to_12(dut):
    await start(dut)
    for shift, held in [(3, 8), (15, 12), (9, 9), (12, 12), (8, 8)]:
        await write(dut, 1, shift << 4)
        assert (await read(dut, 1)) >> 4 == held, f"mu_shift {shift}"


@cocotb.test()
async def write_pulses(dut):
    await start(dut)
    await RisingEdge(dut.clk_ref)
    for address, name in [(0, "goal_write"), (2, "preset_write"), (3, "preset_write")]:
        dut.addr.value = address
        dut.wdata.value = 5
        dut.we.value = 1
        await RisingEdge(dut.clk_ref)
        dut.we.value = 0
        await ReadOnly()
        assert int(getattr(dut, name).value) == 1, f"no {name} after a write of register {address}"
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        assert int(getattr(dut, name).value) == 0, f"{name} lasts more than a cycle"
        await Timer(100, unit="ps")


@cocotb.test()
async def status_and_sticky_loss(dut):
    await start(dut)
    status = await read(dut, 4)
    assert status == 0b10101
    assert await read(dut, 5) == 45 | (5 << 8)
    assert await read(dut, 6) == 70000

    # keep a loss pulse until it is cleared
    await RisingEdge(dut.clk_ref)
    dut.loss.value = 1
    await RisingEdge(dut.clk_ref)
    dut.loss.value = 0
    assert (await read(dut, 4)) & 2 == 2
    assert (await read(dut, 4)) & 2 == 2
    await write(dut, 4, 0)
    assert (await read(dut, 4)) & 2 == 2
    await write(dut, 4, 2)
    assert (await read(dut, 4)) & 2 == 0
    assert await read(dut, 13) == 0
    assert await read(dut, 15) == 0


@cocotb.test()
async def monitor_registers(dut):
    await start(dut)

    # read the reset values and the counts
    assert await read(dut, 7) == 1 << 8
    assert await read(dut, 8) == 0
    counts = [await read(dut, address) for address in (9, 10, 11, 12)]
    dut._log.info(f"COUNT00 to COUNT11: {[hex(count) for count in counts]}")
    assert counts == [STATUS_INPUTS[name] for name in ("count00", "count01", "count10", "count11")]

    # write swap and TOTAL, and find the counts read-only
    await write(dut, 7, 0xFFFF_FFFE)
    assert await read(dut, 7) == (1 << 8) | 2
    assert int(dut.swap.value) == 1
    await write(dut, 8, 0xFFAB_CDEF)
    assert await read(dut, 8) == 0xAB_CDEF
    assert int(dut.total.value) == 0xAB_CDEF
    await write(dut, 9, 0)
    assert await read(dut, 9) == STATUS_INPUTS["count00"]
    await Timer(1, unit="ps")
    dut.monitor_done.value = 0
    assert await read(dut, 7) == 2
    await Timer(1, unit="ps")
    dut.monitor_done.value = 1
    await write(dut, 7, 0)
    assert await read(dut, 7) == 1 << 8
    assert int(dut.swap.value) == 0


@cocotb.test()
async def start_pulse(dut):
    await start(dut)
    await RisingEdge(dut.clk_ref)

    # pulse start once for a write with bit 0 set
    for data, pulses in [(1, 1), (3, 1), (2, 0), (0xFFFF_FFFE, 0)]:
        dut.addr.value = 7
        dut.wdata.value = data
        dut.we.value = 1
        await RisingEdge(dut.clk_ref)
        dut.we.value = 0
        seen = 0
        for _ in range(3):
            await ReadOnly()
            seen += int(dut.monitor_start.value)
            await RisingEdge(dut.clk_ref)
        dut._log.info(f"MONITOR write {data:#x}: {seen} start pulses")
        assert seen == pulses

    # never pulse start for a write elsewhere
    await write(dut, 8, 1)
    await ReadOnly()
    assert int(dut.monitor_start.value) == 0
