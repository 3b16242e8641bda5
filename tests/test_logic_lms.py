"""Integer twin of the DTC gain LMS."""

import pytest

from jabtick.logic import lms


def running(mean=512, sign=1, bb=1):
    """A state in the run phase with a chosen mean, judged sign and registered bb."""
    state = lms.new_state(40 * 1024, 8)
    state[lms.PHASE] = lms.RUN
    state[lms.MEAN_ACC] = mean << 10
    state[lms.SIGN_JUDGED] = sign
    state[lms.BB_R] = bb
    state[lms.WORD_SEEN] = (20 << 16) | 20000
    return state


def advance(state, cycles, word=20000, run=True, bb=0, acc=0, mu_shift=8, n_integer=20):
    for _ in range(cycles):
        lms.step(state, bb, acc, n_integer, word, mu_shift, 0, 8, False, run, False)


@pytest.mark.parametrize("mu_shift, expected", [(8, 512 << 4), (12, 512), (10, 512 << 2), (3, 512 << 4),
                                                (15, 512)])
def test_one_update_is_mu_times_bb_less_mean(mu_shift, expected):
    state = running()
    before = int(state[lms.GAIN_ACC])
    advance(state, 1, mu_shift=mu_shift)
    assert state[lms.GAIN_ACC] - before == expected


@pytest.mark.parametrize("sign, bb, direction", [(1, 1, 1), (0, 1, -1), (1, 0, -1), (0, 0, 1)])
def test_update_sign_follows_bb_and_acc(sign, bb, direction):
    state = running(sign=sign, bb=bb)
    before = int(state[lms.GAIN_ACC])
    advance(state, 1)
    assert state[lms.GAIN_ACC] - before == direction * (512 << 4)


def test_pairing_takes_the_sign_two_falling_edges_back():
    state = running(sign=0)
    advance(state, 1, acc=0x8000)
    assert state[lms.SIGN_CODE] == 1 and state[lms.SIGN_JUDGED] == 0
    advance(state, 1, acc=0)
    assert state[lms.SIGN_CODE] == 0 and state[lms.SIGN_JUDGED] == 1


def test_phases_in_the_hold_region():
    state = lms.new_state()
    advance(state, 1, word=300)
    assert state[lms.PHASE] == lms.SERVO
    advance(state, 4096, word=300)
    assert state[lms.PHASE] == lms.TRAIN and lms.fraction_used(state, 300) == 4096
    assert lms.fraction_used(state, 65000) == 61440
    advance(state, 65535, word=300)
    assert state[lms.PHASE] == lms.TRAIN
    advance(state, 1, word=300)
    assert state[lms.PHASE] == lms.RUN and lms.fraction_used(state, 300) == 300

    # hold the gain
    state[lms.MEAN_ACC] = 512 << 10
    before = int(state[lms.GAIN_ACC])
    advance(state, 100, word=300, bb=1, acc=0x8000)
    assert state[lms.GAIN_ACC] == before


@pytest.mark.parametrize("n_integer, word", [(21, 300), (20, 301), (20, 300)])
def test_new_integer_or_word_trains_again_in_the_hold_region(n_integer, word):
    state = lms.new_state()
    advance(state, 4096 + 65536 + 100, word=300)
    assert state[lms.PHASE] == lms.RUN
    advance(state, 1, word=word, n_integer=n_integer)
    changed = (n_integer, word) != (20, 300)
    assert state[lms.PHASE] == (lms.TRAIN if changed else lms.RUN)
    assert lms.fraction_used(state, word) == (4096 if changed else word)


def test_cal_fail_on_the_65536th_cycle_at_127():
    state = lms.new_state(127 * 1024, 8)
    advance(state, 65535, run=False)
    assert state[lms.CAL_FAIL] == 0
    advance(state, 1, run=False)
    assert state[lms.CAL_FAIL] == 1
    lms.step(state, 0, 0, 20, 20000, 8, 0, 8, False, False, True)
    assert state[lms.CAL_FAIL] == 0


def test_servo_steps_down_on_bb_high_and_saturates():
    state = lms.new_state(0, 15)
    advance(state, 1)
    state[lms.BB_R] = 0
    advance(state, 200, bb=0)
    assert state[lms.OS_ACC] == lms.OS_MAX and lms.offset(state) == 15
    advance(state, 257, bb=1)
    assert lms.offset(state) == 14


def test_hold_region_reaches_4096_words_from_an_integer():
    assert lms.held(0) and lms.held(1024) and lms.held(4095) and not lms.held(4096)
    assert lms.held(65535) and lms.held(61441) and not lms.held(61440) and not lms.held(32768)
