# ----------------------------------------------------------------------------
# harness.py    cocotb glue between dq_slice and the bit-by-bit model
# ----------------------------------------------------------------------------

from collections import deque

from cocotb.triggers import RisingEdge
from cocotb.utils import get_sim_time

WORD_PS = 1000
HALF_PS = 500
SLOTS = 3
SLOT_BITS = 48
LOG_DEPTH = 4
LOG_BITS = 16 + LOG_DEPTH * 40
DELAY_LIMIT = (1 << 14) - 1
FALL_PS = 250

# DQS counts as running at a code change when dqs_run was set at a clk2 edge
# in the 8 word clocks before it, well beyond the 2 to 3 ns from the
# serialiser to the deskew line.
DQS_WINDOW = 16

OBSERVED = [("drv_pu", 6), ("drv_pd", 6), ("drv_en", 1), ("term_en", 1),
            ("rx_en", 1), ("vref", 6), ("deskew", 64), ("demux_reset", 1),
            ("zq_pu", 6), ("zq_pd", 6), ("zq_phase", 1), ("zq_swap", 1),
            ("zq_clk", 1), ("tx_nibble", 32), ("dqs_run", 1),
            ("sent_nibble", 32), ("sent_dqs", 1)]

CONTROL_KEYS = ("pu", "pd", "drv_en", "term_en", "rx_en", "vref", "deskew",
                "demux_reset")

# ----------------------------------------------------------------------------
# Register map of regs.sv
# ----------------------------------------------------------------------------

CONTROL, STATUS, STEP, ERROR_CODE, ERROR_PINS = 0x00, 0x01, 0x02, 0x03, 0x04
EYE_SKIPPED, LATENCY_WORDS, VREF, DRV_PU, DRV_PD = 0x05, 0x06, 0x07, 0x08, 0x09
PRBS_BITS, PRBS_ERRORS, DESKEW, SLIP = 0x0A, 0x0E, 0x10, 0x18
TRACK_PASSES = 0x20

START, TRACK, PRBS_MODE, PRBS_CLEAR = 0x01, 0x02, 0x04, 0x08
BUSY, DONE, FAILED, TIMED_OUT, MARGIN_LOW = 0x01, 0x02, 0x04, 0x08, 0x10

# steps of train.sv in the order of their codes
STEP_NAMES = ("IDLE", "INIT", "ZQ", "TERM", "PREAMBLE", "COARSE", "RECENTRE",
              "ALIGN", "FINE", "VREF", "FINE_AGAIN", "FIFO", "DONE", "TRACK",
              "FAIL", "TRACK_CHECK")

# error code of train.sv: step in the high nibble, cause in the low one
STEPS = {name: STEP_NAMES.index(name) for name in
         ("ZQ", "COARSE", "ALIGN", "FINE", "VREF", "FINE_AGAIN", "FIFO", "TRACK")}
CAUSES = {"TIMEOUT": 1, "ZQ_AT_END": 2, "ZQ_UNDECIDED": 3, "NO_EYE": 4,
          "NO_ALIGNMENT": 5, "ALIGN_LOST": 6, "EDGE_RANGE": 7, "MOVED": 8,
          "NO_MARKER": 9, "LATENCY": 10, "FIFO_MARGIN": 11}


def error_code(step, cause):
    return STEPS[step] << 4 | CAUSES[cause]


class HarnessError(RuntimeError):
    pass


def decode(value, fields):
    out = {}
    for name, width in fields:
        out[name] = value & ((1 << width) - 1)
        value >>= width
    return out


def nibbles(value):
    return [(value >> (4 * pin)) & 0xF for pin in range(8)]


def codes(value):
    return tuple((value >> (8 * pin)) & 0xFF for pin in range(8))


