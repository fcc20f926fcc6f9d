# Lane simulation cost

The transistor lane is one ngspice transient of 1,392 BSIM-CMG transistors (OSDI), the two fitted channels and the bench generators. At tt it runs 20.3 ns, of which 160 bit times follow the start of the clocks, with a 2.25 ps step ceiling. The other corners keep 2 ps, and ff_cold 1.5 ps (the note on the lane at ff_cold). The deck factors the matrix with KLU, saves only the probed vectors and drives the clocks and data from B sources of time, which set no breakpoints. Its CPU time is printed as the figure `lane_cpu_minutes` and, a bit time, as `lane_cpu_seconds_per_bit` on stderr. The time points, Newton iterations and device load time of ngspice follow as `lane_solver` on stderr.

The architecture (section 10) asks for at most 3 CPU s a bit. Every run in this note is on schematic transistors and took one core of the shared 8-core machine, whose load average is given with each run. That load includes the run itself.

## Three attempts

| Attempt | Change | Run | Load | Lane CPU s | CPU s a bit |
|---|---|---|---|---|---|
| 1 | KLU, probes saved, step ceiling by corner | lane bench at tt under `signoff sim`, former cells (the note on the model bench and lane bench, section 6) | not logged | 944 | 5.9 |
| 2 | serialiser, demux and vref_dac redrawn with fewer transistors | lane deck at tt, codes 32/32/32/76, former and redrawn cells one after the other | loaded, not logged | 914 and 644 | 5.71 and 4.02 |
| 3 | bench generators without breakpoints, vntol and abstol, 2.25 ps ceiling at tt | run 4 below, `python3 benches/lane.py --bench lane --corner tt` | 3.1 to 4.4 | 521 | 3.26 |

The first attempt changed the solver and the saved vectors, and the device load stayed nine tenths of the run. The second cut the lane from 2,140 to 1,392 transistors in the decks of its two runs, and the CPU time fell by 30 %. The third cuts the time points and the Newton iterations, as below.

The CPU time of one deck varies by more than the changes compared here. The device load of a Newton iteration of the same deck ranged from 9.8 to 13.6 ms over the runs of this note, at load averages of 2 to 8 and not in their order. The committed deck took 581 CPU s in one run and 672 in the next (runs 1 and 1a). The time points and Newton iterations do not depend on the machine, so they carry the comparisons.

## Where the time goes

Unless a run states its own codes, each run below is the lane at tt with pull-up and pull-down codes 32, Vref code 32 and deskew code 78, as the training of run 1 set them.

### By block

ngspice evaluates every OSDI instance at every Newton iteration, whether its terminals moved or not, so each block takes the device load in proportion to its transistors. The device load was 91 % of the run in runs 2 to 4 of the third attempt.

| Block | Instances | Transistors | Share of the device load |
|---|---|---|---|
| driver (DQ, two neighbours, strobe pair) | 5 | 460 | 33.0 % |
| serialiser (DQ and the two strobe copies) | 3 | 330 | 23.7 % |
| deskew | 1 | 182 | 13.1 % |
| vref_dac | 1 | 138 | 9.9 % |
| demux | 1 | 98 | 7.0 % |
| slicer, strobe_rx, termination, ctle | 2, 1, 5, 1 | 138 | 9.9 % |
| bench buffers and gates | 14 | 46 | 3.3 % |

The quiet neighbour drivers and the static code gates cost as much as the switching ones. `.option bypass=1` changed nothing on a 1.8 ns window (922 time points and 3,522 Newton iterations with and without it), as expected from ngspice's OSDI load, which has no bypass.

### By step

The committed lane at tt (runs 1 and 1a of the table below) took 11,052 time points where a 2 ps ceiling alone needs 10,150. Of the steps in the waveform of run 1, 9,582 were at the ceiling. The clock pulses and data pwl sources set 326 breakpoints, and ngspice cuts the step tenfold and the integration order to one after each of them, which took 1,132 short steps. Another 336 steps were shorter than the ceiling. Each time point took 4.07 Newton iterations (run 1a).

## Third attempt

Runs 1 to 3 compare the committed lane with the kept deck at the same codes. Run 1 is the whole bench as committed, and run 1a the same deck again with ngspice's `rusage` report added, which gives the same waveform. The decks of runs 2 and 3 were written by `benches/lane.py` and run at the codes of run 1 outside the bench, so that no training could move the codes between them. Run 4 is the whole bench with the kept deck. Its characterisation and training ran on the tree as it stood then, with changes to both from other work, and set Vref code 31 and deskew code 79, so its eye is not compared with the others.

