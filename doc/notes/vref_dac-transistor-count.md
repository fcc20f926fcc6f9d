# vref_dac with single-device switches

## Design

The ladder is unchanged: 63 steps of 150 ohm between end resistors of 7087.5 ohm, so that tap 0 sits at 0.30 VDD, tap 63 at 0.70 VDD and the ladder draws about 30 uA at tt. The tree multiplexer keeps its six binary levels, with c0 choosing between neighbouring taps and c5 choosing the half at the output, and the 1 pF decoupling capacitor stays on vref.

Every switch of the tree is now one transistor in place of a transmission gate. Taps 0 to 31 lie at or below 0.497 VDD and pass through NMOS switches, and taps 32 to 63 lie at or above 0.503 VDD and pass through PMOS switches, so every switch has at least half the supply as gate drive. The last level has an NMOS from the lower half and a PMOS from the upper half, both gated by the complement of c5. The code pins are static register outputs and drive the true select lines themselves, so each bit needs one inverter for its complement. Level 1 switches have 4 fins and the five upper levels 8 fins, because few devices carry the settling path there.

The table gives the transistors of each part.

| Part | Before | After |
|---|---|---|
| Code buffers | 24 (two inverters a bit) | 12 (one inverter a bit) |
| Tree multiplexer | 252 (63 transmission gates) | 126 (63 pairs of single switches) |
| Total | 276 | 138 |

A single 4-fin NMOS passing 0.33 V with its gate at 0.665 V measured 4.8 kohm at ss and -40 C, and the matching PMOS 7.9 kohm (operating points of the transistor alone).

## Results

All figures are from `benches/blocks/vref_dac_bench.py` on schematic transistors, run by `benches/blocks/crossed.py` at the five corners and the four crossings of the crossed-corner note. "Before" is the netlist committed before this change, run from a copy of the tree, and "after" is the netlist described here. Both netlists put codes 0 and 63 within 0.001 % of VDD of 0.30 and 0.70 VDD, both read a step of 0.6349 % of VDD and were monotonic in every run, and the ladder current is the same within 0.1 uA. The table gives the worst settling time to 0.5 LSB of the four code steps and the largest end-point INL.

| Case | Settling, before (ns) | Settling, after (ns) | INL, before (LSB) | INL, after (LSB) | Ladder (uA) |
|---|---|---|---|---|---|
| tt           | 130.1 | 78.4  | 0.0057 | 0.0001 | 29.6 |
| ss_hot       | 199.0 | 120.9 | 0.0008 | 0.0007 | 24.6 |
| ss_cold      | 191.5 | 106.9 | 0.0003 | 0.0000 | 24.5 |
| ff_cold      | 82.7  | 51.2  | 0.0002 | 0.0001 | 36.6 |
| ff_hot       | 86.7  | 58.0  | 0.0003 | 0.0002 | 36.8 |
| ss_cold_high | 157.7 | 92.8  | 0.0003 | 0.0001 | 27.1 |
| ff_hot_low   | 100.4 | 63.8  | 0.0007 | 0.0006 | 33.3 |
| ss_fast_rc   | 150.2 | 80.3  | 0.0702 | 0.0001 | 33.1 |
| ff_slow_rc   | 128.8 | 79.6  | 0.0000 | 0.0001 | 24.5 |

Every budget of the block held in every run, and the worst settling time fell from 199 ns to 121 ns against 300 ns. The bench took 21 to 43 CPU s a run after the change, against 43 to 75 CPU s before. The lane's cost with the new cells is given in the note on the serialiser's transistor count.
