# ----------------------------------------------------------------------------
# test_model_characterise.py    parsers and measurements of the characterisation
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import characterise as ch
from model.characterise import CharacterisationError

HEADER = """* tt
.include /nowhere/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param wire=1
"""


# ----------------------------------------------------------------------------
# Log and netlist parsing
# ----------------------------------------------------------------------------

def test_printed_values_reads_each_name_once():
    log = "Circuit: x\nup0 = 1.040e+02\n up1 = 9.8e+01\nnoise line\ndown0 = -3.5e-03\n"
    assert ch.printed_values(log, ["up0", "up1", "down0"]) == \
        pytest.approx([104.0, 98.0, -3.5e-3])


@pytest.mark.parametrize("log, message", [
    ("up0 = 1.04e+02\n", "no value for up1"),
    ("up0 = 1.04e+02\nup1 = 9.8e+0x\n", "is not a number"),
    ("up0 = 1.04e+02\nup1 = 1\nup1 = 2\n", "printed twice"),
    ("up0 = 1.04e+02\nup1 = nan\n", "is not a number"),
    ("up0 = 1.04e+02\nup1 = 9.8e+01 garbage\n", "no value for up1"),
])
def test_printed_values_fails_on_a_garbled_log(log, message):
    with pytest.raises(CharacterisationError, match=message):
        ch.printed_values(log, ["up0", "up1"])


def test_header_conditions_take_the_last_setting():
    values = ch.header_conditions(HEADER + ".param wire=2\n")
    assert values == {"process": "tt", "vdd": 0.7, "temp": 25.0, "rscale": 1.0,
                      "cscale": 1.0, "wire": 2.0}


def test_header_without_vdd_fails():
    with pytest.raises(CharacterisationError, match="sets no vdd"):
        ch.header_conditions(HEADER.replace(".param vdd=0.7\n", ""))
    with pytest.raises(CharacterisationError, match="gives vdd"):
        ch.header_conditions(HEADER.replace("vdd=0.7", "vdd=low"))


@pytest.mark.parametrize("ports, bits", [
    ("in c0 c1 c2 c3 c4 c5 c6 ck_even ck_odd vdd vss", 7),
    ("in c0 c1 c2 c3 c4 c5 c6 c7 ck_even ck_odd vdd vss", 8),
])
def test_deskew_code_ports_are_counted(ports, bits):
    netlist = f"* cells\n.subckt deskew {ports}\nN1 a b c d nmos_lvt\n.ends deskew\n"
    assert ch.deskew_code_bits(netlist) == bits


def test_deskew_ports_on_a_continuation_line():
    netlist = ".subckt deskew in c0 c1 c2\n+ c3 ck_even ck_odd vdd vss\n.ends\n"
    assert ch.deskew_code_bits(netlist) == 4


@pytest.mark.parametrize("netlist, message", [
    (".subckt slicer inp inn clk q qb vdd vss\n", "no .subckt deskew"),
    (".subckt deskew in c0 c2 ck_even ck_odd vdd vss\n", "not c0..cN"),
    (".subckt deskew in c0 c1 ck_odd ck_even vdd vss\n", "ck_even ck_odd"),
])
def test_deskew_ports_garbled_fail(netlist, message):
    with pytest.raises(CharacterisationError, match=message):
        ch.deskew_code_bits(netlist)


# ----------------------------------------------------------------------------
# Static tables
# ----------------------------------------------------------------------------

def test_resistance_must_fall_with_code():
    ohms = np.linspace(400, 140, 64)
    assert ch.check_resistances(ohms, "pull-up") is not None
    with pytest.raises(CharacterisationError, match="does not fall"):
        ch.check_resistances(ohms[::-1], "pull-up")
    with pytest.raises(CharacterisationError, match="wrong sign"):
        ch.check_resistances(-ohms, "pull-up")


def test_replica_resistances_from_known_dividers():
    vdd = 0.7
    pull_up = np.linspace(420, 140, 64)
    pull_down = np.linspace(400, 130, 64)
    zq = vdd * ch.RZQ_OHM / (ch.RZQ_OHM + pull_up)
    mid = vdd * pull_down / (pull_up[20] + pull_down)
    up, down = ch.replica_resistances(zq - vdd / 2, mid - vdd / 2, 20, vdd)
    assert up == pytest.approx(pull_up, rel=1e-12)
    assert down == pytest.approx(pull_down, rel=1e-12)


