# ----------------------------------------------------------------------------
# cocotb_slice.py    cocotb cases of dq_slice against the model
# ----------------------------------------------------------------------------

import csv
import json
import os
import time

import cocotb
from cocotb.triggers import RisingEdge, Timer

from benches.logic import condition, harness, measure
from benches.logic.harness import (BUSY, CONTROL, DESKEW, DONE, DRV_PD, DRV_PU,
                                   ERROR_CODE, ERROR_PINS, EYE_SKIPPED, FAILED,
                                   LATENCY_WORDS, PRBS_BITS, PRBS_CLEAR,
                                   PRBS_ERRORS, PRBS_MODE, SLIP, START, STATUS,
                                   STEP, STEP_NAMES, TIMED_OUT, TRACK,
                                   TRACK_PASSES, VREF, Harness)
from model.prbs import prbs7
from model.slice import SliceModel, load_params

RESET_CLOCKS = 8
TRAINING_LIMIT = 40000      # word clocks before a training counts as hung
SWAP_AFTER = 16             # clocks after START before a new model takes over
IGNORED_AFTER = 16          # clocks without busy after which a command was ignored
PRBS_WORDS = 256
MISSION_WORDS = 192
PRBS_READ_AFTER = 32        # word clocks from the first PRBS word sent to the counters' read
MISSION_BEFORE_PRBS = 64    # mission words sent before prbs_mode is set
PRBS_START_LIMIT = 8        # word clocks within which the PRBS words must start
RESET_IDLE = 32
RESET_RUN = 256
FIFO_SAMPLES = 32           # word clocks over which the FIFO offset is read


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

async def apply_reset(h):
    h.dut.rst_n.value = 0
    for _ in range(RESET_CLOCKS):
        await h.clock()
    h.dut.rst_n.value = 1
    for _ in range(4):
        await h.clock()


def make_model(spec):
    return model_on(load_params(spec["params"]), spec)


def model_on(params, spec):
    return SliceModel(params, seed=spec.get("seed", 1), skews_ps=spec.get("skews_ps"),
                      strobe_shift_ps=spec.get("strobe_shift_ps", 0.0),
                      noise_mv=spec.get("noise_mv", 1.0),
                      jitter_ps=spec.get("jitter_ps", 1.0),
                      rzq=spec.get("rzq", "attached"),
                      preamble_ui=spec.get("preamble_ui", 0),
                      mismatch_seed=spec.get("mismatch_seed"))


async def set_start_codes(h, start_codes):
    for pin, code in enumerate(start_codes):
        await h.write_register(DESKEW + pin, code)
    for _ in range(300):
        if tuple(h.applied["deskew"]) == tuple(start_codes):
            return
        await h.clock()
    raise harness.HarnessError("deskew codes did not reach their start values")


async def train(h, spec, first, watch=None):
    """One training from START to the end of busy. Returns its record."""
    model = make_model(spec)
    if first:
        h.attach(model)
        await apply_reset(h)
    if spec.get("start_codes"):
        await set_start_codes(h, spec["start_codes"])
    return await run_command(h, START, None if first else model, watch)


async def run_command(h, command, model, watch=None):
    """START or TRACK, then waits for busy to end. A new model, if any, takes
    over once DQS has stopped, and watch, if given, is called at every word
    clock with the word clocks since the command. Returns the record of the
    run."""
    record = await wait_command(h, command, model, watch)
    record.update(await read_state(h))
    return record


async def wait_command(h, command, model, watch=None):
    """run_command up to the word clock at which STATUS shows busy ended,
    without reading the codes."""
    cpu = time.process_time()
    start_clock = h.clocks
    await h.write_register(CONTROL, command)
    h.dut.reg_address.value = STATUS
    seen_busy = False
    status = 0
    while h.clocks - start_clock < TRAINING_LIMIT:
        if model is not None and h.clocks - start_clock >= SWAP_AFTER:
            h.attach(model)
            model = None
        await h.clock()
        if watch is not None:
            watch(h.clocks - start_clock)
        status = h.words()["reg_read_data"]
        if status & BUSY:
            seen_busy = True
        elif seen_busy or h.clocks - start_clock > IGNORED_AFTER:
            break
    hung = bool(status & BUSY)
    record = {"clocks": h.clocks - start_clock,
              "ignored": not seen_busy,
              "cpu_s": time.process_time() - cpu,
              "hung": hung,
              "done": bool(status & DONE),
              "failed": bool(status & FAILED),
              "timed_out": bool(status & TIMED_OUT)}
    return record


