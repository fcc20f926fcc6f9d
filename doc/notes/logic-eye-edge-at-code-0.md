# Eye edge at code 0 found only now and then

With the parameter files regenerated after the CTLE change of the crossed
corners, train_ff_cold failed in the logic bench with error code 0xa7,
pins 0x40. That is FINE_AGAIN with "a PRBS eye edge out of the code range"
on pin 6. The model bench at ss_cold with every wire load doubled failed
retraining 5 with the same code, on pin 5, whose code was left at 0.

## Cause

Pin 6's search was traced at every word clock in a scratch run of the
train_ff_cold case (model, logic in Icarus), with the logic and parameter
files of the failing run.

| Step | Pin 6 |
|---|---|
| FINE, sweep | one checker error near code 0, then a clean window, taken as an eye |
| FINE, edges | left edge 5 after a single error at code 0, right edge 112, code 58 |
| VREF | ended at 32, the code of FINE |
| FINE_AGAIN | walked from 58 to code 0 and saw no error there, step failed |

The left edge of pin 6's eye lay at code 0 itself, where errors came only
now and then. The sweep saw one and took the window as an eye with a bad
code below it, although the eye held code 0 in most dwells. The later edge
search found code 0 clean and had no lower code to try. On the parameter
files before the CTLE change the same case passed.

The same can happen to any pin whose eye begins within the spread of its
own edge above code 0. At ff_cold the deskew line spans about 116 codes a
UI (pin 1 was centred at 59 in the failing run and at 175, one UI later,
after the fix), and pin 6's eye was 107 codes wide. Pins 1, 2, 4, 5 and 6
were centred at 59 to 64 in the failing run, so their left edges lay within
about ten codes of 0.

## Fix

The PRBS sweep of FINE now passes over an eye whose left edge lies less
than an eighth of the 1100 eye above code 0, as it already did for an eye
holding code 0, and sets the pin's bit in EYE_SKIPPED. The bit is then
centred on the next eye. The guard is kept small because that next eye
must still end below code 255. Estimated from the figures above, a guard of
a quarter of the 1100 eye, the move that FINE_AGAIN accepts, would put the
right edge of the next eye within about 4 codes of 255 for some skews at
ff_cold, and an eighth leaves about 19. The 1100 sweep and the edge
searches are unchanged. The change adds 157 generic cells in `make synth`,
16,082 against 15,925.

## Results

After the change, train_ff_cold in one run of the whole logic bench
(`python3 benches/logic/bench.py`, model, logic in Icarus) ended in done
with Vref 32, deskew codes 157, 175, 174, 164, 181, 180, 173 and 156,
EYE_SKIPPED 0xFF, no PRBS error in 16,384 bits and a FIFO margin of
1116 ps. The nine trainings of the model bench,
replayed in Icarus on the ss_cold parameter file with doubled wire loads
from that failing run, all ended in done with no PRBS error in 16,384 bits
each and no wrong word. Retraining 5 trained pins 3 to 6 one UI later, at
codes 76 to 83. The figures of the whole logic bench are in the logic
design note, section 9.
