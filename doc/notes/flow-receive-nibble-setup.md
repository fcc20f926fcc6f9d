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

The path is still open. A register of the history's share of the word,
loaded one edge ahead, would leave q an AND-OR gate and the enable
multiplexer without moving the write.
