# Termination switch share with slow transistors and fast resistors

The termination bench at ss transistors, 0.665 V and 125 C with the
resistors at 0.85 of nominal (`benches/blocks/crossed.py`, case ss_fast_rc,
schematic transistors) found the pull-up switch at 10.28 % of its leg and
the pull-down switch at 9.62 %, against the 10 % budget. At ss_hot, where
the resistors are at 1.15, the same switches took 7.73 % and 7.23 %.

The switches are now wider, the PMOS from 560 to 660 units of four fins and
the NMOS from 400 to 440, and the leg resistors rise from 52.5 ohm to 53.0
ohm (pull-up) and 52.8 ohm (pull-down), so that each leg keeps its total at
tt. The enable buffer is static and drives the larger gates unchanged.

With the wider switches the bench's operating point at ss_cold took more
than the default 100 Newton iterations, and the gmin-stepping fallback
reported a singular matrix at a disabled copy, which the runner rejects.
The bench now allows 300 iterations (`.options itl1=300`), and Newton then
converges from the nodesets at every corner.

The table gives the termination bench (schematic transistors) before the
change, from the committed netlist, and after it, from
`benches/blocks/crossed.py`.

| Run | Thevenin (ohm) | Thevenin voltage (V) | Switch share up / down (%) | Leakage, off (uA) |
|---|---|---|---|---|
| ss_fast_rc, before | 24.83 | 0.3313 | 10.28 / 9.62 | 8.73 |
| ss_fast_rc, after  | 24.67 | 0.3319 | 8.73 / 8.74 | 10.50 |
| tt, before         | 27.90 | 0.3503 | 5.78 / 5.96 | 0.151 |
| tt, after          | 27.90 | 0.3503 | 4.89 / 5.41 | 0.189 |
| ss_hot, before     | 32.66 | 0.3316 | 7.73 / 7.23 | 8.73 |
| ss_hot, after      | 32.58 | 0.3319 | 6.55 / 6.56 | 10.50 |
| ss_cold, before    | 32.05 | 0.3327 | 5.69 / 5.79 | 0.0013 |
| ss_cold, after     | 32.04 | 0.3327 | 4.81 / 5.25 | 0.0014 |
| ff_cold, before    | 23.51 | 0.3685 | 4.80 / 5.32 | 0.0070 |
| ff_cold, after     | 23.53 | 0.3683 | 4.05 / 4.83 | 0.0075 |
| ff_hot, before     | 23.83 | 0.3684 | 6.09 / 6.53 | 13.2 |
| ff_hot, after      | 23.81 | 0.3683 | 5.15 / 5.93 | 16.1 |

The disabled termination leaks about 20 % more at 125 C through the wider
switches. No budget applies to that leakage, and it is about 0.2 % of the
enabled supply current.
