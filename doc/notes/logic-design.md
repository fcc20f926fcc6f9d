# Logic of the slice

## 1. Design

The logic of the slice is SystemVerilog in `rtl/`, one module a file, under
the top `dq_slice`. It runs on the 1 GHz word clock `clk`. The transmit
gearbox also uses the 2 GHz `clk2`, which rises with every `clk` edge and
half-way between them, and the receive gearbox and the write side of the
receive FIFO run on each pin's own `rx_clk2` from the demux. The reset
`rst_n` is asynchronous. Each clock domain releases it through its own
two-stage synchroniser, so a strobe domain leaves reset at its second
`rx_clk2` edge.

The modules are listed below.

| Module | File | Function |
|---|---|---|
| dq_slice | `rtl/dq_slice.sv` | top: resets, transmit word source, eight receive pins, PRBS totals |
| tx_gearbox | `rtl/tx_gearbox.sv` | 8:4 for all pins, word clock to `clk2`, bit 0 leaves first |
| rx_gearbox | `rtl/rx_gearbox.sv` | 4:8 in one pin's `rx_clk2` domain, unaligned words |
| rx_fifo | `rtl/rx_fifo.sv` | eight words, written on `rx_clk2`, read on `clk`, bit slip of 0 to 7 on the read side, write-to-read distance |
| prbs | `rtl/prbs.sv` | PRBS7 generator and checker of one pin, 8 bits a word clock, error counter |
| zq_cal | `rtl/zq_cal.sv` | chopped SAR of the pull-up and pull-down codes |
| train | `rtl/train.sv` | training sequencer with a time-out on every step |
| eye_search | `rtl/eye_search.sv` | eye search of the byte and one-step code movers of its pins |
| regs | `rtl/regs.sv` | register block |
| reset_sync | `rtl/reset_sync.sv` | reset release synchronised to one clock |

## 2. Ports

The analog-facing ports are those of the interface between the logic and
the model (`tx_nibble`, `dqs_run`, the driver, termination, receiver, Vref,
deskew, demux and zq controls, and `rx_clk2`, `rx_q`, `zq_out`). Every
output is a register, except `rx_data`, which passes the word aligner after
the FIFO's read registers. The other ports are below.

| Port | Width | Direction | Function |
|---|---|---|---|
| clk | 1 | in | word clock, 1 GHz |
| clk2 | 1 | in | transmit clock, 2 GHz, rising with every `clk` edge |
| rst_n | 1 | in | asynchronous reset, active low |
| tx_data | 64 | in | word to send, pin b on bits 8b+7 to 8b, bit 8b first |
| rx_data | 64 | out | received word, same order |
| rx_valid | 1 | out | training done and `rx_data` carries `tx_data` |
| reg_address | 6 | in | register address |
| reg_write | 1 | in | writes `reg_write_data` at the next `clk` edge |
| reg_write_data | 8 | in | register data in |
| reg_read_data | 8 | out | register at `reg_address`, one word clock later |

## 3. Data path and latency

A word enters the slice at the `clk` edge T that takes `tx_data`. The
transmit gearbox takes it at the `clk2` edge that coincides with T, hands
the first nibble of every pin to the serialisers at T + 500 ps and the
second at T + 1000 ps.

Each pin's receive gearbox forms a word at every other `rx_clk2` edge from
the nibble of the previous edge and the nibble at its input, and the word is
written into the pin's FIFO at the same edge without alignment. The nibble
at the input thus reaches the FIFO memory through the write enable alone.

The FIFO is read on every `clk` edge. The word aligner after the read
register takes the word from the entry just read and the one read a clock
earlier, and drives `rx_data`. The slip picks the window, each step one bit
earlier, and training sets it so that bit 0 of a sent word is bit 0 of the
received word. A slip takes effect at the next read. Training first places the read one to two words behind the
write, from a two-stage copy of the Gray write pointer, and at its last step
sets the read so that a word sent at T is presented at
T + `LATENCY_WORD_CLOCKS` word clocks. The design states
`LATENCY_WORD_CLOCKS = 5`. The latest FIFO write comes about 4.2 ns after
the word enters: 0.5 ns in the transmit gearbox, about 1.2 ns of transmitter
and flight, 1 ns for the eight bits, up to 1 ns until the demux delivers the
nibble with bit 7 and up to 0.5 ns until the next word edge. The read at
5 ns is meant to leave at least 250 ps after it at every corner and
retraining, and the logic bench measures the margin and the pad-to-word
latency of every word (section 9).

