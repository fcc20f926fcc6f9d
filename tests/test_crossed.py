# ----------------------------------------------------------------------------
# test_crossed.py    crossed-corner cases, figure reading and budgets
# ----------------------------------------------------------------------------

import pytest

from benches.blocks import crossed


def test_supply_crossings():
    assert crossed.case("driver", "ss_cold_high") == ("ss_cold", {"vdd": 0.735})
    assert crossed.case("driver", "ff_hot_low") == ("ff_hot", {"vdd": 0.665})


def test_passive_crossings_take_the_opposite_passives():
    # driver keeps the ss_hot supply and temperature
    assert crossed.case("driver", "ss_fast_rc") == (
        "ss_hot", {"rscale": 0.85, "cscale": 0.90})
    # vref_dac moves ff_cold to the low supply
    assert crossed.case("vref_dac", "ff_slow_rc") == (
        "ff_cold", {"rscale": 1.15, "cscale": 1.10, "vdd": 0.665})


def test_named_corner_is_its_own_case():
    assert crossed.case("termination", "tt") == ("tt", {})


def test_unknown_case_fails():
    with pytest.raises(ValueError, match="unknown crossing"):
        crossed.case("driver", "nokit_cold")


def test_command_passes_the_overrides():
    argv = crossed.command("demux", "ff_hot", {"vdd": 0.665}, "/tmp/run")
    assert argv[-4:] == ["--workdir", "/tmp/run", "--at", "vdd=0.665"]
    assert "--at" not in crossed.command("demux", "tt", {}, "/tmp/run")


def test_parse_figures_known_output():
    text = "delay_ps = 27.36\n\nduty_pct = 50.32\npu_decisions_swap0 = 011111\n"
    assert crossed.parse_figures(text) == {
        "delay_ps": 27.36, "duty_pct": 50.32, "pu_decisions_swap0": 11111.0}


@pytest.mark.parametrize("text", [
    "delay_ps 27.36\n",
    "delay_ps = fast\n",
    "delay_ps = nan\n",
    "delay_ps = 1\ndelay_ps = 2\n",
    "Traceback (most recent call last):\n",
])
def test_parse_figures_rejects_garbled_output(text):
    with pytest.raises(ValueError):
        crossed.parse_figures(text)


BUDGETS = [("share_pct", None, 10.0), ("delay_ps", None, 40.0),
           ("errors", None, 0), ("launch", 2, 2)]


def test_judge_holds_and_picks_the_nearest_limit():
    figures = {"share_pct": 5.0, "delay_ps": 36.0, "errors": 0, "launch": 2}
    rows, deciding = crossed.judge(figures, BUDGETS)
    assert all(row["held"] for row in rows)
    assert deciding["figure"] == "delay_ps"
    assert deciding["margin"] == pytest.approx(0.1)


# the nearer limit wins whichever budget is listed first
def test_judge_nearest_in_both_orders():
    figures = {"share_pct": 9.5, "delay_ps": 20.0, "errors": 0, "launch": 2}
    _, forward = crossed.judge(figures, BUDGETS)
    _, backward = crossed.judge(figures, list(reversed(BUDGETS)))
    assert forward["figure"] == backward["figure"] == "share_pct"


def test_judge_failure_decides():
    figures = {"share_pct": 5.0, "delay_ps": 36.0, "errors": 1, "launch": 2}
    rows, deciding = crossed.judge(figures, BUDGETS)
    assert deciding["figure"] == "errors" and not deciding["held"]
    assert sum(not row["held"] for row in rows) == 1


def test_judge_lower_limit_and_sign():
    rows, deciding = crossed.judge({"setup_ps": 140.0}, [("setup_ps", 150.0, None)])
    assert not deciding["held"]
    assert deciding["margin"] == pytest.approx(-10 / 150)
    rows, deciding = crossed.judge({"setup_ps": 165.0}, [("setup_ps", 150.0, None)])
    assert deciding["held"] and deciding["margin"] == pytest.approx(0.1)


