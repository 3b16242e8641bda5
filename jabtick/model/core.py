"""Edge-by-edge loop kernel"""

import numba
import numpy as np

from jabtick.logic import accum, lms

# Every step is compiled without reference counting, because none allocates, and the counting on
# the array arguments took more than half of the loop's time. Inlining every step runs about 25%
# faster but takes 35 s more to compile, which a clean checkout pays in each bench run.

# figures of the analog side
VDD, R, C1, C2, PERIOD, DECISION, DECISION_STEP, FORCE_TAU, REF_SIGMA, DTC_SIGMA, PUMP_SIGMA, \
    VCO_WHITE, VCO_FLICKER, MOD_AMPLITUDE, MOD_FREQUENCY = range(15)
FIGURES = 15

# float state
TIME, V1, V2, PFD_START, LAST_REF, REF_JITTER, FIRST, FLICKER = range(8)
POLES = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
FLOATS = FLICKER + POLES.size

# integer state
REF_INDEX, PFD, COUNT, CODE = range(4)
INTEGERS = 4
IDLE, UP, DOWN = 0, 1, 2

# force codes of jt_lf, as a fraction of vdd
FORCE_LEVELS = np.array([0.0, 0.4, 0.5, 0.6])

# Gauss-Legendre nodes and weights on [0, 1]
NODES = np.array([0.5 - 0.5 * np.sqrt(0.6), 0.5, 0.5 + 0.5 * np.sqrt(0.6)])
WEIGHTS = np.array([5.0 / 18.0, 8.0 / 18.0, 5.0 / 18.0])


@numba.njit(cache=True, _nrt=False, inline="always")
def search(knots, size, x, right):
    """np.searchsorted(knots[:size], x) without the slice, whose reference count costs more than the search."""
    low, high = 0, size
    while low < high:
        middle = (low + high) >> 1
        if knots[middle] < x or (right and knots[middle] == x):
            low = middle + 1
        else:
            high = middle
    return low


@numba.njit(cache=True, _nrt=False, inline="always")
def cubic(coefficients, index, u):
    """Value and slope of one cubic piece at u from its start."""
    c0, c1, c2, c3 = coefficients[0, index], coefficients[1, index], coefficients[2, index], coefficients[3, index]
    return ((c0 * u + c1) * u + c2) * u + c3, (3.0 * c0 * u + 2.0 * c1) * u + c2


@numba.njit(cache=True, _nrt=False)
def frequency(x, knots, coefficients, size):
    """Oscillator frequency (Hz) and its slope (Hz per unit of control / vdd), linear past the ends."""
    last = size - 1
    if x <= knots[0] or x >= knots[last]:
        end = 0 if x <= knots[0] else last - 1
        span = 0.0 if x <= knots[0] else knots[last] - knots[last - 1]
        hz, slope = cubic(coefficients, end, span)
        edge = knots[0] if x <= knots[0] else knots[last]
        return hz + slope * (x - edge), slope
    index = search(knots, size, x, False) - 1
    return cubic(coefficients, index, x - knots[index])


@numba.njit(cache=True, _nrt=False)
def piece(x, knots, size):
    """Index of the cubic piece that holds x: -1 below the knots, size - 1 above."""
    if x < knots[0]:
        return -1
    if x >= knots[size - 1]:
        return size - 1
    return search(knots, size, x, True) - 1


@numba.njit(cache=True, _nrt=False)
def taylor(x, knots, coefficients, size):
    """Frequency and its first three derivatives at x, exact over x's own piece."""
    if x <= knots[0] or x >= knots[size - 1]:
        hz, slope = frequency(x, knots, coefficients, size)
        return hz, slope, 0.0, 0.0
    index = search(knots, size, x, True) - 1
    c0, c1 = coefficients[0, index], coefficients[1, index]
    u = x - knots[index]
    hz, slope = cubic(coefficients, index, u)
    return hz, slope, 6.0 * c0 * u + 2.0 * c1, 6.0 * c0


