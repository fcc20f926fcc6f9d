# PRBS eye away from the 1100 eye

In the eighth retraining of the logic bench, with the model and its interim
parameter file for tt (driver, zq_replica and vref_dac from schematic
transistors, the CTLE, strobe path, deskew, demux and kickback still
placeholders), pins 1 and 3 failed the PRBS deskew with "edge out of range".

With 1100 on every pin, the model showed pin 3's transition between eyes
near deskew code 10, so the coarse search took the window from code 11 to
130. With independent PRBS7 on every pin, the same pin was clean from code 0
to about 76 and again from about 124: the eye that covered the coarse
window started below code 0. Crosstalk moves the eye, and with the same
data on all pins every neighbour switches with the victim. The PRBS search
started from the coarse centre, found no left edge above code 0 and failed.
A self-synchronising checker made it worse, because it shows no error once
the sample has slipped a whole bit into the next eye.

The PRBS deskew now sweeps from code 0 like the coarse search, with two
words a code, and centres on the earliest PRBS eye with a bad code below
it. Its edges are found with the checker locked to its own copy of the
sequence, so a slip into the next eye shows as errors, and the word
alignment is repeated after it because the chosen eye can be one bit away
from the 1100 eye. All eight retrainings then trained, pins 1 and 3 at
codes 163 and 163 in the one that had failed.

The edge searches now run with each bit's neighbours quiet, because the
window found with them running lies later than the bit's own eye
(`logic-edge-search-crosstalk.md`).