def test_balance_code_of_both_phases():
    sense = (np.arange(64) - 31.6) * 4e-3
    # phase 0 clears a bit when zq is high: the last code still low wins
    assert ch.balance_code(sense, clear_when_above=True) == 31
    # phase 1 keeps a bit when mid is high
    assert ch.balance_code(-sense, clear_when_above=False) == 31


def test_pad_levels_of_the_budget():
    high, low, rest = ch.pad_levels(52.0, 52.0, 0.7, 1.0)
    assert rest == pytest.approx(0.35)
    assert high - low == pytest.approx(0.196, abs=1e-3)
    high, low, _ = ch.pad_levels(40.0, 60.0, 0.7, 1.0)
    assert high - rest > rest - low


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def test_crossings_of_a_triangle():
    time = np.arange(0.0, 401.0, 1.0)
    wave = np.interp(time, [0, 100, 200, 300, 400], [0, 1, 0, 1, 0])
    assert ch.crossings(time, wave, 0.5, True) == pytest.approx([50.0, 250.0])
    assert ch.crossings(time, wave, 0.5, False) == pytest.approx([150.0, 350.0])


def test_pairing_from_rest_holds_a_delay_longer_than_a_period():
    launch = 250.0 * np.arange(10)
    arrive = launch[:8] + 610.0
    assert ch.paired_from_rest(launch, arrive, 2000.0) == pytest.approx([610.0] * 8)


@pytest.mark.parametrize("arrive, message", [
    (250.0 * np.arange(11) + 30.0, "11 edges arrived for 10"),
    (250.0 * np.arange(3) + 30.0, "1 of 4 launched edges never arrived"),
    (np.array([30.0, 240.0, 530.0, 780.0]), "edge 1 arrives before it leaves"),
])
def test_pairing_from_rest_fails_on_a_lost_extra_or_early_edge(arrive, message):
    with pytest.raises(CharacterisationError, match=message):
        ch.paired_from_rest(250.0 * np.arange(10), arrive, 1000.0)


def test_latest_before_finds_the_reference_edge():
    delays, index = ch.latest_before([0.0, 250.0, 500.0], [40.0, 290.0, 545.0], 100)
    assert delays == pytest.approx([40.0, 40.0, 45.0])
    assert list(index) == [0, 1, 2]
    with pytest.raises(CharacterisationError, match="after its reference"):
        ch.latest_before([0.0, 250.0], [200.0], 100)


def test_step_and_pulse_of_a_known_ramp():
    step = np.clip(np.arange(600) / 100.0, 0, 1)
    pulse = ch.pulse_from_step(step, 125)
    assert pulse[100] == pytest.approx(1.0)
    assert pulse[125 + 100] == pytest.approx(0.0)
    assert np.sum(pulse) == pytest.approx(125.0)
    assert ch.crossing_time(step, 0.5) == pytest.approx(50.0)


def test_channel_steps_carry_the_compensation_on_the_data_pads_only(monkeypatch):
    joined = ch.channel_steps(52.0, 1.0, 1.0)
    monkeypatch.setattr(ch, "RX_COUPLING_FARAD", 0.0)
    bare = ch.channel_steps(52.0, 1.0, 1.0)
    crosstalk = [np.abs(ch.pulse_from_step(s["neighbour"])).max()
                 for s in (joined, bare)]
    assert crosstalk[0] < 0.6 * crosstalk[1]
    for name in ("through", "strobe_self"):
        assert joined[name][-1] == pytest.approx(1.0, abs=0.01)
    # the victim's own edge is slowed, the strobe pair's is not
    assert ch.crossing_time(joined["through"], 0.5) \
        > ch.crossing_time(bare["through"], 0.5) + 10
    for name in ("strobe_self", "strobe_other"):
        assert np.array_equal(joined[name], bare[name])


def test_pad_waveform_superposes_steps():
    step = np.clip(np.arange(300) / 20.0, 0, 1)
    time = np.arange(0.0, 600.0)
    launch = np.array([0.0, 100.0, 200.0, 300.0])
    wave = ch.pad_waveform(step, [0.2, 0.5, 0.5, 0.2], launch, time, 0.35)
    assert wave[50] == pytest.approx(0.2)
    assert wave[150] == pytest.approx(0.5)
    assert wave[290] == pytest.approx(0.5)
    assert wave[400] == pytest.approx(0.2)
    coupled = ch.pad_waveform(step, [0.2, 0.5], launch[:2], time, 0.35, coupled=True)
    assert coupled[50] == pytest.approx(0.35)