The write-to-read distance is measured by sampling the Gray write pointer at
four points before each read: on the `clk` edge 1000 ps before, on the
`clk2` falling edges 750 ps and 250 ps before, and on the `clk` falling edge
500 ps before. The distance is the number of samples that already show the
entry being read as written, so a distance of 1 or more means at least
250 ps between the word's write and its read. Training fails if any pin
shows 0 over 32 word clocks, and after training a 0 sets `margin_low`.

The whole-word part of the distance comes from a marker. At the FIFO step
every pin sends 0x0F, with 0xF0 in place of it whenever the 4-bit word
counter is 0. Training counts the word clocks from the marker's entry to its
appearance on the read side, moves each pin's read pointer by the difference
from `LATENCY_WORD_CLOCKS`, and then checks that every marker arrives exactly
then.

## 4. Training

A write of `start` runs the steps below in order. Every step has a
time-out, counted in word clocks from its start, after which training ends
with the time-out flag and the error code of the step. Training can be
started again from done or from a failure.

| Step | Code | Action | Time-out |
|---|---|---|---|
| INIT | 1 | drivers, termination, receivers and DQS off, dividers in reset, Vref 32, every deskew code to 0 | |
| ZQ | 2 | impedance calibration, run again after a failure until the time-out | 4095 |
| TERM | 3 | driver codes from the calibration, drivers, termination and receivers on, 64 word clocks | 255 |
| PREAMBLE | 4 | dividers released while DQS is static, DQS on with 1100 data, FIFO centred, codes at 0 | 1023 |
| COARSE | 5 | 1100 sweep of every code from 0, to the centre of the first whole eye | 1023 |
| RECENTRE | 6 | FIFO centred again | 255 |
| ALIGN | 7 | slip from the rotation of 0x0F, then 16 aligned words checked | 255 |
| FINE | 8 | PRBS sweep from code 0, eye edges with locked checkers, centre, even pins then odd pins | 4095 |
| RECENTRE, ALIGN | 6, 7 | FIFO centred and word alignment repeated | 255 each |
| VREF | 9 | Vref steps down, then up, until errors, centre between the failing codes | 8191 |
| FINE_AGAIN | 10 | eye edges again from those of FINE, each within a quarter of the 1100 eye of its first place | 4095 |
| FIFO | 11 | marker, read offset, 32 word clocks of latency and distance checks | 511 |
| DONE | 12 | mission data from `tx_data`, or PRBS when `prbs_mode` is set | |
| TRACK | 13 | from DONE on `track`: passes of a quarter eye about each edge until no edge lies at its window's end | 16382 |
| TRACK_CHECK | 15 | 0x0F on every pin, 16 aligned words checked | 255 |
| FAIL | 14 | error code and pins held until the next `start` | |

Every deskew code moves at most one step a word clock, at all times,
including the return to a chosen code and the walk to 0 at INIT, so no code
jump ever reaches a running strobe.

A bit is centred on the earliest eye whose two edges the deskew line
reaches. Both sweeps climb from code 0 and take only a window that has a bad
code below it, so a window that already holds code 0 is passed over for the
next one, and `first_eye_skipped` records that for each pin. The PRBS sweep
also passes over a window whose left edge lies less than an eighth of the
1100 eye above code 0, because such an edge fails only now and then at
code 0 and a later edge search can find code 0 clean
(`doc/notes/logic-eye-edge-at-code-0.md`). The 1100
sweep finds the coarse eye and sets the quarter-UI limit. The PRBS sweep
decides the eye, because the 1100 pattern is the same on every pin and its
crosstalk moves the eye, as `doc/notes/logic-prbs-eye-crosstalk.md` records.
The word alignment is repeated after it, because the PRBS eye can be one bit
away from the 1100 eye.

