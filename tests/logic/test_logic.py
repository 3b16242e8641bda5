"""cocotb cases of the loop logic on Icarus, started from pytest."""

import sys
from pathlib import Path

import pytest
from cocotb_tools.runner import get_runner

from jabtick.spice import ROOT

HERE = Path(__file__).resolve().parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
PRESETS = dict(BAND=37, TRIM=5, GAIN=53556, OS=9, N=25, FRACTION=52429)

# Rewrite the asserts of the case modules alone. cocotb rewrites every module by default, numpy, scipy
# and numba included, and with no bytecode written that took 10 s of CPU at each start.
ENVIRONMENT = {"PYTHONPATH": str(HERE), "COCOTB_REWRITE_ASSERTION_FILES": "*_cases.py"}


def run_cases(folder, top, module, parameters=None, extra=()):
    print(f"# running {module} on {top} in Icarus", file=sys.stderr)
    runner = get_runner("icarus")
    runner.build(sources=SOURCES + [HERE / name for name in extra], hdl_toplevel=top, build_dir=folder,
                 parameters=parameters or {}, timescale=("1ps", "1ps"), always=True)
    runner.test(test_module=module, hdl_toplevel=top, build_dir=folder, test_dir=folder,
                parameters=parameters or {}, timescale=("1ps", "1ps"), extra_env=ENVIRONMENT)


@pytest.mark.parametrize("top, module, parameters", [
    ("jt_accum", "accum_cases", None),
    ("jt_logic", "logic_cases", dict(PRESETS, PRESET=1)),
    ("jt_logic", "logic_cases", dict(PRESETS, PRESET=1, BAND=0, TRIM=0, GAIN=(1 << 17) - 1, OS=0, N=20,
                                     FRACTION=16384)),
    ("jt_logic", "logic_cases", dict(PRESETS, PRESET=0)),
    ("jt_regs", "regs_cases", None),
    ("jt_count", "count_cases", None),
    ("jt_logic", "monitor_cases", dict(PRESETS, PRESET=1)),
    ("jt_lms", "lms_cases", None),
    ("jt_lockdet", "lockdet_cases", None),
])
def test_logic(tmp_path, top, module, parameters):
    run_cases(tmp_path, top, module, parameters)


@pytest.mark.parametrize("top, module, parameters", [
    ("seq_bench", "seq_cases", None),
    ("seq_bench", "seq_preset_cases", dict(PRESET=1)),
    ("logic_bench", "logic_search_cases", None),
    ("count_bench", "count_bench_cases", None),
])
def test_with_a_behavioural_oscillator(tmp_path, top, module, parameters):
    run_cases(tmp_path, top, module, parameters, extra=[f"{top}.sv"])
