"""Running ngspice decks from the command benches."""

import concurrent.futures
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from jabtick.corner import BenchError

ROOT = Path(__file__).resolve().parent.parent
GOVERNOR = ROOT / "bench" / "models" / "step_governor.va"

# Lines of an ngspice log that void the run. ngspice exits 0 after some of them.
FATAL = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such vector|unable to open|could not find|unknown subckt|too (few|many) parameters",
                   re.I | re.M)


def workers():
    """Parallel ngspice runs for one bench. signoff runs the three corners side by side, so take a third of the cores."""
    cores = len(os.sched_getaffinity(0))
    return max(1, int(os.environ.get("JABTICK_JOBS", max(1, cores // 3))))


def run(deck, folder, name):
    """Write the deck as folder/name.sp, run ngspice on it in batch mode and return its log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")

    # Run with no limit in seconds: a run's time grows with the machine's load, and a hung run is stopped by
    # the bench's own limit in signoff
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice on {path} exited with {done.returncode}; see {folder / (name + '.log')}")
    if match := FATAL.search(log):
        raise BenchError(f"ngspice on {path}: '{match.group(0).strip()}'; see {folder / (name + '.log')}")
    if "Doing analysis at TEMP" not in log:
        raise BenchError(f"ngspice on {path} ran no analysis; see {folder / (name + '.log')}")
    return log


def run_forms(decks, folder, name, note):
    """Run the first deck, and each next one in turn only while ngspice stops with a time step too small.
    note(index) gives the progress line before deck index runs."""
    for index, deck in enumerate(decks):
        try:
            return run(deck, folder, name)
        except BenchError:
            log = Path(folder) / f"{name}.log"
            if index + 1 == len(decks) or not log.is_file() or "timestep too small" not in log.read_text().lower():
                raise
            progress(note(index + 1))


def run_many(jobs, runner=None):
    """Run (deck, folder, name) jobs side by side through runner (run by default) and return their logs in
    order. Any failure fails all."""
    runner = run if runner is None else runner
    with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
        futures = [pool.submit(runner, deck, folder, name) for deck, folder, name in jobs]
        return [future.result() for future in futures]


def compile_governor(folder):
    """Compile the step governor for ngspice's OSDI interface into the run folder."""
    target = Path(folder).resolve() / f"{GOVERNOR.stem}.osdi"
    target.unlink(missing_ok=True)
    if shutil.which("openvaf") is None:
        raise BenchError("openvaf is not on PATH")
    done = subprocess.run(["openvaf", str(GOVERNOR), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed on {GOVERNOR}: {done.stdout + done.stderr}")
    return target


def read_table(path, columns):
    """Read an ngspice wrdata file into an array of (rows, columns). Each vector brings its own time column."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is garbled: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise BenchError(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows, not {2 * columns} columns")
    return np.column_stack([data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)])


def read_raw(path):
    """Read an ngspice binary raw file of one real transient into {vector name in lower case: array}."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path} is not a binary raw file")
    header = blob[:marker].decode("ascii", "replace").split("\n")
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:") + 1
    except (StopIteration, ValueError):
        raise BenchError(f"{path} has a garbled header") from None
    if any(line.startswith("Flags:") and "complex" in line for line in header):
        raise BenchError(f"{path} holds complex data, not a transient")
    names = [line.split()[1].lower() for line in header[start:start + count]]
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len("Binary:\n"))
    if len(names) != count or data.size < count * points or points < 2:
        raise BenchError(f"{path} is cut short: {data.size} numbers for {count} vectors of {points} points")
    table = data[:count * points].reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def measures(log, names):
    """The values that .meas printed under each name, in order. A missing or failed measure fails the bench."""
    found = {}
    for name in names:
        values = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
        if not values or re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*failed|meas\w*\s+\w+\s+{re.escape(name)}\b.*failed", log):
            raise BenchError(f"measure {name} failed or is missing")
        found[name] = [float(value) for value in values]
    return found


def report(name, value):
    """Print one figure as signoff reads it."""
    if not np.isfinite(value):
        raise BenchError(f"{name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def cpu_seconds():
    """CPU time of this process, its threads and its child processes, finished or still running."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime + running_children_seconds()


def running_children_seconds():
    """CPU time of the descendants that have not been waited for yet, such as a pool's workers or a
    simulator that a thread still runs, read from /proc. Without /proc this counts nothing."""
    parents, ticks = {}, {}
    try:
        entries = list(os.scandir("/proc"))
    except OSError:
        return 0.0
    for entry in entries:
        if not entry.name.isdigit():
            continue
        try:
            text = Path(entry.path, "stat").read_text()
        except OSError:
            continue

        # Fields after the command name: state, parent, ..., then utime, stime, cutime and cstime as the 12th to 15th.
        fields = text[text.rindex(")") + 2:].split()
        parents[int(entry.name)] = int(fields[1])
        ticks[int(entry.name)] = sum(int(field) for field in fields[11:15])

    # sum the tree below this process
    below = {}
    for pid, parent in parents.items():
        below.setdefault(parent, []).append(pid)
    total, stack = 0, list(below.get(os.getpid(), []))
    while stack:
        pid = stack.pop()
        total += ticks[pid]
        stack.extend(below.get(pid, []))
    return total / os.sysconf("SC_CLK_TCK")


def bench_main(main, name):
    """Run a bench's main, turn a BenchError into a message and exit status 1, and report the bench's CPU
    time, simulations included, however it ends."""
    started = time.monotonic()
    try:
        main()
    except BenchError as error:
        progress(f"{name} failed: {error}")
        raise SystemExit(1) from None
    finally:
        progress(f"{name} bench: {cpu_seconds():.0f} s of CPU with its simulations, "
                 f"{time.monotonic() - started:.0f} s of wall time")
    raise SystemExit(0)
