# ----------------------------------------------------------------------------
# slice.py    bit-by-bit model of the eight DQ bits
# ----------------------------------------------------------------------------
"""Bit-by-bit model of the x8 data slice, driven by the logic harness.

Every bit's slicer input is the superposition of the pulse responses of its
own and its neighbours' past bits through the channel and the CTLE. It is
sampled at the strobe edge plus the strobe-path delay, the pin's deskew
delay, its static skew and jitter, and compared with Vref's effect, the
slicer offset and noise. Each pin also carries static offsets of its CTLE
and of its even and odd slicers, and the strobe receiver a duty-cycle
error, all drawn from the seed. Times are in ps.
"""

import bisect
import json
from pathlib import Path

import numpy as np

from model.characterise import CURVE_MV

LANE_BIT = 3
PINS = 8
UI = 125.0
PERIOD = 2 * UI                 # strobe
CLK2 = 500.0
SLOTS = 4                       # bits a pin at each clk2 edge
SKEW_LIMIT = 20.0               # ps, uniform spread of the static skews
MISMATCH_KEYS = ("slicer_offset_sigma_mv", "ctle_offset_sigma_mv",
                 "duty_error_sigma_ps")
NEIGHBOUR_FLOOR = 1e-3          # of the through peak, where crosstalk ends
BURST_GAP = 8                   # UI of static strobe that start a new burst
CURVE_SPAN = 1e-3 * max(abs(mv) for mv in CURVE_MV)     # V, fitted static curve
RZQ_STATES = ("attached", "open", "short")
CONTROL_KEYS = ("pu", "pd", "drv_en", "term_en", "rx_en", "vref", "deskew",
                "demux_reset")
RESET_STATE = {"pu": 0, "pd": 0, "drv_en": 0, "term_en": 0, "rx_en": 0,
               "vref": 32, "deskew": (0,) * PINS, "demux_reset": 1}
REQUIRED = {
    "timing": ("tx_delay_ps",),
    "driver": ("pullup_ohm", "pulldown_ohm"),
    "zq": ("rzq_ohm", "vdd", "pullup_replica_ohm", "pulldown_replica_ohm",
           "phase0_sense_mv", "threshold_mv"),
    "vref": ("volts",),
    "levels": ("rest_v", "termination_ohm", "stub_ohm"),
    "response": ("start_ps", "through", "neighbour", "pad_crossing_ps"),
    "ctle": ("offset_mv", "curve"),
    "kick": ("grid_ps", "switch_ps", "common", "even", "odd", "level"),
    "slicer": ("offset_mv", "aperture_ps"),
    "strobe": ("edge_delay_ps",),
    "deskew": ("even_ps", "odd_ps"),
    "demux": ("clk2_delay_ps", "q_delay_ps"),
}


class ParameterError(ValueError):
    pass


class ControlLog:
    """Control values against the time from which they hold."""

    def __init__(self):
        self.times = [-np.inf]
        self.buffer_times = np.full(64, np.inf)
        self.buffer_times[0] = -np.inf
        self.values = {key: np.zeros((64,) + np.shape(RESET_STATE[key]),
                                     dtype=np.int64) for key in CONTROL_KEYS}
        for key in CONTROL_KEYS:
            self.values[key][0] = RESET_STATE[key]
        self.count = 1

    def latest(self):
        return {key: self.values[key][self.count - 1].copy()
                for key in CONTROL_KEYS}

    def set(self, t, state):
        if t != self.times[-1]:
            if self.count == self.buffer_times.size:
                self.buffer_times = np.concatenate(
                    [self.buffer_times, np.full(self.count, np.inf)])
                for key in CONTROL_KEYS:
                    self.values[key] = np.concatenate(
                        [self.values[key], np.zeros_like(self.values[key])])
            self.times.append(t)
            self.buffer_times[self.count] = t
            self.count += 1
        for key in CONTROL_KEYS:
            self.values[key][self.count - 1] = state[key]

    def at(self, times, key):
        index = np.searchsorted(self.buffer_times[:self.count], times,
                                side="right") - 1
        return self.values[key][index]

    def scalar(self, t, key):
        index = bisect.bisect_right(self.times, t) - 1
        return self.values[key][index]


