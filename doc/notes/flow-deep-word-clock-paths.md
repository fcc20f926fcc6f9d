# Word-clock paths too deep for the slow corner

The first synthesis of the logic for the flow (Yosys through the flow's
`make synth`, slow Liberty, 19,280 cells) was timed in OpenSTA with the
flow's SDC, ideal clocks and no wires. Three groups of word-clock paths
missed the 1000 ps period at the slow corner by far more than placement and
sizing can recover.

| Path | Slack with the kit's adder map (ps) | Slack with ABC's adders (ps) |
|---|---|---|
| deskew_search, centre and tracking window into `destination` | -615 | -143 |
| dq_slice, sum of the eight PRBS error counts into `prbs_errors` | -572 | -125 |
| prbs, error count of a word added to `error_count` | -363 | -125 |

The kit's adder map builds every sum from a ripple of full-adder cells, and
the flow maps it before ABC sees the logic. The flow now clears
`ADDER_MAP_FILE`, so ABC maps the adders for speed, which gave the second
column (20,494 cells).

The remaining depth was removed in the RTL.

- deskew_search computes the centre of the two edges, the quarter eye, the
  tracking window and the nearest code inside it in three register stages.
  They are read only at the end of a right dwell, when `code` and `left`
  have been still for at least `OBSERVE_LAST` (22) clocks, so the decisions
  are unchanged.
- dq_slice sums the eight error counts in pairs one clock ahead of the
  total, so `prbs_errors` follows the counters one word clock later.
- prbs adds the error count of a word one clock after the word. A word seen
  with `clear` is dropped as before.

With these changes none of the three groups was left among the failing
paths of the same check. The logic bench run after these changes ran 23
cases with no failure and no output unknown after reset
(`python3 benches/logic/bench.py`, RTL in Icarus).
