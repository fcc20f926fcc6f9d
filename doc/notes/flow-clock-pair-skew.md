# Word paths from clk into tx_gearbox

The clock tree step of a development flow run stopped its repair at a
setup slack of -55 ps on `transmit.nibble` at the slow corner. clk and clk2
enter on their own pins, and the tree builder gives each its own tree. The
clk tree drives about 2,500 registers and clk2 about 100, so a clk launch
arrives later than a clk2 capture, and the default check from a clk edge to
the next clk2 edge left 500 ps minus that skew.

tx_gearbox takes the word only at the clk2 edge that coincides with the
next clk edge, so the word paths have a whole word clock. The SDC now states
this as a multicycle path of two clk2 periods into `transmit.nibble` and
`transmit.second`, with the hold check kept at the common edge. The path
from `transmit.word_toggle`, which selects that edge, stays at one clk2
period, because the select must have settled at the clk2 edge between.
With the exception the word paths left the list of failing paths, and the
toggle path held 131 ps of slack on the synthesised netlist (slow corner,
ideal clocks, no wires).
