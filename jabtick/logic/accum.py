"""Twin of jt_accum"""

import numba
import numpy as np

# state words
ACC, CARRY, STEP, P, CODE, LFSR, TARGET = range(7)
SIZE = 7

LFSR_SEED = 0x1ACE1


@numba.njit(cache=True)
def target_of(acc, gain):
    """gain x (1 - acc) rounded to 4 fractional bits."""
    remainder = 0x10000 - acc
    return ((gain * remainder + 2097152) >> 22) & 0xFFF


@numba.njit(cache=True)
def reset(state, reset_p=9, reset_gain=0):
    state[ACC] = 0
    state[CARRY] = 0
    state[STEP] = 0
    state[P] = reset_p
    state[LFSR] = LFSR_SEED
    state[TARGET] = target_of(0, reset_gain)
    state[CODE] = code_of(state[TARGET], state[LFSR])


def new(reset_p=9, reset_gain=0):
    state = np.zeros(SIZE, np.int64)
    reset(state, reset_p, reset_gain)
    return state


@numba.njit(cache=True)
def rise(state, n_integer, n_fraction, hold, count_mode, gain):
    """Rising edge of clk_div: the accumulator step, the modulus of the next period, the target of the new
    accumulator with gain as it stands before the edge, and the dithered code of the next divider edge."""
    total = state[ACC] + n_fraction
    carry = (total >> 16) & 1

    # modulus from the sum before the step lands
    if count_mode:
        state[P] = 0
    else:
        state[P] = (n_integer - 16 + (carry & (1 - hold))) & 0xF

    # advance unless held
    if hold:
        state[CARRY] = 0
        state[STEP] = 0
    else:
        state[ACC] = total & 0xFFFF
        state[CARRY] = carry
        state[STEP] = 1

    # register the target and step the dither, and the code follows both
    state[TARGET] = target_of(state[ACC], gain)
    state[LFSR] = next_lfsr(state[LFSR])
    state[CODE] = code_of(state[TARGET], state[LFSR])


@numba.njit(cache=True)
def code_of(target, lfsr):
    """Dithered and clipped DTC code of a target."""
    whole = ((target + (lfsr & 0xF)) >> 4) & 0x1FF
    return 127 if whole > 127 else whole


@numba.njit(cache=True)
def next_lfsr(lfsr):
    feedback = ((((lfsr >> 16) ^ (lfsr >> 13)) & 1) << 3) | ((((lfsr >> 15) ^ (lfsr >> 12)) & 1) << 2) \
        | ((((lfsr >> 14) ^ (lfsr >> 11)) & 1) << 1) | (((lfsr >> 13) ^ (lfsr >> 10)) & 1)
    return ((lfsr & 0x1FFF) << 4) | feedback
