# PRBS counters at the start of checking

## Failure

The register map has a user start training with CONTROL = 0x05 (start and
`prbs_mode`), or set `prbs_mode` after a training in mission mode, and read
PRBS_ERRORS and PRBS_BITS. Read that way, the counters held errors on a link
that carried every bit. Two logic bench cases read them 32 word clocks after
the first PRBS word left, with no clear, on the RTL of commit d7cb54c (model
with logic in Icarus):

| Case | Parameters | PRBS_ERRORS | Bits counted at the read | At most arrived |
|---|---|---|---|---|
| prbs_after_training | tt, seed 13 | 221 | 2,048 | 1,664 |
| prbs_from_mission | ff_cold, seed 14 | 32 | 2,112 | 1,664 |

The bench's own PRBS check had passed every training, because it set
`prbs_mode`, waited the latency and 16 word clocks more, and wrote the clear
before it counted. No case read the counters without a clear.

## Cause

`dq_slice` counted while `done && prbs_mode`. The sequencer sets `done` and
switches the transmit word to PRBS on the same clk edge, and `prbs_mode`
from mission mode switches it one edge after the register write, so
counting began at once. The FIFO step's marker and zero words, or the
mission words, were still in the transmit gearbox, the lane, the demux, the
receive gearbox and the FIFO for the stated 5 word clocks, and the checkers
counted them as errors. The eye search leaves every checker unlocked when
it centres the pins, and an unlocked checker predicts each word from the
seven bits before it, so the first PRBS word is also predicted from words
that were not PRBS.

## Attempts and fix

Each line is the same two cases on the same seeds.

1. A flag of `done && send_prbs` for each word sent, shifted beside the link,
   with counting while the flags at `LATENCY_WORD_CLOCKS - 1` and
   `LATENCY_WORD_CLOCKS` were set. This placed the flag one word clock early
   and counted from the first PRBS word: 29 and 32 errors, 1,664 bits each.
2. Counting while the flag at `LATENCY_WORD_CLOCKS` alone was set, the first
   PRBS word's own position: again 29 and 32 errors in 1,664 bits, which
   showed that the first PRBS word itself is wrong at the unlocked checkers.
3. The fix: counting while the flags at `LATENCY_WORD_CLOCKS` (the word at
   the checkers) and `LATENCY_WORD_CLOCKS + 1` (the word before it) are both
   set, beside `done && prbs_mode`. Both cases read 0 errors, with 1,600 bits
   counted at the read, 25 words, from the second PRBS word on.

The clear bit is unchanged. A word counts only when it and the word before
it were sent as PRBS after training, so a training or tracking that starts,
or `prbs_mode` cleared, stops the count at once, as before. With the fix the
logic bench passed all 31 of its cases, train_tt took 5,917 word clocks as
before, every training and tracking that ended in done read 0 errors in
16,384 bits through the bench's own check, `make lint` is clean and `make synth` maps `dq_slice` to 11,023
generic cells (10,977 before): the shift register's 7 flops, and Yosys's
ABC mapping the rest about 39 cells differently.
