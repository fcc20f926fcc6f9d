# Deskew search stopping at its own left edge

In a development run of the logic bench at tt, against a stand-in of the
model's interface with fixed delays and a clean eye (not part of the
project), the second PRBS deskew step moved pin 3's code from 0 to 255 in
one word clock, which the deskew-step check reported, and training then
failed with "centre moved more than a quarter UI".

The search had found the left edge of the eye with one clean dwell of 16
words at a code that still failed now and then. The fast walk to the right
started there, took the next error from that same code as the right edge,
backed off five codes below the left edge and, still seeing errors, walked
down through code 0, where the 8-bit code wrapped.

The fast walk to the right now ignores the words of its first 8 codes
(`MIN_EYE`), the back-off stops one code above the left edge, and a dwell
that reaches the left edge fails the step. Every step of the search is
bounded at 0 and 255. The same run at tt, ss and ff then trained every pin
and every retraining with no deskew step larger than one code.
