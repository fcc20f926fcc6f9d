# Deskew sign-off bench and its cost

The sign-off bench `benches/deskew_line.py` measures every code of the deskew line on both input edges and both outputs, with both slicers on the outputs and the demux clock inverter on ck_even. The line is driven through a copy of the strobe_rx output driver that carries the tree wire and the seven other lines of the byte. Each code is measured in one transient under the running 4 GHz clock. The codes are stepped in Gray order, so that each step switches the plates of one bit only. A step then disturbs only the nodes that carry those plates, and the measured edges of a code need to be clear of those nodes, not of the whole line, when the code changes. The next code's edges must reach them at least 250 ps after the change. The bench saves the line nodes on either side of each step and fails if a measured edge broke either rule. The transient runs with a step ceiling of 1.25 ps (section on CPU time).

After the sweep the code moves one step at a time across the carry into bit 7, and then jumps from 128 to 63, 20, 63, 255, 0 and 255 under the running clock. The edges of the sweep and the single steps must all arrive whole. The jumps are printed with their own edge counts and shortest phase and fail nothing, because the logic moves a code by one step a word clock while DQS runs.

## Agreement with the block bench

The sign-off bench, in the first of its 1 ps runs at ss_cold below, and `benches/blocks/deskew_bench.py` were run at ss_cold with wire 1 (schematic transistors, `python3 benches/deskew_line.py --corner ss_cold` and `python3 benches/blocks/deskew_bench.py --corner ss_cold`). The block bench steps the code upwards, waits 300 ps after each step at the line input and loads each output with a 48/28-fin inverter in place of the slicer. The table compares the figures of the two runs.

| Figure | Block bench | Sign-off bench |
|---|---|---|
| Largest step (ps) | 3.251 | 3.217 |
| Smallest step (ps) | 1.70 | 1.727 |
| Range, smallest of the four output edges (ps) | 636.1 | 636.10 |
| Delay at code 0, slowest output edge (ps) | 163.9 | 164.52 |

Code by code, the delays of the sign-off bench lie 0.55 to 0.78 ps later on even_rise and even_fall, 1.01 to 1.15 ps later on odd_rise and 0.05 to 0.22 ps earlier on odd_fall. Each offset is nearly constant over the codes, as expected from the different loads and input edge. The steps between adjacent codes agree within 0.11 ps (0.027 ps rms over the 1020 steps). A code held from rest and the same code reached by the sweep differed by at most 0.043 ps at codes 0 and 255 in every 1 ps run below, and by at most 0.071 ps in the 1.25 ps runs.

## Runs

The runs below are `python3 benches/deskew_line.py --corner CORNER [--wire 2]` on schematic transistors. The first table holds the runs with the earlier 1 ps step ceiling. The first ss_cold run at wire 1 used a schedule that took the delay to a node in proportion to its place in the line, and the slicer cell with its earlier 80-fin input pair. The other runs used the committed schedule and the 160-fin slicer, whose clock pin is unchanged. The two ss_cold runs at wire 1 agree within 0.094 ps at every code and within 0.092 ps on every step. The last ss_cold row repeats the second with the same deck and gave the same figures, with 534,752 Newton iterations.

| Corner | wire | Largest step (ps) | Smallest step (ps) | Range (ps) | Lost or added edges | Shortest phase, sweep / jumps (ps) | CPU minutes |
|---|---|---|---|---|---|---|---|
| ss_cold | 1 | 3.217 | 1.727 | 636.10 | 0 | 91.80 / 20.48 | 42.8, transient run twice |
| ss_cold | 1 | 3.224 | 1.681 | 636.10 | 0 | 89.68 / 20.49 | 23.7 |
| ss_cold | 2 | 3.289 | 1.697 | 617.75 | 0 | 93.88 / 24.75 | 24.2 |
| ff_cold | 1 | 1.440 | 0.579 | 273.90 | 0 | 99.65 / 32.15 | 21.9 |
| ff_cold | 2 | 1.769 | 0.685 | 264.32 | 0 | 98.72 / 35.99 | 25.1 |
| ss_hot | 1 | 3.624 | 1.490 | 712.46 | 0 | 93.83 / 12.13 | 27.3 |
| ss_hot | 2 | 3.748 | 1.947 | 691.31 | 0 | 89.37 / 22.72 | 23.9 |
| ss_cold | 1 | 3.224 | 1.681 | 636.10 | 0 | 89.68 / 20.49 | 18.97 |

