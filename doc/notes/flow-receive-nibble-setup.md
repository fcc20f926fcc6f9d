# Receive nibble into the FIFO memory

The demux holds `rx_q` valid from 150 ps before the `rx_clk2` edge that the
gearbox uses, so the SDC gives `rx_q` an input delay of 350 ps in the
500 ps strobe period. In the first RTL, q passed the bit-slip shifter of
rx_gearbox and the write-enable multiplexer of every FIFO entry before it
reached a register, and each q bit fanned out to up to 32 multiplexer inputs.

| RTL | Run | Worst slack of rx_q, slow corner (ps) |
|---|---|---|
| shifter by the binary slip | synthesised netlist, ideal clocks, no wires | -152 |
| slip held decoded, q through one AND-OR gate | synthesised netlist, ideal clocks, no wires | -58 |
| the same | development flow run, after the repair of global routing | -12.3 |

Decoding the slip in the second synchroniser stage removed the shifter's
depth, but the AND-OR gate, the fanout to eight entries and the enable
multiplexer still took more than the 150 ps.

A registered word was tried next. rx_gearbox registered the aligned word
and its valid flag before they fanned out, so q passed only the AND-OR gate
into one register a bit, and the FIFO write came one strobe period later.
In a `signoff sim signoff/lane.toml flow` run of that RTL the repair after
global routing ended with a worst setup slack of +22.3 ps at the slow
corner and no failing endpoint. The run was stopped in detailed routing,
so it gave no figure of the bench. The logic bench failed one case with it
(drift_next_eye_tracking). The later write left the FIFO at least 484 ps
of margin in place of about 1000 ps, and the strobe shift of 105 ps in that
case moved the measured write-to-read distance of three pins from 1 to 0.
The registered word was taken out, and the RTL holds the decoded slip
above.

## Words written unaligned

The FIFO now stores each word period's eight bits as received, the nibble
at the gearbox input above the nibble of the previous edge, at the same
`rx_clk2` edge as before. q thus reaches each of the eight entries through
its write enable alone. The slip is applied in the word-clock domain after
the FIFO's read register, from the entry just read and the one read a clock
earlier, so the aligner adds nothing to the 250 ps from write to read and
the write stays where it was. The strobe-domain copy of the slip went with
the shifter, and with it the SDC bound on paths from `clk` into the strobe
domains, where no path is left. `rx_data` now passes the aligner after the
read registers and is no longer a register output.

Every case of the logic bench (`python3 benches/logic/bench.py`, RTL in
Icarus on the model) passed, and every record it printed, CPU times aside,
equals that of a run of the previous RTL (commit 321e820), among them the
latency of 5 word clocks and FIFO margins of 984 to 1362 ps. The testbench
logs each FIFO write as the word that it completes at the pin's slip,
because the memory no longer holds aligned words.

The logic went through one whole `python3 benches/flow.py --cores 4` run of
commit c036fce, which reached a routed block with no route violation. The
figures below come from OpenSTA on the routed netlist with its extracted
parasitics, one corner's Liberty at a time and the 5 % derate.

| Figure | Slow corner | Fast corner |
|---|---|---|
| Worst setup slack of the block (ps) | 7.28 (`zq_out` into `calibration.fail`) | 117.68 |
| Worst hold slack of the block (ps) | 52.67 | 21.81 |
| Setup slack of `rx_q` into the FIFO memory, pins 0 to 7 (ps) | 69.97 to 75.49 | 117.68 to 120.15 |
| Hold slack of `rx_q` (ps) | 96.68 | 115.30 |
| Worst setup slack of `rx_data` (ps) | 79.92 | 438.31 |

The repair after global routing, in the flow's own session of both corners,
ended at a worst setup slack of +6.59 ps on the same `zq_out` path. No
`rx_q` path was the worst of its strobe group there, the lowest of which
was 33.83 ps. The generic synthesis of `make synth` gave 18,172 cells
against 19,010 for commit 321e820. The flow's synthesis gave 20,719 against
20,250 (its synthesis step alone, run on 321e820), and a renamed signal
alone moved 321e820 to 20,358, so ABC's mapping for speed varies by a few
hundred cells.

The steps took the times below, from the flow's own step logs. Other jobs
ran on the machine's eight cores throughout, at a load of about 6 to 7.

| Step | Wall (min:s) | CPU (s) |
|---|---|---|
| Synthesis | 1:54 | 116 |
| Floorplan | 1:41 | 107 |
| Placement | 5:39 | 454 |
| Clock tree and its repair | 1:56 | 179 |
| Global routing and its repair | 5:03 | 856 |
| Detailed routing (5,009, 344, 179, 5, 0 violations) | 34:18 | 7,821 |
| Fill and final report | 3:22 | 240 |
| Whole bench | 55:05 | 9,846 |

## In the logic with one eye-search engine

With the words written unaligned, in a `make flow`
run of commit 73d46b8, routed and timed with the extracted parasitics, the
worst rx_q slack at the slow corner was +66.30 ps, and the write enable
from `gearbox.word_valid` into the memory kept +49.00 ps.