async def read_state(h):
    """Codes, slips and error registers."""
    state = {}
    for name, address in (("error_code", ERROR_CODE), ("error_pins", ERROR_PINS),
                          ("step", STEP), ("first_eye_skipped", EYE_SKIPPED),
                          ("latency_stated", LATENCY_WORDS), ("vref_code", VREF),
                          ("drv_pu", DRV_PU), ("drv_pd", DRV_PD),
                          ("track_passes", TRACK_PASSES)):
        state[name] = await h.read_register(address)
    state["deskew_codes"] = [await h.read_register(DESKEW + pin) for pin in range(8)]
    state["slips"] = [await h.read_register(SLIP + pin) for pin in range(8)]
    return state


async def checks_after(h, record, seed):
    """PRBS check and mission words after a run that ended in done."""
    if not record["done"] or record["hung"]:
        return
    errors, bits = await prbs_check(h, record["latency_stated"])
    record["prbs_errors"] = errors
    record["prbs_bits"] = bits
    try:
        record.update(await mission_check(h, record["latency_stated"], seed))
    except measure.MeasureError as error:
        record["measure_error"] = str(error)


async def prbs_check(h, latency):
    await h.write_register(CONTROL, PRBS_MODE)
    for _ in range(latency + 16):
        await h.clock()
    await h.write_register(CONTROL, PRBS_MODE | PRBS_CLEAR)
    for _ in range(PRBS_WORDS):
        await h.clock()
    await h.write_register(CONTROL, 0)
    errors = await h.read_wide(PRBS_ERRORS, 2)
    bits = await h.read_wide(PRBS_BITS, 4)
    return errors, bits


def mission_words(count, seed):
    """64-bit words of eight PRBS7 streams, one a pin, each started apart."""
    length = 8 * count
    streams = [prbs7(length + 17 * pin + seed)[17 * pin + seed:] for pin in range(8)]
    words = []
    for k in range(count):
        word = 0
        for pin in range(8):
            for i in range(8):
                word |= int(streams[pin][8 * k + i]) << (8 * pin + i)
        words.append(word)
    return words


async def mission_check(h, latency, seed):
    """Words from tx_data to rx_data; latency, pad latency and FIFO margin.

    The word count and its mismatches are kept when a later measurement
    fails, so that wrong data is reported as wrong data.
    """
    words = mission_words(MISSION_WORDS, seed)
    h.start_recording()
    for word in words:
        h.dut.tx_data.value = word
        await h.clock()
    for _ in range(latency + 8):
        await h.clock()
    h.dut.tx_data.value = 0
    rec = h.stop_recording()

    clocks, wrong, compared = measure.word_clock_latency(dict(rec["sent"]), rec["received"])
    result = {"latency_word_clocks": clocks, "word_mismatches": wrong,
              "words_compared": compared}
    pad = []
    margins = []
    try:
        for pin in range(8):
            times = rec["pad_time"]
            pad += measure.pad_latencies(rec["sent"], clocks, rec["captures"][pin],
                                         lambda t, pin=pin: times[(pin, t)], pin)
            margins += measure.fifo_margins(rec["sent"], clocks, rec["writes"][pin], pin)
    except measure.MeasureError as error:
        result["measure_error"] = str(error)
        return result
    result.update(measure.worst_cases(pad, margins))
    return result


# ----------------------------------------------------------------------------
# PRBS counters read without a clear
# ----------------------------------------------------------------------------

def sending_prbs(h):
    """True when the word that the slice transmits at this word clock is the
    PRBS of a check after training."""
    return bool(h.dut.dut.done.value) and bool(h.dut.dut.send_prbs.value)