No jump lost an edge, but the jumps shortened a clock phase at the outputs to 12.13 to 35.99 ps, against at least 89.37 ps in the sweep and the single steps.

The committed bench takes a 1.25 ps ceiling and `reltol=3e-3`, with the same schedule, and gave the runs below. The CPU time of one deck depends on the other work on the machine, so the table also gives the Newton iterations of the run's three transients and the device load time an iteration. The two ss_cold runs used the same deck and gave the same figures. The first of them and the ff_cold run at wire 1 shared the machine with other simulations.

| Corner | wire | Largest step (ps) | Smallest step (ps) | Range (ps) | Lost or added edges | Shortest phase, sweep / jumps (ps) | Newton iterations | Device load an iteration (ms) | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 1 | 3.245 | 1.646 | 635.86 | 0 | 89.67 / 20.54 | 431,211 | 2.66 | 21.00 |
| ss_cold | 1 | 3.245 | 1.646 | 635.86 | 0 | 89.67 / 20.54 | 431,211 | 1.57 | 12.56 |
| ff_cold | 1 | 1.471 | 0.621 | 273.54 | 0 | 99.65 / 32.30 | 406,270 | 2.59 | 19.16 |
| ss_hot | 2 | 3.744 | 1.947 | 691.10 | 0 | 89.37 / 22.85 | 432,670 | 1.50 | 12.00 |
| ff_cold | 2 | 1.861 | 0.605 | 264.03 | 0 | 102.43 / 38.19 | 400,316 | 1.46 | 10.80 |

The table below compares the figures with those of the 1 ps runs at the same corner. Every largest and smallest step lies within 0.1 ps of its 1 ps value, and every range within 0.4 ps.

| Corner | wire | Largest step, 1 ps / 1.25 ps (ps) | Smallest step, 1 ps / 1.25 ps (ps) | Range, 1 ps / 1.25 ps (ps) |
|---|---|---|---|---|
| ss_cold | 1 | 3.224 / 3.245 | 1.681 / 1.646 | 636.10 / 635.86 |
| ff_cold | 1 | 1.440 / 1.471 | 0.579 / 0.621 | 273.90 / 273.54 |
| ss_hot | 2 | 3.748 / 3.744 | 1.947 / 1.947 | 691.31 / 691.10 |
| ff_cold | 2 | 1.769 / 1.861 | 0.685 / 0.605 | 264.32 / 264.03 |

At ss_cold the steps of the 1.25 ps run differ from those of the 1 ps run by 0.015 ps rms and at most 0.049 ps over the 1020 steps, and every delay is 0.06 to 0.34 ps longer. At ff_cold both ceilings leave about 0.05 ps rms of step noise (section on CPU time), which is why the ff_cold figures moved more than the ss_cold ones.

## Transient run twice

In batch mode ngspice runs a deck that holds both `.tran` and `.meas` lines once for the `run` command of the control block and once more after it. The first run at ss_cold took 42.8 CPU minutes for this reason. The second run repeats the first exactly, so no figure changed. The control block now ends with `quit`.

## CPU time

### Where the time goes

The repeated 1 ps run at ss_cold took 163,209 time points for its 161.6 ns, every step at the ceiling, and 518,476 Newton iterations in its sweep, 3.18 a point. Device load was 984.7 s of the 1,091.8 s of the transient. A `perf` sampling of the same deck cut to 4 codes put more than 80 % of the time in the compiled BSIM-CMG model and the math library it calls. The deck holds 248 transistors (182 in the deskew cell, 30 in each slicer, 6 in the bench), and ngspice evaluates each of them at every iteration. The cost of a run is therefore the simulated time, the time points a picosecond, the iterations a point and the device load an iteration, and only the first three are the bench's to set.

### Simulated time

Each code needs two measured input edges and two more while the switched plates settle, so the floor is four half periods a code, 127.5 ns for the 255 steps. The schedule reaches it at 144 of the 255 steps at ss_cold. A step of bit 2 or above switches plates far apart along the line, and its old edge pair must clear the last of them before the new pair may reach the first, so those steps take up to ten half periods. The sweep then lasts 153.6 ns at ss_cold and 160.4 ns at ss_hot with wire 2, and the single steps and jumps take 8 ns more.

