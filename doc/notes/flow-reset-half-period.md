# Reset release into the negative-edge write-pointer sample

rx_fifo samples the write pointer on the falling edge of clk2
(`sample_late`). The register had an asynchronous reset from the clk
domain's reset synchroniser, whose output also reaches about 2,500 other
registers. Its release leaves on a clk rising edge and must reach
`sample_late` before the clk2 falling edge 250 ps later, through the
whole reset buffer tree. The clock tree repair of a development flow run
stopped at a recovery slack of -22 ps at the slow corner, with the reset
pin of `sample_late` of pin 0 as the worst endpoint of the whole block.

`sample_late` has no reset now. It only copies the Gray write pointer,
which the write side holds at zero while its own reset is asserted, so it
holds zero from the first clk2 falling edge after reset is asserted. The
other samples, on the falling edge of clk, keep their reset, because they
have half a word clock (500 ps) for the release.
