# x8 DQ data slice, ASAP7

This is the data slice of a memory controller's DRAM interface, designed at
transistor level on the ASAP7 predictive FinFET kit. Each of its eight DQ
pins runs at 8 Gb/s with series-stub, centre-tap-terminated push-pull
signalling at 0.7 V, ported from the SLDRAM bus ("Two High-Bandwidth Memory
Bus Structures", Figure 3 and Table 1). Data moves on both edges of a
forwarded 4 GHz differential strobe, with no clock recovery.

Each bit has its own deskew line in its sampling-clock path, so the data
path from pad to decision holds only a pseudo-differential CTLE, referenced
to the trained Vref, and two StrongARM slicers. Because the CTLE takes Vref
as its reference input, Vref training also cancels the mean CTLE offset.

The datasheet (`doc/datasheet.rst`) gives the slice's ports, registers,
operating conditions, results at every corner, energy and area. The porting
record (`doc/porting.rst`) states what changed from the 2.5 V original and
why.

## 1. Design

```
 d[3:0] 2 GHz            quarter-rate phases ck0..ck270, 2 GHz
      |                               |
 serialiser 4:1 --pu_n/pd--> driver (4 slices, 6-bit pu/pd codes) --> TX pad 200 fF
                                                                        | 20 ohm stub resistor
                                                    coupled microstrip, 5.0 dB pad to pad at 4 GHz
                                                                        |
 RX pad 200 fF + termination 2 x 56 ohm --> ctle (pad against vref) --> slicer even / odd --> demux 2:4 --> q[3:0], rx_clk2
   800 fF to each adjacent DQ RX pad
                              vref_dac (6 b) ----^                      ^ ck_even / ck_odd
 DQS: serialiser (1010) + driver copies --> pair --> termination --> strobe_rx --> strobe tree --> deskew (8 b)
 zq_replica: driver slices against RZQ 208 ohm, chopped comparator (sets the driver codes)
```

The blocks are one SPICE subcircuit a file in `spice/`, each with the reason
for its sizes beside its devices.

| Block | File | Function |
|---|---|---|
| serialiser | `spice/serialiser.sp` | 4:1, all four bits captured on one phase, keeperless latches, series-gate windows onto one node |
| driver | `spice/driver.sp` | four slices of push-pull legs, six binary legs a side, series R at least 80 % of each leg |
| zq_replica | `spice/zq_replica.sp` | pull-up slice against RZQ, then pull-down against a second pull-up slice, chopped slicer |
| termination | `spice/termination.sp` | switchable centre tap, 56 ohm to each rail |
| vref_dac | `spice/vref_dac.sp` | 64-tap ladder, 0.30 to 0.70 VDD, tree multiplexer of single-device switches |
| ctle | `spice/ctle.sp` | pseudo-differential, source-degenerated, about 5 dB of peaking at 4 GHz, 375 ohm loads |
| strobe_rx | `spice/strobe_rx.sp` | differential amplifier and CMOS restore for DQS |
| deskew | `spice/deskew.sp` | switched-load inverter line, 256 binary codes, complementary outputs |
| slicer | `spice/slicer.sp` | StrongARM with NOR latch, clocked dummy pair against kickback, own clock buffer |
| demux | `spice/demux.sp` | 2:4 of keeperless latch chains with a divide-by-2 of the even clock |

Adjacent DQ RX pads are coupled by 800 fF times the corner's capacitance
scale (`Crx_c01` and `Crx_c12` in both lane top files) to compensate the
far-end crosstalk of the coupled microstrip. On the model, for a one-UI
pulse of 0.7 V behind 52 ohm with nominal passives, they cut one
neighbour's far-end pulse at the RX pad from 31.4 to 12.8 mV. The TX pads
and the strobe pair carry no such capacitor. The model's channel holds the
same capacitors (`rx_coupling` in `model/channel.py`), so the
characterisation, the training and every bench that trains carry them. The
note on the lane crosstalk (sections 9 and 10) records the choice against
a capacitor from each neighbour's CTLE output into the bit's own CTLE
reference node, which stayed below 0.58 UI of width with both neighbours
switching on the model. In the write direction the same capacitors sit at
the controller's transmitting pads, and that direction has not been
evaluated.

The logic of the slice is synthesisable SystemVerilog in `rtl/`, one module
a file, with `dq_slice` as its top.

| Module | Function |
|---|---|
| `tx_gearbox` | 8:4 transmit gearbox from the word clock to clk2 |
| `rx_gearbox` | 4:8 receive gearbox, words left unaligned |
| `rx_fifo` | strobe-to-word-clock FIFO with the trained read offset and the bit-slip word aligner |
| `prbs` | PRBS7 generator and checker, 8 bits a cycle, bit errors of each word |
| `zq_cal` | pull-up then pull-down SAR, each run with the comparator swapped and unswapped, codes averaged and rounded, time-out and fail flag |
| `train` | training sequencer with a time-out on every step |
| `eye_search` | eye search of the byte, tracking passes and one-step code movers |
| `regs` | register block |
| `reset_sync` | reset release synchronised to one clock |
| `dq_slice` | top level holding the eight bits |

One eye-search engine serves the byte. A common sweep locates each bit's
eye, each code walks there, and common edge sweeps with a dwell of 16 words
find the edges, one group of pins at a time with the other group quiet
(note on the eye-search engine). The centre is the middle of the two
edges with a half code rounded up, and an eye that spans the carry into
bit 6 by at least six codes on each side is centred one code higher,
because the line's step above code 63 is about a sixth longer (note on the
logic's centring residual). `make synth` maps `dq_slice` to 10,977 generic
Yosys cells on commit 1b8a397, against 19,010 with a search engine for each
bit. A training at tt took 5,917 word clocks in the logic bench of the CI
run of 1b8a397, against the 6,570 allowed.

The bit-by-bit model of the eight bits is `model/slice.py`, with its eye
and timing margin in `model/margin.py`. Its parameters come from block
simulations of schematic transistors at the same corner
(`model/characterise.py`; `python3 -m model.characterise --params` writes
the files in `model/params/` that the logic bench uses). A rate from the
model is an estimate, stated with the slicer noise and the jitter it
assumes.

The model's timing margin holds 1.0 ps rms of random jitter between strobe
and data and a bounded supply term beside it: a dual Dirac of plus and
minus each bit's clock path supply sensitivity times 10 mV peak, half
weight on each side. The model bench measures the sensitivity at each bit's
trained code, from the strobe path and the deskew line at VDD less and plus
10 mV on schematic transistors (`model/supply.py`). The drift bench takes it
from its own four conditions (note on the model's supply-induced jitter).
The model bench prints its eye height and timing margin with the
neighbours quiet and with both neighbours switching, each pin's neighbours
sending its PRBS7 advanced by 42 bits below and 85 above, as in the
crosstalk bench.

## 2. Results

The figures below come from the CI run of 1b8a397: one `.ci/run` in a fresh
clone of commit 1b8a397 with an empty HOME, whose `signoff run` ran every
bench of `signoff/lane.toml` at its corners, 36 bench runs sharing eight
cores with the flow bench among them, and its four planted faults, and
ended SIGNOFF PASS. Its spec check passed all 26 of its items, and the four
planted faults were caught. The CI run of 8283970 before it gave the same
figures from every bench but the flow and ended SIGNOFF FAIL, because the
clean copy of the layout fault missed setup after the clock tree by 8.79 ps
(note on the transmit toggle's timing). The lane figures come from schematic transistors of every
block, with the RX pad compensation in the lane top files. The codes come
from the RTL trained on the bit-by-bit model at the same corner, and the
model figures come from the model and the RTL in Icarus.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Specification |
|---|---|---|---|---|---|---|
| PRBS7 bit errors at 8 Gb/s, transistor lane | 0 | 0 | 0 | 0 | 0 | 0 |
| Bits compared at the demux outputs | 140 | 140 | 140 | 140 | 140 | at least 127 |
| Eye at the slicer input over 0.5 UI about the trained instant (mV) | 109.1 | 104.7 | 103.9 | 106.1 | 95.1 | at least 70 at the slow corners |
| Eye height, best phase (mV) | 158.4 | 156.3 | 158.1 | 156.4 | 145.0 | |
| Eye width at the decision level (UI) | 0.922 | 0.875 | 0.852 | 0.922 | 0.945 | |
| Transistor eye centre after the trained instant (ps) | 0.00 | 3.91 | 3.42 | 0.00 | -1.46 | design target 2 at ss_cold |
| Model against transistors, eye height / width (%) | 6.29 / 1.69 | 6.90 / 3.57 | 10.03 / 1.83 | 7.03 / 3.39 | 7.52 / 0.83 | at most 20 |
| Lane energy (pJ/bit) | 1.0524 | 0.8375 | 0.8234 | 1.3486 | 1.3764 | at most 2.5 at typical |
| Trained codes, pull-up / pull-down / Vref / deskew of the lane's bit | 33 / 32 / 31 / 92 | 44 / 43 / 32 / 38 | 41 / 41 / 32 / 57 | 21 / 20 / 31 / 179 | 23 / 22 / 32 / 143 | |
| Transistor driver at the trained codes, pull-up / pull-down (ohm) | 51.17 / 51.92 | 52.12 / 52.44 | 52.30 / 52.17 | 52.42 / 53.64 | 51.70 / 53.20 | 52 within 10 % |
| Latency, RX pad to word, model with logic (ns) | 3.309 | 3.304 | 3.304 | 3.316 | 3.316 | at most 4 |
| Latency in word clocks, every training | 5 | 5 | 5 | 5 | 5 | the same at every corner |
| Retrainings whose latency moved, of eight | 0 | 0 | 0 | 0 | 0 | 0 |
| Smallest FIFO margin over nine trainings (ps) | 976 | 961 | 965 | 988 | 981 | at least 250 |
| Clock path supply sensitivity of the lane's bit (ps per 10 mV) | 5.66 | 5.52 | 7.00 | 5.12 | 4.53 | |
| Model timing margin at an estimated 1e-12, neighbours quiet (UI) | 0.333 | 0.318 | 0.306 | 0.347 | 0.361 | at least 0.2 (stretch) |
| Model eye height, neighbours quiet (mV) | 139.5 | 134.1 | 134.5 | 137.3 | 125.5 | |
| Model timing margin at an estimated 1e-12, both neighbours switching (UI) | 0.203 | 0.227 | 0.208 | 0.162 | 0.190 | |
| Model eye height, both neighbours switching (mV) | 132.5 | 126.1 | 129.0 | 125.5 | 116.4 | |
| Model PRBS errors over nine trainings, eight pins | 0 of 147,456 | 0 of 147,456 | 0 of 147,456 | 0 of 147,456 | 0 of 147,456 | |
| Slicer offset sigma, 64 samples, wire 1 / 2 (mV) | 4.34 / 4.15 | 5.18 / 4.98 | 4.06 / 3.97 | 3.79 / 3.71 | 4.52 / 4.41 | at most 6 |
| CTLE offset sigma, 64 samples (mV) | 2.17 | 2.16 | 2.17 | 2.17 | 2.16 | |
| Strobe duty-cycle error sigma, 64 samples (ps) | 1.25 | 1.40 | 1.27 | 1.20 | 1.31 | |
| Deskew largest / smallest step, wire 1 (ps) | 2.23 / 1.25 | 3.63 / 1.48 | 3.25 / 1.65 | 1.47 / 0.62 | 1.52 / 0.86 | at most 4 / at least 0 |
| Deskew largest / smallest step, wire 2 (ps) | 2.42 / 1.17 | 3.74 / 1.95 | 3.28 / 1.68 | 1.86 / 0.61 | 1.92 / 0.82 | at most 4 |
| Deskew range, wire 1 / 2 (ps) | 445.2 / 431.2 | 712.2 / 691.1 | 635.9 / 617.6 | 273.5 / 264.0 | 311.0 / 300.1 | at least 62 |
| Eye width with both neighbours switching, transistor lane (UI) | 0.696 | | 0.649 | | | at least 0.6 (stretch) |
| Eye width with both neighbours switching, model (UI) / its error (%) | 0.706 / 1.47 | | 0.683 / 5.19 | | | |

The datasheet (`doc/datasheet.rst`) gives the eye and timing margins with
every wire load doubled beside these, and the deskew, mismatch and drift
figures of the same run.

A short PRBS run proves no low error rate. Each corner's transistor lane
compared 140 bits of one pin, and ngspice's devices carry no noise in a
transient run. The model's timing margin is an estimate that assumes
1.0 mV rms of slicer noise, 1.0 ps rms of random jitter between strobe and
data and the supply term of each pin's clock path sensitivity times 10 mV
peak. The sensitivity of the lane's bit in the table was measured at its
trained code, and over the eight pins it ranged from 4.25 ps per 10 mV
(ff_hot) to 7.20 ps per 10 mV (ss_cold) at wire 1. The supply term takes
0.036 to 0.056 UI from the smallest quiet margin of each corner, as the
bench's log of each pin's margin without it shows.

Against the CI run of 8916444, which had no compensation, the eye over
0.5 UI rose at every corner, by 5.6 mV at ss_cold to 33.8 mV at ff_cold,
and now meets the design target of 70 mV at the fast corners too. The eye
height at the best phase fell by 14 to 19 mV, because the capacitors lower
the eye's peak and flatten its top (note on the lane crosstalk,
section 9.1). The trained deskew code of the lane's bit rose by 10 to 15
codes, because the capacitors delay the pad's crossing, and the line's 256
codes still hold it. The deskew, mismatch and driver figures equal those
of that run.

The transistor eye centre lies 3.42 ps after the trained instant at ss_cold
and 3.91 ps at ss_hot, against the design target of 2 ps at ss_cold, and
within 1.5 ps at tt and the fast corners. The eye search now rounds a half
code up and centres an eye across the carry into bit 6 one code higher,
which took the ss_cold figure from 7.81 ps to 3.42 ps with the compensation
in place in the runs of the note on the logic's centring residual. The rest
is mostly the model's strobe-to-data timing against the transistor lane,
1.5 to 2.0 ps at equal codes, which the logic cannot see. The item stands
in `signoff/pending`.

The slicer's input pair was doubled to 160 fins for its offset row, which
it missed at 6.05 mV with 80 fins (note on the slicer offset). The model
draws every pin's slicer and CTLE offsets and the strobe's duty-cycle error
from the spreads of `make mismatch`, so its margins include them. The lane's
own bit carries none, as it carries no skew.

With both neighbours switching on their own PRBS7 streams the transistor
eye is 0.649 UI wide at ss_cold and 0.696 UI at tt, against the stretch
row's 0.6 UI, and still open over 0.5 UI (59.7 mV at ss_cold, 47.1 mV at
tt), without a bit error in 140 bits. Without the compensation the same
bench read 0.329 and 0.361 UI in the CI run of 8916444. The model reads the
width 5.19 % wider than the lane at ss_cold and 1.47 % at tt. The model's
timing margin with both neighbours switching is 0.162 UI at ff_cold and
0.190 UI at ff_hot, below the 0.2 UI that the quiet margin is held to. No
row of the specification holds this figure, and it includes the supply
term.

The latency budget leaves at least 0.68 ns of the 4 ns at every corner.
The strobe path from the RX pad to the slicer clock at deskew code 0
measured 171 to 173 ps at tt, 195 to 199 ps at ss_cold and 132 to 133 ps
at ff_cold over its two edges, in the characterisation of the run of
4a40c7c, against the 90 ps of the first plan, and enters the model's
latency through the parameter files.

The logic bench ran 29 cases in 317 CPU s (172 s of wall time), four
simulations at a time, and every case passed, with no output unknown after
reset. A training at tt took 5,917 word clocks, and the model's eye centres
of the eight pins lay from -2.43 to +0.50 ps of the trained instant at tt,
-0.57 to +3.82 ps at ss_cold and -0.65 to +1.79 ps at ff_cold. The drift
run and the tracking step follow below.

The energy counts the DQ serialiser, driver, termination, CTLE, deskew line,
slicers and demux, one eighth of vref_dac, and one eighth of the strobe
serialisers, drivers, terminations and strobe receiver, from the supply
currents over the compared bits.

![Eye at the slicer input, tt](doc/plots/eye_tt.png)

The eye above was drawn by `make lane` at tt on commit 8283970, with the RX
pad compensation, on schematic transistors. That run trained the same codes
and printed the figures of the table at tt (109.1 mV over 0.5 UI). The
waveform is folded on the trained sampling instants (135 bits).
The small dips at the sampling instant are the slicers' residual kickback
onto the CTLE outputs, and are counted in the figures.

### Drift after training

The drift bench trains at ss_cold and at ff_hot, holds the codes at the
other three supply and temperature extremes of the same process, and then
runs the tracking step, on the model with the logic in Icarus. Its clock
path delays and its supply term come from the parameter files of its four
conditions, characterised on schematic transistors. The figures are those
of the CI run of 1b8a397. The clock path of the lane's bit drifts by up to
-5.7 ps per 10 mV and +2.8 ps per 10 C at ss_cold (trained code 57), and by
up to -5.4 ps per 10 mV and +2.5 ps per 10 C at ff_hot (code 143). With
the codes held, the slice must be trained again after a supply change of
25 mV or a temperature change of 71 C from ss_cold, and 33 mV or 79 C from
ff_hot. The CI run of 8916444, without the supply term and the
compensation, gave 35 mV and 95 C from ss_cold.

Tracking runs in passes of at most a quarter of the trained eye about each
edge, repeated until no edge lies at the end of its window, and changed no
word alignment, FIFO offset or latency in any run. In the run above the
smallest margin after tracking was 0.324 UI at ss_cold and 0.318 UI at
ff_hot against the stretch row's 0.2, each extreme followed in 1 or 2
passes, with no PRBS error in 49,152 bits at either corner.
`make drift` repeats this at ss, tt and ff from every extreme. On commit
9eaa8c8, before the RX pad compensation and the supply term, tracking
recovered 28 of its 36 pairs, among them every whole supply or temperature
step but two, with a smallest margin of 0.291 UI. The other 8 asked for
retraining, 6 of them steps of supply and temperature in opposite senses
that move the clock by 65 to 89 ps (note on the drift after training).

### Logic flow

`benches/flow.py` takes `dq_slice` through the kit's OpenROAD flow and times
the routed block at the slow and fast Liberty corners alone, with 5 %
derate, as the bench `flow` of `signoff/lane.toml`. Its figures come from
the kit's standard cells, not from the model or from schematic transistors.
In the CI run of 1b8a397 the flow's synthesis mapped the logic to 12,808
cells, and the bench routed 15,989 cells with the flow's buffers in a core
of 4,115.4 um2 to zero violations, with +15.01 ps of setup slack at the
slow corner and +20.30 ps of hold slack at the fast corner. It took
67.27 CPU minutes and 17.16 minutes of wall time with eight threads,
against the architecture's 60 CPU minutes. The sign-off starts it last,
about 24 minutes into the bench runs in this run, and it ended them.
`make flow-tree` stops after the clock tree and times that block, and
serves as the command of the planted layout fault. In the same run its
clean copy kept +15.57 ps of setup slack at the slow corner in
12.67 CPU minutes and 5.85 minutes of wall time.

### CPU time

The table gives each bench's CPU minutes a corner in the CI run of
1b8a397, with 36 bench runs on eight cores. The lane, model and crosstalk
benches of a corner share one characterisation: the first to reach the
corner keeps its parameter file under a digest of its inputs, and the
others copy it (note on the model's characterisation). In this run the
lane bench characterised every corner and counts that time, and the model
bench at wire 2 characterises its own loads. The model bench's supply
sensitivity is counted in its own time. The drift bench characterises its
four conditions side by side.

| Bench | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Characterisation, wire 1 / 2 | 1.36 / 1.26 | 1.31 / 1.46 | 1.59 / 2.02 | 2.04 / 2.58 | 1.61 / 2.08 |
| Supply sensitivity in `model`, wire 1 / 2 | 1.21 / 0.95 | 0.62 / 1.12 | 1.28 / 0.81 | 1.65 / 1.64 | 1.19 / 1.35 |
| `model`, wire 1 / 2 | 4.31 / 2.50 | 2.10 / 2.87 | 2.80 / 3.11 | 3.51 / 4.52 | 2.96 / 3.71 |
| `lane`, transistor lane alone | 4.57 | 4.91 | 4.92 | 6.64 | 4.95 |
| `lane`, whole | 4.74 | 6.37 | 6.71 | 8.90 | 6.79 |
| `xtalk` | 6.67 | | 7.35 | | |
| `deskew`, wire 1 / 2 | 9.69 / 9.21 | 10.13 / 9.48 | 10.30 / 9.39 | 9.57 / 9.11 | 9.10 / 8.90 |
| `slicer` | 3.88 | 4.49 | 4.60 | 5.64 | 4.46 |
| `drift` (its characterisation) | | | 7.77 (6.36) | | 8.93 (7.31) |
| `logic` (no corner) | 5.44 | | | | |
| `flow` (no corner) | 67.27 | | | | |

The whole `.ci/run` took 55.5 minutes (3,328 s) on the eight cores and
ended with status 0. The bench runs took 41.5 minutes (2,492 s) and
287 CPU minutes by their own counts. `signoff run` started the flow bench
last, about 24 minutes into the bench runs, and its 17.2 minutes on eight
threads ended them. The planted faults then took 13.6 minutes (815 s) side
by side, most of it in the two runs of `make flow-tree` (the clean copy,
then the planted one), one after the other. That meets the architecture's
70 minutes with the flow and four faults, but not the aim of 50 minutes nor
the specification's aim of 30. The bench runs of the CI run of 8283970
before it, whose benches differ only in the transmit toggle, printed the
same figures in 371 CPU minutes, and that run took 74.4 minutes in all.
The cause of the difference in CPU time was not measured. The
deskew bench takes 8.9 to 10.3 CPU minutes a run against the architecture's
8 after three recorded attempts (note on the deskew line bench), and the
flow 67.3 against 60 (note on the cost of the flow bench). Both stand in
`signoff/pending`. As a benchmark, the transistor lane at tt took 274 CPU s
for 160 bit times in this run, 1.71 CPU s a bit, against a target of 3.

The four planted faults were caught as below in this run.

| Fault | What its run gave |
|---|---|
| `zq_reference_ratio` | pull-up of 44.10, 43.76, 59.66 and 60.92 ohm at ff_cold, ff_hot, ss_cold and ss_hot against 46.8 to 57.2 (51.17 at tt, where the slip has no effect) |
| `serialiser_capture_phase` | the serialiser block bench MISSED at ss_cold with 13 bit errors, where the clean copy held with a window of 480.5 ps |
| `fifo_read_offset` | 25 of the logic bench's 29 cases failed |
| `handoff_window_end` | the block with its clock tree missed setup by 228.31 ps at the slow corner and 102.46 ps at the fast one, where the clean copy kept +15.57 and +117.15 ps |

## 3. Use

Two commands set everything up on a fresh machine with ngspice, Icarus
Verilog, Verilator, Yosys, the ASAP7 kit under `$PDK_ROOT` and the
`signoff` command. `make lane` installs the Python packages, runs the lane
bench at typical and writes its figures to `build/lane/tt.figures` and its
eye plot to `doc/plots/eye_tt.png`. `make plots` trains the RTL once on the
model at tt (`CORNER` picks another corner with a parameter file in
`model/params/`) and draws the model's bathtub at the trained codes and the
training trace into `doc/plots/bathtub_tt.png` and
`doc/plots/training_tt.png`, in about half a CPU minute. `make test`
installs the same packages and passes the tests: the unit tests under
`tests/`, the lint of every RTL module (`make lint`), the synthesis of
`dq_slice` (`make synth`) and `signoff run` on every configuration in
`signoff/`.

`signoff` is a tool this project needs: it runs the project's benches at
the specification's corners and holds each figure to its limit. Only its
verdict SIGNOFF PASS is signed off. Until then the items that are not met
or not built stand in `signoff/pending`, each with its reason, and the
verdict is SIGNOFF OPEN.

| Bench | Command | What it does |
|---|---|---|
| `model` | `python3 benches/lane.py --bench model` | characterises the blocks at the corner, trains the RTL on the model in Icarus, retrains eight times, measures the transistor driver and the clock path's supply sensitivity at the trained codes, and prints the margins with the neighbours quiet and switching; with every wire load doubled it trains once for the margins |
| `lane` | `python3 benches/lane.py --bench lane` | the same characterisation and one training, then the transistor lane of one bit with its strobe at the trained codes |
| `xtalk` | `python3 benches/lane.py --bench xtalk` | the lane bench's transistor lane with both neighbours switching on their own PRBS7 streams, the eye width about the trained instant, and the model's width against it (tt and ss_cold) |
| `deskew` | `python3 benches/deskew_line.py` | delay of every code on both edges and both outputs with the slicers as load, in one Gray-order sweep under a running clock, then single steps across the bit-7 carry and code jumps with every edge counted |
| `slicer` | `python3 benches/mismatch.py` | 64 fixed-seed threshold-mismatch samples of the slicer at wire 1 and 2, the CTLE and the strobe receiver: offset sigmas and the strobe's duty-cycle error sigma |
| `drift` | `python3 benches/drift.py bench` | trains at the corner, holds the codes at the other supply and temperature extremes of its process, then runs the tracking step (ss_cold and ff_hot) |
| `logic` | `python3 benches/logic/bench.py` | calibration, training, retraining, tracking after drift, PRBS counters read with no clear, deskew-step and reset cases of the RTL against the model at tt, ss_cold and ff_cold parameters |

The codes that the lane runs with come from the RTL trained on the model at
the same corner. The lane bench chooses no code itself and makes no pilot
run. The block benches are in `benches/blocks/`, one a block, each run as
`PYTHONPATH=. python3 benches/blocks/NAME_bench.py --corner CORNER` from
the project's root, and `benches/blocks/crossed.py` runs them at the
crossed corners. Their edge, delay and sampling measurements are in
`benches/measure.py`.

Two longer runs are make targets whose results are recorded in the notes.
`make mismatch` runs the mismatch bench at the five corners and writes the
spreads that the model draws its offsets from to
`model/params/mismatch.json`. `make drift` characterises the four supply
and temperature extremes of ss, tt and ff, trains at each, and checks the
held and the tracked codes at the other three (note on the drift after
training). The channel netlists in `benches/channel/` are generated by
`make channel` from `model/channel.py` and are committed with it. `make
blocks` runs the block benches against their budgets at the crossed corners
(`BLOCKS` and `BLOCK_CASES` narrow it, and a named corner such as `ss_cold`
is a case of its own). `make area` writes the area estimate of the analog
blocks, `doc/area.rst`, from their netlists. `make flow` runs the flow
script into `build/flow` and draws the routed block into
`doc/plots/flow_layout.png`, outside CI. `make flow-tree` runs the flow up
to the clock tree and its repair and times that block at both corners.

Four faults are planted by `signoff run`, each as a patch in
`tests/faults/` applied to a copy of the project. Each patch begins by
saying that it is a deliberate test bug.

| Fault | Slip | Caught by |
|---|---|---|
| `zq_reference_ratio` | the lower resistor of the zq_replica reference divider drawn without the corner's resistor spread | row `driver_pullup` of the `model` bench |
| `serialiser_capture_phase` | the capture flip-flop of d3 clocked on ck180 in place of ck0 | the serialiser block bench at ss_cold against its 400 ps window (`make blocks BLOCKS=serialiser BLOCK_CASES=ss_cold`) |
| `fifo_read_offset` | the marker's pipeline counted as one word clock where it is two in the FIFO step | row `logic_failures` of the `logic` bench |
| `handoff_window_end` | the serialiser hand-off's setup output delay stated as 450 ps, the end of its window, in place of 50 ps | the flow up to the clock tree (`make flow-tree`), which then misses setup at the slow corner |

## 4. Packages

The Python packages are pinned in `requirements.txt` (numpy, scipy,
scikit-rf, matplotlib, pytest, cocotb), all from PyPI.
