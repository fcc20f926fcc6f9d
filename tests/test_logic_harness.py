# ----------------------------------------------------------------------------
# test_logic_harness.py    event playback times and write-log times
# ----------------------------------------------------------------------------

import pytest

from benches.logic.harness import Harness, decode


def harness_at(origin):
    h = object.__new__(Harness)
    h.origin = origin
    return h


def test_event_delays_known_answer():
    h = harness_at(1000)
    # model times: q at 724.4, rise at 994.6, fall 250 ps later
    assert h.played((724.4, 5, 994.6), 1001) == (723, 994, 1244)


def test_fourth_item_sets_the_fall():
    h = harness_at(0)
    assert h.played((1500.0, 5, 1800.0, 1990.0), 1001)[2] == 989


def test_edge_in_the_service_picosecond_is_played_after_its_q():
    h = harness_at(0)
    q_delay, rise, _ = h.played((730.0, 9, 1000.4), 1001)
    assert (q_delay, rise) == (0, 1)


@pytest.mark.parametrize("t_q", [0.0, 850.0, 1200.0, 1499.6])
def test_q_always_changes_before_the_rising_edge(t_q):
    h = harness_at(0)
    q_delay, rise, _ = h.played((t_q, 3, 1500.0), 1001)
    assert 0 <= q_delay < rise == 499


def test_write_time_is_widened_across_the_32_bit_wrap():
    near = (3 << 32) + 5
    assert Harness.widen(0xFFFFFFF0, near) == (3 << 32) - 16
    assert Harness.widen(0x00000003, near) == (3 << 32) + 3


def test_decode_takes_fields_from_the_low_bits():
    assert decode(0b110_01, [("low", 2), ("high", 3)]) == {"low": 1, "high": 6}
