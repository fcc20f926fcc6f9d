# Cost of the flow bench

The flow bench runs the kit's OpenROAD flow with four threads a step
(`NUM_CORES` 4, the bench's `--cores`). The architecture budgets it at
60 CPU minutes, beside the other benches of CI. Pin access, global routing and
detailed routing dominate the cost, and they grow with the cell count.
Every figure below comes from the kit's standard cells in the flow, not
from the model or from schematic transistors.

## 1. Logic with one eye search for the byte

The figures of this section come from one `make flow` run of commit
73d46b8, routed to the end with four threads a step, outside CI. The
machine was shared. A flow run of the earlier logic finished its last
steps while this run synthesised, and simulations of other jobs ran
throughout, with a load average between 6.7 and 9.9 on the eight cores
whenever it was read.

The flow's synthesis mapped the logic to 12,677 cells at the slow corner.
The routed netlist holds 16,026 cells with the buffers, tie cells and
repair of the flow, and the core is 4,108.5 um² at 45 % utilisation.

The step times below are the flow's own step logs of that run.

| Step | Wall (min:s) | CPU (s) |
|---|---|---|
| Synthesis | 1:11 | 72 |
| Floorplan | 1:07 | 71 |
| Placement | 3:19 | 282 |
| Clock tree and its repair | 1:49 | 149 |
| Pin access, global routing and its repair | 4:28 | 794 |
| Detailed routing with its own pin access | 29:03 | 6,423 |
| Fill, merge and final report | 2:21 | 169 |
| Whole flow | 43:18 | 7,960 |

The bench as a whole, with its two timing sessions and the layout plot,
reported 44.45 minutes of wall time and 133.83 CPU minutes. The budget of
60 CPU minutes is not met. Detailed routing took 81 % of the CPU time,
and its first two iterations alone took 56 %.

Detailed routing began with 2:24 of pin access (572 CPU s) and ended with
no violation after six iterations, which the next table gives from its
log. Its memory peaked at 5.4 GB.

| Iteration | Violations after it | Wall (min:s) | CPU (s) |
|---|---|---|---|
| 0 | 3,304 | 10:04 | 2,261 |
| 1 | 277 | 9:39 | 2,207 |
| 2 | 85 | 3:32 | 780 |
| 3 | 1 | 0:52 | 99 |
| 4 | 1 | 0:00 | 0 |
| 5 | 0 | 1:49 | 410 |

The bench times the routed netlist with the flow's extracted parasitics in
OpenSTA, one corner's Liberty at a time, with the SDC and its 5 % derate.
The next table gives the worst slacks it reported. Its figures were
`slack_slow_ps` 30.22, `slack_fast_ps` 20.33 and `route_violations` 0.

| Corner | Worst setup slack (ps) | Worst hold slack (ps) |
|---|---|---|
| slow | 30.22 | 48.88 |
| fast | 115.34 | 20.33 |

The worst setup path at the slow corner runs from `search.scan` through
the eye search's shared adder into `search.sum_value`. The worst hold path
at the fast corner is the FIFO's distance pipeline (`stage_entry` into
`check_entry`), at the 20 ps hold margin of the repair. The write enable
from `gearbox.word_valid` into the FIFO memory kept 49.00 ps of setup
slack at the slow corner.

A second OpenSTA session at the slow corner, with the bench's own script
and files and path queries in place of its reports, gave the two windows.
The receive nibbles kept 66.30 ps of slack in their 150 ps window (pin 7,
the worst of the eight). The serialiser hand-off (`tx_nibble`, `dqs_run`)
kept 177.06 ps of setup and 146.38 ps of hold slack in its 400 ps window.

## 2. Earlier logic with per-bit searches

The table gives the steps of a `signoff sim signoff/lane.toml flow` run of
the earlier logic, which had one eye search a bit and mapped to about
20,000 ASAP7 cells. The figures are from the flow's own step logs, up to
detailed routing. The run was stopped in the second iteration of detailed
routing, after 14 minutes in that step, so no whole-bench figure exists
for it. The machine ran other jobs at the same time, among them a second
flow run of the same size.

| Step | Wall (min:s) | CPU (s) |
|---|---|---|
| Synthesis | 1:49 | 113 |
| Floorplan | 1:39 | 108 |
| Placement | 7:17 | 573 |
| Clock tree and its repair | 2:44 | 238 |
| Pin access, global routing and its repair | 6:48 | 1,196 |
| Up to detailed routing | 20:17 | 2,228 |

The first iteration of detailed routing alone took about 13 minutes of
wall time with four threads and left about 5,200 violations for the next
ones. The floorplan's setup repair was dropped (`REMOVE_ABC_BUFFERS`),
which saved about a minute, because it ran before any buffering and could
not help. The cost was not met and stands in `signoff/pending`. Less of it
needs less logic (the flip-flops alone were about 2,800 cells).
