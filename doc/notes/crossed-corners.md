# Crossed corners of the block benches

The five corners of the sign-off pair slow transistors with slow passives
and the low supply, and fast transistors with fast passives and the high
supply. The specification's ranges (0.7 V within 5 %, -40 C to 125 C, and
passives whose spread is independent of the transistors) also allow the
crossed cases. Each block bench was therefore run once, outside CI, at four
crossings, by `benches/blocks/crossed.py`. The script passes each crossing
to the bench as `--at` overrides of the named corner's header and judges
the figures that the bench prints against the block budgets in its
`BUDGETS` table. Every figure in this note comes from schematic transistors.

deskew, ctle and slicer were not crossed in this pass, because their
netlists are being reworked. They need the `--at` option in their benches
and entries in the script's tables before they are crossed the same way.

## 1. Crossings

The two supply crossings are fixed. The table below gives them.

| Crossing | Transistors | VDD | Temperature | rscale / cscale |
|---|---|---|---|---|
| ss_cold_high | ss | 0.735 V | -40 C | 1.15 / 1.10 |
| ff_hot_low | ff | 0.665 V | 125 C | 0.85 / 0.90 |
| ss_fast_rc | ss | per block | per block | 0.85 / 0.90 |
| ff_slow_rc | ff | per block | per block | 1.15 / 1.10 |

For the two passive crossings the supply and temperature were chosen for
each block where its deciding figure is worst, as the next table gives.

| Block | ss_fast_rc | ff_slow_rc | Reason |
|---|---|---|---|
| serialiser | 0.665 V, -40 C | 0.735 V, -40 C | slowest gates for the capture window, fastest gates for hold and crowbar against the driver's largest resistors |
| driver | 0.665 V, 125 C | 0.665 V, 125 C | the weakest transistor against the smallest resistor sets the resistor share, and the largest resistors must still reach 208 ohm |
| zq_replica | 0.665 V, -40 C | 0.665 V, 125 C | slowest comparator against the smaller hold capacitors, and the highest code of the search |
| termination | 0.665 V, 125 C | 0.665 V, 125 C | the weakest switch against its resistor |
| vref_dac | 0.665 V, -40 C | 0.665 V, -40 C | least overdrive on the tree's pass gates at mid-rail, with the ladder and decoupling as RC |
| strobe_rx | 0.665 V, 125 C | 0.665 V, 125 C | ss_hot gives the longest delay of the named corners, and the low supply leaves least headroom under the loads |
| demux | 0.665 V, -40 C | 0.735 V, -40 C | slowest and fastest flip-flops |

No resistor or capacitor of the demux deck (demux and slicers) is scaled by
rscale or cscale, so its passive crossings equal ss_cold and ff_cold. Three
choices were checked at the other temperature with the final netlists. The
driver at ss, 0.665 V and -40 C with fast passives kept 87.3 % and 85.5 %
of its legs on the resistors, against 83.2 % and 82.3 % at 125 C. The
termination's switch share was 7.03 % against 8.74 %. strobe_rx at ff,
0.665 V and -40 C with slow passives had a worst delay of 26.3 ps against
30.2 ps, and at ss, 0.665 V and -40 C with fast passives 35.0 ps against
38.5 ps.

## 2. Budgets

The figures held are those of the block table in the architecture,
section 4, and the benches' own checks. Three of them needed a reading for
corners other than typical.

1. The driver's code range of 0.67 to 2.0 times 208 ohm is met at tt (0.673
   to 1.999). The range moves with rscale at every other corner, so the
   script holds the calibrated code inside 1 to 62 instead.
2. The vref_dac step of 0.635 % of VDD is held through its end taps, each
   within half a step of 0.30 and 0.70 VDD.
3. A strobe_rx offset sigma of 2 mV for a duty-cycle error sigma of 1.5 ps
   allows a duty shift of at most 0.75 ps/mV.

