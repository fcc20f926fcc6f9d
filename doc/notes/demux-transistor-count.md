# demux with keeperless latches

## Design

The divide-by-2 of the even clock, its clock and reset buffers, the m and s phase clocks and the rx_clk2 driver are unchanged. The divider keeps its clocked keepers, because it must hold its reset state while DQS is static and start on the second falling edge of ck after reset whatever level ck had.

The data path is now four chains of latches, each a transmission gate into an inverter with no keeper. Each chain takes its bit from a slicer half a ck period after that slicer's own clock edge, near the middle of the bit, and passes it on until a last latch that opens on the rising edge of m, so all four outputs still change together, a ck period before rx_clk2 rises. The order is kept, with q0 the earliest sample.

| Output | Bit | Taken on | Latches | Transistors |
|---|---|---|---|---|
| q0 | even | m rising | m low, m high, m low, m high | 16 |
| q1 | odd | s rising | s low, s high, m low, m high | 16 |
| q2 | even | m falling | m high, m low, m high, and an inverter | 14 |
| q3 | odd | s falling | s high, m low, m high, and an inverter | 14 |

q0 is taken a whole m period before the outputs change, q1 three quarters of one, q2 half of one and q3 a quarter of one, so q2 and q3 need one latch less, and an inverter restores their polarity. In the first netlist the extra latch of q2 and q3 did no work. The last inverter of each chain has the 4-fin output devices of the first netlist.

The table gives the transistors of each part.

| Part | Before | After |
|---|---|---|
| Divider with its clock and reset buffers | 26 | 26 |
| m, s and rx_clk2 buffers | 12 | 12 |
| First rank, four flip-flops with keepers | 64 | - |
| Output rank, four flip-flops with keepers and output inverters | 72 | - |
| Four latch chains | - | 60 |
| Total | 174 | 98 |

A latch holds for at most half an m period, 250 ps. While DQS is static the held nodes leak towards the levels at their inputs, and the first nibble after the clocks restart is not valid, as it was not with the keepers either, because the chains hold bits from before the stop.

## Results

All figures are from `benches/blocks/demux_bench.py` on schematic transistors, with the committed slicer, run by `benches/blocks/crossed.py` at the five corners and the four crossings of the crossed-corner note. "Before" is the netlist committed before this change, run from a copy of the tree, and "after" is the netlist described here. Both checked 31 groups of four bits in every run with no bit error and no misplaced group, rx_clk2 did not move while the clocks were static, and the first rx_clk2 edge came from the second falling edge of ck after reset with ck low and with ck high during reset. The table gives the timing figures.

| Case | Setup before rx_clk2, before / after (ps) | Hold, before / after (ps) | ck fall to rx_clk2, before / after (ps) | Supply, before / after (uA) |
|---|---|---|---|---|
| tt           | 249.9 / 248.8 | 247.5 / 246.1 | 54.0 / 51.4 | 44.8 / 39.6 |
| ss_hot       | 248.6 / 247.5 | 247.3 / 244.9 | 72.4 / 69.0 | 42.2 / 37.2 |
| ss_cold      | 249.1 / 247.9 | 247.8 / 246.0 | 63.0 / 60.1 | 38.9 / 34.5 |
| ff_cold      | 250.5 / 249.4 | 247.9 / 246.8 | 41.6 / 39.5 | 50.0 / 44.4 |
| ff_hot       | 250.0 / 249.0 | 247.9 / 246.1 | 47.7 / 45.3 | 55.3 / 48.9 |
| ss_cold_high | 250.5 / 249.3 | 246.9 / 245.5 | 55.5 / 52.9 | 44.0 / 39.0 |
| ff_hot_low   | 249.2 / 248.3 | 248.2 / 246.3 | 52.4 / 49.8 | 48.4 / 42.7 |
| ss_fast_rc   | 249.1 / 247.9 | 247.8 / 246.0 | 63.0 / 60.1 | 38.9 / 34.5 |
| ff_slow_rc   | 250.5 / 249.4 | 247.9 / 246.8 | 41.6 / 39.5 | 50.0 / 44.4 |

The setup before rx_clk2 held at least 247.5 ps against 150 ps. rx_clk2 comes about 2.5 ps earlier, because m_clk drives less gate. The input load of the ck pin is unchanged (0.20 to 0.28 fF), and that of even and odd fell by about 0.02 fF. The bench took 81 to 101 CPU s a run after the change, against 89 to 131 CPU s before. The lane's cost with the new cells is given in the note on the serialiser's transistor count.
