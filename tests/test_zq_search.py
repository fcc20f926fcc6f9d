# ----------------------------------------------------------------------------
# test_zq_search.py    chopped SAR search and code averaging
# ----------------------------------------------------------------------------

import pytest

from benches.blocks.zq_replica_bench import (CalibrationError, average_code,
                                             ideal_code, sar_search,
                                             with_comparator_offset)


def pull_up(balance, offset=0.0):
    """zq rises with the pull-up code and crosses vdd/2 at `balance`."""
    return lambda code: code + offset > balance


def pull_down(balance, offset=0.0):
    """mid falls with the pull-down code and crosses vdd/2 at `balance`."""
    return lambda code: code + offset < balance


@pytest.mark.parametrize("balance", [0.5, 7.5, 31.5, 32.5, 40.2, 62.5])
def test_pull_up_search_finds_last_code_below(balance):
    code, decisions = sar_search(pull_up(balance), clear_when_above=True)
    assert code == int(balance)
    assert len(decisions) == 6


@pytest.mark.parametrize("balance", [0.5, 7.5, 31.5, 32.5, 40.2, 62.5])
def test_pull_down_search_finds_last_code_above(balance):
    code, _ = sar_search(pull_down(balance), clear_when_above=False)
    assert code == int(balance)


def test_decisions_are_msb_first():
    # balance 40.2: trials 32 (below), 48 (above), 40 (below), 44, 42, 41
    _, decisions = sar_search(pull_up(40.2), clear_when_above=True)
    assert decisions == [0, 1, 0, 1, 1, 1]


# the wrong polarity runs to an end of the range
def test_swapped_polarity_ends_at_a_limit():
    code, _ = sar_search(pull_up(31.5), clear_when_above=False)
    assert code in (0, 63)


def test_chopped_offset_cancels():
    plus, _ = sar_search(pull_up(31.5, offset=+2.0), clear_when_above=True)
    minus, _ = sar_search(pull_up(31.5, offset=-2.0), clear_when_above=True)
    assert (plus, minus) == (29, 33)
    assert average_code(plus, minus) == 31
    assert average_code(minus, plus) == 31


def test_average_rounds_half_up_in_either_order():
    assert average_code(30, 33) == 32
    assert average_code(33, 30) == 32
    assert average_code(30, 32) == 31


@pytest.mark.parametrize("codes", [(64, 3), (-1, 3), (3.0, 4), (None, 4)])
def test_average_rejects_bad_codes(codes):
    with pytest.raises(CalibrationError):
        average_code(*codes)


def test_comparator_without_decision_fails():
    with pytest.raises(CalibrationError):
        sar_search(lambda code: None, clear_when_above=True)


def test_ideal_code_pull_up_and_pull_down():
    codes = [30, 31, 32, 33]
    rising = [-0.006, -0.003, 0.0004, 0.003]
    falling = [0.006, 0.003, -0.0004, -0.003]
    assert ideal_code(codes, rising, clear_when_above=True) == 31
    assert ideal_code(codes, falling, clear_when_above=False) == 31
    assert ideal_code(list(reversed(codes)), list(reversed(rising)),
                      clear_when_above=True) == 31


@pytest.mark.parametrize("codes, diffs", [
    ([30, 31, 32], [0.001, 0.002, 0.003]),
    ([30, 31, 32], [-0.003, -0.002, -0.001]),
    ([30, 32, 33], [-0.003, 0.001, 0.002]),
    ([30, 31, 32, 33], [-0.003, 0.001, -0.001, 0.002]),
    ([30, 31], [-0.001]),
])
def test_ideal_code_rejects_bad_windows(codes, diffs):
    with pytest.raises(CalibrationError):
        ideal_code(codes, diffs, clear_when_above=True)


SLICER = """.subckt slicer inp inn clk q qb vdd vss
Nminp     drainp  inp     tail    vss   nmos_lvt l=20n nfin=80   $ pair
Nminn     drainn  inn     tail    vss   nmos_lvt l=20n nfin=80   $ matches Nminp
.ends slicer
"""


def test_offset_lands_on_the_inp_transistor_only():
    shifted = with_comparator_offset(SLICER, 10.0).splitlines()
    assert shifted[1].split("$")[0].split()[-1] == "delvtrand=0.01"
    assert shifted[1].endswith("$ pair")
    assert "delvtrand" not in shifted[2]


def test_negative_offset_keeps_its_sign():
    shifted = with_comparator_offset(SLICER, -2.5)
    assert "delvtrand=-0.0025" in shifted


@pytest.mark.parametrize("text", [SLICER.replace("Nminp", "Ninput"),
                                  SLICER + SLICER, ""])
def test_offset_needs_one_inp_transistor(text):
    with pytest.raises(CalibrationError):
        with_comparator_offset(text, 5.0)
