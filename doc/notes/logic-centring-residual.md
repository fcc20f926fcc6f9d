# Trained instant against the eye centre

## 1. Design

The PRBS deskew finds the two edges of a bit's eye in deskew codes, and the
shared adder of the eye search takes their middle, with a half code rounded
up. An eye whose low edge lies at code 58 or below and whose high edge at code
70 or above (STRADDLE, six codes on each side of code 64, the carry into
bit 6) is then centred one code higher. The deskew line's step
above code 63 is 1.16 to 1.18 times its step below it at tt, ss_cold and
ff_cold (mean steps of codes 64 to 127 against codes 0 to 63 in the deskew
tables of the committed parameter files), so the middle in time of such an
eye lies above its middle code. For a step ratio r and an eye reaching
n codes past the carry on its shorter side, the middle in time lies about
n(r - 1)/2r to n(r - 1)/2 codes above the middle code, which reaches half a
code at about six codes. Every centre taken from two edges (the 1100 sweep,
the PRBS search and tracking) follows the same rule.

The lane bench prints the transistor eye centre, the middle of the eye's
width at the decision level folded on the slicer clocks, against the
trained sampling instant (`eye_centre_error_ps`, positive when the centre
is later), and the model's eye centre at the same codes. The architecture's
design target is 2 ps at ss_cold.

## 2. Results

Each run below is `signoff sim signoff/lane.toml lane --corner ss_cold` (one
thread; lane figures from schematic transistors, model figures from the
model at the trained codes). The runs with compensation were made in a
merge of the logic named with commit 4cf5141, which places 800 fF between
adjacent DQ RX pads in the lane top files and in the model. Run A3 carried a
copy of commit 9c762c8 whose centres were one code later still, and was
measured only. Every run compared 140 bits without a bit error.

| Run | Logic | Compensation | Vref / deskew code of pin 3 | Transistor centre after the instant (ps) | Model centre (ps) | Eye over 0.5 UI, transistor / model (mV) | Eye height (mV) | Eye width (UI) | Bench CPU minutes |
|---|---|---|---|---|---|---|---|---|---|
| B0 | 9575a88, middle rounded down | none | 31 / 47 | +5.37 | +1.46 | 98.34 / 79.80 | 175.35 | 0.8828 | 7.23 |
| A1 | 8b51622, half code up | none | 30 / 47 | +6.35 | +1.46 | 98.54 / 80.96 | 175.39 | 0.8828 | 5.99 |
| A2 | 9c762c8, bit-6 carry | none | 32 / 48 | +2.44 | -1.95 | 90.93 / 70.13 | 174.95 | 0.8516 | 6.50 |
| A3 | one code later than A2 | none | 31 / 49 | +0.98 | -3.42 | 83.63 / 65.14 | 175.13 | 0.8750 | 5.86 |
| C0 | 9575a88 | 4cf5141 | 32 / 55 | +7.81 | +6.35 | 86.49 / 101.39 | 160.38 | 0.8594 | 7.60 |
| C2 | 9c762c8 | 4cf5141 | 32 / 57 | +3.42 | +1.46 | 103.89 / 98.40 | 158.15 | 0.8516 | 7.65 |
| C3 | one code later than A2 | 4cf5141 | 32 / 58 | +0.98 | -0.98 | 107.82 / 93.07 | 157.57 | 0.8594 | 5.93 |

The cell counts of `make synth` and the training time of train_tt in
`python3 benches/logic/bench.py` are given below for each logic. The logic
bench counted 0 failures in 29 cases for A1 and A2 and was not run for A3.

| Logic | Cells | train_tt word clocks |
|---|---|---|
| 9575a88 | 10,987 | 5,390 |
| A1 | 10,979 | 5,456 |
| A2 | 10,981 | 5,615 |
| A3 | 11,020 | not run |

The logic bench printed the model's eye centres of the eight pins with the
committed parameter files (without compensation) as follows.

| Case | 9575a88 | A1 | A2 |
|---|---|---|---|
| train_tt | 0.00 to +3.41 ps | 0.00 to +2.44 ps | -1.96 to +1.46 ps |
| train_ss_cold | +0.91 to +3.36 ps | -1.04 to +2.87 ps | -2.02 to +0.91 ps |
| train_ff_cold | -2.11 to +1.79 ps | -3.09 to +0.82 ps | -3.09 to +0.82 ps |

In the merge with commit 4cf5141, whose parameter files carry the
compensation, the logic bench with the logic of A2 counted 0 failures in 29
cases, train_tt took 5,917 word clocks, and the model's eye centres of the
eight pins lay at -2.43 to +0.50 ps (train_tt), -0.57 to +3.82 ps
(train_ss_cold) and -0.65 to +1.79 ps (train_ff_cold).

