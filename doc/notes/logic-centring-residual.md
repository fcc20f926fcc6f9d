# Trained instant against the eye centre

The PRBS deskew finds the two edges of a bit's eye in deskew codes and
takes the middle code, rounded down. The model bench prints the model's eye
centre at the trained codes, folded on the slicer clocks as the lane bench
folds the transistor eye, against the trained sampling instant. With the
present cells it lies after the instant at every corner.

| Corner | Run | Pin 3 | Pins 0 to 7 |
|---|---|---|---|
| tt | model bench | +4.01 ps | +1.08 to +5.96 ps |
| ss_cold | model bench | +2.76 ps | +0.80 to +3.73 ps |
| ff_cold | model bench | +1.41 ps | -0.05 to +1.41 ps |

Each row is one run of `python3 benches/lane.py --bench model --corner
CORNER` (fresh characterisation, first training, model figures with quiet
neighbours). The architecture's design target is 2 ps at ss_cold for pin 3,
the lane's bit, so it is missed by 0.76 ps there in the model.

## Causes

The edges themselves are found where the noise-free model puts them. For
pin 3 in the tt run, the sweep of the model's decisions over the deskew
codes at the trained Vref, with the true bits known, is clean from
code 49 to code 108, and FINE_AGAIN found exactly 49 and 108. The other
seven pins' edges came within one code of the same sweep.

Three parts make up the rest, shown here for pin 3.

| Part | Pin 3, tt | Pin 3, ss_cold |
|---|---|---|
| Middle code rounded down (78.5 to 78) | +0.8 ps | 0 |
| Delay per code not constant over the eye | +1.9 ps | +1.0 ps |
| Folded eye against the decisions' window | +1.3 ps | +1.8 ps |
| Total | +4.0 ps | +2.8 ps |

The deskew line's step at tt is 1.40 to 1.82 ps below code 64 and 1.65 to
2.11 ps above it, once bit 6 is set. The window from code 49 to 108 spans
that carry, so its middle in time (127.8 ps above code 0) lies at code 79.5,
not at the middle code 78.5. Over every window of 59
codes, the width of a tt eye, the middle code rounded down lies 5.0 ps
before to 0.4 ps after the middle in time, 1.6 ps before it on average. At
ss_cold, with windows of 40 codes, the same figures are 4.1 ps before to
1.3 ps after, 0.4 ps before on average.

The decisions' window is the span of sampling instants at which every bit
of two PRBS7 periods decides right, with the clocks shifted together and no
noise. The folded eye is the span of phases about the same clocks over
which every one is above zero and every zero below it. The kickback moves
with the clocks, so it enters a decision only at its own instant but
enters the folded eye at every phase. With the kickback tables of the
parameter file set to zero, the folded eye's centre lay 0.7 ps (tt) and
1.7 ps (ss_cold) before the decisions' middle instead of after it.

Both spans move with Vref, and not together. For pin 3 at ss_cold at code
47, Vref codes 30, 32 and 34 put the decisions' middle at +4.0, +1.0 and
-1.5 ps and the folded eye's centre at +0.3, +2.8 and -0.2 ps. A comparison
at the 2 ps level therefore holds only at the trained Vref code, which the
model bench and the lane bench share. The parameter files generated from the
same cells differ from the model bench's own by at most 0.08 ps in the
deskew table at tt, yet the logic bench's train_tt on them trained Vref code
31 and put pin 3 at code 79, where its eye centre lay 0.59 ps after the
instant.

## Status

The logic sees only decisions, counted in codes. It cannot take the middle
in time without a table of the line's delay for each code, and it never
sees the folded eye. A line whose step changes less across an eye would
bring the middle code close to the middle in time. Neither exists yet, so
the design target of 2 ps at ss_cold stays unmet in the model.
