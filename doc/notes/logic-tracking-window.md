# Tracking beyond its window

The tracking step searches each pin's eye edges from its present code and
must place the new centre within a quarter of the 1100 eye of the trained
code. In the RTL as it stood, a centre beyond that window ended the search
with the code where its last dwell had been taken, at the right edge of
the eye, and the window was taken about the present code, so a second
tracking step could move a pin a further quarter UI. Both were found by
reading `rtl/deskew_search.sv`. The search now keeps the code that
FINE_AGAIN chose as the pin's trained code and takes the window about it.
A centre beyond the window sends the code to the nearer end of the window,
and a failed edge search sends it back to where the search started, one
step a word clock in both cases.

A run of the logic bench case drift_beyond_window then showed a third
fault (`python3 benches/logic/bench.py --case drift_beyond_window`, logic in
Icarus and the bit-by-bit model on `model/params/tt.json`, strobe path made
45 ps later after training). Tracking ended with error code 0xd8 as
expected, but only the even pins had moved (28.1 to 29.4 ps). The step had
gone to FAIL as soon as a pin of the even group failed, so the odd pins
were never searched and kept a model timing margin of 0.003 to 0.012 UI.

## Fix

Tracking now runs both groups of pins before it reports the failed pins,
so that every pin is re-centred or held at the edge of its window. In the
same case after the fix every pin moved by 26.4 to 29.4 ps, and the model's
timing margin at an estimated 1e-12 was 0.242 to 0.264 UI on every pin,
against 0.000 to 0.012 UI at the held codes. Tracking still ends with error
code 0xd8, which tells the controller to train the slice again.

## Tracking into the next eye

The first drift run on the model (`python3 benches/drift.py model
--process ss`, before the check below existed) trained at ss, 0.735 V and
-40 C and ran at 0.665 V and 125 C, where the clock path of pin 3 moved
87.0 ps later. Tracking ended in DONE with no PRBS error in 16,384 bits,
but the bench could not match the mission words on `rx_data` to the words
sent, so no latency was measured. Tracking had moved the codes a further
32.7 to 38.3 ps, so every pin sat about one UI from its trained eye. The
search locks its checker at the present code, so a bit one UI off shows no
PRBS error.

Tracking now ends with TRACK_CHECK, which sends 0x0F on every pin and
checks 16 aligned words, and a pin that is not aligned ends the step with
error code 0xd6. The logic bench case drift_next_eye makes the strobe path
105 ps later and ended with 0xd6 in every run of the logic bench since.

## Window wider than a quarter UI

In the same first runs the window of a quarter of the 1100 eye, counted in
the codes of the training condition, let tracking move codes by up to
39.8 ps (ff trained at 0.735 V and -40 C, run at 0.665 V and 125 C),
because each code spans more time once the line has slowed. The window is
now also held to a quarter of the PRBS eye that the tracking search has
just found, in present codes. In the drift runs after the change no code
moved by more than 28.7 ps.