The guard of 25 ps on either side of a step cannot shrink with the present delay model. In the repeated 1 ps run at ss_cold, the measured edges reached the node before a step up to 20.4 ps earlier than predicted and left the node after it up to 9.4 ps later. A model built from the node delays of codes 0 and 255 and the plate loads of each code missed by up to 18.4 ps as well. Predictions good to 5 ps would shorten the sweep only from 153.6 ns to 143.8 ns.

### Step ceiling

At a held code the error of a delay depends on where the time steps fall on the edges of the line and the outputs. In runs of a held code with the clock period set to 250.37 ps, which moves every edge along the step grid, the delay of the rising edge of ck_even at ss_cold and code 0 swung between 1.98 ps and 2.16 ps above its 0.5 ps value with a 2 ps ceiling, and between 0.42 ps and 0.44 ps with 1 ps. Adjacent codes place their edges differently on the grid, so the swing becomes noise on the steps between codes.

The development runs below cut the bench's deck and schedule to codes 0 to 31 (schematic transistors) and compare each step with the same step at 0.5 ps, or 0.25 ps at ff_cold. The iterations are those of the transient divided by its simulated time.

| Corner | Ceiling (ps) | Step difference, rms / largest (ps) | Newton iterations a simulated ps |
|---|---|---|---|
| ss_cold | 1 | 0.011 / 0.029 | 3.23 |
| ss_cold | 1.25 | 0.022 / 0.067 | 2.74 |
| ss_cold | 1.5 | 0.045 / 0.123 | 2.44 |
| ss_cold | 2 | 0.091 / 0.258 | 1.99 |
| ss_hot | 1 | 0.009 / 0.031 | 3.10 |
| ss_hot | 1.25 | 0.018 / 0.077 | 2.57 |
| ss_hot | 1.5 | 0.031 / 0.107 | 2.23 |
| ff_cold | 0.5 | 0.003 / 0.009 | 6.12 |
| ff_cold | 0.75 | 0.007 / 0.024 | 4.30 |
| ff_cold | 1 | 0.059 / 0.217 | 3.44 |
| ff_cold | 1.25 | 0.046 / 0.131 | 3.02 |
| ff_cold | 1.5 | 0.074 / 0.207 | 2.60 |
| ff_cold | 2 | 0.218 / 0.445 | 2.04 |

The largest and smallest steps are extremes over 1020 steps, and at ss_cold 16 steps lie within 0.1 ps of the largest. Gaussian noise added to the delay table of the repeated 1 ps run at ss_cold, in 2000 draws, left both figures within 0.1 ps of their values in 99.9 % of the draws at 0.03 ps rms of step noise and in 91 % at 0.045 ps. The bench therefore takes 1.25 ps, not 1.5 ps. A coarser step needs more iterations a point (3.2 at 1 ps, 3.4 at 1.25 ps, 3.9 at 2 ps), so it saves less than its time points.

At ff_cold the noise rises sharply between 0.75 ps and 1 ps. Over codes 0 to 31 the largest step read 1.349 ps at 1 ps against 1.238 ps at 0.25 ps, so the ff_cold figures of the 1 ps runs above carry about 0.1 ps of step noise of their own, and so do those at 1.25 ps. A 0.75 ps ceiling would remove it at 25 % more iterations than 1 ps. No ff_cold figure comes near its limit.

### Other candidates

The other changes tried gave the findings below. Unless stated, each was a development run of codes 0 to 31 at ss_cold, compared with 0.5 ps as above.