def test_judge_window_both_sides():
    budget = [("residual", -0.5, 0.5)]
    assert crossed.judge({"residual": -0.5}, budget)[1]["held"]
    assert not crossed.judge({"residual": -1.0}, budget)[1]["held"]
    assert not crossed.judge({"residual": 1.0}, budget)[1]["held"]


# a window is judged against its half width, not against its limits
def test_window_margin_uses_half_width():
    assert crossed.relative_margin(0.4, -0.5, 0.5) == pytest.approx(0.2)
    assert crossed.relative_margin(-0.4, -0.5, 0.5) == pytest.approx(0.2)
    assert crossed.relative_margin(0.3, 0.2968, 0.3032) == pytest.approx(1.0)
    assert crossed.relative_margin(2, 2, 2) is None
    assert crossed.relative_margin(0, None, 0) is None


def test_judge_missing_figure_fails():
    figures = {"share_pct": 5.0, "delay_ps": 36.0, "errors": 0}
    rows, deciding = crossed.judge(figures, BUDGETS)
    assert deciding["figure"] == "launch" and deciding["value"] is None
    assert not deciding["held"]


def test_judge_needs_budgets():
    with pytest.raises(ValueError):
        crossed.judge({"delay_ps": 1.0}, [])


def test_every_block_has_budgets_and_crossings():
    for block in crossed.BLOCKS:
        assert crossed.BUDGETS[block]
        for name in crossed.CROSSINGS:
            corner, overrides = crossed.case(block, name)
            assert overrides


def test_ctle_runs_its_loaded_bench():
    argv = crossed.command("ctle", "ss_cold", {"vdd": 0.735}, "/tmp/run")
    assert argv[1].endswith("benches/blocks/ctle_load_bench.py")
    assert crossed.command("slicer", "tt", {}, "/tmp/run")[1].endswith("slicer_bench.py")


def test_deskew_passive_crossings():
    assert crossed.case("deskew", "ss_fast_rc") == (
        "ss_hot", {"rscale": 0.85, "cscale": 0.90})
    assert crossed.case("deskew", "ff_slow_rc") == (
        "ff_cold", {"rscale": 1.15, "cscale": 1.10})


TABLE_OUTPUT = """code  even_rise_ps  even_fall_ps
   0        162.88        163.94
   1        164.63        165.97
 255        800.00        799.10
step_max_ps = 3.251
range_ps = 636.1
"""


def test_parse_figures_skips_a_leading_table():
    assert crossed.parse_figures(TABLE_OUTPUT, table=True) == {
        "step_max_ps": 3.251, "range_ps": 636.1}


@pytest.mark.parametrize("text", [
    TABLE_OUTPUT.replace("   1        164.63        165.97", "   1        164.63"),
    TABLE_OUTPUT.replace("164.63", "fast"),
    TABLE_OUTPUT.replace("code  even_rise_ps  even_fall_ps\n", ""),
    "code  even_rise_ps  even_fall_ps\nstep_max_ps = 3.251\n",
    TABLE_OUTPUT + "   2        166.00        167.00\n",
])
def test_parse_figures_rejects_a_garbled_table(text):
    with pytest.raises(ValueError):
        crossed.parse_figures(text, table=True)


def test_table_needs_the_table_option():
    with pytest.raises(ValueError, match="not a figure line"):
        crossed.parse_figures(TABLE_OUTPUT)


def test_deskew_step_budget():
    figures = {"step_max_ps": 3.251, "step_min_ps": 1.7, "range_ps": 636.1,
               "skew_max_ps": 0.74, "edge_count_error": 0, "runt_pulses": 0,
               "probe_runt_pulses": 0}
    rows, deciding = crossed.judge(figures, crossed.BUDGETS["deskew"])
    assert deciding["held"] and deciding["figure"] == "step_max_ps"
    figures["step_min_ps"] = -0.2
    rows, deciding = crossed.judge(figures, crossed.BUDGETS["deskew"])
    assert deciding["figure"] == "step_min_ps" and not deciding["held"]
