# Lane simulation cost

The transistor lane is one ngspice transient of 2,156 BSIM-CMG transistors (OSDI), the two fitted channels and the bench sources, 5,979 equations in all. At tt it runs 20.8 ns, 164 bit times, with a 2 ps step ceiling. It factors the matrix with KLU and saves only the probed vectors, as compared below. Its CPU time is printed as the figure `lane_cpu_minutes` and, a bit, as `lane_cpu_seconds_per_bit` on stderr.

All runs in this note are the lane deck of `benches/lane.py` on schematic transistors of the committed cells, at tt with codes pu 32, pd 31, Vref 32 and deskew 35. They ran on the shared 8-core machine at a load average of 4 to 9, so CPU seconds read higher than on an idle machine and vary by about 10 % between runs. `perf stat -e instructions` is not supported on this machine, so counts of time points and Newton iterations carry the comparisons.

## Whole run

| Quantity | Sparse 1.3, all vectors saved | KLU, probes saved |
|---|---|---|
| Time points (rejected) | 11,324 (0) | 11,324 (0) |
| Newton iterations | 45,108 | 45,126 |
| Device load time (s) | 944 | 970 |
| Matrix factor and solve time (s) | 115 | 53 |
| Truncation error time (s) | 24 | 29 |
| CPU time (s), per bit time | 1,047, 6.39 | 1,067, 6.50 |
| Peak memory of ngspice | 560 MB | 50 MB |
| Bit errors, bits compared | 0, 144 | 0, 144 |
| Eye over 0.5 UI, height, width | 78.38 mV, 174.72 mV, 0.8750 UI | 78.38 mV, 174.72 mV, 0.8750 UI |

KLU halves the matrix time and changes no figure. The two whole runs ran at different machine loads, so the saving shows better side by side: run together on the 6.8 ns window of the part decks below, the deck took 377 CPU s with Sparse 1.3 and all vectors and 347 CPU s with KLU and the probes only, 8 % less, with the same time points and figures. The device load is nine tenths of the run and did not change, so the aim of 3 CPU s a bit was not reached.

A `perf record` sampling of 1.5 ns of the same deck puts 62 % of the time in the compiled BSIM-CMG model (51 % evaluating, 11 % stamping its matrix entries) and 19 % in the math library it calls, mostly `log`, `pow` and `exp`. ngspice itself, with the KLU solve, takes 17 %.

## By block

The part decks below hold the same bench sources as the lane over 6.8 ns, so ngspice took the same 3,708 time points in each. The transmit deck ends the channels in 28 ohm resistors, and the receive deck has quiet pads.

| Deck | Transistors | Newton iterations | Device load (s) | Load per iteration (ms) |
|---|---|---|---|---|
| Whole lane | 2,156 | 14,531 | 350 | 24.1 |
| Serialisers, drivers, pads and channels | 1,360 | 13,656 | 170 | 12.5 |
| Terminations, vref_dac, CTLE, deskew, slicers, demux, strobe_rx | 796 | 9,290 | 72 | 7.7 |
| DQ channel alone, pulse deck of its test (20 ns at 1 ps) | 0 | 40,038 | 0.9 | 0.023 |

Each transistor evaluation costs about 9 to 11 µs, whatever its block, so the blocks share the device load as their transistor counts. The two channels take about 0.15 % of it.

| Block | Instances | Transistors | Share |
|---|---|---|---|
| serialiser (DQ and the two strobe copies) | 3 | 864 | 40 % |
| driver (DQ, two neighbours, strobe pair) | 5 | 460 | 21 % |
| vref_dac | 1 | 276 | 13 % |
| deskew | 1 | 214 | 10 % |
| demux | 1 | 174 | 8 % |
| slicer, strobe_rx, termination, ctle | 2, 1, 5, 1 | 122 | 6 % |
| bench buffers and gates | 14 | 46 | 2 % |

## By step

The time points are set by the step ceiling and the corners of the bench sources, not by the truncation error. Every setting that kept the 2 ps ceiling took 3,708 points on the 6.8 ns window, gear as well as the trapezoidal rule, where an even 2 ps grid would take 3,400. The run needs about 3.9 Newton iterations a point, and looser tolerances (`abstol=1e-9`, `vntol=1e-5`) saved only 1.8 % of them.

The ceiling cannot rise. Ceilings of 3 and 5 ps stall the start-up at tt (the note on the lane at ff_cold), and the eye over 0.5 UI already depends on the step, as the runs of the 6.8 ns window with KLU show.

| Step ceiling | Time points | Newton iterations | Eye over 0.5 UI (mV) | Eye height (mV) | Eye width (UI) |
|---|---|---|---|---|---|
| 1 ps | 7,133 | 25,427 | 92.31 | 177.78 | 0.9375 |
| 1.5 ps | 4,850 | 18,210 | 91.45 | 177.78 | 0.9375 |
| 2 ps | 3,708 | 14,518 | 90.53 | 177.69 | 0.9297 |
| 2.5 ps | 3,054 | 12,604 | 89.14 | 177.80 | 0.9375 |

At 2 ps the eye over 0.5 UI reads 2 % narrower than at 1 ps, so the lane's figure errs on the safe side.

## Earlier changes

The five drivers place one `driver_slice` scaled by four, because the four slices are driven together, and an OSDI instance with `nfin` times four gives the same operating point as four instances, while `m` on a subcircuit instance is not passed to OSDI devices. The lane starts with `uic` from a 50 ps ramp of every supply and static level, with the Vref node charged to its code's level, because the operating point of the whole lane fails in the latches. The Vref table is one vref_dac with its code sources altered between 64 operating points. These came from trial runs whose decks were not kept.