| Candidate | Finding |
|---|---|
| gear integration | 0.104 ps rms at 2 ps, and 0.068 ps at 1 ps at ff_cold, no better than the trapezoidal rule. With `maxord=5` the run did not change, because ngspice raises the order no further than 2 |
| `xmu` 0.4, and 0.45 at 1 ps at ff_cold | 0.086 ps and 0.056 ps rms, no better |
| truncation error control | `trtol=1` at 2 ps added 3 time points to 9,332. With `abstol=1e-12` and a 3 ps ceiling, `trtol` 0.1 and 0.03 gave 0.141 ps and 0.032 ps rms for 53,679 and 76,082 iterations, with 4,025 and 5,851 rejected points, against 58,911 iterations at 1 ps |
| Newton tolerances | `reltol=1e-4` at 2 ps moved no delay by more than 0.012 ps and left the noise at 0.091 ps rms, so the noise is not a convergence error. `reltol=3e-3` saved 3 % of the iterations and moved no delay by more than 6 fs, and is kept. `reltol=1e-2` saved 5.5 % and raised the noise to 0.016 ps rms at 1 ps. `vntol=1e-3` and `abstol=1e-6` left the iterations of a 4-code run unchanged |
| code changes on the step grid | 0.075 ps rms at 2 ps against 0.091 ps, since the edges still fall differently on the grid after the switched plates |
| clock with smooth edges | a tanh edge in place of the trapezoid left the swing of a held code unchanged |
| short steps forced through the output edges | a B source driving 1 pF with a steep tanh of each output, whose truncation error under `trtol=2` cuts the step at every output edge, gave 0.043 ps rms at 1.5 ps for 52,340 iterations, worse than 1.25 ps alone |

### Cubic crossings

The third attempt took each crossing from the saved time points with a cubic through the four points about it, in place of the linear interpolation of `.meas`, so that a 1.5 to 2 ps ceiling might leave no more than 0.03 ps rms of step noise. A cubic removes the error of the linear interpolation between two points, but not an error in the points themselves, so the held code was examined first.

The runs were made on schematic transistors, one thread each, with a study script, `benches/deskew_step_study.py` of commit 95e74d0, which the project no longer carries because the bench itself did not change; the commands below run it in a checkout of that commit. It runs the bench's deck and schedule cut to codes 0 to 31 (`sweep`), or code 0 from rest with the clock period set to 250.37 ps and every line node saved (`held`). The schedule of a corner comes once from probes at 1.25 ps (`schedule`), so that every ceiling runs the same code changes. The linear crossings of the script agree with the `.meas` results within 0.05 fs. The runs at ss_cold were made as below, with `sweep` at 0.5, 1, 1.25, 1.5 and 2 ps and `held` at 0.5, 1.25 and 2 ps. The sweeps at ff_cold were made in the same way, with 0.25 ps as reference.

```
python3 benches/deskew_step_study.py schedule --corner ss_cold
python3 benches/deskew_step_study.py sweep --corner ss_cold --ceiling 1.25
python3 benches/deskew_step_study.py held --corner ss_cold --ceiling 1.25
python3 benches/deskew_step_study.py compare --corner ss_cold --reference 0.5 1 1.25 1.5 2
python3 benches/deskew_step_study.py nodes --corner ss_cold --reference 0.5 1.25 2
```

The table below gives, for the held code at ss_cold, how far each crossing lies behind that of the 0.5 ps run and how much it swings over the 22 edges of each direction after 1.5 ns. Each range spans the rising and falling edges. The last column gives how far the two computed points about each crossing lag the 0.5 ps edge at their own voltages.

| Node | Ceiling (ps) | Lag of the crossing (ps) | Swing, rms (ps) | Linear minus cubic, rms (ps) | Lag of the points (ps) |
|---|---|---|---|---|---|
| n1 | 1.25 | 0.047 to 0.058 | 0.003 to 0.004 | 0.004 to 0.005 | 0.049 to 0.052 |
| n16 | 1.25 | 0.35 to 0.37 | 0.011 to 0.017 | 0.005 to 0.007 | 0.35 to 0.36 |
| n32 | 1.25 | 0.68 to 0.69 | 0.022 to 0.028 | 0.005 to 0.006 | 0.68 to 0.69 |
| ck_even, ck_odd | 1.25 | 0.74 to 0.76 | 0.024 to 0.029 | 0.008 to 0.009 | 0.74 to 0.76 |
| n1 | 2 | 0.13 to 0.17 | 0.009 to 0.016 | 0.012 to 0.014 | 0.14 to 0.15 |
| n16 | 2 | 1.00 to 1.05 | 0.010 to 0.023 | 0.015 | 1.00 to 1.02 |
| n32 | 2 | 1.92 to 1.97 | 0.014 to 0.019 | 0.015 | 1.92 to 1.94 |
| ck_even, ck_odd | 2 | 2.10 to 2.15 | 0.023 to 0.070 | 0.017 to 0.018 | 2.07 to 2.12 |

