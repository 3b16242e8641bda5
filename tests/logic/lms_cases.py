"""cocotb cases of jt_lms against its twin"""

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import Timer

from jabtick.logic import lms

PERIOD_PS = 4000
OUTPUTS = ("gain", "os", "cal_fail", "fraction_used", "phase")
CONTROLS = dict(n_integer=20, word=0, mu_shift=8, preset_gain=0, preset_os=8, load=0, run=0, restart=0)


class Bench:
    """Drives jt_lms one clk_div period at a time and checks every output against the twin."""

    def __init__(self, dut):
        self.dut = dut
        self.state = lms.new_state(int(dut.RESET_GAIN.value), int(dut.RESET_OS.value))
        self.controls = dict(CONTROLS)
        self.written = {}
        self.outputs = [(name, getattr(dut, name)) for name in OUTPUTS]
        self.cycles = 0
        self.last_acc = 0

    async def reset(self):
        dut = self.dut
        dut.clk_div.value = 1
        dut.bb.value = 0
        dut.acc.value = 0
        self.apply(**CONTROLS)
        dut.rst_n.value = 0
        await Timer(1000, unit="ps")
        dut.rst_n.value = 1
        await Timer(1000, unit="ps")
        self.check()

        # start on a falling edge, which registers the reset values again
        cocotb.start_soon(Clock(dut.clk_div, PERIOD_PS, unit="ps").start(start_high=False))
        await Timer(PERIOD_PS // 4, unit="ps")

    def apply(self, **controls):
        """Write the controls that changed since the last write."""
        self.controls.update(controls)
        for name, value in (("n_fraction", self.controls["word"]),
                            *((name, int(self.controls[name])) for name in CONTROLS if name != "word")):
            if self.written.get(name) != value:
                getattr(self.dut, name).value = value
                self.written[name] = value

    def read(self):
        return {name: int(handle.value) for name, handle in self.outputs}

    def expected(self):
        state = self.state
        return dict(gain=int(lms.gain(state)), os=int(lms.offset(state)), cal_fail=int(state[lms.CAL_FAIL]),
                    fraction_used=int(lms.fraction_used(state, self.controls["word"])),
                    phase=int(state[lms.PHASE]))

    def check(self):
        read, expected = self.read(), self.expected()
        assert read == expected, f"cycle {self.cycles}: RTL {read}, twin {expected}"
        return read

    async def cycle(self, bb, acc, **controls):
        """One period: the controls before the rising edge, bb and acc before the falling edge."""
        self.apply(**controls)

        # Step half periods from a quarter period after the falling edge to a quarter after each edge.
        # This wakes Python half as often as waiting for the edges.
        await Timer(PERIOD_PS // 2, unit="ps")
        assert self.dut.clk_div.value == 1, f"cycle {self.cycles}: clk_div is low after the rising edge"
        self.dut.bb.value = int(bb)
        self.dut.acc.value = int(acc)
        await Timer(PERIOD_PS // 2, unit="ps")
        c = self.controls
        lms.step(self.state, int(bb), int(acc), c["n_integer"], c["word"], c["mu_shift"], c["preset_gain"],
                 c["preset_os"], bool(c["load"]), bool(c["run"]), bool(c["restart"]))
        self.cycles += 1
        self.controls.update(load=0, restart=0)
        read = self.check()
        self.last_acc = acc
        return read


class Plant:
    """Toy loop: bb from the code error of the judged step, an offset and white noise.

    A later detector clock (higher os) makes bb high more often."""

    def __init__(self, seed, ideal_gain, noise=0.3, decision_os=8.0):
        self.rng = np.random.default_rng(seed)
        self.ideal_gain = ideal_gain
        self.noise = noise
        self.decision_os = decision_os
        self.acc = 0

    def next(self, word, gain, offset):
        """bb on this edge, judged against the code of the previous step, and the new accumulator."""
        error = (self.acc / 65536 - 0.5) * (gain / 1024 - self.ideal_gain)
        error -= 0.2 * (offset - self.decision_os) + self.noise * self.rng.standard_normal()
        self.acc = (self.acc + word) % 65536
        return int(error < 0), self.acc


async def drive(bench, plant, cycles, word, log_every=4096, **controls):
    """Run the toy loop for some cycles and return the outputs of every cycle."""
    history = []
    for index in range(cycles):
        used = int(lms.fraction_used(bench.state, word))
        bb, acc = plant.next(used, int(lms.gain(bench.state)), int(lms.offset(bench.state)))
        history.append(await bench.cycle(bb, acc, word=word, **controls))
        controls = {}
        if index % log_every == 0:
            bench.dut._log.info(f"cycle {bench.cycles}: {history[-1]}")
    return history


@cocotb.test()
async def outputs_known_after_reset(dut):
    bench = Bench(dut)
    dut.clk_div.value = 0
    dut.rst_n.value = 0
    bench.apply(**CONTROLS)
    await Timer(1000, unit="ps")
    dut.rst_n.value = 1
    await Timer(500, unit="ps")
    missing = [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]
    dut._log.info(f"after reset, unknown outputs: {missing or 'none'}, outputs {bench.read() if not missing else ''}")
    assert not missing
    bench.check()


@cocotb.test()
async def matches_twin_on_random_sequence(dut):
    bench = Bench(dut)
    await bench.reset()
    rng = np.random.default_rng(2718)
    events = {0: dict(run=1, word=30000), 5000: dict(mu_shift=12), 5600: dict(mu_shift=3),
              6200: dict(mu_shift=15), 6800: dict(word=200), 7100: dict(n_integer=21), 7400: dict(word=64000),
              7700: dict(restart=1), 8000: dict(run=0), 8020: dict(run=1, word=40000),
              8100: dict(preset_gain=90000, preset_os=3, load=1), 8300: dict(n_integer=26),
              8500: dict(word=51000)}
    judged = 0
    for index in range(13000):
        controls = events.get(index, {})

        # bias bb by the judged sign so that the gain walks
        bias = 0.65 if judged >= 32768 else 0.35
        bb = int(rng.random() < bias)
        acc = int(rng.integers(65536))
        judged = bench.last_acc
        await bench.cycle(bb, acc, **controls)
        if index % 1000 == 0:
            dut._log.info(f"cycle {index}: {bench.read()}")
    dut._log.info(f"RTL and twin agree over {bench.cycles} cycles, ending at {bench.read()}")


@cocotb.test()
async def servo_nulls_offset_before_lms(dut):
    bench = Bench(dut)
    await bench.reset()
    plant = Plant(31, ideal_gain=40.0, noise=0.2, decision_os=5.4)
    history = await drive(bench, plant, 4100, word=20000, run=1, preset_gain=40 * 1024, preset_os=12, load=1)

    # the offset settles near the decision point, then keeps tracking it
    phases = np.array([row["phase"] for row in history])
    offsets = np.array([row["os"] for row in history])
    gains = np.array([row["gain"] for row in history])
    servo = np.flatnonzero(phases == lms.SERVO)
    dut._log.info(f"servo over cycles {servo[0]} to {servo[-1]}, os from 12 to {offsets[servo[-1]]}")
    assert servo.size == 4096 and np.all(phases[servo[-1] + 1:] == lms.TRAIN)
    assert offsets[servo[-1]] in (5, 6)
    assert np.all(gains[:servo[-1] + 1] == 40 * 1024), "the gain moved during the servo"
    history = await drive(bench, plant, 3000, word=20000)
    assert {row["os"] for row in history} <= {5, 6}, "the offset left the decision point while the LMS ran"


async def converge(dut, mu_shift, cycles):
    bench = Bench(dut)
    await bench.reset()

    # train on a plant at 40.0, which leaves the gain there when the run phase starts
    plant = Plant(47, ideal_gain=40.0)
    await drive(bench, plant, 4097 + 65536, word=26214, run=1, mu_shift=mu_shift, preset_gain=40 * 1024, load=1,
                log_every=16384)
    trained = bench.read()["gain"] / 1024
    assert bench.read()["phase"] == lms.RUN and abs(trained - 40.0) < 0.3

    # move the plant to 45.3 and run at mu_shift
    plant.ideal_gain = 45.3
    history = await drive(bench, plant, cycles, word=26214, log_every=1000)
    return trained, np.array([row["gain"] for row in history]) / 1024


@cocotb.test()
async def lms_moves_the_gain_at_mu_2_8(dut):
    trained, gains = await converge(dut, 8, 12000)
    dut._log.info(f"mu 2^-8: gain from {trained:.3f} to {gains[-1]:.3f}, last 1000 cycles {gains[-1000:].mean():.3f}"
                  f" against 45.3")
    assert abs(gains[-1000:].mean() - 45.3) < 0.25


@cocotb.test()
async def lms_moves_the_gain_at_mu_2_12(dut):
    trained, gains = await converge(dut, 12, 6000)
    dut._log.info(f"mu 2^-12: gain from {trained:.3f} to {gains[-1]:.3f} after 6000 cycles")
    # one step is 2^-13 of the gain, below its own LSB, so only the wide accumulator moves it
    assert trained + 0.3 < gains[-1] < trained + 1.0
    assert np.all(np.diff(gains[::500]) > 0)


@cocotb.test()
async def hold_region_and_training(dut):
    bench = Bench(dut)
    await bench.reset()
    plant = Plant(59, ideal_gain=45.3)

    # train at 4096 after the servo, then hold at 300
    history = await drive(bench, plant, 4097, word=300, run=1, preset_gain=40 * 1024, load=1)
    assert history[-1]["phase"] == lms.TRAIN and history[-1]["fraction_used"] == 4096
    history = await drive(bench, plant, 65536, word=300)
    trained = history[-2]["gain"] / 1024
    dut._log.info(f"trained for 65536 cycles at 4096: gain {trained:.3f}, then {history[-1]}")
    assert all(row["phase"] == lms.TRAIN and row["fraction_used"] == 4096 for row in history[:-1])
    assert history[-1]["phase"] == lms.RUN and history[-1]["fraction_used"] == 300
    assert abs(trained - 45.3) < 0.3
    history = await drive(bench, plant, 3000, word=300)
    assert {row["gain"] for row in history} == {history[0]["gain"]}, "the gain moved in the hold region"

    # a new integer alone trains again on the training word
    history = await drive(bench, plant, 20, word=300, n_integer=21)
    dut._log.info(f"integer 21, word 300: phase {history[-1]['phase']}, word in use {history[-1]['fraction_used']}")
    assert history[-1]["phase"] == lms.TRAIN and history[-1]["fraction_used"] == 4096

    # step the word across the edges; every new word trains again, on the training word within 4096 of an integer
    for word, phase, used in ((1024, lms.TRAIN, 4096), (4095, lms.TRAIN, 4096), (4096, lms.TRAIN, 4096),
                              (61440, lms.TRAIN, 61440), (61441, lms.TRAIN, 61440), (32768, lms.TRAIN, 32768),
                              (65535, lms.TRAIN, 61440), (0, lms.TRAIN, 4096)):
        history = await drive(bench, plant, 20, word=word)
        dut._log.info(f"word {word}: phase {history[-1]['phase']}, word in use {history[-1]['fraction_used']}")
        assert history[-1]["phase"] == phase and history[-1]["fraction_used"] == used


@cocotb.test()
async def cal_fail_after_2_16_cycles_at_127(dut):
    bench = Bench(dut)
    await bench.reset()
    plant = Plant(71, ideal_gain=140.0, noise=0.1)
    await drive(bench, plant, 4097, word=26214, run=1, preset_gain=126 * 1024, load=1)
    history = await drive(bench, plant, 70000, word=26214, log_every=8192)
    top = np.array([row["gain"] >> 10 == 127 for row in history])
    failed = np.array([row["cal_fail"] for row in history])
    first_top = int(np.argmax(top))
    first_fail = int(np.argmax(failed))
    dut._log.info(f"gain reached 127 at cycle {first_top}, cal_fail at cycle {first_fail}, "
                  f"final gain {history[-1]['gain']}")
    assert np.all(top[first_top:]) and history[-1]["gain"] == (1 << 17) - 1
    assert failed[-1] == 1 and first_fail - first_top == 65536

    # restart clears it
    await drive(bench, plant, 2, word=26214, restart=1)
    assert bench.read()["cal_fail"] == 0 and bench.read()["phase"] == lms.SERVO
