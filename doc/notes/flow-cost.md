# Cost of the flow bench

The flow bench runs the kit's OpenROAD flow with four threads a step
(`NUM_CORES` 4, the bench's `--cores`). The architecture budgets it at
10 CPU minutes, and CI runs it beside seven other jobs, where it should
take well under 20 minutes of wall time. It takes far more, because the
logic maps to about 20,000 ASAP7 cells, and pin access, global routing and
detailed routing of that many cells dominate.

The table gives the steps of a `signoff sim signoff/lane.toml flow` run,
from the flow's own step logs, up to detailed routing. The run was stopped
in the second iteration of detailed routing, after 14 minutes in that step,
so no whole-bench figure exists yet. The machine ran other jobs at the
same time, among them a second flow run of the same size.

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
not help. The cost is not met and stands in `signoff/pending`. Less of it
needs less logic (the flip-flops alone are about 2,800 cells).