def test_thevenin_source_drives_the_pad_it_was_made_for():
    # a pad on a 28 ohm termination and 200 fF, driven through 66 ohm
    time = np.arange(0.0, 2000.0, 0.5)
    pad = 0.35 + 0.1 * np.tanh((time - 1000.0) / 30.0)
    source = ch.thevenin_source(pad, time, 0.35, 66.0, 28.0, 200e-15)
    v = pad[0]
    rebuilt = [v]
    dt = 0.5e-12
    for s in source[1:]:
        current = (s - v) / 66.0 - (v - 0.35) / 28.0
        v += current / 200e-15 * dt
        rebuilt.append(v)
    assert np.max(np.abs(np.array(rebuilt) - pad)) < 2e-3


def test_pwl_points_hold_the_tolerance():
    time = np.arange(0.0, 1000.0)
    wave = 0.35 + 0.1 * np.sin(time / 60.0)
    index = ch.pwl_points(time, wave, 2e-4)
    rebuilt = np.interp(time, time[index], wave[index])
    assert np.max(np.abs(rebuilt - wave)) <= 2e-4
    assert index.size < 200


# ----------------------------------------------------------------------------
# zq threshold, deskew table, aperture and CTLE fit
# ----------------------------------------------------------------------------

def test_threshold_between_the_answers():
    levels = [-3e-3, -1e-3, 1e-3, 3e-3]
    assert ch.threshold_from_decisions(levels, [0, 0, 1, 1]) == pytest.approx(0.0)
    assert ch.threshold_from_decisions(levels[::-1], [1, 1, 0, 0]) == pytest.approx(0.0)
    assert ch.threshold_from_decisions(levels, [0, 0, 0, 1]) == pytest.approx(2e-3)


@pytest.mark.parametrize("answers, message", [
    ([0, 0, 0, 0], "one answer"), ([1, 1, 1, 1], "one answer"),
    ([0, 1, 0, 1], "do not follow"),
])
def test_threshold_fails_on_answers_it_cannot_place(answers, message):
    with pytest.raises(CharacterisationError, match=message):
        ch.threshold_from_decisions([-3e-3, -1e-3, 1e-3, 3e-3], answers)


def test_deskew_codes_follow_the_port_count():
    grid, singles, scaled, checks = ch.deskew_codes(8)
    assert grid == [0, 32, 64, 96, 128, 160, 192, 224, 255]
    assert singles == [1, 2, 4, 8, 16]
    assert scaled == [63, 223] and checks == [143]
    grid, singles, scaled, _ = ch.deskew_codes(7)
    assert grid[-1] == 127 and singles == [1, 2, 4, 8] and scaled == [31, 111]


WEIGHTS = {1: 1.0, 2: 2.1, 4: 3.9, 8: 8.2, 16: 15.8}
FULL = sum(WEIGHTS.values())
GRID = {0: 100.0, 32: 150.0, 64: 199.0, 96: 257.0, 128: 316.0, 160: 371.0,
        192: 426.0, 224: 485.0, 255: 542.0}


