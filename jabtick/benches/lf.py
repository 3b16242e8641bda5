"""Loop filter force bench."""

import numpy as np

from jabtick import spice
from jabtick.corner import BenchError, from_environment

DECK = spice.ROOT / "bench" / "lf.sp"
STEP = 100e-9
RELEASE = 3.1e-6
HOLD = 100e-9
STOP = RELEASE + 1.5 * HOLD
TOLERANCE = 1e-3
LEVEL = 0.6


def compose(corner):
    """The bench deck behind the corner's includes and the force timing."""
    if not DECK.is_file():
        raise BenchError(f"{DECK} does not exist")
    title, _, body = DECK.read_text().partition("\n")
    return f"{title}\n{corner.includes}.param tstep={STEP:.6g} trel={RELEASE:.6g} tstop={STOP:.6g}\n{body}\n.end\n"


def _checked(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise BenchError("a waveform needs matching time and value vectors of two or more samples")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(value)):
        raise BenchError("a waveform has time running backwards or values that are not numbers")
    return time, value


def settle_time(time, value, start, stop, tolerance):
    """Time from start until value stays within tolerance of its value at stop."""
    time, value = _checked(time, value)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BenchError(f"settling window {start:.3g} to {stop:.3g} s is outside the run")
    final = np.interp(stop, time, value)
    inside = (time >= start) & (time <= stop)
    outside = np.flatnonzero(inside & (np.abs(value - final) > tolerance))
    if outside.size == 0:
        raise BenchError("the node never moved by more than the tolerance, so no step was applied")
    last = outside[-1]
    if last + 1 >= time.size or time[last + 1] > stop:
        return stop - start
    # Interpolate where the node enters the band for good
    level = final + np.sign(value[last] - final) * tolerance
    t0, t1, v0, v1 = time[last], time[last + 1], value[last], value[last + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0) - start


def droop(time, value, start, span):
    """Largest departure from the value at start over the following span."""
    time, value = _checked(time, value)
    if start < time[0] or start + span > time[-1]:
        raise BenchError(f"hold window {start:.3g} s plus {span:.3g} s is outside the run")
    reference = np.interp(start, time, value)
    window = (time >= start) & (time <= start + span)
    return float(np.max(np.abs(value[window] - reference)))


def main():
    corner = from_environment()
    spice.progress(f"lf at {corner.name}: force 0.4 vdd, step to 0.6 vdd at {STEP * 1e9:.0f} ns, "
                   f"release at {RELEASE * 1e9:.0f} ns")
    spice.run(compose(corner), corner.folder, "lf")
    data = spice.read_table(corner.folder / "lf.txt", 2)
    time, nodes = data[:, 0], {"vctrl": data[:, 1], "zero": data[:, 2]}

    # Settling and level of both forced nodes
    settle, error = [], []
    for name, value in nodes.items():
        settle.append(settle_time(time, value, STEP, RELEASE, TOLERANCE))
        error.append(np.interp(RELEASE, time, value) - LEVEL * corner.vdd)
        spice.progress(f"{name}: settles in {settle[-1] * 1e9:.1f} ns, {error[-1] * 1e3:+.2f} mV from 0.6 vdd")
    spice.report("force_settle_ns", max(settle) * 1e9)
    spice.report("force_error_mv", max(abs(e) for e in error) * 1e3)

    # Hold after release
    spice.report("release_droop_mv", droop(time, nodes["vctrl"], RELEASE, HOLD) * 1e3)


if __name__ == "__main__":
    spice.bench_main(main, "lf")
