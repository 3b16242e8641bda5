"""Datasheet plots from the logs and tables that the benches leave in their signoff run folders."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from jabtick.benches.vco import FRACTIONS  # noqa: E402
from jabtick.corner import BenchError  # noqa: E402

BAND_LINE = re.compile(r"^# band +(\d+): ((?:\s*[0-9.]+)+) GHz$", re.M)


def read_tuning(log):
    """The band table (bands x control voltages, GHz) that the vco bench prints in its log."""
    text = Path(log).read_text()
    rows = {int(band): [float(value) for value in values.split()] for band, values in BAND_LINE.findall(text)}
    if not rows or sorted(rows) != list(range(len(rows))) or any(len(row) != len(FRACTIONS) for row in rows.values()):
        raise BenchError(f"{log} holds no complete band table")
    return np.array([rows[band] for band in sorted(rows)])


def tuning_curves(logs, output):
    """Frequency against control voltage for every band, one panel a corner."""
    figure, axes = plt.subplots(1, len(logs), figsize=(4 * len(logs), 3.6), sharey=True)
    for axis, (corner, log) in zip(np.atleast_1d(axes), logs.items()):
        table = read_tuning(log)
        for band, row in enumerate(table):
            axis.plot(FRACTIONS, row, color=plt.cm.viridis(band / max(1, len(table) - 1)), linewidth=0.8)
        axis.axhspan(5.0, 6.5, color="0.85", zorder=0)
        axis.set_ylim(4.0, 8.0)
        axis.set_title(f"{corner}, bands 0 to {len(table) - 1} (slowest)")
        axis.set_xlabel("vctrl / VDD")
        axis.grid(alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel("frequency (GHz)")
    figure.suptitle("jt_vco tuning curves near the 5.0 to 6.5 GHz range (transistors, vco bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def read_transient(path):
    """Per-cycle time (s), phase error (s) and vctrl (V) that the loop bench writes."""
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != 3 or data.shape[0] < 10:
        raise BenchError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns")
    return data[:, 0], data[:, 1], data[:, 2]


def lock_transient(runs, output):
    """Phase error and control voltage against time for each settling run."""
    figure, (phase, control) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for label, path in runs.items():
        time, error, vctrl = read_transient(path)
        phase.plot(time * 1e9, error * 1e12, label=label, linewidth=0.9)
        control.plot(time * 1e9, vctrl * 1e3, label=label, linewidth=0.9)
    phase.axhspan(-20, 20, color="0.85", zorder=0)
    phase.set_ylabel("div_r - ref_d (ps)")
    control.set_ylabel("vctrl (mV)")
    control.set_xlabel("time (ns)")
    phase.legend(fontsize=8)
    for axis in (phase, control):
        axis.grid(alpha=0.3)
    figure.suptitle("Lock from a 200 ps step at tt (loop bench, run 1 of the two-run form)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def read_phase_noise(path):
    """Frequencies (Hz) and {source: phase noise at the output (dBc/Hz)} that the model bench writes."""
    try:
        with open(path) as table:
            names = table.readline().strip().split(",")
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if len(names) < 3 or names[0] != "frequency_hz" or names[-1] != "total" or data.shape[1] != len(names) \
            or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds no phase-noise table ({data.shape[0]} rows, columns {names})")
    return data[:, 0], {name: data[:, column] for column, name in enumerate(names) if column}


def phase_noise(path, output, title):
    """Output phase noise by source against offset."""
    frequencies, levels = read_phase_noise(path)
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for name, level in levels.items():
        total = name == "total"
        axis.semilogx(frequencies, level, label=name, color="black" if total else None,
                      linewidth=1.6 if total else 0.9)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) at the output (dBc/Hz)")
    axis.set_ylim(max(-180, min(level.min() for level in levels.values())), None)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=2)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a signoff run folder.")
    parser.add_argument("runs", type=Path, help="the spec folder of a signoff run, for example build/signoff/jabtick/spec")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    options = parser.parse_args(arguments)
    options.out.mkdir(parents=True, exist_ok=True)
    logs = {corner: options.runs / "vco" / corner / "command.log" for corner in ("tt", "ss", "ff")}
    logs = {corner: log for corner, log in logs.items() if log.is_file()}
    if not logs:
        raise BenchError(f"no vco logs under {options.runs}")
    tuning_curves(logs, options.out / "tuning_curves.png")
    transients = {name: options.runs / "loop" / "tt" / "settling" / name / "lock_transient.csv"
                  for name in ("divider_late", "divider_early")}
    transients = {name: path for name, path in transients.items() if path.is_file()}
    if not transients:
        raise BenchError(f"no loop transients under {options.runs}")
    lock_transient(transients, options.out / "lock_transient.png")
    table = options.runs / "model" / "tt" / "phase_noise.csv"
    phase_noise(table, options.out / "phase_noise.png",
                "Phase noise by source at tt, N.f 25.8, locked loop (model with device-noise estimates)")
    print(f"wrote {options.out / 'tuning_curves.png'}, {options.out / 'lock_transient.png'} and "
          f"{options.out / 'phase_noise.png'}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
