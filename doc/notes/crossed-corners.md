# Crossed corners of the block benches

The five corners of the sign-off pair slow transistors with slow passives
and the low supply, and fast transistors with fast passives and the high
supply. The specification's ranges (0.7 V within 5 %, -40 C to 125 C, and
passives whose spread is independent of the transistors) also allow the
crossed cases. Each block bench is therefore run, outside CI, at four
crossings by `benches/blocks/crossed.py`. The script passes each crossing
to the bench as `--at` overrides of the named corner's header and judges
the figures that the bench prints against the block budgets in its
`BUDGETS` table. The CTLE is crossed in its loaded bench,
`benches/blocks/ctle_load_bench.py`. Every figure in this note comes from
schematic transistors.

The ten blocks were crossed in three sets of runs. The first pass crossed
serialiser, driver, zq_replica, termination, vref_dac, strobe_rx and demux.
The serialiser, demux and vref_dac were then redrawn with fewer
transistors and crossed again with their new netlists. The second pass
crossed the CTLE, the slicer and the 256-code deskew line for the first
time, and zq_replica again, because its copy of the slicer had changed.

The driver, termination and strobe_rx were not crossed again. Their netlist
files are the same, byte for byte, as those of the first pass's final runs,
and each of their benches loads no other cell. The demux bench holds the
slicer, and its redrawn run already used the current slicer.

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
| ctle | 0.665 V, -40 C | 0.735 V, 125 C | the largest kickback found at each process, with the low supply at ss as the CTLE's stated headroom case and the high supply at ff swinging the slicer clocks furthest |
| slicer | 0.665 V, -40 C | 0.665 V, 125 C | the slowest regeneration at each process, at the low supply |
| deskew | 0.665 V, 125 C | 0.735 V, -40 C | ss_hot gave the largest step of the named corners, and ff_cold the shortest range and the smallest step |

No resistor or capacitor of the demux deck (demux and slicers) is scaled by
rscale or cscale, so its passive crossings equal ss_cold and ff_cold.

Some choices were checked at the other temperature. The driver at ss,
0.665 V and -40 C with fast passives kept 87.3 % and 85.5 % of its legs on
the resistors, against 83.2 % and 82.3 % at 125 C. The termination's switch
share was 7.03 % against 8.74 %. strobe_rx at ff, 0.665 V and -40 C with
slow passives had a worst delay of 26.3 ps against 30.2 ps, and at ss,
0.665 V and -40 C with fast passives 35.0 ps against 38.5 ps. The slicer's
ff_slow_rc was first run at -40 C, where it resolved 2 mV in at most
27.4 ps, against 28.3 ps at 125 C, so the table now takes 125 C. At ss with
fast passives it needed 37.9 ps at 125 C against 38.1 ps at -40 C. The
CTLE's ff_slow_rc was first run at -40 C, because ff_cold gave the largest
kickback of the named corners, and it missed there. After the mend it
kicked 8.42 mV at -40 C against 9.78 mV at 125 C, so the table now takes
125 C. At ss with fast passives the mended CTLE kicked 3.53 mV at 125 C
against 4.81 mV at -40 C. The deskew line at ss, 0.665 V and -40 C with
fast passives had a largest step of 2.56 ps, against 2.84 ps at 125 C, and
at ff, 0.735 V and 125 C with slow passives a range of 385.2 ps and a
smallest step of 1.03 ps, against 338.9 ps and 0.74 ps at -40 C.

## 2. Budgets

The figures held are those of the block table in the architecture,
section 4, and the benches' own checks. Several of them needed a reading
for corners other than typical.

1. The driver's code range of 0.67 to 2.0 times 208 ohm is met at tt (0.673
   to 1.999). The range moves with rscale at every other corner, so the
   script holds the calibrated code inside 1 to 62 instead.
2. The vref_dac step of 0.635 % of VDD is held through its end taps, each
   within half a step of 0.30 and 0.70 VDD.
3. A strobe_rx offset sigma of 2 mV for a duty-cycle error sigma of 1.5 ps
   allows a duty shift of at most 0.75 ps/mV.
