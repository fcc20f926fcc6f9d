# Data-dependent jitter of a shared window node

The first netlist of the serialiser with fewer transistors sent its four windows into one node through clocked inverters. Each clocked inverter was a stack of three NMOS and three PMOS transistors, with the bit, the opening phase and the closing phase as inputs. The PRBS deck of `benches/blocks/serialiser_bench.py` at tt (schematic transistors, 131 bits, run through the bench's own `prbs_run`) gave the results below. The sweep deck of the same netlist found a capture window of 480.5 ps.

| Order of the stack from the shared node | Crossing spread (ps) | Rise minus fall (ps) |
|---|---|---|
| opening phase, closing phase, bit | 8.16 | 1.65 |
| bit, opening phase, closing phase | 5.49 | 1.50 |

The spread within one bit position was 4 to 5 ps, and the crossing times of the shared node carried it, while the window clocks moved by 0.5 ps at most. With the opening phase next to the node, the inner nodes of the stack that was off floated at the level of an earlier bit and were connected to the shared node at the opening edge. With the bit next to the node, each idle window kept one inner node tied to the shared node through its bit transistor, an NMOS for a one and a PMOS for a zero. An NMOS holds its node a threshold below the high level and a PMOS a threshold above the low level, so the load of an edge depended on the bits of the other three windows. The crossing time of a rising pad moved by about 2 ps for each neighbouring one. Delaying every bit change by four more inverters, so that the bits no longer changed during the shared node's edges, gave 4.92 ps, which left the tied nodes as the main cause.

The windows are now two transmission gates in series from the bit's own driver to the shared node. The gate on the shared node opens last, when the node between the gates already holds the bit, and an idle window leaves the node between its gates tied to the static bit driver. With the same deck the spread within one bit position fell to 0.2 to 0.4 ps. Equal flip-flop clock inverters on all four phases removed an offset of 0.8 ps between the odd and the even positions, and a faster falling edge of the first dead-time inverter brought the rising and falling crossings within 0.3 ps of each other at tt.