| Run | Deck | Time points | Newton iterations | Lane CPU s (a bit) | Load |
|---|---|---|---|---|---|
| 1 | committed, 2 ps | 11,052 | not printed | 581 (3.63) | 4.7 to 7.4 |
| 1a | deck of run 1 again, with ngspice's report | 11,052 | 44,949 | 672 (4.20) | 2.0 to 3.2 |
| 2 | B-source generators, vntol and abstol, 2 ps | 10,172 | 41,242 | 596 (3.72) | 3.6 to 4.3 |
| 3 | as run 2, 2.25 ps | 9,044 | 37,585 | 477 (2.98) | 3.8 to 4.9 |
| 4 | as run 3, whole bench with its own training | 9,044 | 37,641 | 521 (3.26) | 3.1 to 4.4 |

| Run | Bit errors, bits compared | Eye over 0.5 UI (mV) | Eye height (mV) | Eye width (UI) | Eye centre after the instant (ps) | Energy (pJ/bit) |
|---|---|---|---|---|---|---|
| 1 | 0, 140 | 107.40 | 175.66 | 0.8828 | 8.30 | 1.0419 |
| 2 | 0, 140 | 106.98 | 176.05 | 0.8828 | 8.30 | 1.0418 |
| 3 | 0, 140 | 105.74 | 175.73 | 0.8906 | 7.81 | 1.0419 |
| 4 | 0, 140 | 97.98 | 174.91 | 0.9063 | 5.86 | 1.0409 |

Against run 1, run 2 moved the eye over 0.5 UI by -0.39 % and the height by +0.22 %, with the same width. Run 3 moved them by -1.55 %, +0.04 % and +0.88 %, one step of the width's 1/128 UI grid. Both are within the 2 % that a change may move the eye.

The candidates were first compared on a 6.8 ns window of the same lane (13 words, 32 bits compared).

| Deck on the 6.8 ns window | Time points | Newton iterations | Iterations a point | Eye over 0.5 UI (mV) | Eye height (mV) | Eye width (UI) |
|---|---|---|---|---|---|---|
| committed, 2 ps | 3,708 | 14,873 | 4.01 | 111.69 | 182.49 | 0.8906 |
| B-source generators, 2 ps | 3,422 | 13,935 | 4.07 | 111.28 | 182.95 | 0.8906 |
| as above, vntol 1e-5, abstol 1e-10 | 3,422 | 13,648 | 3.99 | 111.29 | 182.95 | 0.8906 |
| B-source generators, 2.25 ps | 3,044 | 12,673 | 4.16 | 110.34 | 180.95 | 0.8984 |
| B-source generators, 2.5 ps | 2,742 | 11,679 | 4.26 | 108.33 | 182.56 | 0.8906 |

The B sources give the same trapezoids as the pulse and pwl sources and bring the time points to the ceiling's own count. The looser vntol (10 µV) and abstol (100 pA) save 2 % of the iterations and moved no figure by more than 0.01 mV. A coarser ceiling saves less than its time points, because each step then needs more iterations. At 2.5 ps the eye over 0.5 UI read 3 % lower, so 2.25 ps is the coarsest ceiling kept. A finer step reads a wider eye (the step ceiling table of the first attempt below), so the tt eye now errs a little further on the safe side. The eye row of the limits is read at the slow corners, which keep 2 ps.

The start-up, where coarser ceilings stalled before, ran through the first 1.8 ns with the B-source generators in every run below. Each had pull-up and pull-down codes 32 and Vref code 32 unless given. The Vref node started at the level of code 32 from the parameter file of tt, ff_cold or ss_cold, whichever is nearest to the corner.

| Corner | Ceiling | Deskew codes | Runs | Stalled |
|---|---|---|---|---|
| tt | 2.25 ps | 0, 64, 128, 192, 255 | 5 | 0 |
| ff_cold | 1.5 ps | 84, with pull-up and pull-down codes 22 | 1 | 0 |
| ff_hot | 2 ps | 84, with pull-up and pull-down codes 22 | 1 | 0 |
| ss_cold, ss_hot | 2 ps | 100 | 2 | 0 |

The other candidates gave nothing.