4. The slicer's kickback budget of 10 mV is held at each sampling instant
   in the CTLE load bench, with both slicers clocked, together with no
   decision error. The CTLE's peaking of about 5 dB has no tolerance and is
   not held. It lay between 3.86 dB and 5.94 dB at the crossings, against
   3.86 dB to 5.73 dB at the named corners.
5. The slicer's 2 mV must resolve within 60 ps at both input common modes
   of its bench, 0.55 V and vdd/2, with no sign error. The architecture
   states it at ss_cold, and the script holds it at every crossing.
6. The deskew line is held to a step of at most 3.5 ps, a range of at least
   250 ps, no negative step and an even/odd skew of at most 3 ps, with no
   lost edge and no partial pulse. The architecture states the step at ss
   and the range at ff_cold, and the script holds both at every crossing.
   The crossings ran with every wire load at its estimate (wire 1).

zq_replica prints the whole driver's resistance at the codes it found. That
figure is not held here, because the specification's row for it is judged
by the sign-off. At the four crossings of the second pass it lay between
52.1 ohm and 53.2 ohm, as in the first.

## 3. Results

Over both passes five blocks missed at a crossing, in six cases. The
table gives them.

| Pass | Block | Crossing | Miss |
|---|---|---|---|
| First | serialiser | ss_fast_rc | sweep deck stopped at 10.68 ns, timestep too small, no figures |
| First | serialiser | ff_slow_rc | sweep deck stopped at 3.25 ns, timestep too small, no figures |
| First | driver | ss_fast_rc | resistor share 77.4 % (pull-up) and 75.7 % (pull-down), budget 80 % |
| First | termination | ss_fast_rc | pull-up switch 10.28 % of its leg, budget 10 % |
| First | strobe_rx | ff_slow_rc | delay 47.2 ps and duty cycle 36.6 % at 0.37 V input common mode, budget 40 ps |
| Second | ctle | ff_slow_rc | kickback 14.19 mV at -40 C and 13.00 mV at 125 C, budget 10 mV |

Each was mended, and the mend is described in its own note. The serialiser
bench got new source pairs, the driver larger leg transistors and input
NOR2, the termination larger switches and a higher Newton limit in its
bench, and strobe_rx a common-mode clamp in its first stage. The CTLE now
has part of its degeneration capacitance across the two sources
(`ctle-crossed-corner.md`). After each mend the block's bench was rerun at
the named corners it had run at before. The driver, termination and
strobe_rx ran at all five, the serialiser at tt, ss_cold and ff_hot, and
zq_replica, which carries the driver's slice, at tt. The CTLE's load bench
ran at all five and its unloaded bench at tt and ss_cold, as in the slicer
kickback note. Those notes compare the figures with those of the committed
netlists.

With the mends every budget held at every crossing. The table gives, for
each block, the figure nearest its budget. The runs are those of the first
pass after its mends (first), of the redrawn blocks (redrawn) and of the
second pass (second).

| Block | Figure, budget | Runs | ss_cold_high | ff_hot_low | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|---|---|
| serialiser | crossing spread, at most 3 ps | redrawn | held, 0.40 | held, 1.35 | held, 0.82 | held, 0.36 |
| serialiser | capture window, at least 400 ps | redrawn | held, 480.5 | held, 480.5 | held, 480.5 | held, 480.4 |
| driver | resistor share (lower side), at least 80 % | first | held, 89.5 | held, 87.0 | held, 82.3 | held, 90.1 |
| zq_replica | chopped residual, within 0.5 code | second | held, 0 | held, 0 | held, 0 | held, 0 |
| termination | switch share, at most 10 % | first | held, 4.96 | held, 6.23 | held, 8.74 | held, 4.66 |
| vref_dac | ladder current, at most 50 uA | redrawn | held, 27.1 | held, 33.2 | held, 33.1 | held, 24.5 |
| vref_dac | settling to 0.5 LSB, at most 300 ns | redrawn | held, 92.8 | held, 63.8 | held, 80.3 | held, 79.6 |
| strobe_rx | worst delay, at most 40 ps | first | held, 32.7 | held, 29.1 | held, 38.5 | held, 30.2 |
| strobe_rx | duty shift, at most 0.75 ps/mV | first | held, 0.671 | held, 0.673 | held, 0.682 | held, 0.671 |
| demux | setup before rx_clk2, at least 150 ps | redrawn | held, 249.3 | held, 248.3 | held, 247.9 | held, 249.4 |
| ctle | kickback, at most 10 mV | second | held, 5.97 | held, 5.25 | held, 4.81 | missed, 13.00, then held, 9.78 |
| slicer | 2 mV resolved, at most 60 ps | second | held, 31.0 | held, 28.2 | held, 38.1 | held, 28.3 |
| deskew | largest step, at most 3.5 ps | second | held, 2.79 | held, 1.74 | held, 2.84 | held, 1.80 |
| deskew | range, at least 250 ps | second | held, 550.5 | held, 351.3 | held, 577.2 | held, 338.9 |

