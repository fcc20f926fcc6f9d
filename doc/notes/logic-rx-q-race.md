# Receive nibble taken one edge late

With the model at tt on a made-up parameter set in a development run, every
pin saw PRBS errors near deskew codes 89 to 97, although the model's own
nibbles were error-free there and the FIFO wrote and read the words it was
given. The written words showed the previous nibble in place of the new one
at some `rx_clk2` edges.

At those codes the demux's rising edge fell within a picosecond after a
`clk` edge, while the harness that plays the model's events into `rx_q` and
`rx_clk2` runs 1 ps after each `clk` edge. The harness had clamped both the
`rx_q` change, which lay in the past, and the rising edge to the time of the
call, so both changed in the same time step, and the new `rx_q` reached the
gearbox through its port connection after the edge.

The harness now plays `rx_q` at least 1 ps before its rising edge and plays
an edge that falls in that first picosecond 1 ps late. The FIFO margin and
latency are measured from the times as played. The errors were gone in the
next run, and a test in `tests/test_logic_harness.py` holds the ordering.