async def prbs_start_case(dut, case):
    """Reads PRBS_ERRORS and PRBS_BITS as the register map has a user read
    them: checking begins at the end of a training started with start and
    prbs_mode, or (when "mission") with a write of prbs_mode after a
    training that ended in mission mode, and the counters are read
    PRBS_READ_AFTER word clocks after the first PRBS word left, with no
    clear. The count held at that word clock is taken beside the register
    read, because the counter runs on while its four bytes are read."""
    h = Harness(dut, None)
    result = {"trainings": [await prbs_start(h, case)]}
    violations, changes = measure.deskew_step_violations(h.deskew_samples)
    result.update({"deskew_violations": violations[:20],
                   "deskew_violation_count": len(violations),
                   "deskew_changes": changes, "clocks": h.clocks})
    return result


async def prbs_start(h, case):
    """The steps of prbs_start_case; returns the record of its training
    with the counters."""
    spec = case["trainings"][0]
    h.attach(make_model(spec))
    await apply_reset(h)
    mission = case.get("when") == "mission"
    words = mission_words(MISSION_BEFORE_PRBS + PRBS_START_LIMIT + PRBS_READ_AFTER + 64,
                          spec.get("seed", 1))
    first = {"clock": None}

    def watch(_clock):
        if first["clock"] is None and sending_prbs(h):
            first["clock"] = h.clocks

    command = START if mission else START | PRBS_MODE
    record = await wait_command(h, command, None, watch)
    if not record["done"] or record["hung"]:
        record.update(await read_state(h))
        return record

    sent = 0
    if mission:
        for word in words[:MISSION_BEFORE_PRBS]:
            h.dut.tx_data.value = word
            await h.clock()
            watch(0)
        sent = MISSION_BEFORE_PRBS
        h.dut.tx_data.value = words[sent]
        sent += 1
        await h.write_register(CONTROL, PRBS_MODE)
    for _ in range(PRBS_START_LIMIT):
        if first["clock"] is not None:
            break
        h.dut.tx_data.value = words[sent]
        sent += 1
        await h.clock()
        watch(0)
    if first["clock"] is None:
        record["prbs_start_error"] = "the slice sent no PRBS word after prbs_mode was set"
        record.update(await read_state(h))
        return record
    while h.clocks - first["clock"] < PRBS_READ_AFTER:
        h.dut.tx_data.value = words[sent]
        sent += 1
        await h.clock()
    record["prbs_read_after"] = h.clocks - first["clock"]
    record["prbs_bits_at_read"] = h.dut.dut.prbs_bits.value.to_unsigned()
    record["prbs_errors"] = await h.read_wide(PRBS_ERRORS, 2)
    record["prbs_bits"] = await h.read_wide(PRBS_BITS, 4)
    h.dut.tx_data.value = 0
    record.update(await read_state(h))
    return record


# ----------------------------------------------------------------------------
# Drift after training
# ----------------------------------------------------------------------------

def fifo_pointers(h):
    """Words between each pin's FIFO write and read pointers."""
    offsets = []
    for pin in range(8):
        fifo = h.dut.dut.receive[pin].fifo
        written = fifo.write_pointer.value.to_unsigned()
        read = fifo.read_pointer.value.to_unsigned()
        offsets.append((written - read) % 8)
    return offsets


async def fifo_offsets(h):
    """The most frequent write-to-read offset of every pin over
    FIFO_SAMPLES word clocks.

    The FIFO step leaves each write about one word clock before its read,
    next to a clk edge, where a drift of a few tens of ps would move a
    write across a sample taken at the edge. The pointers are therefore
    read half a word clock after it.
    """
    samples = []
    for _ in range(FIFO_SAMPLES):
        await h.clock()
        await Timer(harness.HALF_PS, "ps")
        samples.append(fifo_pointers(h))
    return [max(range(8), key=[s[pin] for s in samples].count) for pin in range(8)]