The PRBS sweeps and edge searches of FINE, FINE_AGAIN and TRACK run in two
passes, the even pins first and then the odd pins. While one group is
searched, the pins of the other group send 0x00, so every searched bit has
quiet neighbours and is centred on its own eye, which is the eye that the
transistor lane measures. With its neighbours running, a bit's clean window
holds their crosstalk and lies later
(`doc/notes/logic-edge-search-crosstalk.md`). Only the searched pins'
failures end the step. The step's 10-bit timer holds while the searches
run, because a pass that reaches high codes can outlast it. Every other step
keeps PRBS or its fixed word on all eight pins.

One engine searches the byte (`doc/notes/logic-eye-search.md`). The PRBS
sweep moves the codes of a group together and each bit leaves it at its
first eye. The edges are then found with the checkers locked to their own
copy of the sequence, so that a sample that has slipped into the next eye
shows as errors. The codes step outward together from 8 codes inside each
located edge with a dwell of 16 words at each code, and each bit's edge is
its last clean dwell. The centre is the middle of the two edges, with a
half code rounded up. An eye whose low edge lies at code 58 or below and
whose high edge at code 70 or above, six codes on each side of the carry
into bit 6, is centred one code higher, because the line's step above code
63 is about a sixth longer than below it and the middle of such an eye in
time lies above its middle code. Every centre taken from two edges follows
this rule: the 1100 sweep, the PRBS search and tracking
(`doc/notes/logic-centring-residual.md`).

The tracking step re-centres every bit after a change of supply or
temperature. The strobe path and the deskew line are CMOS delay that the
data path does not share, so with the codes held such a change moves each
bit's sampling instant within its eye (`doc/notes/drift-after-training.md`).
A write of `track` from DONE stops the mission data and runs passes on each
group of pins, the even pins first, with PRBS on the searched pins. A pass
sweeps each code over a quarter of the trained eye width on both sides of
each edge and moves the code to the middle of the new edges, by at most a
quarter of the width. Passes repeat until no edge lies at the end of its
window, so a whole step of supply or temperature is followed in several
passes. An edge that is still clean at code 0 or 255 has left the line, and
the centre is then taken from the other edge and the trained width, the
narrowest of the byte.

After the passes TRACK_CHECK sends 0x0F on every pin and checks 16 aligned
words, because from about 0.55 UI a held code lies in the next bit's eye,
where the checker locks without an error. Tracking ends in FAIL, which asks
for training, with 0xd6 when a pin is not aligned, 0xd7 when a centre would
leave the line, and 0xd4 when a pass found no eye. Tracking sets no slip
and sends no FIFO command, so the word alignment, the read offset and the
word-clock latency stay those of the training. A move of a whole UI would
shift the FIFO write by 125 ps, against about 1 ns of FIFO margin.

## 5. Impedance calibration

zq_cal runs a 6-bit SAR of the pull-up code against RZQ (phase 0), then of
the pull-down code against the calibrated pull-up replica (phase 1). Each
phase runs once with the comparator unswapped and once swapped, and the
codes of the two runs are averaged with halves rounded up. A decision takes
two equal comparator answers in a row, each clocked by a pulse of
`zq_clk`, the first 16 word clocks after the code change. The calibration fails with "code at
an end" when either run ends at code 0 or 63, and with "no decision" when
16 answers give no two equal ones in a row.

## 6. Registers

The register block holds the control and the results below. A read returns
the register at the address of the previous word clock. Codes can be
written only between trainings.

