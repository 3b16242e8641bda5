"""Sample streams of known counts for the jt_count cases"""

import random

from cocotb.triggers import FallingEdge

PAIRS = ((0, 0), (0, 1), (1, 0), (1, 1))


def known_stream(counts, seed):
    """Pairs (x, y) holding exactly counts = (c00, c01, c10, c11), in a seeded random order."""
    pairs = [pair for pair, count in zip(PAIRS, counts) for _ in range(count)]
    random.Random(seed).shuffle(pairs)
    return pairs


async def drive(dut, counters, pairs, rest=(1, 1)):
    """Apply one pair a sample clock cycle, from the edge on which the counters take the start,
    then hold rest. Return the number of pairs applied."""

    # find the falling edge before the counters take the start
    while True:
        await FallingEdge(dut.clk_smp)
        if int(counters.start_smp.value) != int(counters.run.value):
            break

    # change the inputs on falling edges, away from the rising edge that samples them
    applied = 0
    for x, y in pairs:
        dut.sample_x.value = x
        dut.sample_y.value = y
        applied += 1
        await FallingEdge(dut.clk_smp)
    dut.sample_x.value, dut.sample_y.value = rest
    return applied