def load_params(path):
    """Parameters written by the characterisation, checked for every key.

    A parameter file must hold the mismatch group. A table built in code
    without it describes a slice without mismatch.
    """
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"parameter file missing: {path}")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    check_params(params, str(path))
    if not isinstance(params.get("mismatch"), dict):
        raise ParameterError(f"{path}: no mismatch group")
    return params


def check_params(params, where="parameters"):
    if not isinstance(params, dict):
        raise ParameterError(f"{where}: not a JSON object")
    for group, keys in REQUIRED.items():
        if group not in params or not isinstance(params[group], dict):
            raise ParameterError(f"{where}: no {group} group")
        for key in keys:
            if key not in params[group]:
                raise ParameterError(f"{where}: {group} has no {key}")
    for group, key, size in (("driver", "pullup_ohm", 64),
                             ("driver", "pulldown_ohm", 64),
                             ("vref", "volts", 64),
                             ("zq", "pullup_replica_ohm", 64),
                             ("zq", "pulldown_replica_ohm", 64),
                             ("zq", "phase0_sense_mv", 64),
                             ("zq", "threshold_mv", 2)):
        values = np.asarray(params[group][key], dtype=float)
        if values.shape != (size,) or not np.all(np.isfinite(values)):
            raise ParameterError(f"{where}: {group}.{key} must hold {size} "
                                 "finite numbers")
    try:
        curve = np.asarray(params["ctle"]["curve"], dtype=float)
    except (TypeError, ValueError):
        curve = np.array([np.nan])
    if curve.ndim != 1 or curve.size < 2 or not np.all(np.isfinite(curve)):
        raise ParameterError(f"{where}: ctle.curve must hold at least two finite "
                             "coefficients")
    even = np.asarray(params["deskew"]["even_ps"], dtype=float)
    odd = np.asarray(params["deskew"]["odd_ps"], dtype=float)
    if even.ndim != 1 or even.shape != odd.shape or even.size < 2 \
            or not np.all(np.isfinite(even)) or not np.all(np.isfinite(odd)):
        raise ParameterError(f"{where}: deskew tables must be equal and finite")
    strobe_table(params)
    mismatch_sigmas(params, where)


def mismatch_sigmas(params, where="parameters"):
    """Sigmas of the slicer and CTLE offsets (mV) and of the strobe
    duty-cycle error (ps); all zero without a mismatch group."""
    group = params.get("mismatch")
    if group is None:
        return {key: 0.0 for key in MISMATCH_KEYS}
    if not isinstance(group, dict):
        raise ParameterError(f"{where}: mismatch is not a table")
    sigmas = {}
    for key in MISMATCH_KEYS:
        value = group.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not np.isfinite(value) or value < 0:
            raise ParameterError(f"{where}: mismatch.{key} must be a finite "
                                 "number, not negative")
        sigmas[key] = float(value)
    return sigmas


def draw_mismatch(seed, sigmas):
    """Static offsets of the eight pins and the strobe's duty-cycle error.

    Each pin has a CTLE offset and an even and an odd slicer offset, in mV
    at their own inputs, and the clocks of every pin see the strobe
    receiver's duty-cycle error, the high time less its nominal value, in
    ps. Pin LANE_BIT carries none of them, as it carries no skew, because
    the transistor lane runs its bit at the codes the model trained. The
    draws scale one set of standard normals, so a seed is the same slice
    at every corner.
    """
    rng = np.random.default_rng(np.random.SeedSequence([seed, 0x0FF5]))
    normals = rng.standard_normal((3, PINS))
    duty = rng.standard_normal()
    drawn = {
        "slicer_even_mv": normals[0] * sigmas["slicer_offset_sigma_mv"],
        "slicer_odd_mv": normals[1] * sigmas["slicer_offset_sigma_mv"],
        "ctle_mv": normals[2] * sigmas["ctle_offset_sigma_mv"],
        "duty_error_ps": np.full(PINS, duty * sigmas["duty_error_sigma_ps"]),
    }
    for values in drawn.values():
        values[LANE_BIT] = 0.0
    return drawn


