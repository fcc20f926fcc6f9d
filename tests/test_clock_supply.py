# ----------------------------------------------------------------------------
# test_clock_supply.py    clock path supply sensitivity measurements
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import drift, lane
from model import supply
from model.slice import PINS

VDD = 0.665
RAMP = 10.0                     # ps, half the edge of the synthetic waves


def square(time, rises, falls, high):
    """0 to high, rising through high/2 at rises and falling at falls."""
    wave = np.zeros(time.shape)
    for rise, fall in zip(rises, falls):
        wave += high * np.clip((time - rise) / (2 * RAMP) + 0.5, 0, 1)
        wave -= high * np.clip((time - fall) / (2 * RAMP) + 0.5, 0, 1)
    return wave


def clock_run(even_ps, odd_ps, strobe_ps=100.0, vdd=VDD, drop=None):
    """Synthetic waves of one run: the strobe pads cross 0 V at the burst's
    slot boundaries, the tree follows by strobe_ps and each pin's clocks
    rise even_ps after a rising and odd_ps after a falling pad crossing."""
    time = np.arange(0.0, 3000.0, 0.5)
    first = supply.RUN["first_pad_ps"]
    rises = first + 250.0 * np.arange(supply.RUN["pairs"])
    falls = rises + 125.0
    pad = square(time, rises, falls, 0.2)
    wave = {"time": 1e-12 * time, "pad_p": 0.3 + 0.5 * pad, "pad_n": 0.4 - 0.5 * pad,
            "strobe_tree": square(time, rises + strobe_ps, falls + strobe_ps, vdd)}
    for pin, (even, odd) in enumerate(zip(even_ps, odd_ps)):
        kept = rises if drop != pin else rises[:-1]
        wave[f"ck_even{pin}"] = square(time, kept + even, kept + even + 60.0, vdd)
        wave[f"ck_odd{pin}"] = square(time, falls + odd, falls + odd + 60.0, vdd)
    return wave


DUE = supply.RUN["first_pad_ps"] + (2 * supply.RUN["pairs"] - 1) * 125.0 + 1.0


# ----------------------------------------------------------------------------
# Delays of one run
# ----------------------------------------------------------------------------

def test_run_delays_read_each_clock_and_the_tree():
    even = [250.0, 300.0, 355.5]
    odd = [253.0, 297.0, 360.0]
    found = supply.run_delays(clock_run(even, odd, strobe_ps=140.0), VDD, 3, DUE)
    assert found["strobe_ps"] == pytest.approx(140.0, abs=0.01)
    assert found["even_ps"] == pytest.approx(even, abs=0.01)
    assert found["odd_ps"] == pytest.approx(odd, abs=0.01)


def test_run_delays_fail_on_a_lost_clock_edge():
    with pytest.raises(supply.SupplyError, match="ck_even1"):
        supply.run_delays(clock_run([250.0, 260.0], [250.0, 260.0], drop=1), VDD, 2, DUE)


# ----------------------------------------------------------------------------
# Sensitivities from the two runs
# ----------------------------------------------------------------------------

def delays(even, odd, strobe=150.0):
    return {"strobe_ps": strobe, "even_ps": even, "odd_ps": odd}


def test_sensitivity_is_the_delay_change_per_10_mv():
    # 11 ps between -10 and +10 mV is 5.5 ps per 10 mV
    found = supply.sensitivities(delays([311.0, 400.0], [309.0, 402.0], 151.0),
                                 delays([300.0, 386.0], [299.0, 390.0], 150.0))
    assert found["even_ps_per_10mv"] == pytest.approx([5.5, 7.0])
    assert found["odd_ps_per_10mv"] == pytest.approx([5.0, 6.0])
    assert found["pin_ps_per_10mv"] == pytest.approx([5.5, 7.0])
    assert found["strobe_ps_per_10mv"] == pytest.approx(0.5)
    assert found["nominal_even_ps"] == pytest.approx([305.5, 393.0])


def test_sensitivity_scales_with_the_step():
    found = supply.sensitivities(delays([311.0], [311.0]), delays([300.0], [300.0]),
                                 step_mv=5.0)
    assert found["pin_ps_per_10mv"] == pytest.approx([11.0])


def test_pin_takes_the_larger_edge_in_both_orders():
    low, high = delays([306.0, 308.0], [308.0, 306.0]), delays([300.0] * 2, [300.0] * 2)
    assert supply.sensitivities(low, high)["pin_ps_per_10mv"] == pytest.approx([4.0, 4.0])


def test_swapped_runs_give_the_sign_away():
    found = supply.sensitivities(delays([300.0], [300.0]), delays([311.0], [309.0]))
    assert found["pin_ps_per_10mv"] == pytest.approx([-5.5])


