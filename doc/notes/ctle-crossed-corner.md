# CTLE kickback with fast transistors and slow passives

The CTLE load bench at ff transistors, 0.735 V and -40 C with the resistors
at 1.15 and the capacitors at 1.10 of nominal (`benches/blocks/crossed.py`,
case ff_slow_rc, schematic transistors) gave a slicer kickback of 14.19 mV
at the even sampling instant and 13.54 mV at the odd one. The budget is
10 mV. The same transistors with their own passives (ff_cold) gave 7.90 mV,
and no other case exceeded 6.7 mV. A later run at 125 C with the same
passives gave 13.00 mV, and that case is now the crossing's.

## Cause

The kickback at each sampling instant was fitted against the differential
CTLE output at that instant, over 70 sampling instants of each run. At
ff_slow_rc it came out as 0.46 mV plus 4.87 mV for each (100 mV)² of
signal, so nearly all of it grew with the square of the signal. At ff_cold
it was nearly constant, 8.84 mV less 2.23 mV for each (100 mV)².

With slow passives against fast transistors the CTLE has more gain and
more peaking (2.0 dB at DC and 5.9 dB of peaking, against 1.2 dB and 3.9 dB
at ff_cold), because gm·Rs rises with the resistors and the degeneration
zero falls with Rs·Cs. The signal at the sampling instants rose from
107 mV rms to 136 mV rms. In a pseudo-differential stage the vref branch
holds outp still while outn carries the whole signal, so the common mode
of the two outputs moves with the data by half the difference, and it
peaks with it. A kick that depends on the node voltage then no longer
cancels between the two slicer inputs, which is the even-order term that
the slicer kickback note describes. This mechanism fits the figures, but
the node charges were not probed one by one.

Two development runs at the failing case, each from a copy of the tree with
one change, separated the slicer from the CTLE.

| Development run at ff_slow_rc | Kickback, even / odd (mV) |
|---|---|
| As committed | 14.19 / 13.54 |
| Slicer cross capacitors held at their ff_cold value, 0.99 fF | 14.40 / 13.72 |
| CTLE resistors and capacitors held at their ff_cold values | 7.19 / 6.93 |

## Fix

Each source now keeps 122 fF of its 322 fF of degeneration capacitance to
vss, and a capacitor of 100 fF joins the two sources. A capacitor across
the sources acts only on the difference, where each source sees 122 fF
plus twice 100 fF, so the differential zero and the peaking are those of
before. The common mode sees only 122 fF and peaks much less. At 4 GHz the
vref branch then carries part of the signal in opposite phase, and outp
and outn move more symmetrically about their common mode. The DC operating
point and the bias current are unchanged, because the new capacitor
carries no DC current.

A second development run with 22 fF to vss and 150 fF across gave 8.35 mV
and 8.10 mV, no better than the split that was kept.

## Results

The table gives the load bench (`benches/blocks/ctle_load_bench.py`, run by
`benches/blocks/crossed.py`, schematic transistors, 80 PRBS7 bits with 71
decisions) with the committed CTLE and with the split degeneration.
The eye is the bench's own eye at the CTLE outputs over 0.5 UI, not a lane
figure. No run made a decision error.

| Case | Kickback, even / odd, before (mV) | Kickback, even / odd, after (mV) | Eye, before / after (mV) | Peaking, before / after (dB) |
|---|---|---|---|---|
| tt           | 5.62 / 5.62   | 5.24 / 5.33 | 176.9 / 180.5 | 4.97 / 4.95 |
| ss_hot       | 5.41 / 5.35   | 3.30 / 3.24 | 161.3 / 162.4 | 5.75 / 5.73 |
| ss_cold      | 5.81 / 5.39   | 4.91 / 4.58 | 160.4 / 165.0 | 5.48 / 5.47 |
| ff_cold      | 7.90 / 7.92   | 7.81 / 7.71 | 172.8 / 174.2 | 3.88 / 3.86 |
| ff_hot       | 5.82 / 5.82   | 5.78 / 5.77 | 162.3 / 161.2 | 4.04 / 4.02 |
| ss_cold_high | 6.53 / 6.65   | 5.97 / 5.89 | 199.3 / 203.7 | 5.96 / 5.94 |
| ff_hot_low   | 5.24 / 5.28   | 5.20 / 5.25 | 149.5 / 149.7 | 3.96 / 3.94 |
| ss_fast_rc   | 4.56 / 4.61   | 4.71 / 4.81 | 127.7 / 127.4 | 3.87 / 3.86 |
| ff_slow_rc, -40 C | 14.19 / 13.54 | 8.42 / 8.23 | 228.6 / 235.9 | 5.89 / 5.86 |
| ff_slow_rc, 125 C | 12.94 / 13.00 | 9.78 / 9.74 | 212.3 / 215.6 | 5.90 / 5.88 |

The kickback rose by 0.15 mV at ss_fast_rc and fell or stayed within
0.1 mV everywhere else. At ff_slow_rc and -40 C the same fit now gives
8.30 mV less 0.46 mV for each (100 mV)², a nearly constant kick like that
of ff_cold. The CTLE's DC gain and supply current did not move.

The unloaded CTLE bench (`benches/blocks/ctle_bench.py`, schematic
transistors) was rerun at tt and ss_cold, where the slicer kickback note
gives its figures.

| Figure, tt / ss_cold | Before | After |
|---|---|---|
| DC gain (dB) | 0.51 / 0.51 | 0.51 / 0.51 |
| Peaking at 4 GHz (dB) | 5.07 / 5.95 | 5.05 / 5.93 |
| Peaking at 0.33 V input common mode (dB) | 4.88 / 5.60 | 4.86 / 5.58 |
| Output common mode (V) | 0.559 / 0.558 | 0.559 / 0.558 |
| Supply (uA) | 750 / 499 | 750 / 499 |
| Input capacitance at the pad (fF) | 13.0 / 13.3 | 11.5 / 11.6 |

The pad sees 1.5 fF less, most likely because the source of the pad
transistor, with less capacitance to vss, follows the pad more closely.
The model's CTLE characterisation and the lane have not been rerun with
the split degeneration.

## Margin at 125 C

The worst kickback is now 9.78 mV, at ff transistors, 0.735 V and 125 C
with slow passives, 0.22 mV inside the budget. There the kick grows
linearly with the signal, by 5.9 mV for each 100 mV before the change and
5.3 mV after it, so the split degeneration removed little of it. Two
development runs at that case, from copies of the tree with the split
degeneration, again placed the cause in the CTLE.

| Development run at ff, 0.735 V, 125 C, slow passives | Kickback, even / odd (mV) |
|---|---|
| With the split degeneration | 9.78 / 9.74 |
| Slicer cross capacitors held at their ff_hot value, 0.99 fF | 9.89 / 9.86 |
| CTLE resistors and capacitors held at their ff_hot values | 5.66 / 5.64 |

With slow passives at 125 C the larger load resistors drop the output
common mode to 0.506 V, against 0.535 V at ff_hot, and the signal is
larger, as at -40 C. Which of the two sets the linear term was not
separated. The case holds its budget, but with the least margin of any
block at any crossing, and any later change to the CTLE or the slicer
should be run there.
