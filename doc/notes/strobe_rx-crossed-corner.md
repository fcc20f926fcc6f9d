# strobe_rx with fast transistors and slow resistors

The strobe_rx bench at ff transistors, 0.665 V and 125 C with the resistors
at 1.15 and the capacitors at 1.10 of nominal (`benches/blocks/crossed.py`,
case ff_slow_rc, schematic transistors) gave a delay of 47.2 ps and a duty
cycle of 36.6 % at 0.37 V input common mode, and 45.1 % at 0.35 V. The
budget is 40 ps. The same transistors with fast resistors (case ff_hot_low)
gave at most 32.5 ps.

A probe of the internal nodes in the same deck (a development run, not
kept) showed the cause in the first stage. Its tail is a triode switch, so
the pair current is set by the input common mode and the pair's threshold,
and at ff it is large. Through 345 ohm of load it pulled
the stage-one outputs to a mean of 0.25 V (0.22 V at 0.37 V input common
mode), with the low side at 0.12 V. The pair then ran in triode and did not
switch fully. Stage two, whose input is that common mode, was starved and
left its outputs at a mean of 0.45 V to 0.51 V, against 0.41 V at tt, so the
restore switched off centre.

In development runs of the bench, a lower load resistor (250 ohm) mended
the fast case but raised the delay at ss with fast resistors from 38.0 ps to
39.9 ps, because in this stage the drop across the load and the gain rise
together. The first stage now has a common-mode clamp instead. Two 4 kohm
resistors sense the stage-one common mode, and two PMOS of 32 fins from vdd
to the outputs are gated from that node. For the signal they are current
sources, and for the common mode they are a diode, which conducts only once
the common mode has fallen well below vdd. At tt they barely conduct. At the
failing case the stage-one common mode rose from 0.25 V to 0.31 V.

The table gives the strobe_rx bench (schematic transistors) before the
change, from the committed netlist, and after it, from
`benches/blocks/crossed.py`. Delays and duty cycles are for input common
modes of 0.33, 0.35 and 0.37 V.

| Run | Delay (ps) | Duty cycle (%) | Duty shift (ps/mV) | Supply (uA) |
|---|---|---|---|---|
| ff_slow_rc, before | 30.3 / 35.9 / 47.2 | 48.9 / 45.1 / 36.6 | 0.699 | 3154 |
| ff_slow_rc, after  | 27.9 / 28.2 / 30.2 | 50.4 / 49.8 / 48.8 | 0.671 | 3366 |
| ss_fast_rc, before | 38.0 / 37.7 / 38.0 | 49.8 / 49.4 / 48.9 | 0.682 | 2680 |
| ss_fast_rc, after  | 38.5 / 38.1 / 38.2 | 49.9 / 49.5 / 49.0 | 0.682 | 2695 |
| tt, before         | 28.6 / 27.4 / 28.0 | 51.1 / 50.3 / 49.6 | 0.670 | 2919 |
| tt, after          | 29.0 / 27.6 / 27.2 | 51.2 / 50.5 / 49.9 | 0.670 | 2957 |
| ss_hot, before     | 35.7 / 35.6 / 37.3 | 50.4 / 49.7 / 48.7 | 0.677 | 2441 |
| ss_hot, after      | 36.3 / 35.2 / 36.0 | 50.6 / 50.0 / 49.4 | 0.676 | 2483 |
| ss_cold, before    | 32.8 / 30.4 / 30.1 | 51.3 / 50.5 / 49.8 | 0.671 | 2194 |
| ss_cold, after     | 33.1 / 30.6 / 30.2 | 51.3 / 50.5 / 49.9 | 0.670 | 2203 |
| ff_cold, before    | 24.3 / 22.4 / 21.8 | 52.2 / 50.7 / 50.0 | 0.666 | 3578 |
| ff_cold, after     | 24.6 / 22.6 / 21.9 | 52.3 / 50.9 / 50.3 | 0.667 | 3619 |
| ff_hot, before     | 26.5 / 25.8 / 27.4 | 50.7 / 50.0 / 49.2 | 0.670 | 3947 |
| ff_hot, after      | 27.4 / 26.4 / 25.9 | 51.4 / 50.7 / 50.2 | 0.670 | 4082 |

The worst delay is now 38.5 ps, at ss with fast resistors, 1.5 ps inside
the budget. The clamp pair adds a current mismatch of its own at the
stage-one outputs wherever it conducts, mostly at ff. Its share of the
offset, against the 2 mV budget, must be counted by the mismatch bench when
that bench is built.