The swing is an integration error, not an interpolation error. The linear and cubic crossings of one run differ by a fraction of the swing, while the computed points already lag by as much as the crossing does. At 1.25 ps the cubic crossing at the outputs follows the lag of its own points within 0.011 to 0.014 ps rms. The lag builds up stage by stage along the line, whose edges take 3.5 ps from 20 to 80 %, by about 0.02 ps a stage at 1.25 ps and 0.06 ps at 2 ps. At 1.25 ps its swing grows along the line with it. The outputs (2.0 to 2.1 ps edges) add most of the swing only at 2 ps, and even then the line alone carries 0.014 to 0.019 ps rms at n32.

The sweeps of codes 0 to 31 then gave the step noise below, against the same steps of the reference run taken with cubic crossings.

| Corner | Ceiling (ps) | Step difference, linear, rms / largest (ps) | Step difference, cubic, rms / largest (ps) | Newton iterations a simulated ps |
|---|---|---|---|---|
| ss_cold | 1 | 0.019 / 0.063 | 0.018 / 0.055 | 3.12 |
| ss_cold | 1.25 | 0.031 / 0.093 | 0.032 / 0.099 | 2.64 |
| ss_cold | 1.5 | 0.056 / 0.190 | 0.049 / 0.164 | 2.31 |
| ss_cold | 2 | 0.117 / 0.311 | 0.104 / 0.303 | 1.93 |
| ff_cold | 1 | 0.068 / 0.200 | 0.063 / 0.190 | 3.26 |
| ff_cold | 1.25 | 0.063 / 0.204 | 0.056 / 0.208 | 2.81 |
| ff_cold | 1.5 | 0.095 / 0.319 | 0.092 / 0.304 | 2.53 |
| ff_cold | 2 | 0.304 / 0.926 | 0.304 / 0.905 | 2.01 |

The cubic crossings cut the noise by 13 % at most and raised it at 1.25 ps at ss_cold. At 1.5 ps they leave 0.049 ps rms at ss_cold and 0.092 ps at ff_cold, and at 2 ps 0.10 and 0.30 ps, against the 0.03 ps that keeps both figures within 0.1 ps. The whole bench was therefore not run with them, and the bench keeps its `.meas` crossings and the 1.25 ps ceiling. The study took 23.7 CPU minutes in all.

The 0.5 ps reference at ss_cold moves by 0.009 ps rms in its steps (0.025 ps at most) between `reltol` 3e-3 and 1e-3 (`sweep` with `--reltol 1e-3`), so figures near 0.01 ps rms lie at the floor of the comparison. At 1.25 ps the two settings differ by 0.0025 ps rms in the cubic steps. With linear crossings the noise of these runs is 1.15 to 1.73 times that of the table in the section on the step ceiling at the same ceilings (for example 0.031 against 0.022 ps rms at 1.25 ps at ss_cold, 0.063 against 0.046 at ff_cold). The difference does not come from `reltol`, and its cause was not found. It does not change the finding.

### Outcome

Against the repeated 1 ps run at ss_cold, the committed bench takes 19 % fewer Newton iterations (431,211 against 534,752) for the same schedule, and its figures stay within 0.1 ps of the 1 ps runs at ss_cold and ff_cold. At a device load of about 1.5 ms an iteration it took 10.8 to 12.6 CPU minutes, and 19 to 21 minutes while other simulations loaded the machine to 2.6 ms an iteration.

The bench thus still takes more than 8 CPU minutes a run, after three attempts (the step ceiling, the candidates above and the cubic crossings). At 1.5 ms an iteration, 8 minutes allow about 320,000 iterations. The 127.5 ns floor of the sweep alone needs about 345,000 at 1.25 ps, and the 2 ps ceiling that would meet 8 minutes moved steps by up to 0.26 ps. The step noise lies in the computed points of every stage of the line, so no measurement of the saved points can remove it, and ngspice integrates at second order at most. Further savings must come from fewer transistors in the deck or from fewer runs of the bench.