def draw_skews(seed):
    """Static skews of the eight pins, pin LANE_BIT at zero."""
    rng = np.random.default_rng(np.random.SeedSequence([seed, 0x5E]))
    skews = rng.uniform(-SKEW_LIMIT, SKEW_LIMIT, PINS)
    skews[LANE_BIT] = 0.0
    return skews


# ----------------------------------------------------------------------------
# Responses
# ----------------------------------------------------------------------------

class Responses:
    """Pulse responses at the slicer input and the levels behind them.

    through and neighbour are the CTLE's linear response (differential,
    V) to one UI of unit pad swing on the pin itself and on one neighbour,
    sampled on a 1 ps grid from start_ps after the bit's launch. The
    CTLE's static curve then maps the sum to the slicer input.

    The curve is a cubic fitted to operating points within CURVE_SPAN of
    Vref, and the peaking carries the linear sum past that span. Beyond it
    the curve goes on along its tangent at the end of the span, never
    falling, because the cubic itself turns back there at the slow corners
    and would read a strong zero as a weak one.
    """

    def __init__(self, params):
        response = params["response"]
        self.start = float(response["start_ps"])
        self.through = np.asarray(response["through"], dtype=float)
        self.neighbour = np.asarray(response["neighbour"], dtype=float)
        if self.through.shape != self.neighbour.shape or self.through.size < 2:
            raise ParameterError("through and neighbour responses differ in length")
        self.curve = np.asarray(params["ctle"]["curve"], dtype=float)
        slope = np.polynomial.polynomial.polyder(self.curve)
        self.curve_ends = [(edge, float(np.polynomial.polynomial.polyval(edge, self.curve)),
                            max(0.0, float(np.polynomial.polynomial.polyval(edge, slope))))
                           for edge in (-CURVE_SPAN, CURVE_SPAN)]
        self.pad_crossing = float(response["pad_crossing_ps"])
        self.span = self.through.size - 1
        self.cursors = int(np.ceil(self.span / UI)) + 1
        self.folded_through = self.fold(self.through, self.cursors)

        # the crosstalk pulse is short, so it keeps only its own span
        big = np.nonzero(np.abs(self.neighbour)
                         > NEIGHBOUR_FLOOR * np.abs(self.through).max())[0]
        first, last = (int(big[0]), int(big[-1]) + 1) if big.size else (0, 1)
        self.neighbour_start = self.start + first
        self.neighbour_cursors = int(np.ceil((last - first) / UI)) + 1
        self.folded_neighbour = self.fold(self.neighbour[first:last],
                                          self.neighbour_cursors)

        levels = params["levels"]
        self.rest = float(levels["rest_v"])
        self.vdd = float(params["zq"]["vdd"])
        self.termination = float(levels["termination_ohm"])
        self.stub = float(levels["stub_ohm"])
        self.pullup = np.asarray(params["driver"]["pullup_ohm"], dtype=float)
        self.pulldown = np.asarray(params["driver"]["pulldown_ohm"], dtype=float)

    def static(self, signal):
        """The CTLE's static curve at the linear sum (V)."""
        signal = np.asarray(signal, dtype=float)
        out = np.polynomial.polynomial.polyval(signal, self.curve)
        (low, low_value, low_slope), (high, high_value, high_slope) = self.curve_ends
        out = np.where(signal < low, low_value + low_slope * (signal - low), out)
        return np.where(signal > high, high_value + high_slope * (signal - high), out)

    def swing(self, pu, pd):
        """Pad level above rest for a one and for a zero at these codes."""
        share_up = self.termination / (self.termination + self.stub + self.pullup[pu])
        share_down = self.termination / (self.termination + self.stub
                                         + self.pulldown[pd])
        return ((self.vdd - self.rest) * share_up, -self.rest * share_down)

    @staticmethod
    def fold(table, cursors):
        """Table rearranged as [phase in the UI, cursor], one row more for
        interpolation at the end of the UI."""
        step = int(UI)
        padded = np.zeros(step * (cursors + 1) + 1)
        padded[:table.size] = table
        return np.stack([padded[k:k + step * cursors:step]
                         for k in range(step + 1)])

    def folded_at(self, folded, phase):
        """Rows of a folded table at phases within the UI, interpolated."""
        k = np.floor(phase).astype(np.int64)
        w = (phase - k)[:, None]
        return folded[k] * (1 - w) + folded[k + 1] * w


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

