"""Closed-loop logic cases: output decoding, case blocks, misses and results."""

import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest
from cocotb.types import LogicArray

from jabtick import spice
from jabtick.benches import logic, logic_bench, logic_cases
from jabtick.benches.logic_loop import Loop, ideal_gain, word_of
from jabtick.corner import BenchError
from jabtick.model import analysis, core
from jabtick.model import blocks as figures_of

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
import hand_loop  # noqa: E402


def report(text):
    print(f"# {text}", file=sys.stderr)


@pytest.fixture(scope="module")
def typical():
    return logic_cases.corner_blocks("tt")


class Probe:
    def __init__(self, text):
        self.value = LogicArray(text)


class Harness:
    def __init__(self, text):
        self.outputs = Probe(text)


def test_words_and_ideal_gain():
    assert word_of(25.8) == (25, 52429)
    assert word_of((20, 64)) == (20, 64)

    # 4 ps LSB and 160 ps period give 40 codes
    assert ideal_gain(hand_loop.blocks(), 25.0) == pytest.approx(40.0, rel=1e-9)


def test_outputs_decode_every_field():
    # search_fail cal_fail lock | p | code | band | t7..t1 | en | force | os
    text = "1" "0" "1" + "1001" + "1010101" + "101010" + "0011111" + "1" + "10" + "1100"
    loop = Loop(Harness(text), hand_loop.blocks())
    out = loop.outputs()
    report(f"decoded {out}")
    assert (out.modulus, out.code, out.band, out.trim) == (25, 0x55, 0x2A, 5)
    assert (out.en, out.force, out.os) == (1, 2, 12)
    assert (out.lock, out.cal_fail, out.search_fail) == (1, 0, 1)


def test_unknown_output_is_refused():
    text = "000" + "1001" + "10101X1" + "0" * 6 + "0" * 7 + "1" + "00" + "0000"
    with pytest.raises(ValueError):
        Loop(Harness(text), hand_loop.blocks()).outputs()


def test_short_dtc_spans_the_share(typical):
    blocks = logic_cases.short_dtc(typical, 25.0, share=0.8)
    span = blocks.dtc_delays[-1] - blocks.dtc_delays[0]
    assert span == pytest.approx(0.8 / 6.25e9, rel=1e-9)
    assert blocks.dtc_delays[0] == typical.dtc_delays[0]


@pytest.mark.parametrize("offset", [4e-12, -2e-12])
def test_detector_offset_at_mid_code(typical, offset):
    blocks = logic_cases.with_offset(typical, 4, offset)
    figures = analysis.analog_figures(blocks)
    decision = figures[core.DECISION] + 8 * figures[core.DECISION_STEP]
    assert decision - logic_cases.balance(typical, 4) == pytest.approx(offset, abs=1e-15)


def test_overlap_is_three_percent_around_the_target(typical):
    blocks, n_f = logic_cases.overlapped(typical)
    faster_bottom, slower_top = blocks.band_hz[40, -1], blocks.band_hz[41, 0]
    overlap = slower_top / faster_bottom - 1
    target = (n_f[0] + n_f[1] / 65536) * blocks.reference_hz
    report(f"overlap {overlap * 100:.3f} %, target {target / 1e9:.4f} GHz")
    assert overlap == pytest.approx(0.03, rel=1e-6)
    assert faster_bottom < target < slower_top


def test_short_band_stays_below_the_target(typical):
    blocks = logic_cases.short_band(typical, 18, 25.8)
    knots, coefficients = figures_of.spline(blocks, 18)
    target = 25.8 * 250e6
    reach = [core.frequency(x, knots, coefficients, knots.size)[0] for x in (-3.0, -1.0, 0.0, 0.3, 0.5)]
    report(f"band 18 reaches {max(reach) / target:.5f} of the target")
    assert max(reach) < target * (1 - 0.0029)
    assert reach[0] > target * (1 - 0.0031)


def test_misses_need_reasons(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# comment\n\nlate1_20.5 the decision is one step late\n")
    assert logic_bench.read_misses(path) == {"late1_20.5": "the decision is one step late"}
    path.write_text("late1_20.5\n")
    with pytest.raises(BenchError):
        logic_bench.read_misses(path)
    path.write_text("a why\na again\n")
    with pytest.raises(BenchError):
        logic_bench.read_misses(path)


def record(name, passed, **extra):
    return json.dumps(dict(name=name, passed=passed, misses=[] if passed else ["why"], **extra))


def test_results_refuse_missing_and_garbled(tmp_path):
    path = tmp_path / "results.jsonl"
    with pytest.raises(BenchError):
        logic_bench.read_results(path, ["a"])
    path.write_text(record("a", True) + "\n")
    with pytest.raises(BenchError):
        logic_bench.read_results(path, ["a", "b"])
    path.write_text(record("a", True) + "\n{not json\n")
    with pytest.raises(BenchError):
        logic_bench.read_results(path, ["a"])
    path.write_text(json.dumps(dict(name="a", passed="yes")) + "\n")
    with pytest.raises(BenchError):
        logic_bench.read_results(path, ["a"])
    path.write_text(record("a", True) + "\n" + record("b", False) + "\n")
    assert set(logic_bench.read_results(path, ["a", "b"])) == {"a", "b"}


def test_failures_leave_out_listed_misses():
    records = {"a": dict(passed=True, misses=[]), "b": dict(passed=False, misses=["x"]),
               "c": dict(passed=False, misses=["y"])}
    assert logic_bench.count_failures(records, {}) == 2
    assert logic_bench.count_failures(records, {"b": "why"}) == 1
    assert logic_bench.count_failures(records, {"b": "why", "c": "why", "a": "why"}) == 0
    records["d"] = dict(passed=False, misses=[], error="Traceback")
    with pytest.raises(BenchError):
        logic_bench.count_failures(records, {"d": "why"})


def test_step_figures_need_the_whole_record():
    figures = dict(band_before=27, band_after=27, gain_error=0.4, spur_dbc=-41.8)
    assert logic_bench.step_figures({"integer_step": dict(passed=True, misses=[], figures=figures)}) == (0.4, -41.8)
    with pytest.raises(BenchError):
        logic_bench.step_figures({"shortfall": dict(passed=True, misses=[], figures={})})
    with pytest.raises(BenchError):
        logic_bench.step_figures({"integer_step": dict(passed=False, misses=["no lock before the write"],
                                                       figures={})})


def test_every_listed_miss_is_a_case():
    names = set(logic_bench.read_misses())
    assert names <= set(logic_cases.CASES), names - set(logic_cases.CASES)
    assert len(np.unique(list(logic_cases.CASES))) == len(logic_cases.CASES)


def test_one_case_runs_on_icarus(tmp_path, monkeypatch, capsys):
    # run the bench's main as signoff does, with the reset check and one case
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("LOGIC_CASES", "shortfall")
    with pytest.raises(SystemExit) as stopped:
        spice.bench_main(logic.main, "logic")
    output = capsys.readouterr()
    record = json.loads((tmp_path / "logic_cases.jsonl").read_text())
    report(f"shortfall case: {record}")
    assert stopped.value.code == 0
    assert "unknown_outputs = 0\n" in output.out and "failures = 0\n" in output.out
    assert record["passed"] and record["figures"]["status"] >> 1 & 1

    # the bench's one CPU line counts the simulator that ran the case
    cpu = [float(value) for value in re.findall(r"(?m)^# logic bench: (\d+) s of CPU with its simulations", output.err)]
    report(f"CPU line {cpu} s, case {record['cpu_s']} s")
    assert len(cpu) == 1 and cpu[0] >= record["cpu_s"]
