# ----------------------------------------------------------------------------
# test_termination_measure.py    Thevenin and switch-share extraction
# ----------------------------------------------------------------------------

import math

import pytest

from benches.blocks.termination_bench import switch_share, thevenin


# 28 ohm to 0.35 V, forced to 0.25 V and 0.45 V
def test_thevenin_known_port():
    i_low = (0.25 - 0.35) / 28.0
    i_high = (0.45 - 0.35) / 28.0
    resistance, voltage = thevenin(0.25, i_low, 0.45, i_high)
    assert resistance == pytest.approx(28.0, rel=1e-9)
    assert voltage == pytest.approx(0.35, abs=1e-12)


def test_thevenin_points_in_either_order():
    i_low = (0.25 - 0.30) / 56.0
    i_high = (0.45 - 0.30) / 56.0
    forward = thevenin(0.25, i_low, 0.45, i_high)
    backward = thevenin(0.45, i_high, 0.25, i_low)
    assert forward == pytest.approx((56.0, 0.30))
    assert backward == pytest.approx((56.0, 0.30))


# current taken out of the port instead of into it
def test_thevenin_rejects_swapped_current_sign():
    with pytest.raises(ValueError, match="not positive"):
        thevenin(0.25, 0.1 / 28.0, 0.45, -0.1 / 28.0)


@pytest.mark.parametrize("args", [
    (0.25, 0.001, 0.25, 0.002),
    (0.25, 0.001, 0.45, 0.001),
    (0.25, float("nan"), 0.45, 0.001),
    (0.25, None, 0.45, 0.001),
])
def test_thevenin_rejects_garbled_points(args):
    with pytest.raises(ValueError):
        thevenin(*args)


def test_switch_share_pull_down_and_pull_up():
    # pad 0.45 V, 52.5 ohm and 3.5 ohm to ground
    current = 0.45 / 56.0
    assert switch_share(0.45, current * 3.5, 0.0) == pytest.approx(3.5 / 56.0)
    # pad 0.25 V, 0.70 V rail, 5 ohm switch in a 56 ohm leg
    current = (0.70 - 0.25) / 56.0
    leg = 0.70 - current * 5.0
    assert switch_share(0.25, leg, 0.70) == pytest.approx(5.0 / 56.0)


# the resistor's share instead of the switch's would read 0.9375
def test_switch_share_is_not_the_resistor_share():
    share = switch_share(0.45, 0.45 * 3.5 / 56.0, 0.0)
    assert math.isclose(share, 0.0625)
    assert share < 0.5


@pytest.mark.parametrize("args", [
    (0.35, 0.30, 0.35),
    (0.45, 0.50, 0.0),
    (0.45, float("inf"), 0.0),
    (0.45, "0.02", 0.0),
])
def test_switch_share_rejects_garbled_input(args):
    with pytest.raises(ValueError):
        switch_share(*args)
