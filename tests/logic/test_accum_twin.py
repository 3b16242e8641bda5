"""jt_accum against its Python twin on Icarus, started from pytest."""

import sys
from pathlib import Path

import pytest
from cocotb_tools.runner import get_runner

from jabtick.spice import ROOT

HERE = Path(__file__).resolve().parent


@pytest.mark.parametrize("parameters", [{}, dict(RESET_P=9, RESET_GAIN=53556)])
def test_accum_twin(tmp_path, parameters):
    print(f"# running accum_twin_cases on jt_accum in Icarus with {parameters or 'the default parameters'}",
          file=sys.stderr)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl/jt_accum.sv"], hdl_toplevel="jt_accum", build_dir=tmp_path,
                 parameters=parameters, timescale=("1ps", "1ps"), always=True)

    # Rewrite the asserts of the case module alone, as tests/logic/test_logic.py does.
    runner.test(test_module="accum_twin_cases", hdl_toplevel="jt_accum", build_dir=tmp_path, test_dir=tmp_path,
                parameters=parameters, timescale=("1ps", "1ps"),
                extra_env={"PYTHONPATH": f"{HERE}:{ROOT}", "COCOTB_REWRITE_ASSERTION_FILES": "*_cases.py"})