The CTLE figures are those after its mend. Before it, the CTLE held at the
other three crossings with 6.65, 5.28 and 4.61 mV. Its 9.78 mV at
ff_slow_rc is 0.22 mV inside the budget, the least margin of any block at
any crossing (`ctle-crossed-corner.md`). Every CTLE run compared 71
decisions with no error, the serialiser compared 131 PRBS7 bits at each
crossing with no error, and the demux 31 groups of four bits. The
serialiser's capture window reads 480 ps at every run because the sweep's
offsets end there. The deskew line's smallest step was 0.74 ps at
ff_slow_rc and at least 1.02 ps elsewhere, its even/odd skew at most
0.65 ps, and no run lost an edge or passed a partial pulse.

## 4. Runs

The crossings were run with `PYTHONPATH=. python3 benches/blocks/crossed.py
--jobs 2 --workdir DIR`, two benches at a time, each with one ngspice at one
thread. The table gives the CPU time that the script, or for the
development runs the `time` command, took from the operating system for
each set of runs.

| Runs | Bench runs | CPU time |
|---|---|---|
| First pass, seven blocks at four crossings | 28 | 58.9 min |
| First pass, figures of section 3 (first runs for vref_dac and demux, reruns for the rest) | 28 | 63.4 min |
| First pass, reruns at the named corners after the mends | 19 | 33.2 min |
| Redrawn serialiser, demux and vref_dac at four crossings | 12 | 20.1 min |
| Second pass, zq_replica, ctle and slicer at four crossings | 12 | 25.3 min |
| Second pass, deskew at four crossings | 4 | 83.1 min |
| Second pass, development runs for the CTLE's cause and fix and the slicer's temperature | 6 | 14.7 min |
| Second pass, CTLE as committed at the five named corners | 5 | 13.8 min |
| Second pass, CTLE after its mend at the named corners and crossings (ff_slow_rc at -40 C), slicer at its new ff_slow_rc | 10 | 30.5 min |
| Second pass, CTLE at the other temperature, at its new ff_slow_rc before and after the mend, and two development runs there | 6 | 21.6 min |
| Second pass, unloaded CTLE bench before and after at tt and ss_cold | 4 | 0.2 min |
| Second pass, deskew at the other temperature of its passive crossings | 2 | 51.1 min |

The redrawn blocks' crossings were part of one set of 27 runs that also
covered the five named corners, 44.9 CPU minutes in all. The deskew bench
is the longest at 18 to 23 CPU minutes a run, and it ran its four crossings
two at a time. It has no shorter mode. At ss_fast_rc its sweep through all
256 codes under a running clock took 1338 s of the run's 1404 s, and the
probe, the step down across the carry into bit 7 and the input capacitance
the rest. The sweep is what measures the step, the range and the
monotonicity, so nothing could be dropped. The serialiser, zq_replica and
CTLE load benches take about 3 CPU minutes a run, and the slicer bench
under half a minute. The second pass took 240 CPU minutes in all.

## 5. Summary

Every miss of both passes came at a passive crossing and was mended, the
serialiser's in its bench's sources, the driver and the
termination with larger transistors, strobe_rx with a common-mode clamp and
the CTLE by splitting its degeneration capacitance across its two sources.
The lane's figures in the README come from the mended blocks.
