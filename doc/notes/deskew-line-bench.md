# Deskew sign-off bench and its cost

The sign-off bench `benches/deskew_line.py` measures every code of the deskew line on both input edges and both outputs, with both slicers on the outputs and the demux clock inverter on ck_even. The line is driven through a copy of the strobe_rx output driver that carries the tree wire and the seven other lines of the byte. Each code is measured in one transient under the running 4 GHz clock. The codes are stepped in Gray order, so that each step switches the plates of one bit only. A step then disturbs only the nodes that carry those plates, and the measured edges of a code need to be clear of those nodes, not of the whole line, when the code changes. The next code's edges must reach them at least 250 ps after the change. The bench saves the line nodes on either side of each step and fails if a measured edge broke either rule.

After the sweep the code moves one step at a time across the carry into bit 7, and then jumps from 128 to 63, 20, 63, 255, 0 and 255 under the running clock. The edges of the sweep and the single steps must all arrive whole. The jumps are printed with their own edge counts and shortest phase and fail nothing, because the logic moves a code by one step a word clock while DQS runs.

## Agreement with the block bench

The sign-off bench, in the first of its two ss_cold runs below, and `benches/blocks/deskew_bench.py` were run at ss_cold with wire 1 (schematic transistors, `python3 benches/deskew_line.py --corner ss_cold` and `python3 benches/blocks/deskew_bench.py --corner ss_cold`). The block bench steps the code upwards, waits 300 ps after each step at the line input and loads each output with a 48/28-fin inverter in place of the slicer. The table compares the figures of the two runs.

| Figure | Block bench | Sign-off bench |
|---|---|---|
| Largest step (ps) | 3.251 | 3.217 |
| Smallest step (ps) | 1.70 | 1.727 |
| Range, smallest of the four output edges (ps) | 636.1 | 636.10 |
| Delay at code 0, slowest output edge (ps) | 163.9 | 164.52 |

Code by code, the delays of the sign-off bench lie 0.55 to 0.78 ps later on even_rise and even_fall, 1.01 to 1.15 ps later on odd_rise and 0.05 to 0.22 ps earlier on odd_fall. Each offset is nearly constant over the codes, as expected from the different loads and input edge. The steps between adjacent codes agree within 0.11 ps (0.027 ps rms over the 1020 steps). A code held from rest and the same code reached by the sweep differed by at most 0.043 ps at codes 0 and 255 in every run below.

## Runs

The runs below are `python3 benches/deskew_line.py --corner CORNER [--wire 2]` on schematic transistors. The first ss_cold run at wire 1 used a schedule that took the delay to a node in proportion to its place in the line, and the slicer cell with its earlier 80-fin input pair. The other runs used the committed schedule and the 160-fin slicer, whose clock pin is unchanged. The two ss_cold runs at wire 1 agree within 0.094 ps at every code and within 0.092 ps on every step.

| Corner | wire | Largest step (ps) | Smallest step (ps) | Range (ps) | Lost or added edges | Shortest phase, sweep / jumps (ps) | CPU minutes |
|---|---|---|---|---|---|---|---|
| ss_cold | 1 | 3.217 | 1.727 | 636.10 | 0 | 91.80 / 20.48 | 42.8, transient run twice |
| ss_cold | 1 | 3.224 | 1.681 | 636.10 | 0 | 89.68 / 20.49 | 23.7 |
| ss_cold | 2 | 3.289 | 1.697 | 617.75 | 0 | 93.88 / 24.75 | 24.2 |
| ff_cold | 1 | 1.440 | 0.579 | 273.90 | 0 | 99.65 / 32.15 | 21.9 |
| ff_cold | 2 | 1.769 | 0.685 | 264.32 | 0 | 98.72 / 35.99 | 25.1 |
| ss_hot | 1 | 3.624 | 1.490 | 712.46 | 0 | 93.83 / 12.13 | 27.3 |
| ss_hot | 2 | 3.748 | 1.947 | 691.31 | 0 | 89.37 / 22.72 | 23.9 |

No jump lost an edge, but the jumps shortened a clock phase at the outputs to 12.13 to 35.99 ps, against at least 89.37 ps in the sweep and the single steps.

## Transient run twice

In batch mode ngspice runs a deck that holds both `.tran` and `.meas` lines once for the `run` command of the control block and once more after it. The first run at ss_cold took 42.8 CPU minutes for this reason. The second run repeats the first exactly, so no figure changed. The control block now ends with `quit`.

## CPU time

A `signoff sim` run at ff_cold with wire 1 was stopped at the 15-minute limit of the bench's `lane.toml` entry, before its sweep had finished. The floor of the method is four half periods a code, because a measured edge pair needs 125 ps and the 250 ps of settling, which gives 128 ns for the 256 codes. The runs above simulated 146 to 168 ns and took 22 to 27 CPU minutes each, two at a time on the shared machine at load averages of 2 to 9. A 2 ps step ceiling saved a third of the CPU time in a development run of 16 codes at ss_cold, but it moved the steps between codes by up to 0.2 ps against 1 ps, so the bench keeps 1 ps.
