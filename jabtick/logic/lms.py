"""DTC gain LMS and detector offset servo, twin of rtl/jt_lms.sv

The state is a small int64 array from ``new_state``. Each call of ``step`` is one ``clk_div``
period of jt_lms, taken in the order of the RTL:

1. the rising edge, with the control inputs ``n_integer`` and ``word`` (the requested N.f as integer
   and fraction word), ``mu_shift``, ``preset_gain``, ``preset_os``, ``load``, ``run`` and ``restart``
   as they stand at that edge,
2. the falling edge that follows, which registers ``bb`` and ``acc`` (jt_accum's accumulator
   after the same rising edge).

So in a loop model, for divider edge k the caller advances the accumulator on ``fraction_used``
with ``gain(state)``, both read before the call, finds the detector's decision on edge k, calls
``step(state, bb, acc, n_integer, word, ...)``, and then loads the DTC code of the next reference edge
from the target that the accumulator registered, as jt_accum does on the falling edge. jt_accum takes the gain
on the same rising edge that updates it, so the code uses the gain of one divider cycle before.
After the call the state holds the outputs:

- ``gain(state)``: gain[16:0], 7 integer and 10 fractional bits,
- ``offset(state)``: os[3:0],
- ``state[CAL_FAIL]``: cal_fail,
- ``state[PHASE]``: phase (0 idle, 1 servo, 2 train, 3 run).

``fraction_used(state, word)`` gives the word that jt_accum adds on the next rising edge.
"""

import numpy as np
from numba import njit

IDLE, SERVO, TRAIN, RUN = 0, 1, 2, 3

GAIN_ACC, OS_ACC, MEAN_ACC, BB_R, SIGN_CODE, SIGN_JUDGED, PHASE, CYCLES, SATURATED, CAL_FAIL, \
    WORD_SEEN = range(11)
SIZE = 11

GAIN_MAX = (1 << 29) - 1
OS_MAX = (1 << 12) - 1
SERVO_CYCLES = 4096
TRAIN_CYCLES = 1 << 16
CAL_FAIL_CYCLES = 1 << 16


def new_state(reset_gain=0, reset_os=8):
    """State of jt_lms in reset, for the parameters RESET_GAIN and RESET_OS."""
    state = np.zeros(SIZE, dtype=np.int64)
    state[GAIN_ACC] = reset_gain << 12
    state[OS_ACC] = (reset_os << 8) | 128
    state[MEAN_ACC] = 1 << 19
    return state


@njit(cache=True)
def held(word):
    return word < 4096 or word > 61440


@njit(cache=True)
def training_word(word):
    return 61440 if word >= 32768 else 4096


@njit(cache=True)
def fraction_used(state, word):
    if state[PHASE] == TRAIN and held(word):
        return training_word(word)
    return word


@njit(cache=True)
def gain(state):
    return state[GAIN_ACC] >> 12


@njit(cache=True)
def offset(state):
    return state[OS_ACC] >> 8


@njit(cache=True)
def step(state, bb, acc, n_integer, word, mu_shift, preset_gain, preset_os, load, run, restart):
    """Advance one clk_div period: the rising edge, then the falling edge."""
    phase = state[PHASE]
    cycles = state[CYCLES]
    used_held = held(fraction_used(state, word))
    seen = (n_integer << 16) | word
    word_changed = seen != state[WORD_SEEN]
    gain_acc = state[GAIN_ACC]
    os_acc = state[OS_ACC]

    # subtract the running mean of bb
    mean = state[MEAN_ACC] >> 10
    error = (state[BB_R] << 10) - mean
    state[MEAN_ACC] = state[MEAN_ACC] + (state[BB_R] << 10) - mean
    state[WORD_SEEN] = seen

    # count the cycles at the top of the range
    if load or restart:
        state[SATURATED] = 0
        state[CAL_FAIL] = 0
    elif (gain_acc >> 22) == 127:
        if state[SATURATED] == CAL_FAIL_CYCLES - 1:
            state[CAL_FAIL] = 1
        else:
            state[SATURATED] += 1
    else:
        state[SATURATED] = 0

    # step the phases
    if not run:
        state[PHASE] = IDLE
        state[CYCLES] = 0
    elif load or restart:
        state[PHASE] = SERVO
        state[CYCLES] = 0
    elif phase == IDLE:
        state[PHASE] = SERVO
        state[CYCLES] = 0
    elif phase == SERVO:
        if cycles == SERVO_CYCLES - 1:
            state[PHASE] = TRAIN
            state[CYCLES] = 0
        else:
            state[CYCLES] = cycles + 1
    elif phase == TRAIN:
        if word_changed:
            state[PHASE] = TRAIN
            state[CYCLES] = 0
        elif cycles == TRAIN_CYCLES - 1:
            state[PHASE] = RUN
            state[CYCLES] = 0
        else:
            state[CYCLES] = cycles + 1
    elif word_changed:
        state[PHASE] = TRAIN
        state[CYCLES] = 0

    # load the presets, or servo the offset, or train the gain
    if load:
        state[GAIN_ACC] = preset_gain << 12
        state[OS_ACC] = (preset_os << 8) | 128
    elif run and not restart:
        if phase != IDLE:
            os_acc += -1 if state[BB_R] else 1
            state[OS_ACC] = min(max(os_acc, 0), OS_MAX)
        if (phase == TRAIN or phase == RUN) and not used_held:
            mu = (6 if cycles < TRAIN_CYCLES // 2 else 8) if phase == TRAIN else min(max(mu_shift, 8), 12)
            signed_error = error if state[SIGN_JUDGED] else -error
            gain_acc += signed_error << (12 - mu)
            state[GAIN_ACC] = min(max(gain_acc, 0), GAIN_MAX)

    # register the detector and the judged sign on the falling edge
    state[BB_R] = bb
    state[SIGN_JUDGED] = state[SIGN_CODE]
    state[SIGN_CODE] = acc >> 15