@numba.njit(cache=True, _nrt=False)
def phase(h, level, swing, tau, scale, knots, coefficients, size, vdd):
    """Oscillator cycles over h seconds while vctrl = level + swing x exp(-t / tau).

    Within one cubic piece the integral is closed-form; across knots it is summed by Gauss-Legendre.
    """
    x, s = level / vdd, swing / vdd
    if piece(x, knots, size) == piece(x + s, knots, size):
        f0, f1, f2, f3 = taylor(x, knots, coefficients, size)
        decay = np.exp(-h / tau)
        return scale * (f0 * h + tau * (f1 * s * (1.0 - decay) + f2 * s * s / 4.0 * (1.0 - decay * decay)
                                       + f3 * s * s * s / 18.0 * (1.0 - decay * decay * decay)))
    total = 0.0
    parts = 8
    for part in range(parts):
        for node in range(3):
            t = h * (part + NODES[node]) / parts
            total += WEIGHTS[node] * frequency(x + s * np.exp(-t / tau), knots, coefficients, size)[0]
    return scale * total * h / parts


@numba.njit(cache=True, _nrt=False)
def edge(cycles, level, swing, tau, scale, knots, coefficients, size, vdd):
    """Seconds until the oscillator has run the given cycles."""
    hz, _ = frequency(level / vdd, knots, coefficients, size)
    h = cycles / (hz * scale)
    for _ in range(12):
        rate, _ = frequency((level + swing * np.exp(-h / tau)) / vdd, knots, coefficients, size)
        correction = (phase(h, level, swing, tau, scale, knots, coefficients, size, vdd) - cycles) / (rate * scale)
        h -= correction
        if abs(correction) < 1e-20 + 1e-12 * h:
            break
    return h


@numba.njit(cache=True, _nrt=False)
def relaxation(state, figures, force):
    """vctrl as level + swing x exp(-t / tau) from now: the filter's own mode, or the force ladder."""
    if force > 0:
        level = FORCE_LEVELS[force] * figures[VDD]
        return level, state[V2] - level, figures[FORCE_TAU]
    total = figures[C1] + figures[C2]
    level = (figures[C1] * state[V1] + figures[C2] * state[V2]) / total
    tau = figures[R] * figures[C1] * figures[C2] / total
    return level, figures[C1] / total * (state[V2] - state[V1]), tau


@numba.njit(cache=True, _nrt=False)
def settle(state, figures, force, h):
    """Carry the filter h seconds forward, exactly."""
    if force > 0:
        level = FORCE_LEVELS[force] * figures[VDD]
        decay = np.exp(-h / figures[FORCE_TAU])
        state[V1] = level + (state[V1] - level) * decay
        state[V2] = level + (state[V2] - level) * decay
        return
    total = figures[C1] + figures[C2]
    level = (figures[C1] * state[V1] + figures[C2] * state[V2]) / total
    difference = (state[V2] - state[V1]) * np.exp(-h * total / (figures[R] * figures[C1] * figures[C2]))
    state[V2] = level + figures[C1] / total * difference
    state[V1] = level - figures[C2] / total * difference


@numba.njit(cache=True, _nrt=False)
def pump(offset, offsets, charges, current):
    """Charge a cycle into vctrl at a phase offset, running on at the pump current past the table."""
    last = offsets.size - 1
    if offset <= offsets[0]:
        return charges[0] - current * (offset - offsets[0])
    if offset >= offsets[last]:
        return charges[last] - current * (offset - offsets[last])

    # np.interp's arithmetic, without its array for a scalar
    index = 0
    while offset >= offsets[index + 1]:
        index += 1
    if offsets[index] == offset:
        return charges[index]
    slope = (charges[index + 1] - charges[index]) / (offsets[index + 1] - offsets[index])
    return slope * (offset - offsets[index]) + charges[index]


@numba.njit(cache=True, _nrt=False)
def reference(index, jitter, code, dtc, figures):
    """ref_d edge of a reference cycle."""
    t = index * figures[PERIOD]
    if figures[MOD_AMPLITUDE] != 0.0:
        t += figures[MOD_AMPLITUDE] * np.sin(2.0 * np.pi * figures[MOD_FREQUENCY] * t)
    return t + jitter + dtc[code]


