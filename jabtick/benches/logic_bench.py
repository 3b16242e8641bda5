"""Self-checking logic bench around the loop model"""

import json
from pathlib import Path

from jabtick.corner import BenchError
from jabtick.spice import ROOT, progress

HARNESS = ROOT / "bench" / "logic" / "jt_logic_bench.sv"
MISSES = ROOT / "tests" / "cases" / "logic_misses.txt"
TOP = "jt_logic_bench"
STEP_CASE = "integer_step"


def read_misses(path=MISSES):
    """Listed misses as {case: reason}. Every entry must give its reason."""
    misses = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        name, _, reason = text.partition(" ")
        if not reason.strip():
            raise BenchError(f"{path}:{number}: the miss {name} gives no reason")
        if name in misses:
            raise BenchError(f"{path}:{number}: {name} is listed twice")
        misses[name] = reason.strip()
    return misses


def read_results(path, names):
    """Case records from the simulation, refusing a missing, repeated or garbled one."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the simulation wrote no results ({path})")
    records = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            record = json.loads(line)
            name, passed = record["name"], record["passed"]
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError(f"{path}:{number}: unreadable case record") from error
        if not isinstance(passed, bool) or name in records:
            raise BenchError(f"{path}:{number}: case {name} is garbled or repeated")
        records[name] = record
    missing = [name for name in names if name not in records]
    if missing:
        raise BenchError(f"the simulation ended before the cases {', '.join(missing)}")
    return records


def count_failures(records, misses):
    """Failed cases that are not listed misses. A case that could not run stops the bench."""
    broken = [name for name, record in records.items() if "error" in record]
    if broken:
        raise BenchError(f"cases that could not run: {', '.join(broken)}")
    failures = 0
    for name, record in records.items():
        if record["passed"]:
            if name in misses:
                progress(f"{name} passes but is listed as a miss; take it off the list")
            continue
        why = "; ".join(record["misses"])
        if name in misses:
            progress(f"listed miss {name}: {why} (listed: {misses[name]})")
        else:
            progress(f"FAILED {name}: {why}")
            failures += 1
    return failures


def run_cases(folder, names=None):
    """Build jt_logic in its harness on Icarus, run the cases and return the failures and the records."""
    from cocotb_tools.runner import get_runner

    from jabtick.benches import logic_cases

    names = list(names or logic_cases.CASES)
    misses = read_misses()
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [HARNESS]
    if not (ROOT / "rtl" / "jt_logic.sv").is_file() or not HARNESS.is_file():
        raise BenchError("rtl/jt_logic.sv or the harness is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "logic_cases.jsonl"
    results.unlink(missing_ok=True)
    progress(f"logic bench: {len(names)} cases on Icarus in {folder}")

    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder, timescale=("1ps", "1ps"), always=True)

    # Rewrite the asserts of the cases' module alone. cocotb rewrites every module by default, numpy, scipy
    # and numba included, and with no bytecode written that took 10 s of CPU at each start.
    runner.test(test_module="jabtick.benches.logic_cases", hdl_toplevel=TOP, build_dir=folder, test_dir=folder,
                timescale=("1ps", "1ps"),
                extra_env={"LOGIC_CASES": ",".join(names), "LOGIC_RESULTS": str(results),
                           "COCOTB_REWRITE_ASSERTION_FILES": "logic_cases.py"})
    records = read_results(results, names)
    passed = sum(record["passed"] for record in records.values())
    progress(f"{passed} of {len(records)} cases pass")
    return count_failures(records, misses), records


def step_figures(records, name=STEP_CASE):
    """Gain error (LSB) and line (dBc) of the integer-step case, which must have run to its record."""
    if name not in records:
        raise BenchError(f"the case {name} did not run")
    figures = records[name]["figures"]
    missing = [key for key in ("gain_error", "spur_dbc") if key not in figures]
    if missing:
        raise BenchError(f"the case {name} ended before its record ({', '.join(missing)} not measured): "
                         + "; ".join(records[name]["misses"]))
    return figures["gain_error"], figures["spur_dbc"]