@pytest.mark.parametrize("low, high", [
    (delays([300.0, float("nan")], [300.0, 300.0]), delays([290.0] * 2, [290.0] * 2)),
    (delays([300.0], [300.0]), delays([290.0] * 2, [290.0] * 2)),
    (delays([], []), delays([], [])),
])
def test_garbled_delays_fail(low, high):
    with pytest.raises(supply.SupplyError):
        supply.sensitivities(low, high)


@pytest.mark.parametrize("step", [0.0, -10.0, float("nan"), "10"])
def test_a_bad_step_fails(step):
    with pytest.raises(supply.SupplyError, match="supply step"):
        supply.sensitivities(delays([1.0], [1.0]), delays([0.0], [0.0]), step_mv=step)


def test_deck_ties_each_line_to_its_code():
    cells = ".subckt deskew in c0 c1 c2 ck_even ck_odd vdd vss\n.ends deskew\n"
    deck = supply.sensitivity_deck("* h", cells, [5, 2], {"p": "Bsp", "n": "Bsn"},
                                   66.0, -10.0, 2000.0, "out.txt")
    assert "Xdsk0 strobe_tree vdd_ck 0 vdd_ck ck_even0 ck_odd0 vdd_ck 0 deskew" in deck
    assert "Xdsk1 strobe_tree 0 vdd_ck 0 ck_even1 ck_odd1 vdd_ck 0 deskew" in deck
    assert "{vdd+-0.010000}" in deck and "Vpads vdd_pad 0 pwl(0 0 50p {vdd})" in deck
    with pytest.raises(supply.SupplyError, match="outside 0..7"):
        supply.sensitivity_deck("* h", cells, [8], {"p": "", "n": ""}, 66.0, 10.0,
                                2000.0, "out.txt")


# ----------------------------------------------------------------------------
# Supply terms in the model bench
# ----------------------------------------------------------------------------

def test_model_bench_takes_a_term_for_every_pin():
    assert lane.supply_offsets([5.0, -6.0] + [4.0] * (PINS - 2)) == \
        pytest.approx([5.0, 6.0] + [4.0] * (PINS - 2))
    assert lane.supply_offsets([5.0] * PINS, noise_mv=5.0) == pytest.approx([2.5] * PINS)


@pytest.mark.parametrize("values", [[5.0] * (PINS - 1), None, [5.0] * (PINS - 1) + [None],
                                    [5.0] * (PINS - 1) + [float("nan")]])
def test_model_bench_rejects_missing_sensitivities(values):
    with pytest.raises((lane.BenchError, lane.margin.MarginError)):
        lane.supply_offsets(values)


# ----------------------------------------------------------------------------
# Sensitivity of the drift bench from its four conditions
# ----------------------------------------------------------------------------

def condition(strobe, per_code, odd_extra=0.0):
    codes = np.arange(256)
    return {"corner": {"temp": -40.0},
            "strobe": {"edge_delay_ps": [[strobe + 5.0, strobe + 6.0], [strobe, strobe]]},
            "deskew": {"even_ps": (100.0 + per_code * codes).tolist(),
                       "odd_ps": (100.0 + (per_code + odd_extra) * codes).tolist()}}


def four(cold_low, cold_high, hot_low, hot_high):
    low, high = drift.SUPPLIES_V
    cold, hot = drift.TEMPERATURES_C
    return {(low, cold): cold_low, (high, cold): cold_high,
            (low, hot): hot_low, (high, hot): hot_high}


def test_drift_sensitivity_from_the_supply_extremes():
    # 70 mV between the extremes: 35 ps of strobe path and 0.7 ps a code
    # more at the low supply give 5 + 0.1 * code ps per 10 mV, cold
    conditions = four(condition(235.0, 3.7), condition(200.0, 3.0),
                      condition(200.0, 3.0), condition(200.0, 3.0))
    found = drift.supply_sensitivities(conditions, -40.0, [0, 10, 50])
    assert found == pytest.approx([5.0, 6.0, 10.0])
    assert drift.supply_sensitivities(conditions, 125.0, [50]) == pytest.approx([0.0])
    terms = drift.supply_terms(conditions, conditions[(0.665, -40.0)], [10])
    assert terms == pytest.approx([6.0])


def test_drift_sensitivity_takes_the_larger_edge_in_both_orders():
    # the odd edge gains 0.07 ps a code more at the low supply, or less
    for extra, expected in ((0.07, 10.5), (-0.07, 10.0)):
        conditions = four(condition(235.0, 3.7, extra), condition(200.0, 3.0),
                          condition(200.0, 3.0), condition(200.0, 3.0))
        found = drift.supply_sensitivities(conditions, -40.0, [50])
        assert found == pytest.approx([expected])