class Harness:
    """Runs one word clock of model and logic at each await of clock()."""

    def __init__(self, dut, model):
        self.dut = dut
        self.service = RisingEdge(dut.service)
        self.clocks = 0
        self.sequence = 0
        self.dqs_edges = deque([0] * DQS_WINDOW, maxlen=DQS_WINDOW)
        self.deskew_samples = []
        self.recording = None
        self.attach(model)

    def attach(self, model):
        """Hands the analog side to a fresh model from the next clk edge on."""
        self.model = model
        self.origin = None
        self.applied = None

    # ------------------------------------------------------------------------
    # One word clock
    # ------------------------------------------------------------------------

    async def clock(self):
        await self.service
        self.clocks += 1
        edge = int(get_sim_time("ps")) - 1
        try:
            state = decode(self.dut.observed.value.to_unsigned(), OBSERVED)
        except ValueError as error:
            raise HarnessError(f"unknown slice output at {edge} ps") from error
        if self.origin is None:
            self.origin = edge
        t = edge - self.origin
        model = self.model

        controls = {"pu": state["drv_pu"], "pd": state["drv_pd"],
                    "drv_en": state["drv_en"], "term_en": state["term_en"],
                    "rx_en": state["rx_en"], "vref": state["vref"],
                    "deskew": list(codes(state["deskew"])),
                    "demux_reset": state["demux_reset"]}
        if self.applied is None:
            changed = controls
        else:
            changed = {k: v for k, v in controls.items() if v != self.applied[k]}
        if changed:
            model.set_controls(float(t), **changed)
        first_zq = self.applied is None
        rising_zq = state["zq_clk"] and (first_zq or not self.applied_zq_clk)
        self.applied = controls
        self.applied_zq_clk = state["zq_clk"]
        if rising_zq:
            answer = model.zq_compare(float(t), state["zq_pu"], state["zq_pd"],
                                      state["zq_phase"], state["zq_swap"])
            self.dut.zq_out.value = 1 if answer else 0

        sent = nibbles(state["sent_nibble"])
        upcoming = nibbles(state["tx_nibble"])
        model.transmit(float(t), sent, bool(state["sent_dqs"]))
        model.transmit(float(t + HALF_PS), upcoming, bool(state["dqs_run"]))
        events = model.receive(float(t + WORD_PS))
        self.play(events, edge + 1)

        self.dqs_edges.append(state["sent_dqs"])
        self.dqs_edges.append(state["dqs_run"])
        self.deskew_samples.append((self.clocks, codes(state["deskew"]),
                                    any(self.dqs_edges)))
        if self.recording is not None:
            self.record(edge, sent, upcoming)

    def played(self, event, now):
        """Delays (ps from now) of an event's q change, rising and falling
        edge as played.

        service runs 1 ps after the clk edge, so an edge that the model
        places in that picosecond is played 1 ps late, and q that should
        have changed before now changes at once. q always changes at least
        1 ps before the rising edge, because a change in the same time step
        can reach the gearbox after the edge through the port connections.
        """
        base = self.origin - now
        rise = max(1, int(event[2] + 0.5) + base)
        fall = int((event[3] if len(event) > 3 else event[2] + FALL_PS) + 0.5) + base
        q_delay = min(max(0, int(event[0] + 0.5) + base), rise - 1)
        return q_delay, rise, fall

    def play(self, events, now):
        load = 0
        for pin, pin_events in enumerate(events):
            if len(pin_events) > SLOTS:
                raise HarnessError(f"pin {pin}: {len(pin_events)} rx_clk2 edges in one word clock")
            for slot, event in enumerate(pin_events):
                q_delay, rise, fall = self.played(event, now)
                if event[2] + self.origin < now - 1 or not rise < fall <= DELAY_LIMIT:
                    raise HarnessError(f"pin {pin}: rx_clk2 edge at {event[2]} ps cannot be played at {now} ps")
                entry = (1 | (int(event[1]) & 0xF) << 1 | q_delay << 5
                         | rise << 19 | fall << 33)
                load |= entry << ((pin * SLOTS + slot) * SLOT_BITS)
        if load:
            self.sequence = (self.sequence + 1) & 0xFF
            load |= self.sequence << (8 * SLOTS * SLOT_BITS)
            self.dut.events.value = load

    # ------------------------------------------------------------------------
    # Registers and words
    # ------------------------------------------------------------------------

    def words(self):
        value = self.dut.words.value.to_unsigned()
        return {"rx_data": value & ((1 << 64) - 1),
                "reg_read_data": (value >> 64) & 0xFF,
                "rx_valid": (value >> 72) & 1}

    async def write_register(self, address, value):
        self.dut.reg_address.value = address
        self.dut.reg_write_data.value = value
        self.dut.reg_write.value = 1
        await self.clock()
        self.dut.reg_write.value = 0

    async def read_register(self, address):
        self.dut.reg_address.value = address
        await self.clock()
        await self.clock()
        return self.words()["reg_read_data"]

    async def read_wide(self, address, count):
        value = 0
        for i in range(count):
            value |= await self.read_register(address + i) << (8 * i)
        return value

    # ------------------------------------------------------------------------
    # Recording for latency and margin
    # ------------------------------------------------------------------------

    def start_recording(self):
        self.recording = {"sent": [], "received": {}, "captures": [[] for _ in range(8)],
                          "writes": [[] for _ in range(8)], "log_count": None,
                          "pad_time": {}}

    def record(self, edge, sent, upcoming):
        rec = self.recording
        rec["sent"].append((edge, int(self.dut.tx_data.value.to_unsigned())))
        words = self.words()
        if words["rx_valid"]:
            rec["received"][edge] = words["rx_data"]
        for pin in range(8):
            for offset, nibble in ((0, sent[pin]), (HALF_PS, upcoming[pin])):
                t_capture = edge + offset
                rec["captures"][pin].append((t_capture, nibble))
                rec["pad_time"][(pin, t_capture)] = \
                    self.model.rx_pad_time(float(t_capture - self.origin), pin) + self.origin
        log = self.dut.write_log.value.to_unsigned()
        counts = []
        for pin in range(8):
            entry = (log >> (pin * LOG_BITS)) & ((1 << LOG_BITS) - 1)
            count = entry & 0xFFFF
            counts.append(count)
            if rec["log_count"] is None:
                continue
            new = (count - rec["log_count"][pin]) & 0xFFFF
            if new > LOG_DEPTH:
                raise HarnessError(f"pin {pin}: {new} FIFO writes in one word clock")
            for n in range(count - new, count):
                slot = n % LOG_DEPTH
                item = (entry >> (16 + 40 * slot)) & ((1 << 40) - 1)
                rec["writes"][pin].append((self.widen(item & 0xFFFFFFFF, edge), item >> 32))
        rec["log_count"] = counts

    @staticmethod
    def widen(time32, near):
        """Full time from the 32 low bits of a write time close to near."""
        full = (near & ~0xFFFFFFFF) | time32
        if full > near + (1 << 31):
            full -= 1 << 32
        return full

    def stop_recording(self):
        rec, self.recording = self.recording, None
        return rec