Two runs at tt of the logic of commit 9c762c8 (`signoff sim
signoff/lane.toml lane --corner tt`, the second in the merge with commit
4cf5141) gave the figures below. The CI run of commit 8916444 put the
transistor centre at tt 5.37 ps after the instant, at deskew code 79, with
96.3 mV over 0.5 UI.

| Compensation | Vref / deskew code of pin 3 | Transistor centre after the instant (ps) | Model centre (ps) | Eye over 0.5 UI, transistor / model (mV) | Eye height (mV) | Eye width (UI) | Bench CPU minutes |
|---|---|---|---|---|---|---|---|
| none | 32 / 80 | +4.39 | +0.49 | 90.20 / 75.09 | 177.73 | 0.8984 | 7.31 |
| 4cf5141 | 31 / 92 | 0.00 | -0.98 | 109.15 / 98.16 | 158.37 | 0.9219 | 7.28 |

## 3. Attempts

### 3.1 Half code rounded up

The adder's carry input, which already completes a negated term, adds one
to every centre, so a middle that falls between two codes takes the later
one. Counting the run of clean codes of the sweep in four bits instead of an
eight-bit shift register pays for it. At ss_cold the edges of pin 3 summed
to an even number, so its code stayed 47, but the other pins moved and the
Vref search took code 30 in place of 31. The transistor centre moved from
+5.37 ps to +6.35 ps at the same deskew code while the model's stayed at
+1.46 ps.

### 3.2 Middle in time across the bit-6 carry

The noise-free decisions of pin 3 were swept over the deskew codes in the
model with a development script that the project does not carry
(`margin.pin_waveform` and `model_eye` of `benches/lane.py` at each code, on
the parameter files of runs B0 and C2 at their trained driver and Vref
codes). Without compensation (Vref code 31) the eye is clean from code 24
to code 70 and its middle in time lies at code 47.6. With compensation
(Vref code 32) it is clean from code 33 to code 79, its middle in time lies
at code 57.4, and the model's centre lies +1.46 ps after the instant at
code 57 and -0.98 ps at code 58.

The rule of section 1 moved pin 3 from code 47 to code 48 without
compensation, and the Vref search took code 32. The transistor centre fell
to +2.44 ps, but the eye over 0.5 UI fell by 7.4 mV, and the model's by
9.7 mV to 70.13 mV. Run A3 at code 49 lost more (83.63 mV), so without
compensation the opening about the instant shrinks as the instant moves
later. With compensation the rule moved the code from 55 to 57, the
transistor centre from +7.81 ps to +3.42 ps and the eye over 0.5 UI from
86.49 mV to 103.89 mV. This rule is kept. The quarter of the narrowest 1100
eye, which bounds the second search and guards the PRBS sweep at code 0, is
now rounded down, which pays for the rule.

The other carries change the step less (codes 128 to 191 step about 5 %
less than codes 64 to 127, and codes 192 to 255 about 6 % more), and an
eye would need to reach about 17 codes past the bit-6 carry on both sides
before its middle in time lay one and a half codes up. Neither pin 3 eye
above comes near that, and a second step of one code at 18 codes did not fit
the cell limit (11,002 cells).

### 3.3 One code later

Centring every eye one code after the rule of section 1 put the
transistor centre at +0.98 ps both without and with compensation. It is not
kept. The one code stands in for the difference between the transistor
lane and the model, which the logic cannot see, and it places the instant
after the model's own centre (-3.42 and -0.98 ps). Without compensation it
lowered the eye over 0.5 UI to 83.63 mV on transistors and to 65.14 mV in
the model. Its adder also took the logic to 11,020 cells.

Balancing the error counts at equal offsets about the centre was not built.
It balances in codes, so with the edges of a noise-free eye it finds the
same middle code as the edges, and it needs an error counter for each pin,
which the 19 cells left under the limit cannot hold.

## 4. Remaining residual

At the same codes, the transistor eye centre lies 3.91 ps (B0), 4.89 ps
(A1), 4.39 ps (A2) and 4.40 ps (A3) after the model's without compensation,
and 1.46 ps (C0), 1.96 ps (C2) and 1.96 ps (C3) with it. In this bench the
logic trains on the model's decisions, so this part reaches the figure
whatever the logic does, and it changes with Vref on transistors (runs B0
and A1 share the deskew code) but not in the model. The line's step of 2.0
to 2.6 ps at ss_cold adds up to about 1.3 ps either way, because a code can
only be chosen whole.

The best figure of a kept logic is 3.42 ps with compensation (run C2) and
2.44 ps without (run A2). The design target of 2 ps at ss_cold is missed by
1.42 ps with compensation. Reaching it with this rule needs a model whose eye
timing against the slicer clocks agrees with the transistor lane within
about 0.7 ps at ss_cold.