@numba.njit(cache=True, _nrt=False)
def next_reference(state, integers, dtc, figures, code, change):
    """The next ref_d edge: the DTC takes the new code at the falling edge of ref_d after the divider edge
    (change), so an edge that passes before then keeps the old one."""
    old = reference(integers[REF_INDEX], state[REF_JITTER], integers[CODE], dtc, figures)
    if old < change:
        return old
    return reference(integers[REF_INDEX], state[REF_JITTER], code, dtc, figures)


@numba.njit(cache=True, _nrt=False, inline="always")
def noise(sigma):
    """A normal draw of sigma, drawing nothing when sigma is zero so that a quiet run costs no draws."""
    if sigma == 0.0:
        return 0.0
    return sigma * np.random.standard_normal()


@numba.njit(cache=True, _nrt=False)
def kick(state, figures, offset, offsets, charges, current, en):
    if en:
        charge = pump(offset, offsets, charges, current)
        if figures[PUMP_SIGMA] != 0.0:
            charge += figures[PUMP_SIGMA] * np.random.standard_normal()
        state[V2] += charge / figures[C2]


@numba.njit(cache=True, _nrt=False)
def reference_event(state, integers, figures, time, offsets, charges, current, en):
    """A ref_d edge at the PFD. Returns the phase offset of a pair that it closes, else nan."""
    closed = np.nan
    if integers[PFD] == DOWN:
        closed = state[PFD_START] - time
        kick(state, figures, closed, offsets, charges, current, en)
        integers[PFD] = IDLE
    elif integers[PFD] == IDLE:
        integers[PFD] = UP
        state[PFD_START] = time
    state[LAST_REF] = time
    integers[REF_INDEX] += 1
    state[REF_JITTER] = noise(figures[REF_SIGMA]) + noise(figures[DTC_SIGMA])
    return closed


@numba.njit(cache=True, _nrt=False)
def divider_event(state, integers, figures, time, offsets, charges, current, en):
    """A div_r edge at the PFD. Returns the phase offset of a pair that it closes, else nan."""
    closed = np.nan
    if integers[PFD] == UP:
        closed = time - state[PFD_START]
        kick(state, figures, closed, offsets, charges, current, en)
        integers[PFD] = IDLE
    elif integers[PFD] == IDLE:
        integers[PFD] = DOWN
        state[PFD_START] = time
    state[TIME] = time
    return closed


@numba.njit(cache=True, _nrt=False)
def flicker(state, figures, step):
    """Step the oscillator's fractional frequency noise, one OU process a decade, and return it."""
    total = 0.0
    if figures[VCO_FLICKER] > 0.0:
        sigma = np.sqrt(figures[VCO_FLICKER] * np.log(10.0))
        for pole in range(POLES.size):
            decay = np.exp(-2.0 * np.pi * POLES[pole] * step)
            state[FLICKER + pole] = state[FLICKER + pole] * decay \
                + sigma * np.sqrt(1.0 - decay * decay) * np.random.standard_normal()
            total += state[FLICKER + pole]
    return total


@numba.njit(cache=True, _nrt=False)
def advance(state, integers, figures, knots, coefficients, size, dtc, offsets, charges, current,
            modulus, code, en, force, os):
    """Run the oscillator through one divider period, with the PFD events on the way.

    Returns the div_r edge, the nearest ref_d edge, bb, and the phase offset of a pair that closed.
    """
    closed = np.nan
    time = state[TIME]
    vdd = figures[VDD]
    level, swing, tau = relaxation(state, figures, force)
    hz, _ = frequency((level + swing) / vdd, knots, coefficients, size)

    # jt_codereg passes the code to the DTC at the first falling edge of ref_d after the divider edge
    change = state[LAST_REF] + 0.5 * figures[PERIOD]
    while change < time:
        change += figures[PERIOD]

    # oscillator noise of this period
    scale = 1.0 + flicker(state, figures, modulus / hz)
    remaining = modulus + hz * noise(np.sqrt(figures[VCO_WHITE] * modulus / hz))

    # ref_d edges that come before the divider edge
    while True:
        ref = max(next_reference(state, integers, dtc, figures, code, change), time)
        level, swing, tau = relaxation(state, figures, force)
        cycles = phase(ref - time, level, swing, tau, scale, knots, coefficients, size, vdd)
        if cycles >= remaining:
            break
        settle(state, figures, force, ref - time)
        remaining -= cycles
        time = ref
        pair = reference_event(state, integers, figures, time, offsets, charges, current, en)
        if not np.isnan(pair):
            closed = pair

    # the divider edge
    h = edge(remaining, level, swing, tau, scale, knots, coefficients, size, vdd)
    settle(state, figures, force, h)
    time += h
    if time > change:
        integers[CODE] = code
    integers[COUNT] += modulus
    pair = divider_event(state, integers, figures, time, offsets, charges, current, en)
    if not np.isnan(pair):
        closed = pair

    # the detector against the nearest ref_d edge
    ref = next_reference(state, integers, dtc, figures, code, change)
    nearest = ref if ref - time < time - state[LAST_REF] else state[LAST_REF]
    bb = 1 if time - nearest < figures[DECISION] + os * figures[DECISION_STEP] else 0
    return time, nearest, bb, closed


