# Serialiser bench stops at two crossed corners

The first pass of `benches/blocks/crossed.py` (schematic transistors) ran
the serialiser bench through at ss_cold_high and ff_hot_low, but its sweep
deck stopped at the two passive crossings. At ss transistors with fast
passives (ss_cold with rscale 0.85 and cscale 0.90) ngspice stopped at
10.68 ns with "timestep too small" at the branch of the ck270 source. At ff
with slow passives (ff_cold with rscale 1.15 and cscale 1.10) it stopped at
3.25 ns at node c0_m, between the two inverters of the ck0 bench pair. The
PRBS deck at both crossings ran through. Only the driver's resistors differ
from ss_cold and ff_cold, where the same deck runs, so the stop is numerical
and lies in the bench, as in the vref_dac bench, where the kit's gate
current stopped the solver at the output of a bench inverter driven hard by
an ideal source.

Development runs of the two saved decks gave the results below.

| Change to the sweep deck | ss_fast_rc | ff_slow_rc |
|---|---|---|
| none (2 ps step ceiling) | stops at 10.68 ns | stops at 3.25 ns |
| 1 ps step ceiling | runs | stops at 7.91 ns |
| Gear integration | stops at 6.42 ns | runs |
| 200 ohm before each bench pair | runs | stops at 3.25 ns |
| 200 ohm and 0.15 fF on both nets of each pair | runs | runs |

The bench pairs now sit behind 200 ohm and carry a wire load on both of
their nets, which is also how the lane's bench buffers are built. The cause
inside the simulator was not found, and this change does not prove that the
deck cannot stop at another corner. The pass after the change ran all four
crossings through.

The driver was changed at the same time (the driver note on crossed corners
describes it), so the serialiser bench was rerun at the named corners it had
run at before. The table gives the figures of the committed bench and
driver, of the changed bench with the committed driver (tt only), and of
both changes.

| Run | Crossing spread (ps) | Rise minus fall (ps) | pu_n / pd margin (mV) | Leg gate margin (mV) | Window (ps) | Bit errors |
|---|---|---|---|---|---|---|
| tt, committed            | 1.44 | 1.07 | 154 | 217 | 480.5 | 0 of 131 |
| tt, bench changed        | 1.56 | 1.19 | 140 | 234 | 480.4 | 0 of 131 |
| tt, both changed         | 0.90 | 0.52 | 157 | 169 | 480.4 | 0 of 131 |
| ss_cold, committed       | 1.17 | 0.76 | 160 | 240 | 480.5 | 0 of 131 |
| ss_cold, both changed    | 0.68 | 0.29 | 162 | 202 | 480.4 | 0 of 131 |
| ff_hot, committed        | 1.29 | 0.91 | 139 | 204 | 480.7 | 0 of 131 |
| ff_hot, both changed     | 0.57 | 0.18 | 132 | 165 | 480.5 | 0 of 131 |
| ss_fast_rc, both changed | 0.47 | 0.07 | 162 | 206 | 480.4 | 0 of 131 |
| ff_slow_rc, both changed | 1.38 | 1.08 | 158 | 183 | 480.4 | 0 of 131 |

The window is the span of the error-free data offsets of the sweep, whose
offsets run from 0 ps to 490 ps, so 480 ps is as wide as it can read. The
driver's supply current in the PRBS deck rose from 1.88 mA to 2.04 mA at tt
with the larger pre-driver gates, about 14 fJ a bit.
