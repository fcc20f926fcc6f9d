# One eye-search engine for the byte

## 1. Design

`rtl/eye_search.sv` serves the eight bits with one sequencer, in place of
the eight copies of `deskew_search` that the first logic carried. Each bit
keeps its code, a target for the walks, its two eye edges, its pass or
fail for the present dwell, the flags of its run in a sweep (bad seen,
passing run, run of eight, early start) and its found, skipped, failed,
locked and lost-edge flags. One shared adder reads the edges of one queued
bit a clock and writes the bit's target one clock later. Every code moves
one step a word clock, as before.

A search of one group of pins (even, then odd, with the other group quiet)
runs as follows.

| Step | What the byte does |
|---|---|
| Sweep | the group's codes climb from 0 together, one step every two clocks with PRBS, unlocked checkers; each bit leaves at the first run of at least eight clean codes that follows a bad code, and walks to its middle |
| Lock | the checkers lock at the present codes and must stay clean for 16 words, up to four tries |
| Left edge | each code walks to its located left edge plus 8 codes, then the codes step outward together, one step a dwell of 16 words, until each bit's window is not clean |
| Right edge | the same from the located right edge minus 8 codes, stepping up |
| Centre | the adder takes the middle of the two edges, a half code rounded up and one code more for an eye across the bit-6 carry, and each code walks there |

The 1100 sweep of COARSE is the same sweep on all eight pins at once, one
step a clock, with a word taken as clean when it is a rotation of 0x33 equal
to the word before it. It sets the quarter of the narrowest 1100 eye,
rounded down, half of which guards the PRBS sweep against an eye that
starts at code 0 (note on the eye edge at code 0).

FINE_AGAIN runs the lock and the two edge sweeps from the edges of FINE, with
each edge held within a quarter of the 1100 eye of its first place (cause 8
beyond it). It sets the trained width of the byte, the narrowest distance
between a bit's two edges.

The edge sweeps are pipelined. The code steps every 16 clocks while the
window of the code before is still being watched, because the words of a
code reach the search 7 clocks after it changes. A window is judged one
step after its code, so every edge is recorded one step outward of the last
clean code. Both edges carry the same offset, which cancels in the centre
and in the centre taken from one edge and the width. A first window that is
not clean is taken as the edge.

The adder's carry input, which completes a negated term, adds one to every
centre taken from two edges, so a middle that falls between two codes takes
the later one. An eye whose low edge lies at code 58 or below and whose
high edge at code 70 or above (parameter STRADDLE, six codes on each side of
code 64) is centred one code higher still, because the line's step above
code 63 is about a sixth longer than below it. The 1100 sweep, the PRBS
search and tracking follow the same rule. A centre taken from one edge and
the trained width takes neither correction. The rule and its runs are in
the note on the logic's centring residual.

## 2. Tracking in passes

A pass locks the checkers at the present codes, sweeps each bit's code from a
quarter of the trained width inside each edge to a quarter outside it, and
walks each code to the middle of the new edges. An edge still clean at the
outer end of its window, or not clean at its inner end, lies at the end of
its window, and the pass is repeated from the new edges, up to eight passes.
Each pass moves a code by at most a quarter of the width, because both
edges move by at most a quarter. Where an edge is still clean at code 0 or
255 it has left the line, and the centre is the other edge less or plus half
the trained width. The aligned-word check (TRACK_CHECK) follows every
tracking, a failed one too.

| Error code | Cause |
|---|---|
| 0xd6 | a pin is not aligned after the passes |
| 0xd7 | a centre would leave the line |
| 0xd4 | a pass found no eye: no clean lock in four tries, both edges lost, or no settling in eight passes |

A slip is reported before the other two, because a held code in the next
bit's eye locks without an error. TRACK_PASSES (register 0x20) holds the
passes of the last tracking.

## 3. Cells and training time

The figures below are from `make synth` and from `python3 benches/logic/bench.py`
(logic in Icarus with the bit-by-bit model, parameter files of
`model/params/`), before the change on commit 321e820 and after it on commit
73d46b8. The word clocks are those of the cases train_tt, train_ss_cold and
train_ff_cold, seeds 1, 2 and 3; the earlier figures come from
`benches/logic/train.py` on the earlier RTL with the same seeds.

| Figure | Before | After |
|---|---|---|
| Generic cells of `dq_slice` | 19,010 | 10,966 (10,987 on commit 76ea321, 10,981 on commit 8283970, 10,977 on commit 1b8a397) |
| Search logic (per module, with hierarchy) | 8 x 1,146 in `deskew_search` | 3,701 in `eye_search` |
| `train` | 2,147 | 1,839 |
| Training at tt (word clocks) | 4,381 | 5,390 |
| Training at ss_cold (word clocks) | 3,592 | 4,844 |
| Training at ff_cold (word clocks) | 5,592 | 6,614 |

The limit at tt is 6,570 word clocks, 1.5 times the earlier training. The
engine alone left 14,687 cells, so the rest of the logic was made smaller
too. The PRBS errors of the eight pins are summed into one counter in place
of eight 16-bit counters (prbs 221 to 96 cells a pin), and the words enter
the FIFO unaligned (note on the receive nibble into the FIFO memory), which
removed the gearbox's slip multiplexer (rx_gearbox 156 to 6 cells a pin,
rx_fifo 341 to 369).

The trained codes and Vref of the three cases are below, before and after.

| Case | Vref before / after | Deskew codes before | Deskew codes after |
|---|---|---|---|
| train_tt | 32 / 32 | 82, 83, 83, 79, 73, 73, 70, 79 | 81, 83, 83, 79, 74, 72, 70, 79 |
| train_ss_cold | 30 / 29 | 41, 49, 53, 47, 54, 46, 47, 46 | 41, 49, 53, 47, 54, 46, 47, 46 |
| train_ff_cold | 32 / 32 | 156, 175, 175, 165, 181, 180, 172, 155 | 156, 175, 174, 164, 180, 180, 173, 156 |

Every code lies within one step of the earlier one. The earlier logic took
an edge as the first clean dwell walking in from outside the eye, and this
one takes the last clean dwell walking out from inside it, so an edge that
fails now and then is placed one code further in.

## 4. Failures met on the way

- The first pipelined window opened one clock early: the code changes at the
  clock after its step, so its words arrive PIPELINE + 1 clocks after the
  step. The window took one word of the code before, and drift_track trained
  pin 2 two codes early, where mission data with every pin running gave
  3 wrong words in 192 (model, crosstalk). The window now opens at
  PIPELINE + 1.
- Seeks that went through the shared adder lost their value when the next
  register write changed the common seek value first, and the retrain case
  could not set its start codes. A seek now loads its target directly.
- drift_slip at tt and 75 ps left every held code at the edge between two
  eyes, where no checker locked and the 0x0F word still read right, so
  tracking ended with 0xd4. At ss_cold, where the eye is wider, 75 ps
  (0.6 UI) puts the codes in the next bit's eye and the aligned-word check
  ends tracking with 0xd6, which the case holds.
- In the CI run of commit e0614bc the planted zq fault (the replica's
  reference divider without the corner's resistor spread) calibrated the
  pull-up to 43.8 ohm at ff_hot, and the sixth retraining of the model
  bench ended FINE_AGAIN with 0xa7, because a bit's first edge window, 8
  codes inside the edge found by FINE, was not clean. The search then ended
  a training search there. It now takes that window as the edge, which
  leaves the bit inside its eye, a little off its centre.