| Address | Name | Access | Content |
|---|---|---|---|
| 0x00 | CONTROL | write | bit 0 start, bit 1 track, bit 2 `prbs_mode` (kept), bit 3 clear PRBS counters |
| 0x01 | STATUS | read | bit 0 busy, 1 done, 2 failed, 3 timed out, 4 margin low, 5 mission data valid |
| 0x02 | STEP | read | step code of section 4 |
| 0x03 | ERROR_CODE | read | step in bits 7 to 4, cause in bits 3 to 0 |
| 0x04 | ERROR_PINS | read | pins at fault |
| 0x05 | EYE_SKIPPED | read | pins whose first eye held code 0 or began within an eighth of the 1100 eye of it |
| 0x06 | LATENCY_WORDS | read | `LATENCY_WORD_CLOCKS` |
| 0x07 | VREF | read, write | Vref code |
| 0x08, 0x09 | DRV_PU, DRV_PD | read, write | driver codes |
| 0x0A to 0x0D | PRBS_BITS | read | bits checked, low byte first |
| 0x0E, 0x0F | PRBS_ERRORS | read | checker errors of all pins, low byte first |
| 0x10 to 0x17 | DESKEW | read, write | deskew code of pins 0 to 7 |
| 0x18 to 0x1F | SLIP | read | bit slip of pins 0 to 7 |
| 0x20 | TRACK_PASSES | read | passes of the last tracking |

The PRBS counters run while `prbs_mode` is set after training, from the
second PRBS word to reach the checkers. The flag of each word sent as PRBS
after training rides a shift register of `LATENCY_WORD_CLOCKS` + 2 bits
beside the link, and a word counts when it and the word before it carry the
flag, so the words still in flight when checking starts do not count. The
checker is then self-synchronising, so one wrong bit counts up to three
times.

## 7. Error codes

The cause in the low nibble of ERROR_CODE is one of the following.

| Cause | Meaning |
|---|---|
| 1 | the step timed out |
| 2 | calibration code at an end (with the ZQ step, after retries until the time-out) |
| 3 | calibration comparator gave no decision |
| 4 | no whole 1100 eye below code 255, or in TRACK a pass that found no eye |
| 5 | no rotation of 0x0F received |
| 6 | aligned words not 0x0F (in TRACK, reported from TRACK_CHECK) |
| 7 | a PRBS eye edge out of the code range, or no clean lock, or in TRACK a centre that would leave the line |
| 8 | an edge of FINE_AGAIN more than a quarter of the 1100 eye from that of FINE |
| 9 | no marker seen |
| 10 | a marker late or early after the read offset was set |
| 11 | FIFO distance below 250 ps |

## 8. Verification

`make lint` runs `verilator --lint-only -Wall` on every module with its
submodules and reports no warning. `make synth` reads every file with Yosys
`read_slang` and synthesises `dq_slice` to 10,977 generic cells on commit
1b8a397 (10,981 on commit 8283970).

The logic bench is the command `python3 benches/logic/bench.py`. It builds
the RTL and `benches/logic/tb_slice.sv` in Icarus and runs each case in its
own cocotb simulation against `model.slice`, with the parameter files in
`model/params/`. It prints `failures`, `cases` and `unknown_outputs` on
stdout and the figures of every case on stderr. The wrapper plays the
model's `rx_clk2` edges and `rx_q` changes with delays, so Python runs once
a word clock. `python3 benches/logic/train.py` trains once and writes the
trained codes, latency, FIFO margin and PRBS result as JSON, for other
benches.

The cases are below. Every training case but the two PRBS counter cases
(prbs_after_training and prbs_from_mission) also sends 192 words of per-pin
PRBS7 data through `tx_data` and checks every word on `rx_data` at exactly
`LATENCY_WORD_CLOCKS`, measures the latency from the first bit at the RX pad
to the presenting `clk` edge, and measures the FIFO margin from the write
edge of every word to its read edge. A deskew code change of more than one
step in one word clock while DQS ran fails the case `deskew_steps`.