zq_replica prints the whole driver's resistance at the codes it found. That
figure is not held here, because the specification's row for it is judged
by the sign-off. At the four crossings it lay between 52.1 ohm and
53.2 ohm.

## 3. Results

The first pass found misses in four blocks. The table below gives them.

| Block | Crossing | First pass |
|---|---|---|
| serialiser | ss_fast_rc | sweep deck stopped at 10.68 ns, timestep too small, no figures |
| serialiser | ff_slow_rc | sweep deck stopped at 3.25 ns, timestep too small, no figures |
| driver | ss_fast_rc | resistor share 77.4 % (pull-up) and 75.7 % (pull-down), budget 80 % |
| termination | ss_fast_rc | pull-up switch 10.28 % of its leg, budget 10 % |
| strobe_rx | ff_slow_rc | delay 47.2 ps and duty cycle 36.6 % at 0.37 V input common mode, budget 40 ps |

Each was mended, and the mend is described in its own note: the serialiser
bench's source pairs, the driver's leg transistors and input NOR2, the
termination's switches and its bench's Newton limit, and a common-mode clamp
in the first stage of strobe_rx. Each mended block's bench was then rerun at
the named corners it had run at before: the driver, termination and
strobe_rx at all five, the serialiser at tt, ss_cold and ff_hot, and
zq_replica, which carries the driver's slice, at tt. Those notes compare the
figures with those of the committed netlists.

With the mends every budget held at every crossing. The table gives, for
each block, the figure nearest its budget.

| Block | Figure, budget | ss_cold_high | ff_hot_low | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|---|
| serialiser | crossing spread, at most 3 ps | held, 1.08 | held, 0.51 | held, 0.47 | held, 1.38 |
| serialiser | capture window, at least 400 ps | held, 480 | held, 480 | held, 480 | held, 480 |
| driver | resistor share (lower side), at least 80 % | held, 89.5 | held, 87.0 | held, 82.3 | held, 90.1 |
| zq_replica | chopped residual, within 0.5 code | held, 0 | held, 0 | held, 0 | held, 0 |
| termination | switch share, at most 10 % | held, 4.96 | held, 6.23 | held, 8.74 | held, 4.66 |
| vref_dac | ladder current, at most 50 uA | held, 27.1 | held, 33.3 | held, 33.1 | held, 24.5 |
| vref_dac | settling to 0.5 LSB, at most 300 ns | held, 157.7 | held, 100.4 | held, 150.3 | held, 128.8 |
| strobe_rx | worst delay, at most 40 ps | held, 32.7 | held, 29.1 | held, 38.5 | held, 30.2 |
| strobe_rx | duty shift, at most 0.75 ps/mV | held, 0.671 | held, 0.673 | held, 0.682 | held, 0.671 |
| demux | setup before rx_clk2, at least 150 ps | held, 250.5 | held, 249.2 | held, 249.0 | held, 250.4 |

The serialiser compared 131 PRBS7 bits at each crossing with no error, and
the demux 31 groups of four bits. Its capture window reads 480 ps at every
run because the sweep's offsets end there.

## 4. Runs

The crossings were run with `PYTHONPATH=. python3 benches/blocks/crossed.py
--jobs 2 --workdir DIR`, two benches at a time, each with one ngspice at one
thread. The table gives the CPU time that the script took from the
operating system for each set of runs.

| Runs | Bench runs | CPU time |
|---|---|---|
| First pass, seven blocks at four crossings | 28 | 58.9 min |
| Figures of section 3 (first pass for vref_dac and demux, reruns for the rest) | 28 | 63.4 min |
| Reruns at the named corners after the mends | 19 | 33.2 min |

The serialiser bench is the longest at about 7 CPU minutes a run, then
zq_replica at about 3.5 and the demux at about 2.5.

zq_replica and the demux hold the slicer, and they ran with the slicer
netlist as it stood before its rework. Both must be crossed again with the
reworked slicer. The lane's figures in the README came from the blocks
before these mends and do not include them.