async def drift(h, spec, plan):
    """Moves the running model from the training's parameters to the
    plan's in equal steps, with the codes held, then checks the link,
    tracks and checks it again."""
    start = load_params(spec["params"])
    end = load_params(plan["params"]) if plan.get("params") else start
    end = condition.shifted_strobe(end, plan.get("strobe_shift_ps", 0.0))
    steps, clocks = int(plan.get("steps", 16)), int(plan.get("clocks_per_step", 16))
    out = {"fifo_before": await fifo_offsets(h)}

    taken = set()
    for step in range(1, steps + 1):
        params = condition.blend(start, end, step / steps)
        taken.update(condition.retarget(h.model, lambda p: model_on(p, spec), params))
        for _ in range(clocks):
            await h.clock()
    out["attributes_moved"] = sorted(taken)

    status = await h.read_register(STATUS)
    held = {"clocks": steps * clocks, "ignored": False, "hung": bool(status & BUSY),
            "done": bool(status & DONE), "failed": bool(status & FAILED),
            "timed_out": bool(status & TIMED_OUT)}
    held.update(await read_state(h))
    await checks_after(h, held, 40)
    out["held"] = held

    commands = {"centre": 0, "adjust": 0}

    def watch(_clock):
        commands["centre"] += int(h.dut.dut.fifo_centre.value.to_unsigned() != 0)
        commands["adjust"] += int(h.dut.dut.fifo_adjust.value.to_unsigned() != 0)

    tracked = await run_command(h, TRACK, None, watch)
    await checks_after(h, tracked, 41)
    out["track"] = tracked
    out["fifo_commands"] = commands
    out["fifo_after"] = await fifo_offsets(h)
    return out


# ----------------------------------------------------------------------------
# Training trace
# ----------------------------------------------------------------------------

TRACE_COLUMNS = ("word_clock", "step", "step_name", "vref", "drv_pu", "drv_pd",
                 *(f"deskew_{pin}" for pin in range(8)))


def trace_recorder(h, rows):
    """A watch that adds the training step and the codes applied to the
    model to rows at every word clock."""
    def watch(clock):
        step = h.dut.dut.step.value.to_unsigned()
        applied = h.applied
        rows.append((clock, step, STEP_NAMES[step], applied["vref"], applied["pu"],
                     applied["pd"], *applied["deskew"]))
    return watch


def write_trace(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(TRACE_COLUMNS)
        writer.writerows(rows)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

async def training_case(dut, case):
    h = Harness(dut, None)
    results = []
    for index, spec in enumerate(case["trainings"]):
        # only the first training is traced, and only when asked
        rows = []
        watch = trace_recorder(h, rows) if case.get("trace") and index == 0 else None
        record = await train(h, spec, index == 0, watch)
        if watch is not None:
            write_trace(case["trace"], rows)
        await checks_after(h, record, index)
        results.append(record)
    result = {"trainings": results}
    if case.get("track"):
        result["track"] = None
        if results[-1]["done"]:
            record = await run_command(h, TRACK, None)
            await checks_after(h, record, len(results))
            result["track"] = record
    if case.get("drift"):
        result["drift"] = None
        if results[-1]["done"]:
            result["drift"] = await drift(h, case["trainings"][-1], case["drift"])
    violations, changes = measure.deskew_step_violations(h.deskew_samples)
    result.update({"deskew_violations": violations[:20],
                   "deskew_violation_count": len(violations),
                   "deskew_changes": changes, "clocks": h.clocks})
    return result


async def reset_case(dut, case):
    service = RisingEdge(dut.service)
    dut.rst_n.value = 0
    samples = []
    for clock in range(RESET_CLOCKS + RESET_IDLE + RESET_RUN):
        if clock == RESET_CLOCKS:
            dut.rst_n.value = 1
        if clock == RESET_CLOCKS + RESET_IDLE:
            dut.reg_address.value = CONTROL
            dut.reg_write_data.value = START
            dut.reg_write.value = 1
        if clock == RESET_CLOCKS + RESET_IDLE + 1:
            dut.reg_write.value = 0
        await service
        samples.append(str(dut.slice_outputs.value))
    return {"unknown_outputs": measure.count_unknown(samples), "samples": len(samples),
            "width": len(samples[0])}


CASES = {"training": training_case, "prbs_start": prbs_start_case, "reset": reset_case}


@cocotb.test()
async def slice_case(dut):
    case = json.loads(os.environ["LOGIC_CASE"])
    cpu = time.process_time()
    result = await CASES[case["kind"]](dut, case)
    result["cpu_s"] = time.process_time() - cpu
    with open(os.environ["LOGIC_RESULT"], "w") as handle:
        json.dump(result, handle, indent=1)