class SliceModel:
    """The eight bits, their strobe and the impedance comparator."""

    def __init__(self, params, seed=1, skews_ps=None, strobe_shift_ps=0.0,
                 noise_mv=1.0, jitter_ps=1.0, rzq="attached", preamble_ui=0,
                 mismatch_seed=None):
        check_params(params)
        if rzq not in RZQ_STATES:
            raise ValueError(f"rzq must be one of {RZQ_STATES}, got {rzq!r}")
        if preamble_ui not in (0, 1, 2, 3):
            raise ValueError(f"preamble_ui must be 0..3, got {preamble_ui!r}")
        if noise_mv < 0 or jitter_ps < 0:
            raise ValueError("noise and jitter must not be negative")
        self.params = params
        self.responses = Responses(params)
        if skews_ps is None:
            self.skews = draw_skews(seed)
        else:
            self.skews = np.asarray(skews_ps, dtype=float)
            if self.skews.shape != (PINS,) or not np.all(np.isfinite(self.skews)):
                raise ValueError("skews_ps must hold 8 finite numbers")
        self.strobe_shift = float(strobe_shift_ps)
        self.noise = float(noise_mv) * 1e-3
        self.jitter = float(jitter_ps)
        self.rzq = rzq
        self.preamble = int(preamble_ui)
        # a retraining of the same slice keeps the first training's draws
        self.mismatch = draw_mismatch(seed if mismatch_seed is None else mismatch_seed,
                                      mismatch_sigmas(params))
        streams = np.random.SeedSequence(seed).spawn(3)
        self.rng_sample = np.random.default_rng(streams[0])
        self.rng_zq = np.random.default_rng(streams[1])
        self.rng_idle = np.random.default_rng(streams[2])

        # fixed delays and tables
        self.tx_delay = float(params["timing"]["tx_delay_ps"])
        self.edge_delay = strobe_table(params)
        self.deskew_even = np.asarray(params["deskew"]["even_ps"], dtype=float)
        self.deskew_odd = np.asarray(params["deskew"]["odd_ps"], dtype=float)
        self.deskew_codes = self.deskew_even.size
        self.aperture = float(params["slicer"]["aperture_ps"])
        self.threshold = 1e-3 * (float(params["slicer"]["offset_mv"])
                                 - float(params["ctle"]["offset_mv"]))
        self.vref_table = np.asarray(params["vref"]["volts"], dtype=float)
        self.clk2_delay = float(params["demux"]["clk2_delay_ps"])
        self.q_delay = float(params["demux"]["q_delay_ps"])
        self.kick = Kickback(params)
        if self.aperture >= self.kick.switch:
            raise ParameterError("the slicer aperture lies after the kickback "
                                 "tables' decision switch")
        self.LATENCY_HINT = {
            "tx": self.tx_delay,
            "flight": self.responses.pad_crossing,
            "strobe_path": float(np.mean(self.edge_delay[-1]))
            - self.responses.pad_crossing + self.aperture,
            "demux": 4 * UI + self.clk2_delay,
        }

        self.controls = ControlLog()
        self.origin = None
        self.edges_sent = 0
        self.slots = 0
        self.bits = np.zeros((PINS, 1024), dtype=np.int8)
        self.strobe_bits = np.zeros(1024, dtype=np.int8)
        self.amplitude = np.zeros((PINS, 1024))
        self.amplitude_done = 0

        self.edges = np.zeros((256, 3))  # launch, rising, index in burst
        self.edge_count = 0
        self.next_edge = np.zeros(PINS, dtype=np.int64)
        self.strobe_scanned = 0
        self.strobe_level = 0
        self.strobe_change = -np.inf
        self.burst_index = 0
        self.pins = [PinState() for _ in range(PINS)]

    # ------------------------------------------------------------------
    # Controls
    # ------------------------------------------------------------------

    def set_controls(self, t_ps, **controls):
        t = float(t_ps)
        if t < self.controls.times[-1]:
            raise ValueError(f"set_controls at {t} ps comes after "
                             f"{self.controls.times[-1]} ps")
        unknown = set(controls) - set(CONTROL_KEYS)
        if unknown:
            raise ValueError(f"unknown controls {sorted(unknown)}")
        state = self.controls.latest()
        for key, value in controls.items():
            if key == "deskew":
                codes = [int(c) for c in value]
                if len(codes) != PINS or not all(0 <= c < self.deskew_codes
                                                 for c in codes):
                    raise ValueError(f"deskew needs {PINS} codes in "
                                     f"0..{self.deskew_codes - 1}")
                state[key] = np.array(codes)
            else:
                value = int(value)
                top = 63 if key in ("pu", "pd", "vref") else 1
                if not 0 <= value <= top:
                    raise ValueError(f"{key} = {value} outside 0..{top}")
                state[key] = value
        self.controls.set(t, state)

    # ------------------------------------------------------------------
    # Impedance comparator
    # ------------------------------------------------------------------

    def zq_level(self, pu, pd, phase):
        """Sensed node less ref (V) in zq_replica at these codes.

        Phase 0 reads the pull-up's level against RZQ, as simulated for
        every code. Phase 1 divides the supply between the pull-up replica
        at pu and the pull-down at pd, whose resistances near vdd/2 come
        from the two simulated sweeps, so the answer depends on both codes.
        """
        zq = self.params["zq"]
        vdd = float(zq["vdd"])
        if phase == 0:
            if self.rzq == "open":
                return vdd / 2
            if self.rzq == "short":
                return -vdd / 2
            return 1e-3 * float(zq["phase0_sense_mv"][pu])
        up = float(zq["pullup_replica_ohm"][pu])
        down = float(zq["pulldown_replica_ohm"][pd])
        return vdd * down / (up + down) - vdd / 2

    def zq_compare(self, t_ps, pu, pd, phase, swap):
        for name, value, top in (("pu", pu, 63), ("pd", pd, 63),
                                 ("phase", phase, 1), ("swap", swap, 1)):
            if int(value) != value or not 0 <= value <= top:
                raise ValueError(f"zq_compare: {name} = {value!r} outside 0..{top}")
        level = self.zq_level(int(pu), int(pd), int(phase))
        threshold = 1e-3 * float(self.params["zq"]["threshold_mv"][int(swap)])
        noise = self.noise * self.rng_zq.standard_normal()
        return int(level + noise > threshold)

    # ------------------------------------------------------------------
    # Transmitter
    # ------------------------------------------------------------------

    def transmit(self, t_ps, nibbles, dqs_run):
        t = float(t_ps)
        if self.origin is None:
            if t % CLK2:
                raise ValueError(f"transmit at {t} ps is not a clk2 edge")
            self.origin = t
        expected = self.origin + CLK2 * self.edges_sent
        if t != expected:
            raise ValueError(f"transmit at {t} ps, expected the clk2 edge at "
                             f"{expected} ps")
        nibbles = [int(n) for n in nibbles]
        if len(nibbles) != PINS or not all(0 <= n <= 15 for n in nibbles):
            raise ValueError("transmit needs 8 nibbles in 0..15")
        if self.slots + SLOTS > self.strobe_bits.size:
            grow = self.strobe_bits.size
            self.bits = np.concatenate([self.bits, np.zeros_like(self.bits)], axis=1)
            self.strobe_bits = np.concatenate([self.strobe_bits,
                                               np.zeros(grow, dtype=np.int8)])
            self.amplitude = np.concatenate([self.amplitude,
                                             np.zeros_like(self.amplitude)], axis=1)
        for k in range(SLOTS):
            self.bits[:, self.slots + k] = [(n >> k) & 1 for n in nibbles]
        self.strobe_bits[self.slots:self.slots + SLOTS] = \
            (1, 0, 1, 0) if dqs_run else (0, 0, 0, 0)
        self.slots += SLOTS
        self.edges_sent += 1

    def launch_time(self, slot):
        """Source crossing of a data slot's leading edge."""
        return self.origin + self.tx_delay + UI * np.asarray(slot, dtype=float)

    def update_amplitudes(self, last_slot):
        """Pad swing above rest of every slot up to last_slot, from the
        driver codes and enable at its launch."""
        first = self.amplitude_done
        if last_slot < first:
            return
        slots = np.arange(first, last_slot + 1)
        launch = self.launch_time(slots)
        pu = self.controls.at(launch, "pu")
        pd = self.controls.at(launch, "pd")
        enabled = self.controls.at(launch, "drv_en").astype(bool)
        high, low = self.responses.swing(pu, pd)
        self.amplitude[:, slots] = np.where(self.bits[:, slots] == 1, high, low) \
            * enabled
        self.amplitude_done = last_slot + 1

    def scan_strobe(self):
        """Strobe edges of the newly transmitted slots, indexed from rest.
        The strobe's bit stream leaves preamble_ui UI after the data, and a
        disabled driver leaves the pair at rest."""
        count = self.slots
        for slot in range(self.strobe_scanned, count):
            launch = float(self.launch_time(slot)) + self.preamble * UI
            enabled = self.controls.scalar(launch, "drv_en")
            level = int(self.strobe_bits[slot]) if enabled else 0
            if level != self.strobe_level:
                if launch - self.strobe_change >= BURST_GAP * UI:
                    self.burst_index = 0
                if self.edge_count == self.edges.shape[0]:
                    self.edges = np.concatenate([self.edges, np.zeros_like(self.edges)])
                self.edges[self.edge_count] = (launch, level == 1, self.burst_index)
                self.edge_count += 1
                self.burst_index += 1
                self.strobe_change = launch
                self.strobe_level = level
        self.strobe_scanned = count

    # ------------------------------------------------------------------
    # Receiver
    # ------------------------------------------------------------------

    def slicer_input(self, pins, t):
        """CTLE input signal of the given pins at data-relative times t, as
        the linear response sees it (pad less Vref, filtered)."""
        r = self.responses
        pins = np.atleast_1d(np.asarray(pins, dtype=np.int64))
        t = np.atleast_1d(np.asarray(t, dtype=float))
        slots, weights = self.cursor_weights(t, r.start, r.cursors, r.folded_through)
        total = np.einsum("ij,ij->i", self.amplitude[pins[:, None], slots], weights)
        slots, weights = self.cursor_weights(t, r.neighbour_start, r.neighbour_cursors,
                                             r.folded_neighbour)
        for side in (-1, 1):
            source = pins + side
            present = (source >= 0) & (source < PINS)
            source = np.clip(source, 0, PINS - 1)
            total += present * np.einsum("ij,ij->i",
                                         self.amplitude[source[:, None], slots],
                                         weights)
        vref = self.vref_table[self.controls.at(t, "vref")]
        return total + r.rest - vref

    def cursor_weights(self, t, start, cursors, folded):
        """Slots that reach times t through a response starting start_ps
        after their launch, and the response's weight for each."""
        x = t - self.origin - self.tx_delay - start
        newest = np.floor(x / UI).astype(np.int64)
        slots = newest[:, None] - np.arange(cursors)[None, :]
        valid = slots >= 0
        weights = self.responses.folded_at(folded, x - newest * UI) * valid
        return np.where(valid, slots, 0), weights

    def clock_times(self, edges):
        """Slicer clock crossings for strobe edges (rows) and pins
        (columns), at the deskew code in force when the edge reaches the
        line."""
        launch = edges[:, 0]
        rising = edges[:, 1].astype(bool)
        index = np.minimum(edges[:, 2].astype(np.int64) // 2,
                           len(self.edge_delay) - 1)
        delay = np.where(rising, self.edge_delay[index, 0],
                         self.edge_delay[index, 1])
        base = launch + delay + self.strobe_shift
        codes = self.controls.at(base, "deskew")
        extra = np.where(rising[:, None],
                         self.deskew_even[codes] - self.deskew_even[0],
                         self.deskew_odd[codes] - self.deskew_odd[0])
        duty = np.where(rising[:, None], -0.5, 0.5) * self.mismatch["duty_error_ps"]
        return base[:, None] + extra + duty, rising

    def reach(self):
        """Earliest slicer clock that a strobe slot not yet transmitted
        could produce."""
        shortest = min(0.0, float(np.min(self.deskew_even - self.deskew_even[0])),
                       float(np.min(self.deskew_odd - self.deskew_odd[0])))
        shortest -= 0.5 * float(np.max(np.abs(self.mismatch["duty_error_ps"])))
        return (self.launch_time(self.slots) + self.preamble * UI
                + float(self.edge_delay.min()) + self.strobe_shift + shortest)

    def receive(self, until_ps):
        until = float(until_ps)
        if self.origin is None:
            raise ValueError("receive before any transmit")
        self.scan_strobe()
        covered = self.reach() + self.clk2_delay
        if until > covered:
            raise ValueError(f"receive({until:g}) needs bits that have not been "
                             f"transmitted (covered to {covered:.0f} ps)")
        first = int(self.next_edge.min())
        if first < self.edge_count:
            edges = self.edges[first:self.edge_count]
            clocks, rising = self.clock_times(edges)
            self.sample(first, clocks, rising, until)
        return [state.take(until) for state in self.pins]

    def sample(self, first, clocks, rising, until):
        """Decisions of every pin's edges whose clock has passed by until,
        pin by pin in time order."""
        rows = np.arange(clocks.shape[0])[:, None]
        ready = (rows >= (self.next_edge - first)[None, :]) & (clocks <= until)
        # an edge waits while an earlier one of the same pin is not ready
        ready &= np.cumprod(ready | (rows < (self.next_edge - first)[None, :]),
                            axis=0).astype(bool)
        pins, rows = np.nonzero(ready.T)
        if rows.size == 0:
            return
        counts = np.bincount(pins, minlength=PINS)
        self.next_edge += counts
        times = clocks[rows, pins]
        is_even = rising[rows]

        # without the receiver enable the strobe receiver gives no clock
        keep = self.controls.at(times, "rx_en").astype(bool)
        if not np.all(keep):
            pins, times, is_even = pins[keep], times[keep], is_even[keep]
            if pins.size == 0:
                return

        jitter = self.jitter * self.rng_sample.standard_normal(times.size)
        instant = times + self.aperture + jitter + self.skews[pins]
        newest = int(np.floor((instant.max() - self.origin - self.tx_delay
                               - self.responses.start) / UI))
        if newest >= self.slots:
            raise ValueError("receive needs bits that have not been transmitted")
        self.update_amplitudes(newest)
        signal = self.slicer_input(pins, instant)
        level = self.responses.static(signal - 1e-3 * self.mismatch["ctle_mv"][pins])
        level += self.noise * self.rng_sample.standard_normal(times.size)
        threshold = self.threshold + 1e-3 * np.where(
            is_even, self.mismatch["slicer_even_mv"][pins],
            self.mismatch["slicer_odd_mv"][pins])

        # The kickback follows the slicers' previous decisions, so the
        # decisions are taken once without it and once with it.
        common, even_part, odd_part, level_part = self.kick.at_samples(is_even)
        level += level_part * signal
        sign = np.where(level + common > threshold, 1.0, -1.0)
        one_back, two_back = self.previous_signs(pins, sign)
        even_last = np.where(is_even, two_back, one_back)
        odd_last = np.where(is_even, one_back, two_back)
        level += common + even_part * even_last + odd_part * odd_last
        decisions = (level > threshold).astype(np.int64)

        terminated = self.controls.at(times, "term_en").astype(bool)
        if not np.all(terminated):
            idle = self.rng_idle.integers(0, 2, times.size)
            decisions = np.where(terminated, decisions, idle)
        reset = self.controls.at(times, "demux_reset").astype(bool)
        signs = np.where(decisions == 1, 1.0, -1.0)
        bounds = np.searchsorted(pins, np.arange(PINS + 1))
        for pin in range(PINS):
            lo, hi = bounds[pin], bounds[pin + 1]
            if lo == hi:
                continue
            state = self.pins[pin]
            state.last_signs = np.concatenate([state.last_signs, signs[lo:hi]])[-2:]
            state.run(times[lo:hi].tolist(), is_even[lo:hi].tolist(),
                      decisions[lo:hi].tolist(), reset[lo:hi].tolist(),
                      self.clk2_delay, self.q_delay)

    def previous_signs(self, pins, sign):
        """Decision signs one and two samples back on the same pin, for
        samples sorted by pin."""
        history = np.array([state.last_signs for state in self.pins])
        one = np.roll(sign, 1)
        two = np.roll(sign, 2)
        position = np.arange(sign.size) - np.searchsorted(pins, pins)
        one = np.where(position >= 1, one, history[pins, 1])
        two = np.where(position >= 2, two,
                       np.where(position == 1, history[pins, 1], history[pins, 0]))
        return one, two

    def rx_pad_time(self, t_capture_ps, pin):
        """Mid-level crossing at the pin's RX pad of the first bit captured
        at a clk2 edge."""
        return (float(t_capture_ps) + self.tx_delay + self.responses.pad_crossing
                - float(self.skews[pin]))