@numba.njit(cache=True, _nrt=False)
def seed(value):
    np.random.seed(value)


@numba.njit(cache=True, _nrt=False)
def start(state, integers, figures, dtc, offsets, charges, current, code, offset, v_start):
    """Place the first ref_d edge at its code's delay and the first divider edge offset from it."""
    state[V1] = v_start
    state[V2] = v_start
    integers[REF_INDEX] = 0
    integers[PFD] = IDLE
    integers[COUNT] = 0
    integers[CODE] = code
    state[REF_JITTER] = 0.0
    ref = reference(0, 0.0, code, dtc, figures)
    state[LAST_REF] = ref - figures[PERIOD]
    if offset >= 0.0:
        reference_event(state, integers, figures, ref, offsets, charges, current, 1)
    divider_event(state, integers, figures, ref + offset, offsets, charges, current, 1)
    state[FIRST] = state[TIME]
    ref_next = reference(integers[REF_INDEX], state[REF_JITTER], code, dtc, figures)
    nearest = ref_next if ref_next - state[TIME] < state[TIME] - state[LAST_REF] else state[LAST_REF]
    return 1 if state[TIME] - nearest < figures[DECISION] else 0


@numba.njit(cache=True, _nrt=False)
def run(state, integers, figures, knots, coefficients, size, dtc, offsets, charges, current,
        n_integer, word, gain, os, accumulator, lms_state, mu_shift, lms_from, bb, errors, deviations, codes,
        gains, counts):
    """Closed loop over len(errors) reference cycles with the logic twins.

    errors: div_r minus its nearest ref_d; deviations: div_r against an ideal clock at N.f x reference;
    counts: oscillator cycles from the start to each div_r edge.
    The LMS runs from cycle lms_from (never when negative); gain and os are then its outputs.
    """
    cycles = errors.size
    period = figures[PERIOD] * 65536.0 / (n_integer * 65536 + word)
    first = state[FIRST]
    if lms_from >= 0:
        gain = lms.gain(lms_state)
    for k in range(cycles):
        # logic at divider edge k, where the accumulator takes the gain from before the LMS step
        running = lms_from >= 0 and k >= lms_from
        used = lms.fraction_used(lms_state, word) if lms_from >= 0 else word
        accum.rise(accumulator, n_integer, used, 0, 0, gain)
        if lms_from >= 0:
            lms.step(lms_state, bb, accumulator[accum.ACC], n_integer, word, mu_shift, 0, 0, 0, running, 0)
            gain = lms.gain(lms_state)
            os = lms.offset(lms_state)
        code = accumulator[accum.CODE]
        codes[k] = code

        # stop at a code whose delay was not measured
        if np.isnan(dtc[code]):
            errors[k] = np.nan
            return k, bb

        # analog to divider edge k + 1
        time, nearest, bb, _ = advance(state, integers, figures, knots, coefficients, size, dtc, offsets,
                                       charges, current, 16 + accumulator[accum.P], code, 1, 0, os)
        errors[k] = time - nearest
        deviations[k] = time - first - integers[COUNT] * period
        counts[k] = integers[COUNT]
        gains[k] = gain
        if abs(errors[k]) > 0.5 * figures[PERIOD]:
            return k, bb
    return cycles, bb
