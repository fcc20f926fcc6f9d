# Eye centre of a skewed pin one UI off

The logic bench prints the model's eye centre against the sampling instant
of every pin after a training (`eye_centres` in `benches/logic/measure.py`,
from `model.margin.lane_eye`). Its first test, a synthetic pulse of one UI
with 20 ps edges and 1 ps deskew codes, gave -84.5 ps and 129 noise-free bit
errors for a pin with a static skew of -10 ps, where +19.0 ps was expected,
while skews of 0 and +10 ps gave the expected +9.3 and -1.5 ps.

`truth_bits` takes the PRBS lock of the decisions and tries the lags one
before and one after it as well, keeping the one with the widest opening
near the instant. The synthetic eye has a flat top, and with an early clock
the next bit's flat top reaches the end of the window and opens exactly as
wide as the bit's own eye. The tie went to the first lag tried, the one
before the lock.

The lock is now tried first, so it wins a tie. The synthetic case then gives
+19.0 ps with no bit error, and the test holds both signs of the skew. On
the committed parameter files the eye centres of the four training cases
were the same with either order.
