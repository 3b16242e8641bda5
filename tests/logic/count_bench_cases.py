"""jt_count's longest run, on clocks made in the simulator"""

import cocotb
from cocotb.triggers import ClockCycles, ReadOnly, Timer

from count_cases import LARGEST_TOTAL, begin, counts, reset, wait_done


@cocotb.test()
async def largest_total_fills_one_counter(dut):
    # The bench runs the sample clock at 625 MHz, the slowest, so that the wait by time allows for it.
    period = int(dut.SAMPLE_PERIOD_PS.value)
    assert period == 1600, f"the sample clock runs at {period} ps"
    await reset(dut)
    dut.sample_x.value = 1
    dut.sample_y.value = 0
    await begin(dut, LARGEST_TOTAL)
    dut._log.info(f"running {LARGEST_TOTAL} samples")
    await Timer((LARGEST_TOTAL - 100) * period, unit="ps")
    await ReadOnly()
    assert int(dut.done.value) == 0
    read = await wait_done(dut, 1000)
    dut._log.info(f"total {LARGEST_TOTAL}: counts {read}")
    assert read == (0, 0, LARGEST_TOTAL, 0)
    await ClockCycles(dut.clk_smp, 100)
    await ReadOnly()
    assert counts(dut) == read
