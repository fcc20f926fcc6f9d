# Transmit toggle into clk2 after the clock tree

## Failure

The CI run of 8283970 ended in SIGNOFF FAIL, because the clean copy of the
planted fault `handoff_window_end` failed its own command. `make flow-tree`
timed the block with its clock tree at -8.79 ps of setup slack at the slow
corner, on the path from `transmit.word_toggle` (word clock) to
`transmit.nibble[18]` (clk2). The routed block of the flow bench in the same
run kept +30.97 ps. Before the centring change of the eye search the same
short run gave +12.66 ps on the same kind of path, so the change moved the
placement and the clock trees, not this path's logic.

## Cause

The word clock tree reached the toggle 210.70 ps after its root and the clk2
tree reached `nibble[18]` after 97.87 ps, so 112.83 ps of the 500 ps clk2
period went to skew. The toggle is a flop with asynchronous reset
(`DFFASRHQNx1`, 110.83 ps from clock to output at the slow corner), which
the kit has in one drive strength only. The repair after the clock tree
resized other cells on the path, stopped at -8.79 ps and reported that it
could not repair every setup violation.

## Fix

A copy of the toggle without reset (`word_toggle_drive`, loaded with
`~word_toggle` on every word clock) now drives the clk2 side, so the repair
can size up the flop at the start of the path. The copy equals the toggle
from the first word clock after reset, and the SDC's multicycle paths from
`transmit.word_toggle*` cover it. `make lint` is clean, `make synth` maps
10,977 cells, the logic bench passed its 29 cases, and `make flow-tree` on a
copy of 8283970 with the change gave +15.57 ps of setup slack at the slow
corner (+117.15 ps fast, hold +47.95 and +19.76 ps) in 10.04 CPU minutes
and 5.45 minutes of wall time, kit's standard cells.
