# Errors at ss_cold with every pin running

The PRBS deskew centres each bit on its own eye with its neighbours quiet
(`logic-edge-search-crosstalk.md`). At ss_cold the bits then train, but the
data that follows training, with every pin running, carries errors.

In a run of the logic bench on the parameter files committed with the model,
train_ss_cold ended in done with driver codes 41 and 41, Vref code 33 and
deskew codes 40, 48, 53, 47, 54, 47, 46 and 46. The PRBS check then counted
42 errors in 16,384 bits, 12 of the 192 mission words on `rx_data` were
wrong, and the FIFO-margin measurement stopped at 3 wrong words written by
pin 1. The same model at the same codes, sending PRBS7 on every pin for 600
word clocks, gave 21 errors on pin 3 and 6 on pin 5, and none on any pin when
the other seven pins were quiet.

## Cause

The errors come from the far-end crosstalk of the model's channel through
the CTLE, which is larger than the eye at ss_cold. The table below gives the
worst case over all data patterns at the trained instants of pins 1 to 6,
from the model's pulse responses (linear sum at the slicer input before the
CTLE curve, at the trained driver codes).

| Corner | Half-eye of the bit alone | Crosstalk of both neighbours | Eye left |
|---|---|---|---|
| tt | 71.5 to 71.9 mV | 64.7 to 71.4 mV | +0.5 to +6.8 mV |
| ss_cold | 72.2 to 72.5 mV | 102.2 to 108.2 mV | -35.7 to -30.0 mV |
| ff_cold | 62.6 to 63.1 mV | 40.4 to 47.4 mV | +15.7 to +22.2 mV |

The tt and ff_cold rows use the codes that train_tt and train_ff_cold
trained in the same run. A pattern of the neighbours that adds more than the
bit's own half-eye flips the bit, and PRBS7 on eight pins reaches some of
those patterns on pins 3 and 5. Over the whole UI, the worst-case eye with
both neighbours running at ss_cold is open over 12 ps only, with 18 mV at
best, about 20 ps after the bit's own eye centre. A bit trained there would
sit far from the centre of the eye that the transistor lane measures with
quiet neighbours, and 12 ps is not a sampling window.

The pulse responses, the CTLE curve and therefore this table are the same
in a fresh characterisation at tt and at ss_cold with the present cells
(`python3 benches/lane.py --bench model`) and in the parameter files
regenerated from those cells, so the case is not a stale parameter file. The model bench at ss_cold trained all nine times in that
run and then counted 18 to 71 PRBS errors in 16,384 bits after every
training, 416 in all, with every mission word right. The logic bench
counted 36 PRBS errors after train_ss_cold on that run's ss_cold file, and
54 on the parameter files regenerated from the same cells.

## Status

The CTLE was then mended for a crossed corner, with part of its
degeneration capacitance across its two sources, so that its common mode
peaks less (the note on the CTLE at a crossed corner). On parameter files
regenerated from the mended cells, train_ss_cold ended with no PRBS error in
16,384 bits in the logic bench, and the model bench at ss_cold counted no
PRBS error in 147,456 bits over its nine trainings (the run of the model,
lane and logic benches at every corner that the README's results name). The
table above was not recomputed for the mended CTLE. train_ss_cold is no
longer a listed miss, and the crosstalk bench on transistors, still to be
built, holds the eye with both neighbours switching.
