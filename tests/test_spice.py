"""Reading ngspice output."""

import subprocess
import sys

import numpy as np
import pytest

from jabtick import spice
from jabtick.corner import BenchError


def write_raw(path, names, table, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or table.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def test_raw_file_round_trip(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-9, 5), np.arange(5.0), -np.arange(5.0)])
    write_raw(tmp_path / "run.raw", ["time", "v(ref_d)", "v(div_r)"], table)
    data = spice.read_raw(tmp_path / "run.raw")
    assert data["v(ref_d)"] == pytest.approx(np.arange(5.0))
    assert data["v(div_r)"] == pytest.approx(-np.arange(5.0))


def test_raw_file_cut_short_fails(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-9, 5), np.arange(5.0)])
    write_raw(tmp_path / "run.raw", ["time", "v(x)"], table, points=9)
    with pytest.raises(BenchError):
        spice.read_raw(tmp_path / "run.raw")


def test_raw_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(BenchError):
        spice.read_raw(tmp_path / "none.raw")
    (tmp_path / "bad.raw").write_bytes(b"Title: x\nNo. Points: 3\n")
    with pytest.raises(BenchError):
        spice.read_raw(tmp_path / "bad.raw")


def test_measures_refuse_failed_and_missing_values():
    log = "tdelay              =  1.250000e-10 targ= 2e-9 trig= 1.875e-9\nother = failed\n"
    assert spice.measures(log, ["tdelay"])["tdelay"] == [1.25e-10]
    with pytest.raises(BenchError):
        spice.measures(log, ["other"])
    with pytest.raises(BenchError):
        spice.measures(log, ["absent"])


def test_report_refuses_a_value_that_is_not_a_number(capsys):
    spice.report("phase_error_ps", 4.5)
    assert capsys.readouterr().out == "phase_error_ps = 4.5\n"
    with pytest.raises(BenchError):
        spice.report("phase_error_ps", float("nan"))


def test_bench_main_reports_cpu_and_fails_on_a_bench_error(capsys):
    def failing():
        raise BenchError("no figure")

    with pytest.raises(SystemExit) as stopped:
        spice.bench_main(failing, "demo")
    assert stopped.value.code == 1
    error = capsys.readouterr().err
    assert "demo failed: no figure" in error
    assert "demo bench:" in error and "s of CPU" in error

    with pytest.raises(SystemExit) as stopped:
        spice.bench_main(lambda: None, "demo")
    assert stopped.value.code == 0
    assert "demo bench:" in capsys.readouterr().err


def test_cpu_seconds_counts_a_child_that_is_still_running():
    # The child spins 0.3 s of CPU in a grandchild that it waits for and 0.3 s itself, then sleeps unwaited.
    spin = "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass\n"
    code = (f"import subprocess, sys, time\nsubprocess.run([sys.executable, '-c', {spin!r}])\n{spin}"
            "print('spun', flush=True)\ntime.sleep(60)\n")
    before = spice.cpu_seconds()
    child = subprocess.Popen([sys.executable, "-c", code], stdout=subprocess.PIPE, text=True)
    try:
        assert child.stdout.readline().strip() == "spun"
        spent = spice.cpu_seconds() - before
    finally:
        child.kill()
        child.wait()
    print(f"# {spent:.2f} s of CPU counted while the child runs", file=sys.stderr)
    assert spent >= 0.6
