# Cost of the flow bench

The flow bench runs the kit's OpenROAD flow with a thread for every core
of the machine, up to eight (`NUM_CORES`, the bench's `--cores`). The runs
below used four, as the bench did until commit 8916444. The architecture budgets it at
60 CPU minutes, beside the other benches of CI. Pin access, global routing and
detailed routing dominate the cost, and they grow with the cell count.
Every figure below comes from the kit's standard cells in the flow, not
from the model or from schematic transistors.

## 1. Threads

In the CI run of 8916444 the sign-off started the flow bench last, 28
minutes into the run, and the bench ran alone on four threads for its last
14 minutes while four cores stood idle. A whole run of `python3
benches/flow.py --cores 8` with the logic and flow settings of commit
8916444, alone on the eight cores,
printed the same figures as run B below (`slack_slow_ps` 12.87,
`slack_fast_ps` 20.15, `route_violations` 0, 16,084 cells, 4,115.4 um²)
in 18.8 minutes of wall time and 82.3 CPU minutes, against 31.9 and 79.2
with four threads. The bench therefore takes a thread for every core, up
to eight.

## 2. Global routing with half of every layer in reserve

Two whole runs of `python3 benches/flow.py` (four threads a step, outside
signoff) were started together on the shared machine, and their figures
are compared in this section.

| Run | Source | Global routing layer adjustment |
|---|---|---|
| A | commit 900345c | 0.25, the kit's own `fastroute.tcl` |
| B | a scratch copy of 900345c with the setting that commit a875a68 adopts | 0.5 (`flow/fastroute.tcl`) |

The files of run B differ from those of a875a68 only in comments and in
the place of the `FASTROUTE_TCL` line in `flow/config.mk`. The load average
of the eight cores was 2.2 to 3.5 during synthesis and floorplan, and 7.8
to 9.8 from placement to the end of detailed routing, with the two runs and
simulations of other jobs. Both runs placed the same block, with
floorplan, placement and clock tree logs that differ only in file names,
database checksums and the congestion figures that the placer reports, and
both routed it to zero violations.

The flow's synthesis mapped the logic to 12,713 cells at the slow corner.
The routed netlists hold 16,087 (A) and 16,084 (B) cells, in a core of
4,115.4 um² at 45 % utilisation. The next table gives the step times from
the flow's own step logs.

| Step | A wall (min:s) | A CPU (s) | B wall (min:s) | B CPU (s) |
|---|---|---|---|---|
| Synthesis | 0:51 | 52 | 0:51 | 52 |
| Floorplan | 0:47 | 49 | 0:47 | 49 |
| Placement | 2:17 | 197 | 2:17 | 198 |
| Clock tree and its repair | 1:06 | 88 | 1:06 | 88 |
| Pin access, global routing and its repair | 3:08 | 507 | 3:07 | 505 |
| Detailed routing with its own pin access | 23:53 | 4,221 | 21:55 | 3,734 |
| Fill, merge and final report | 1:11 | 83 | 1:17 | 89 |
| Whole flow | 33:13 | 5,198 | 31:20 | 4,714 |

The bench as a whole, with its two timing sessions, reported 33.80 minutes
of wall time and 87.23 CPU minutes in run A, and 31.93 and 79.18 in run B.
Neither meets the budget of 60 CPU minutes. Detailed routing took 81 % of
run A's CPU time and 79 % of run B's.

Detailed routing began with 1:49 of pin access (378 CPU s) in run A and
1:50 (379 CPU s) in run B. The next table gives its iterations from the
route logs. Its memory peaked at 5.4 GB in run A and 5.3 GB in run B.

| Iteration | A violations after it | A wall (min:s) | A CPU (s) | B violations after it | B wall (min:s) | B CPU (s) |
|---|---|---|---|---|---|---|
| 0 | 3,152 | 9:06 | 1,501 | 2,867 | 8:54 | 1,446 |
| 1 | 332 | 8:30 | 1,451 | 197 | 8:23 | 1,421 |
| 2 | 139 | 2:30 | 514 | 97 | 1:51 | 375 |
| 3 | 1 | 0:46 | 154 | 0 | 0:30 | 61 |
| 4 | 1 | 0:00 | 0 | | | |
| 5 | 0 | 0:46 | 170 | | | |

Global routing with half of every layer in reserve spread the nets by
0.9 % more wire (71,318 against 70,688 um) and left detailed routing fewer
violations at every iteration, so it ended after four iterations in place
of six. Iterations 0 and 1 cost about the same in both runs. The saving lies in the later iterations (436 against 838 CPU s)
and amounts to 8 CPU minutes of the bench (9 %). The setting was adopted in
commit a875a68, because its slacks stay positive and its route is clean.

The bench times the routed netlist with the flow's extracted parasitics in
OpenSTA, one corner's Liberty at a time, with the SDC and its 5 % derate.
The next table gives the worst slacks it reported.

| Corner | A setup (ps) | A hold (ps) | B setup (ps) | B hold (ps) |
|---|---|---|---|---|
| slow | 11.91 | 45.71 | 12.87 | 46.53 |
| fast | 114.55 | 19.76 | 114.33 | 20.15 |

Run A printed `slack_slow_ps` 11.91, `slack_fast_ps` 19.76 and
`route_violations` 0, and run B printed 12.87, 20.15 and 0. The worst setup
path at the slow corner in run A runs from `zq_out` into
`calibration.error[2]` through eleven hold buffers that the repair put on
the input. The SDC gives `zq_out` no hold credit, so the hold repair at
the fast corner delays it past the capture clock's tree latency with its
20 ps margin. The worst hold path at the fast corner is in the FIFO's
distance pipeline (`gray_meta` into `stage_whole`), at the margin of the
repair.

These figures differ from the run of 73d46b8 in section 3. The slow-corner
setup slack fell from 30.22 to 11.91 ps, and its worst path moved from the
eye search's adder to the `zq_out` input above. The bench took 87 in place
of 134 CPU minutes, and iteration 0 of detailed routing 1,501 in place of
2,261 CPU s, for about the same number of cells (12,713 against 12,677 in
synthesis) under a similar load. Only `rtl/eye_search.sv` changed between
the two commits (commits e5b2bc5 and 76ea321). The cause of the difference
in cost was not isolated.

## 3. Logic with one eye search for the byte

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

## 4. Earlier logic with per-bit searches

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

## 5. Short run up to the clock tree

`make flow-tree` (`python3 benches/flow.py --tree`) runs the flow to the
clock tree and its repair in `flow/post_cts.tcl`, and times the block in
OpenROAD one corner's Liberty at a time. The SDC with its 5 % derate is
read, every clock is propagated and the wires are estimated from the
placement with the kit's layer RC. The run prints each worst slack, and
where one is negative it prints one line naming the checks it missed and
exits with status 1. It is the command of the planted fault
`handoff_window_end`, which states the serialiser hand-off's setup output
delay as 450 ps, the end of its window, in place of 50 ps.

A run to placement timed with ideal clocks was tried first, on the
logic of commit 900345c, and cannot serve. The table gives the worst
setup slack at the slow corner for each stage timed.

| Stage timed | Clocks | Worst setup slack, slow corner (ps) | Worst path |
|---|---|---|---|
| Detailed placement (`3_place.odb`) | ideal | -16.58 | `receive[3].fifo.memory[26]` into `read_word[2]` |
| After the kit's repair after placement (`place_repair_timing`) | ideal | -12.25 | a FIFO read, pin 7 |
| Clock tree and its repair (`4_cts.odb`) | propagated | +12.66 | `transmit.word_toggle` into `transmit.nibble[10]` |

The FIFO read from a strobe domain into the word clock must settle 250 ps
after its `rx_clk2` edge, counted between the edges at the pins, so the SDC
keeps the clock latencies in. The word clock's tree reaches the read
registers later than the strobe trees reach the memory (171.77 against
73.54 ps on the worst read path after the tree, which keeps 89.86 ps of
slack). With ideal clocks the reads lose that difference and miss by 12 to
17 ps, while the routed block meets them, so the short run times the block
after the clock tree.

Runs of the short run's command `make flow-tree` on scratch copies of
commit a875a68, one after the other, with a load average of 0.1 to 1.8,
gave the figures below. The planted copy had the fault's patch applied with
`patch -p1`.

| Copy | Setup slow (ps) | Hold slow (ps) | Setup fast (ps) | Hold fast (ps) | Status | Wall (min) | CPU (min) |
|---|---|---|---|---|---|---|---|
| clean | 12.66 | 48.08 | 116.20 | 20.61 | 0 | 4.39 | 5.78 |
| planted | -233.23 | 52.34 | -112.67 | 20.48 | 1 | 4.40 | 5.68 |

The planted copy printed `block with its clock tree misses setup at the
slow corner (-233.23 ps), setup at the fast corner (-112.67 ps)`, and
`make` exited with status 2. Its worst path is `transmit.nibble[12]` into
`tx_nibble[12]`, which arrives 283.23 ps after the clk2 edge against the
50 ps that the planted delay leaves. The fault check runs the command on a
clean copy and on the planted one, so it costs about 11.5 CPU minutes. The
same two runs on commit 900345c, at a load average of 0.8 to 3.5, gave the
same slacks in 5.56 (clean) and 5.73 (planted) minutes of wall time and
7.12 and 7.32 CPU minutes.

## 6. CI run of 8283970

In the CI run of 8283970 the sign-off started the flow bench last, about
36 minutes into the bench runs, and the bench ran with eight threads. It
printed `slack_slow_ps` 30.97, `slack_fast_ps` 18.17, `route_violations` 0,
15,960 cells and 4,105.1 um² (12,674 cells after the flow's synthesis) in
22.19 minutes of wall time and 94.60 CPU minutes, and ran alone for its
last 14 minutes. The table gives the step times from the flow's own step
logs.

| Step | Wall (min:s) | CPU (s) |
|---|---|---|
| Synthesis | 0:51 | 49 |
| Floorplan | 1:02 | 49 |
| Placement | 5:04 | 727 |
| Clock tree and its repair | 1:01 | 109 |
| Pin access, global routing and its repair | 1:49 | 494 |
| Detailed routing with its own pin access | 10:20 | 4,111 |
| Fill, merge and final report | 1:24 | 100 |
| Whole flow | 21:30 | 5,639 |

Detailed routing took 73 % of the flow's CPU time, and its memory peaked at
8.2 GB.

The fault check of `handoff_window_end` ran `make flow-tree` on a clean
copy beside the other faults. It took 15.13 CPU minutes and 6.76 minutes of
wall time and printed `tree_setup_slack_slow_ps` -8.79,
`tree_hold_slack_slow_ps` 47.81, `tree_setup_slack_fast_ps` 116.81 and
`tree_hold_slack_fast_ps` 19.72, so the command failed without the fault,
the planted copy was not judged, and the sign-off ended SIGNOFF FAIL. The
copy's work folder was removed with it, so the failing path is not in the
run's logs. `python3 benches/flow.py --tree --cores 2` on commit 8283970,
run afterwards on the shared machine, printed the same four slacks in 6.51
CPU minutes and 5.13 minutes of wall time. Its worst setup path at the slow
corner runs from `transmit.word_toggle` (clk) into `transmit.nibble[18]`
(clk2), the one-clk2-period select path of the note on the word paths from
clk into tx_gearbox. The clk tree reaches the launch 210.70 ps after the
clock pin and the clk2 tree the capture 97.87 ps after it, so the path
keeps 500 ps less 112.83 ps of skew, and its 370.95 ps of launch, logic
and buffering plus 25.01 ps of setup time leave -8.79 ps. The routed block
of the flow bench met setup at the slow corner with +30.97 ps.

## 7. CI run of 1b8a397

With the transmit toggle's copy without reset (note on the transmit
toggle's timing), the CI run of 1b8a397 started the flow bench about 24
minutes into the bench runs. It printed `slack_slow_ps` 15.01,
`slack_fast_ps` 20.30, `route_violations` 0, 15,989 cells and 4,115.4 um²
(12,808 cells after the flow's synthesis) in 17.16 minutes of wall time and
67.27 CPU minutes, kit's standard cells. The clean copy of `make flow-tree`
printed `tree_setup_slack_slow_ps` 15.57 in 12.67 CPU minutes and 5.85
minutes of wall time, and the planted copy -228.31, so the fault was caught
and the sign-off ended SIGNOFF PASS. The flow's step logs of this run were
not tabulated.