def strobe_table(params):
    """Launch-to-clock delays at deskew code 0 as (rising, falling) pairs,
    indexed by pair from rest; the last pair holds for the rest of a burst."""
    table = np.asarray(params["strobe"]["edge_delay_ps"], dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 1 \
            or not np.all(np.isfinite(table)):
        raise ParameterError("strobe.edge_delay_ps must be finite "
                             "(rising, falling) pairs")
    return table


class Kickback:
    """Slicer kickback at the CTLE output over one strobe period, from the
    even clock's crossing: a common part, parts that follow the last
    decision of the even and of the odd slicer, and a part that follows
    the signal. A decision counts from `switch_ps` after its clock edge."""

    def __init__(self, params):
        kick = params["kick"]
        self.grid = float(kick["grid_ps"])
        self.switch = float(kick["switch_ps"])
        self.common = np.asarray(kick["common"], dtype=float)
        self.even = np.asarray(kick["even"], dtype=float)
        self.odd = np.asarray(kick["odd"], dtype=float)
        self.signal = np.asarray(kick["level"], dtype=float)
        size = int(round(PERIOD / self.grid))
        for name, table in (("common", self.common), ("even", self.even),
                            ("odd", self.odd), ("level", self.signal)):
            if table.shape != (size,) or not np.all(np.isfinite(table)):
                raise ParameterError(f"kick.{name} must hold {size} finite "
                                     "values over one strobe period")
        self.aperture = float(params["slicer"]["aperture_ps"])
        self.samples = {
            is_even: tuple(float(self.table_at(table, phase))
                           for table in (self.common, self.even, self.odd,
                                         self.signal))
            for is_even, phase in ((True, self.aperture),
                                   (False, UI + self.aperture))}

    def table_at(self, table, phase):
        x = np.asarray(phase, dtype=float) / self.grid
        return np.interp(x, np.arange(table.size), table, period=table.size)

    def at_samples(self, is_even):
        """Common part, the factors of the even and odd slicers' last
        decisions and of the signal at the sampling instants of even and
        odd samples."""
        even, odd = self.samples[True], self.samples[False]
        return tuple(np.where(is_even, e, o) for e, o in zip(even, odd))



class PinState:
    """Decisions, divider phase and pending events of one pin."""

    def __init__(self):
        self.samples = []               # recent (time, bit)
        self.falls = 0                  # even-clock falls since reset release
        self.events = []
        self.last_signs = np.zeros(2)

    def run(self, times, is_even, bits, held, clk2_delay, q_delay):
        samples = self.samples
        for t, even, bit, hold in zip(times, is_even, bits, held):
            samples.append((t, bit))
            if len(samples) > 8:
                del samples[0]
            if hold:
                self.falls = 0
                continue
            if even:
                continue
            self.falls += 1
            if self.falls % 2 == 0 and len(samples) == 8:
                # this edge is j: q holds the samples of edges j-7 .. j-4,
                # set at edge j-2
                nibble = (samples[0][1] | samples[1][1] << 1
                          | samples[2][1] << 2 | samples[3][1] << 3)
                self.events.append((samples[5][0] + q_delay, nibble,
                                    t + clk2_delay))

    def take(self, until):
        ready = [e for e in self.events if e[2] <= until]
        if ready:
            self.events = self.events[len(ready):]
        return ready
