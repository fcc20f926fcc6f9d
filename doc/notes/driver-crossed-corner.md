# Driver resistor share with slow transistors and fast resistors

The driver bench at ss transistors, 0.665 V and 125 C with the resistors at
0.85 and the capacitors at 0.90 of nominal (`benches/blocks/crossed.py`,
case ss_fast_rc, schematic transistors) calibrated at pull-up code 29 and
pull-down code 28. Every other budget held, but the resistor kept only
77.4 % of each pull-up leg and 75.7 % of each pull-down leg, against the
80 % that bounds the output-level error. The named corners pair slow
transistors with slow resistors, so ss_hot, the nearest of them, showed
82.4 % and 81.0 %.

The transistor's share grows as the transistor weakens and as the resistor
in series with it shrinks, so this crossing is the worst case. A run at ss,
0.665 V and -40 C with the same resistors kept 87.3 % and 85.5 % after the
change below, against 83.2 % and 82.3 % at 125 C.

## 1. Change

The pull-up transistors now have 1.375 times their fins (176 in the fixed
leg and leg 5, down to 7 in the least significant leg) and the pull-down
transistors 1.4 times (112 down to 4). Each resistor was raised by what its
transistor lost at tt, so every leg keeps its total and the code that meets
208 ohm at tt is still 32. The pre-driver gates of the legs were widened in
the same ratio, which keeps their edges near 15 ps.

The two input gates drive the larger leg gates. The NOR2 on pu_n has 20
PMOS fins a slice in place of 16, because with 16 the rising pad crossings
fell 0.4 ps later against the falling ones, and the serialiser bench at tt
gave a crossing spread of 1.94 ps against 1.56 ps with the committed driver.
With 20 fins it gave 0.90 ps. The NAND2 on pd is unchanged.
The load on pu_n grows by 16 PMOS fins, and the driver's delay by 1 ps to
3 ps.

## 2. Figures

The table gives the figures of the driver bench (schematic transistors)
before and after the change. The before runs are the committed driver, the
after runs are `benches/blocks/crossed.py` with the changed netlist.

| Run | Codes up / down | Share up / down (%) | Step up / down (%) | Delay rise / fall (ps) | Dead time rise / fall (ps) |
|---|---|---|---|---|---|
| ss_fast_rc, before | 29 / 28 | 77.4 / 75.7 | 1.76 / 1.82 | 27.0 / 27.6 | 8.5 / -1.2 |
| ss_fast_rc, after  | 27 / 27 | 83.2 / 82.3 | 1.81 / 1.81 | 28.5 / 30.1 | 8.3 / -2.2 |
| tt, before         | 32 / 32 | 86.5 / 84.0 | 1.67 / 1.67 | 21.9 / 21.6 | 5.1 / -1.0 |
| tt, after          | 32 / 32 | 90.2 / 88.6 | 1.67 / 1.67 | 22.9 / 23.7 | 5.0 / -1.6 |
| ss_hot, before     | 45 / 44 | 82.4 / 81.0 | 1.36 / 1.40 | 27.1 / 27.6 | 8.8 / -1.0 |
| ss_hot, after      | 44 / 44 | 87.1 / 86.4 | 1.40 / 1.40 | 28.5 / 30.1 | 8.6 / -1.8 |
| ss_cold, before    | 41 / 41 | 86.7 / 84.4 | 1.45 / 1.45 | 24.5 / 24.0 | 4.9 / -1.4 |
| ss_cold, after     | 41 / 41 | 90.4 / 88.9 | 1.45 / 1.45 | 25.7 / 26.2 | 4.4 / -2.2 |
| ff_cold, before    | 21 / 21 | 88.6 / 85.5 | 2.05 / 2.05 | 18.1 / 17.9 | 3.3 / -1.0 |
| ff_cold, after     | 21 / 22 | 91.8 / 89.7 | 2.05 / 2.00 | 19.1 / 19.7 | 3.2 / -1.4 |
| ff_hot, before     | 23 / 23 | 85.8 / 82.6 | 1.96 / 1.96 | 20.1 / 20.6 | 6.1 / -0.7 |
| ff_hot, after      | 23 / 23 | 89.7 / 87.6 | 1.96 / 1.97 | 21.1 / 22.7 | 6.2 / -1.1 |

The code range at tt is still 0.673 to 1.999 times 208 ohm, and the supply
current of the transient deck, which the legs dominate, moved by less than
0.3 %. The pre-driver draws more. In the serialiser bench's PRBS deck the
driver supply rose from 1.88 mA to 2.04 mA at tt, about 14 fJ a bit. The
falling pad edge is up to 1.4 ps slower (13.2 ps at ff_hot), and the two
fixed legs now overlap for up to 2.2 ps on a falling pad when pu_n and pd
switch together. Behind the serialiser, whose windows keep both outputs off
for a while at every transition, the fixed legs' gates kept at least 142 mV
of crowbar margin at every corner and crossing that the serialiser bench
ran (the serialiser note on crossed corners has the figures). zq_replica
carries the changed slice through its generated copies.