| Case | Content | Passes when |
|---|---|---|
| train_tt, train_ss_cold, train_ff_cold | one training with skews of up to 20 ps, then PRBS through the slice | done, no PRBS error in at least 1016 bits, latency as stated, every word right, margin of 250 ps or more |
| train_ff_cold_first_eye | as above at ff_cold with set skews | as above, and a bit passed over a first eye at or near code 0 |
| zq_rzq_open, zq_rzq_short | calibration that cannot succeed | failed, timed out, error code 0x22 |
| retrain_1 to retrain_8 | eight trainings in one run, with other start codes, preamble, seeds and strobe-path delay from -35 to +35 ps | as train_tt |
| track | tracking after the last retraining | as train_tt, slips unchanged |
| drift_track | training at tt, then the strobe path made 20 ps later in 20 steps of 16 word clocks, then tracking | as train_tt after tracking, slips, FIFO offsets and latency unchanged, no FIFO command while tracking, at least one pass, the model's smallest timing margin at least 0.2 UI and higher than with the held codes |
| drift_under_quarter | as drift_track at ss_cold with the strobe path 12 ps later, under a quarter of the eye | as drift_track |
| drift_beyond_window | as drift_track with the strobe path 45 ps later, a whole supply or temperature step | as drift_track, with at least two passes |
| drift_edge_below_zero | training at tt with the strobe path 50 ps later, then 45 ps more | as drift_track, and code 0 inside the eye of some pin (its early edge below code 0) |
| drift_slip | as drift_track at ss_cold with the strobe path 75 ps (0.6 UI) later | tracking fails with error code 0xd6, slips and FIFO offsets unchanged |
| drift_next_eye | as drift_track with the strobe path 105 ps later, 20 ps before the next eye's centre | as drift_slip |
| prbs_after_training | training at tt started with start and `prbs_mode`, then PRBS_ERRORS and PRBS_BITS read 32 word clocks after the first PRBS word left, with no clear | done, no PRBS error, some bits counted, and no more than 64 bits a word clock from `LATENCY_WORD_CLOCKS` + 1 word clocks after the first PRBS word left |
| prbs_from_mission | training at ff_cold in mission mode, 64 mission words, then `prbs_mode` set and the counters read as in prbs_after_training | as prbs_after_training |
| reset | reset, idle, then a training with no analog side | no output bit X or Z at any word clock |
| deskew_steps | every code change of all cases | no change larger than one step |

In the drift cases the running model's parameters move to those of the
new condition in equal steps while the codes are held, as a slow drift
would (`benches/logic/condition.py`). Real numbers move in a straight line,
and the model keeps the bits it has sent, its strobe edges, its decisions
and its random streams. The FIFO offset of a pin is its write pointer less
its read pointer, taken as the most frequent value over 32 word clocks,
because the write side runs on the pin's own clock. The timing margins are
those of `model.margin.lane_eye` at the end condition, with the pins' static
skews.

After the single trainings that end in done, the bench also prints the
model's eye centre against the sampling instant of every pin, with quiet
neighbours, from `model.margin.lane_eye` at the trained codes and the pin's
static skew (`eye_centres` in `benches/logic/measure.py`). The figure is
printed and not judged. A case that fails for a reason recorded in
`KNOWN_MISSES` of `benches/logic/bench.py` is printed as a listed miss with
that reason and is not counted in `failures`.

## 9. Results

The figures below come from one run of `python3 benches/logic/bench.py` on
this machine, with the logic of commit 73d46b8 in Icarus and the bit-by-bit
model on the parameter files of `model/params/`. They are model figures. A
short run proves no low error rate: each training checked 16,384 PRBS bits
(2,048 a pin) with the slice's own checker, and 192 words a pin through
`tx_data` and `rx_data`.

| Case | Word clocks | CPU s | Driver pu, pd | Vref | PRBS errors | Latency (word clocks, ns) | Smallest FIFO margin (ps) |
|---|---|---|---|---|---|---|---|
| train_tt | 5390 | 20.3 | 33, 32 | 32 | 0 | 5, 3.338 | 1123 |
| train_ss_cold | 4844 | 13.5 | 41, 41 | 29 | 0 | 5, 3.334 | 1105 |
| train_ff_cold | 6614 | 24.2 | 22, 21 | 32 | 0 | 5, 3.334 | 1117 |
| train_ff_cold_first_eye | 6605 | 24.8 | 22, 21 | 33 | 0 | 5, 3.342 | 1116 |
| retrain_1 to retrain_8 | 5162 to 5603 | 14.7 to 20.5 | 32, 31 or 33, 32 | 31 to 33 | 0 | 5, 3.341 | 984 |
| track | 1557 | 4.6 | 32, 31 | 32 | 0 | 5, 3.341 | 1249 |