| Candidate | Finding |
|---|---|
| device bypass | no change in time points or iterations, as above |
| trtol and the integration method | 99.7 % of the steps of run 2 were at the ceiling, so trtol has nothing to act on, and gear moved the eye by 2.6 % in the first attempt (the note on the lane at ff_cold) |
| idle bit times before the compared window | bits count from 3.10 ns, 22 bit times after the clocks start, because flight, strobe path and demux set the first right bit (the note on the model bench and lane bench, section 5). Fewer words would save CPU time a run but not a bit, and at ss_cold about 132 bits are compared (the same note) against the 127 needed |
| the deskew line's share | 13 % of the device load, evaluated at every iteration whatever its code |
| probes | not varied, because the first attempt already cut the saves to the 23 probed vectors |

## Figure for the README

The README should state run 4. At tt the transistor lane took 521 CPU s for 160 bit times, 3.26 CPU s a bit, on one core of this machine at a load average of 3.1 to 4.4, with 9,044 time points and 37,641 Newton iterations. Against the committed deck (run 1a) that is 18 % fewer time points and 16 % fewer Newton iterations.

The 3 CPU s a bit of the architecture is at the edge of reach and was not met by the bench. The same deck at the codes of run 1 took 2.98 CPU s a bit (run 3), with the same time points and 0.15 % fewer iterations. The difference lies in the machine, 11.5 against 12.6 ms of device load a Newton iteration. The lane needs about 235 iterations a bit time at tt, so it meets 3 CPU s a bit only where an iteration costs at most about 11.6 ms of device load. The time points are now set by the ceiling alone, the next ceiling tried (2.5 ps) moved the eye over 0.5 UI by 3 % on the window, and the device load is 91 % of the run. Further savings must come from fewer transistors or a cheaper device evaluation.

## First attempt in detail

At the first attempt the lane held 2,156 BSIM-CMG transistors and 5,979 equations, and ran 20.8 ns, 164 bit times, at tt with a 2 ps step ceiling. All runs in this section are the lane deck of `benches/lane.py` on schematic transistors of the cells committed then, at tt with codes pu 32, pd 31, Vref 32 and deskew 35. They ran at a load average of 4 to 9. `perf stat -e instructions` is not supported on this machine, so counts of time points and Newton iterations carry the comparisons.

### Whole run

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

KLU halves the matrix time and changes no figure. The two whole runs ran at different machine loads, so the saving shows better side by side: run together on the 6.8 ns window of the part decks below, the deck took 377 CPU s with Sparse 1.3 and all vectors and 347 CPU s with KLU and the probes only, 8 % less, with the same time points and figures. The device load is nine tenths of the run and did not change, so the aim of 3 CPU s a bit was not reached then.

A `perf record` sampling of 1.5 ns of the same deck puts 62 % of the time in the compiled BSIM-CMG model (51 % evaluating, 11 % stamping its matrix entries) and 19 % in the math library it calls, mostly `log`, `pow` and `exp`. ngspice itself, with the KLU solve, takes 17 %.

### By block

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

### By step

The time points are set by the step ceiling and the corners of the bench sources, not by the truncation error. Every setting that kept the 2 ps ceiling took 3,708 points on the 6.8 ns window, gear as well as the trapezoidal rule, where an even 2 ps grid would take 3,400. The run needs about 3.9 Newton iterations a point, and looser tolerances (`abstol=1e-9`, `vntol=1e-5`) saved only 1.8 % of them.

Ceilings of 3 and 5 ps stalled the start-up at tt (the note on the lane at ff_cold), and the eye over 0.5 UI already depends on the step, as the runs of the 6.8 ns window with KLU show.

| Step ceiling | Time points | Newton iterations | Eye over 0.5 UI (mV) | Eye height (mV) | Eye width (UI) |
|---|---|---|---|---|---|
| 1 ps | 7,133 | 25,427 | 92.31 | 177.78 | 0.9375 |
| 1.5 ps | 4,850 | 18,210 | 91.45 | 177.78 | 0.9375 |
| 2 ps | 3,708 | 14,518 | 90.53 | 177.69 | 0.9297 |
| 2.5 ps | 3,054 | 12,604 | 89.14 | 177.80 | 0.9375 |

At 2 ps the eye over 0.5 UI reads 2 % narrower than at 1 ps, so the lane's figure errs on the safe side.

## Earlier changes

The five drivers place one `driver_slice` scaled by four, because the four slices are driven together, and an OSDI instance with `nfin` times four gives the same operating point as four instances, while `m` on a subcircuit instance is not passed to OSDI devices. The lane starts with `uic` from a 50 ps ramp of every supply and static level, with the Vref node charged to its code's level, because the operating point of the whole lane fails in the latches. The Vref table is one vref_dac with its code sources altered between 64 operating points. These came from trial runs whose decks were not kept.
