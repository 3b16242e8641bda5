"""cocotb cases of jt_logic"""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from jabtick.logic import accum

from bus import read, write

OUTPUTS = ("p", "code", "band", "t", "en", "force_level", "os", "lock", "cal_fail", "search_fail", "rdata",
           "swap")


def unknown(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


async def reset(dut):
    dut.clk_ref.value = 0
    dut.clk_div.value = 0
    dut.clk_smp.value = 0
    dut.bb.value = 0
    dut.sample_x.value = 0
    dut.sample_y.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.we.value = 0
    dut.rst_n.value = 0
    await Timer(1000, unit="ps")
    dut._log.info(f"in reset, unknown outputs: {unknown(dut) or 'none'}")
    dut.rst_n.value = 1
    await Timer(500, unit="ps")


@cocotb.test()
async def outputs_known_after_reset(dut):
    await reset(dut)
    missing = unknown(dut)
    dut._log.info(f"after reset, unknown outputs: {missing or 'none'}")
    assert not missing


@cocotb.test()
async def outputs_after_first_divider_edge(dut):
    preset = int(dut.PRESET.value)
    band, trim, gain = (int(dut.BAND.value), int(dut.TRIM.value), int(dut.GAIN.value))
    n, fraction, offset = int(dut.N.value), int(dut.FRACTION.value), int(dut.OS.value)
    await reset(dut)
    cocotb.start_soon(Clock(dut.clk_ref, 4000, unit="ps").start(start_high=False))
    cocotb.start_soon(Clock(dut.clk_div, 3876, unit="ps").start(start_high=False))

    # read the reset code, then the outputs after the first rising edge
    await Timer(100, unit="ps")
    dut._log.info(f"before the first clk_div edge: code {int(dut.code.value)}")
    assert int(dut.code.value) == accum.new(n - 16, gain)[accum.CODE]
    await RisingEdge(dut.clk_div)
    await Timer(500, unit="ps")
    legs = [(int(dut.t.value) >> (leg - 1)) & 1 for leg in range(1, 8)]
    read = dict(en=int(dut.en.value), force=int(dut.force_level.value), band=int(dut.band.value),
                os=int(dut.os.value), p=int(dut.p.value), code=int(dut.code.value), legs=legs)
    dut._log.info(f"after the first clk_div edge, preset mode {preset}: {read}")
    assert read["os"] == offset
    if not preset:
        assert read["en"] == 0 and read["force"] == 3 and read["band"] == 63
        return
    assert read["en"] == 1 and read["force"] == 0 and read["band"] == band
    assert legs == [1 if leg <= trim else 0 for leg in range(1, 8)]
    assert read["p"] == n - 16

    # the first rising edge loads the code of the first step
    expected = gain / 1024 * (1 - fraction / 65536)
    dut._log.info(f"after the first rising edge: code {read['code']} against {expected:.3f}")
    assert abs(read["code"] - expected) < 1




@cocotb.test()
async def preset_write_reaches_the_outputs(dut):
    await reset(dut)
    cocotb.start_soon(Clock(dut.clk_ref, 4000, unit="ps").start(start_high=False))
    cocotb.start_soon(Clock(dut.clk_div, 3876, unit="ps").start(start_high=False))

    # enter preset mode with new presets and a new N.f
    await write(dut, 2, 19 | (6 << 8) | (11 << 16))
    await write(dut, 3, 40 * 1024)
    await write(dut, 0, (21 << 16) | 16384)
    await write(dut, 1, 1 | (10 << 4))
    for _ in range(20):
        await RisingEdge(dut.clk_div)
    await Timer(500, unit="ps")
    read_back = dict(band=int(dut.band.value), t=int(dut.t.value), en=int(dut.en.value),
                     force=int(dut.force_level.value), os=int(dut.os.value))
    dut._log.info(f"after the preset writes: {read_back!r}")
    assert read_back == dict(band=19, t=0b0111111, en=1, force=0, os=11)

    # the divider follows N.f and the code follows the loaded gain
    moduli, codes = set(), set()
    for _ in range(8):
        await RisingEdge(dut.clk_div)
        await Timer(500, unit="ps")
        moduli.add(16 + int(dut.p.value))
        await FallingEdge(dut.clk_div)
        await Timer(500, unit="ps")
        codes.add(int(dut.code.value))
    dut._log.info(f"moduli {sorted(moduli)}, codes {sorted(codes)}")
    assert moduli == {21, 22}
    # The accumulator keeps the remainder of the old fraction, so only the spacing is known.
    codes = sorted(codes)
    assert len(codes) == 4 and all(high - low == 10 for low, high in zip(codes, codes[1:]))
    assert await read(dut, 6) == 40 * 1024