def stepped_line(code):
    """Blocks of 32 codes of unequal rise; the low bits share the rise up
    to a boundary step of 0.5 ps at code 32 growing 1 ps every 160 codes."""
    low = min(code // 32 * 32, 224)
    part = sum(w for b, w in WEIGHTS.items() if (code - low) & b)
    if low == 224:
        top = GRID[255]
    else:
        top = GRID[low + 32] - (0.5 + (low + 32 - 32) / 160.0)
    return GRID[low] + (top - GRID[low]) * part / FULL


def test_deskew_table_rebuilds_a_binary_weighted_line():
    grid, singles, scaled, checks = ch.deskew_codes(8)
    measured = {c: stepped_line(c) for c in grid + singles + scaled + checks}
    measured.update(GRID)
    table = ch.deskew_table(measured, 8)
    for code in range(256):
        assert table[code] == pytest.approx(stepped_line(code), abs=1e-9), code
    steps = np.diff(table)
    assert steps[63] == pytest.approx(0.5 + 32 / 160.0, abs=1e-9)
    assert np.all(steps > 0)


def test_deskew_table_follows_a_heavier_low_bit_in_every_block():
    grid, singles, scaled, checks = ch.deskew_codes(8)
    measured = {c: stepped_line(c) for c in grid + singles + scaled + checks}
    measured.update(GRID)
    plain = ch.deskew_table(measured, 8)
    measured[4] += 1.0
    heavier = ch.deskew_table(measured, 8)
    assert heavier[4] - heavier[3] > plain[4] - plain[3]
    assert heavier[132] - heavier[131] > plain[132] - plain[131]
    # the grid codes themselves stay put
    for code in grid:
        assert heavier[code] == pytest.approx(plain[code], abs=1e-9)


def test_deskew_table_refuses_a_dead_low_bit():
    grid, singles, scaled, checks = ch.deskew_codes(8)
    measured = {c: stepped_line(c) for c in grid + singles + scaled + checks}
    measured.update(GRID)
    measured[2] = measured[0]
    with pytest.raises(CharacterisationError, match="adds no delay"):
        ch.deskew_table(measured, 8)


def test_window_delays_take_the_last_clean_edge():
    schedule = [(0, 0.0, 1000.0), (5, 1000.0, 2000.0)]
    launch = np.array([200.0, 450.0, 700.0, 1100.0, 1300.0, 1550.0])
    delays = np.array([150.0, 151.0, 400.0, 200.0, 160.0, 161.0])
    result = ch.window_delays(schedule, launch, delays)
    assert result == {0: 151.0, 5: 161.0}
    with pytest.raises(CharacterisationError, match="code 5 has no clean edge"):
        ch.window_delays(schedule, launch[:4], delays[:4])


def test_deskew_schedule_sets_each_code_once_the_last_one_has_arrived():
    run = ch.DESKEW_RUN
    first, settle = run["first_rise_ps"], run["settle_ps"]
    schedule = ch.deskew_schedule([1, 128, 200], 100.0, 355.0, 255)
    assert [code for code, _, _ in schedule] == [1, 128, 200]
    assert schedule[0][1] == first - settle
    for (_, _, closes), (_, opens, _) in zip(schedule, schedule[1:]):
        assert opens == closes
    for code, opens, closes in schedule:
        flight = 100.0 + code
        launch = first + ch.UI_PS * np.ceil((opens + settle - first) / ch.UI_PS)
        # the first clean edge, rising or falling, and the edge after it
        assert opens + settle <= launch < opens + settle + ch.UI_PS
        assert closes == pytest.approx(launch + ch.UI_PS + run["margin"] * flight
                                       + run["guard_ps"])
    # a slower line gets longer windows, the first one held from rest alike
    slower = ch.deskew_schedule([1, 128, 200], 100.0, 600.0, 255)
    assert slower[0][1] == schedule[0][1]
    assert slower[-1][2] > schedule[-1][2] + 200.0


def test_deskew_schedule_windows_hold_a_clean_pair_of_edges():
    schedule = ch.deskew_schedule([3, 40, 90], 150.0, 590.0, 255)
    rises = ch.DESKEW_RUN["first_rise_ps"] + ch.PERIOD_PS * np.arange(60)
    falls = rises + ch.UI_PS
    flight = {code: 150.0 + 440.0 * code / 255 for code, _, _ in schedule}

    def delays(launch):
        code = [c for c, opens, _ in schedule if opens <= launch] or [3]
        return flight[code[-1]]

    rise_delay = np.array([delays(t) for t in rises])
    fall_delay = np.array([delays(t) for t in falls]) + 0.5
    assert ch.window_delays(schedule, rises, rise_delay) == pytest.approx(flight)
    assert ch.window_delays(schedule, falls, fall_delay) == pytest.approx(
        {c: f + 0.5 for c, f in flight.items()})


def test_deskew_check_error_takes_the_worse_edge_and_fails_on_a_period():
    measured = {143: 380.0}
    table_a = np.zeros(256)
    table_b = np.zeros(256)
    table_a[143], table_b[143] = 380.4, 379.1
    assert ch.deskew_check_error(measured, measured, table_a, table_b, [143]) \
        == pytest.approx(0.9)
    assert ch.deskew_check_error(measured, measured, table_b, table_a, [143]) \
        == pytest.approx(0.9)
    table_b[143] = 380.0 + ch.PERIOD_PS
    with pytest.raises(CharacterisationError, match="misses its check code"):
        ch.deskew_check_error(measured, measured, table_a, table_b, [143])
    table_b[143] = np.nan
    with pytest.raises(CharacterisationError, match="misses its check code"):
        ch.deskew_check_error(measured, measured, table_a, table_b, [143])


def test_aperture_of_a_known_sampler():
    # the decisions follow the ramps 6 ps after each clock, with 2 mV offset
    time = np.arange(0.0, 5000.0, 0.5)
    edges = 100.0 + 125.0 * np.arange(36)
    slopes = np.tile([1.0, -1.0, 0.5, -0.5, 2.0, -2.0], 6) * 1e-3
    crossing = edges + np.linspace(-12.0, 12.0, 36)
    level = np.zeros_like(time)
    for e, c, s in zip(edges, crossing, slopes):
        near = np.abs(time - e) < 60
        level[near] = s * (time[near] - c)
    bits = (np.interp(edges + 6.0, time, level) > 2e-3).astype(int)
    found = ch.fit_aperture(time, level, edges, bits)
    assert found["misses"] == 0
    assert found["aperture_ps"] == pytest.approx(6.0, abs=1.5)


def test_ctle_fit_recovers_a_known_response_and_kickback():
    rng = np.random.default_rng(3)
    time = np.arange(0.0, 6000.0)
    bits = rng.integers(0, 2, 60)
    x = np.repeat(np.where(bits == 1, 0.08, -0.08), 125)[:time.size]
    x = np.convolve(x, np.ones(20) / 20, mode="same")
    response = np.exp(-np.arange(0, 400, 2.0) / 30.0)
    response /= response.sum() * 2.0
    fine = np.interp(np.arange(400), np.arange(0, 400, 2.0), response)
    u = np.convolve(x, fine)[:time.size]
    curve = np.array([0.0, 1.0, 0.8, -2.0])
    even_edges = 300.0 + 250.0 * np.arange(23)
    odd_edges = even_edges + 125.0
    even_bits = rng.integers(0, 2, 23)
    odd_bits = rng.integers(0, 2, 23)
    d_e = ch.last_decision(time, even_edges, even_bits, 40.0)
    d_o = ch.last_decision(time, odd_edges, odd_bits, 40.0)
    phase = (time - 300.0) % 250.0
    kick_e = 4e-3 * np.exp(-((phase - 50.0) / 15.0) ** 2)
    y = np.polynomial.polynomial.polyval(u, curve) + kick_e * d_e - 2e-3
    fit = ch.fit_ctle(time, x, y, even_edges, even_bits, odd_edges, odd_bits, curve)
    assert fit["gain"] == pytest.approx(1.0, abs=0.02)
    assert fit["kick_mean"] == pytest.approx(-2e-3, abs=3e-4)
    assert np.max(fit["even"]) == pytest.approx(4e-3, abs=8e-4)
    assert np.max(np.abs(fit["odd"])) < 8e-4
    assert fit["rms"] < 5e-4


# ----------------------------------------------------------------------------
# Transient retry
# ----------------------------------------------------------------------------

DECK = "title\n.tran 1p 2.0e-09 0 2p uic\n.end\n"


def fake_run(tmp_path, stops):
    """ngspice.run stand-in whose runs stop with the given log lines."""
    calls = []

    def run(deck, workdir, name):
        calls.append((name, deck))
        text = stops.pop(0)
        (tmp_path / f"{name}.log").write_text(text)
        if text:
            raise ch.ngspice.SimulationError(f"ngspice exited 1, see {name}.log")
        return "deck_finished_ok"
    return run, calls


def test_a_stalled_transient_runs_once_more_at_1ps(tmp_path, monkeypatch):
    run, calls = fake_run(tmp_path, ["doAnalyses: TRAN:  Timestep too small", ""])
    monkeypatch.setattr(ch.ngspice, "run", run)
    ch.RETRIED.clear()
    assert ch.run_transient(DECK, tmp_path, "strobe") == "deck_finished_ok"
    assert [name for name, _ in calls] == ["strobe", "strobe_1p"]
    assert ".tran 1p 2.0e-09 0 1p uic" in calls[1][1]
    assert ch.RETRIED == ["strobe"]


def test_other_failures_and_a_second_stall_are_not_retried(tmp_path, monkeypatch):
    run, calls = fake_run(tmp_path, ["Error: unknown subckt deskew"])
    monkeypatch.setattr(ch.ngspice, "run", run)
    with pytest.raises(ch.ngspice.SimulationError):
        ch.run_transient(DECK, tmp_path, "strobe")
    assert len(calls) == 1
    run, calls = fake_run(tmp_path, ["Timestep too small", "Timestep too small"])
    monkeypatch.setattr(ch.ngspice, "run", run)
    with pytest.raises(ch.ngspice.SimulationError):
        ch.run_transient(DECK, tmp_path, "strobe")
    assert len(calls) == 2


def test_runs_named_fine_start_at_1ps(tmp_path, monkeypatch):
    run, calls = fake_run(tmp_path, [""])
    monkeypatch.setattr(ch.ngspice, "run", run)
    monkeypatch.setattr(ch, "FINE_RUNS", {"strobe"})
    ch.run_transient(DECK, tmp_path, "strobe")
    assert [name for name, _ in calls] == ["strobe"]
    assert ".tran 1p 2.0e-09 0 1p uic" in calls[0][1]