def test_drift_sensitivity_needs_both_extremes():
    conditions = four(condition(235.0, 3.7), condition(200.0, 3.0),
                      condition(200.0, 3.0), condition(200.0, 3.0))
    del conditions[(drift.SUPPLIES_V[1], -40.0)]
    with pytest.raises(drift.DriftError, match="no parameters"):
        drift.supply_sensitivities(conditions, -40.0, [10])
    with pytest.raises(drift.DriftError, match="outside"):
        drift.supply_sensitivities(four(*[condition(200.0, 3.0)] * 4), -40.0, [256])


def test_bits_at_one_code_share_its_line():
    found = {"strobe_ps_per_10mv": 0.4, "pin_ps_per_10mv": [5.0, 6.0, 7.0],
             "even_ps_per_10mv": [5.0, 6.0, 7.0], "step_mv": 10.0}
    out = supply.per_pin(found, [40, 47, 49], [49, 47, 47, 40])
    assert out["pin_ps_per_10mv"] == [7.0, 6.0, 6.0, 5.0]
    assert out["strobe_ps_per_10mv"] == 0.4 and out["lines"] == 3
    with pytest.raises(supply.SupplyError, match="no line"):
        supply.per_pin(found, [40, 47, 49], [50])


# ----------------------------------------------------------------------------
# Both runs share one step ceiling
# ----------------------------------------------------------------------------

HEADER = """* ss_cold
.include /nowhere/7nm_SS.pm
.temp -40
.param vdd=0.665
.param rscale=1.15
.param cscale=1.1
.param wire=1
"""
CELLS = ".subckt deskew in c0 c1 c2 c3 c4 c5 c6 c7 ck_even ck_odd vdd vss\n.ends\n"
PARAMS = {"strobe": {"pad_to_clock_ps": [150.0, 152.0]},
          "deskew": {"even_ps": list(np.arange(256.0)), "odd_ps": list(np.arange(256.0))}}


def fake_runs(monkeypatch, fail):
    """ngspice replaced: a run named in fail stops with "timestep too
    small"; the others leave waves whose clocks move 6 ps per 10 mV, plus
    0.5 ps for every ps of step ceiling."""
    runs = []

    def run(deck, workdir, name):
        ceiling = float(deck.split(".tran 1p ")[1].split()[2].rstrip("p"))
        runs.append((name, ceiling))
        if name in fail:
            (workdir / f"{name}.log").write_text("Timestep too small; time = 8e-10\n")
            raise supply.ngspice.SimulationError(f"{name} failed")
        step = -10.0 if "low" in name else 10.0
        delay = 300.0 - 0.6 * step + 0.5 * ceiling
        waves[f"{name}.txt"] = clock_run([delay, delay + 20], [delay, delay + 20],
                                         vdd=VDD + 1e-3 * step)

    waves = {}
    monkeypatch.setattr(supply, "stimulus", lambda params, conditions: ({"p": "", "n": ""},
                                                                        66.0))
    monkeypatch.setattr(supply.ngspice, "run", run)
    monkeypatch.setattr(supply.ngspice, "read_wrdata",
                        lambda path, names: waves[path.name])
    return runs


@pytest.mark.parametrize("stopped, first", [
    ("supply_high", [("supply_high", 2.0)]),
    ("supply_low", [("supply_high", 2.0), ("supply_low", 2.0)]),
])
def test_a_stopped_run_sends_both_to_the_next_ceiling(monkeypatch, tmp_path, stopped,
                                                      first):
    runs = fake_runs(monkeypatch, {stopped})
    found = supply.measure(HEADER, CELLS, PARAMS, [40, 60, 40], tmp_path)
    assert runs == first + [("supply_high_1.5p", 1.5), ("supply_low_1.5p", 1.5)]
    assert found["ceiling_ps"] == 1.5
    assert found["pin_ps_per_10mv"] == pytest.approx([6.0, 6.0, 6.0], abs=0.01)
    assert found["lines"] == 2


def test_no_ceiling_left_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, {"supply_low", "supply_low_1.5p", "supply_low_1p"})
    with pytest.raises(supply.ngspice.SimulationError, match="supply_low_1p"):
        supply.measure(HEADER, CELLS, PARAMS, [40], tmp_path)


def test_ff_starts_at_one_picosecond(monkeypatch, tmp_path):
    runs = fake_runs(monkeypatch, set())
    header = HEADER.replace("7nm_SS", "7nm_FF")
    supply.measure(header, CELLS, PARAMS, [40], tmp_path)
    assert runs == [("supply_high", 1.0), ("supply_low", 1.0)]


@pytest.mark.parametrize("codes", [[40, -1], [256], []])
def test_codes_off_the_line_fail(monkeypatch, tmp_path, codes):
    runs = fake_runs(monkeypatch, set())
    with pytest.raises(supply.SupplyError):
        supply.measure(HEADER, CELLS, PARAMS, codes, tmp_path)
    assert runs == []
