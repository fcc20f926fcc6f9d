# PRBS eye edges searched with the neighbours quiet

The PRBS deskew steps (FINE, FINE_AGAIN and TRACK) once searched the eye
edges of all eight pins at the same time, each pin sending its own PRBS7.
Three failures came from that, all with the model and the logic in Icarus.

In a run of the model bench at tt (`python3 benches/lane.py --bench model`,
fresh characterisation), the model's eye of pin 3 lay 7.8 ps after the
trained sampling instant, as the note on the model and lane benches records.
In the same bench, retraining 5 ended in done with no PRBS error in 16,384
bits, but pin 5 then wrote 5 wrong words of mission data.

In a run of the logic bench on the parameter files committed with the model,
train_ss_cold failed with error code 0xa7 (FINE_AGAIN, edge out of range) on
pin 5. In the same run retrain_2 ended in done with no PRBS error in 16,384
bits, with pins 5 and 6 at codes 24 and 28 and the other pins at 78 to 99.
Pin 5 then wrote 3 wrong words of 201, each a single one in a run of three
ones read as a zero.

## Cause

With its neighbours running, a bit's clean window holds the far-end
crosstalk of both of them. In the model's responses at tt, the worst sum of
one neighbour's pulse responses over all its bits is 0.34 of the unit swing
at the slicer input at the bit's own eye centre, against a peak of 1.02 for
the bit's own one-UI pulse, and that sum is smallest (0.10) about 15 ps
after the centre. At ss_cold the same figures are 0.52 and 0.20. A window
found with the neighbours running therefore lies later than the bit's own
eye, and its edges depend on what the neighbours happen to send during each
dwell. The transistor lane measures its eye with quiet neighbours, so the
code trained this way sat late against it. At ss_cold, where the crosstalk
exceeds the eye (`logic-ss-cold-crosstalk.md`), FINE_AGAIN found no edge
within its quarter UI.

## Fix

The edge searches now run in two passes, the even pins first and then the
odd pins. The pins of the other group send 0x00 (`quiet_pins` from `train`
to the transmit word in `dq_slice`), so every searched pin has quiet
neighbours on both sides, and only the searched pins' failures end the step.
The other steps, the Vref search included, keep PRBS on every pin. The step
timer holds once the searches have started, because a pass that reaches
high codes can outlast the 10-bit timer, which would start the searches
again when it wraps.

The logic bench also reports the PRBS errors and the wrong words on
`rx_data` of a training whose FIFO-margin or pad-latency measurement fails,
so that wrong data no longer shows only as a failed measurement.

## Results

In one run of the logic bench on the same parameter files after the change,
every case passed except train_ss_cold, whose errors have another cause
(`logic-ss-cold-crosstalk.md`). retrain_2 trained every pin in one eye
(codes 83 to 104). The model's eye centre against the sampling instant, with
quiet neighbours, was -3.80 to +1.08 ps at tt, +0.80 to +4.71 ps at ss_cold
and -0.05 to +3.85 ps at ff_cold over the eight pins, and -0.88, +1.78 and
+1.41 ps for pin 3. In a run of the model bench at tt after the change, with
a fresh characterisation of the present cells, the training and all eight
retrainings ended in done with no PRBS error and no wrong word. What is left
of the centring error is in `logic-centring-residual.md`.

The two passes cost training time. train_tt took 4195 word clocks against
2915 before, and the whole logic bench 235 CPU seconds against 166.