Every one of the 29 cases passed. Every single training and every
retraining but the last passed over the first eye on all eight pins
(EYE_SKIPPED 0xFF), and retrain_8 on pins 0 to 6 (0x7F). With RZQ open and
with RZQ shorted, calibration failed with error code 0x22 and the time-out
flag after 4100 word clocks. Over all cases 109,142 deskew code changes were
checked while DQS ran, none larger than one step. The reset test sampled
all output bits of `dq_slice` and found none unknown. The whole bench took
511 CPU seconds.

The drift cases trained and then made the strobe path later. Their tracking
gave the figures below, each the smallest over the eight pins.

| Case | Strobe path later by (ps) | Timing margin held / tracked (UI) | Passes | Tracking |
|---|---|---|---|---|
| drift_track | 20 | 0.189 / 0.321 | 1 | done, no PRBS error, latency 5 word clocks |
| drift_under_quarter (ss_cold) | 12 | 0.263 / 0.339 | 1 | done, no PRBS error, latency 5 word clocks |
| drift_beyond_window | 45 | 0.000 / 0.339 | 3 | done, no PRBS error, latency 5 word clocks |
| drift_edge_below_zero | 50 at training, then 45 | 0.006 / 0.266 | 2 | done, no PRBS error, latency 5 word clocks |
| drift_slip (ss_cold) | 75 | 0.000 / 0.000 | 1 | error code 0xd6 |
| drift_next_eye | 105 | 0.159 / 0.322 | 2 | error code 0xd6 |

In every case the slips and the FIFO offsets stayed as trained, and no FIFO
command was given while tracking. In drift_next_eye the passes centred each
bit in the next bit's eye without a PRBS error, and the aligned-word check
caught it. In drift_slip no checker locked and the aligned words were
wrong.

After each single training the bench printed the model's eye centre against
the sampling instant, pin by pin. Those figures of the run above predate the
present centring rule of section 4 and the RX pad compensation, and are not
repeated here. With the logic of commit 9c762c8 and the parameter files of
commit 4cf5141, which carry the compensation, the logic bench put the
model's eye centres of the eight pins at -2.43 to +0.50 ps (train_tt),
-0.57 to +3.82 ps (train_ss_cold) and -0.65 to +1.79 ps (train_ff_cold)
after the trained instant (`doc/notes/logic-centring-residual.md`,
section 2, which also gives the causes of these errors). The logic bench of
the CI run of 1b8a397 printed the same ranges, and -1.14 to +0.82 ps for
train_ff_cold_first_eye.

## 10. Open items

The model's eye centre lies up to 3.8 ps after the trained instant
(train_ss_cold) and up to 2.4 ps before it (train_tt) with the present
centring rule. A code can only be chosen whole, which leaves up to about
1.3 ps either way at ss_cold, and the step also changes at the line's other
carries, which the rule leaves alone
(`doc/notes/logic-centring-residual.md`). Every margin of this section
holds the neighbours quiet.

The model's crosstalk at ss_cold exceeded the eye with every pin running on
the parameter files before the CTLE change of the crossed corners. On the
present files train_ss_cold passes with no PRBS error in 16,384 bits, but
the crosstalk table of `doc/notes/logic-ss-cold-crosstalk.md` was not
recomputed.

A pin whose checker does not lock in four tries ends the pass of its whole
group, so the other pins of the group keep their held codes, and the
aligned-word check reports a slip ahead of a failed lock. Either way
tracking asks for training, but in `make drift` a temperature step at ss
ended with 0xd4 on one pin where the rest of the byte could have been
re-centred (note on the drift after training, section 6).

The FIFO margin is held at training and monitored afterwards. Tracking does
not correct the read for the moves of the write phase, which the margin of
about 1 ns allows.
