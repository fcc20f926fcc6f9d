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
(note on the eye-search engine). `make synth` maps `dq_slice` to 10,987
generic Yosys cells on commit 76ea321, against 19,010 with a search engine
for each bit. A training at tt takes 5,390 word clocks in the logic bench.

The bit-by-bit model of the eight bits is `model/slice.py`, with its eye and
timing margin in `model/margin.py`. Its parameters come from block
simulations of schematic transistors at the same corner
(`model/characterise.py`; `python3 -m model.characterise --params` writes the
files in `model/params/` that the logic bench uses). A rate from the model
is an estimate, stated with the slicer noise and the jitter it assumes.

## 2. Results

The figures below come from one `.ci/run` in a fresh clone of commit
8916444, whose `signoff run` ran every bench of `signoff/lane.toml` at its
corners, 49 bench runs sharing eight cores with the flow bench among them,
and its four planted faults, and ended SIGNOFF PASS. The lane figures come
from schematic transistors of every block. The codes come from the RTL
trained on the bit-by-bit model at the same corner, and the model figures
come from the model and the RTL in Icarus. Every figure of the table
equals that of the earlier CI run of e0614bc, so the eye search's change
to its first edge window (commit e5b2bc5) moved no clean training.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Specification |
|---|---|---|---|---|---|---|
| PRBS7 bit errors at 8 Gb/s, transistor lane | 0 | 0 | 0 | 0 | 0 | 0 |
| Bits compared at the demux outputs | 140 | 140 | 140 | 140 | 140 | at least 127 |
| Eye at the slicer input over 0.5 UI about the trained instant (mV) | 96.3 | 88.3 | 98.3 | 72.3 | 64.5 | at least 70 at the slow corners |
| Eye height, best phase (mV) | 177.6 | 175.6 | 175.4 | 171.3 | 159.1 | |
| Eye width at the decision level (UI) | 0.898 | 0.844 | 0.883 | 0.898 | 0.930 | |
| Transistor eye centre after the trained instant (ps) | 5.37 | 1.95 | 5.37 | 0.49 | 0.49 | design target 2 at ss_cold |
| Model against transistors, eye height / width (%) | 3.42 / 1.74 | 3.41 / 0 | 3.49 / 1.77 | 6.34 / 2.61 | 5.92 / 0 | at most 20 |
| Lane energy (pJ/bit) | 1.050 | 0.836 | 0.820 | 1.348 | 1.372 | at most 2.5 at typical |
| Trained codes, pull-up / pull-down / Vref / deskew of the lane's bit | 33 / 32 / 32 / 79 | 44 / 43 / 33 / 28 | 41 / 41 / 31 / 47 | 21 / 20 / 33 / 164 | 23 / 22 / 32 / 128 | |
| Transistor driver at the trained codes, pull-up / pull-down (ohm) | 51.17 / 51.92 | 52.12 / 52.44 | 52.30 / 52.17 | 52.42 / 53.64 | 51.70 / 53.20 | 52 within 10 % |
| Latency, RX pad to word, model with logic (ns) | 3.338 | 3.336 | 3.336 | 3.340 | 3.340 | at most 4 |
| Latency in word clocks, every training | 5 | 5 | 5 | 5 | 5 | the same at every corner |
| Retrainings whose latency moved, of eight | 0 | 0 | 0 | 0 | 0 | 0 |
| Smallest FIFO margin over nine trainings (ps) | 996 | 989 | 990 | 1009 | 997 | at least 250 |
| Model timing margin at an estimated 1e-12 (UI) | 0.353 | 0.346 | 0.346 | 0.370 | 0.359 | at least 0.2 (stretch) |
| Model eye height (mV) | 163.1 | 159.1 | 160.8 | 152.2 | 140.6 | |
| Model PRBS errors over nine trainings, eight pins | 0 of 147,456 | 0 of 147,456 | 0 of 147,456 | 0 of 147,456 | 0 of 147,456 | |
| Slicer offset sigma, 64 samples, wire 1 / 2 (mV) | 4.34 / 4.15 | 5.18 / 4.98 | 4.06 / 3.97 | 3.79 / 3.71 | 4.52 / 4.41 | at most 6 |
| CTLE offset sigma, 64 samples (mV) | 2.17 | 2.16 | 2.17 | 2.17 | 2.16 | |
| Strobe duty-cycle error sigma, 64 samples (ps) | 1.25 | 1.40 | 1.27 | 1.20 | 1.31 | |
| Deskew largest / smallest step, wire 1 (ps) | 2.23 / 1.25 | 3.63 / 1.48 | 3.25 / 1.65 | 1.47 / 0.62 | 1.52 / 0.86 | at most 4 / at least 0 |
| Deskew largest / smallest step, wire 2 (ps) | 2.42 / 1.17 | 3.74 / 1.95 | 3.28 / 1.68 | 1.86 / 0.61 | 1.92 / 0.82 | at most 4 |
| Deskew range, wire 1 / 2 (ps) | 445.2 / 431.2 | 712.2 / 691.1 | 635.9 / 617.6 | 273.5 / 264.0 | 311.0 / 300.1 | at least 62 |
| Eye width with both neighbours switching, transistor lane (UI) | 0.361 | | 0.329 | | | at least 0.6 (stretch) |

The datasheet (`doc/datasheet.rst`) gives the eye and timing margins with
every wire load doubled beside these, and the deskew, mismatch and drift
figures of the same run.

A short PRBS run proves no low error rate. Each corner's transistor lane
compared 140 bits of one pin, and ngspice's devices carry no noise in a
transient run. The model's timing margin is an estimate that assumes 1.0 mV
rms of slicer noise and 1.0 ps rms of jitter between strobe and data.

The eye over 0.5 UI meets its row at the slow corners. The design target of
70 mV at every corner is missed at ff_hot (64.5 mV), where the CTLE peaks less and the
eye is asymmetric about its width's middle (note on the eye at the fast
corner). The transistor eye centre lies 5.37 ps after the trained instant at
tt and ss_cold, against the design target of 2 ps at ss_cold (note on the
logic's centring residual).

The slicer's input pair was doubled to 160 fins for its offset row, which
it missed at 6.05 mV with 80 fins (note on the slicer offset). The model
draws every pin's slicer and CTLE offsets and the strobe's duty-cycle error
from the spreads of `make mismatch`, so its margins include them. The lane's
own bit carries none, as it carries no skew.

With both neighbours switching on their own PRBS7 streams the transistor
eye narrows from about 0.9 UI to 0.33 to 0.36 UI and closes over 0.5 UI
(-64.6 mV at ss_cold, -51.2 mV at tt), still without a bit error in 140
bits. Less CTLE gain above 4 GHz narrowed it further, so the CTLE is
unchanged (note on the lane crosstalk). The model's margins hold the
neighbours quiet.

The latency budget leaves 0.66 ns of the 4 ns at every corner. The strobe
path from the RX pad to the slicer clock at deskew code 0 measured 171 to 173 ps
at tt, 195 to 199 ps at ss_cold and 132 to 133 ps at ff_cold over its two
edges, in the characterisation of the run of 4a40c7c, against the 90 ps of the first plan, and enters the
model's latency through the parameter files.

The logic bench ran 29 cases in 338 CPU s, four simulations at a time,
and every case passed, with no output unknown after reset. The drift run
and the tracking step follow below.

The energy counts the DQ serialiser, driver, termination, CTLE, deskew line,
slicers and demux, one eighth of vref_dac, and one eighth of the strobe
serialisers, drivers, terminations and strobe receiver, from the supply
currents over the compared bits.

![Eye at the slicer input, tt](doc/plots/eye_tt.png)

The eye above was drawn by `make lane` at tt on commit d6eb052, whose cells
are those of the run above. Its training set the same codes and its lane gave the same figures as
the run above, and the waveform is folded on the trained sampling instant
(136 bits). The small dips at the sampling instant are the slicers' residual
kickback onto the CTLE outputs, and are counted in the figures.

The channel is the project's own model of the specified coupled microstrip
(`model/channel.py`): 170.1 mm, 66.4 ohm for the middle strip, 5.00 dB below
DC at 4 GHz pad to pad, as printed by `python3 -m model.channel --write
benches/channel`. The length and impedance differ from the specification's
"about 150 mm" and "about 62 ohm" because the coupled-microstrip formulas
give a higher impedance and the coupling adds loss on the middle strip
(`doc/notes/channel-length.md`).

![Channel loss](doc/plots/channel_loss.png)

Outside CI, the shortest bench of every block was also run at four crossed
corners that the specification's ranges allow (slow transistors at -40 C
with the high supply, fast transistors at 125 C with the low supply, and
each process with the opposite passives). Every block held its budgets there
after the mends that the note on the crossed corners lists.

### Drift after training

The drift bench trains at ss_cold and at ff_hot, holds the codes at the
other three supply and temperature extremes of the same process, and then
runs the tracking step, on the model with the logic in Icarus. The figures
are those of the run above. The clock path of the lane's bit drifts by
-5.2 ps per 10 mV and +2.6 ps per 10 C at ss_cold (trained code 47), and by
-5.1 ps per 10 mV and +2.4 ps per 10 C at ff_hot (code 129). With the codes
held, the slice must be trained again after a supply change of 35 mV or a
temperature change of 95 C from ss_cold, and 42 mV or 101 C from ff_hot.

Tracking runs in passes of at most a quarter of the trained eye about each
edge, repeated until no edge lies at the end of its window, and changed no
word alignment, FIFO offset or latency in any run. In the run above the
smallest margin after tracking was 0.325 UI at ss_cold and 0.357 UI at
ff_hot against the stretch row's 0.2, each extreme followed in 1 to 3
passes, with no PRBS error in 49,152 bits at either corner.
`make drift` repeats this at ss, tt and ff from every extreme: tracking
recovered 28 of its 36 pairs, among them every whole supply or temperature
step but two, with a smallest margin of 0.291 UI. The other 8 asked for
retraining, 6 of them steps of supply and temperature in opposite senses
that move the clock by 65 to 89 ps (note on the drift after training).

### Logic flow

`benches/flow.py` takes `dq_slice` through the kit's OpenROAD flow and times
the routed block at the slow and fast Liberty corners alone, with 5 %
derate, as the bench `flow` of `signoff/lane.toml`. Its figures come from
the kit's standard cells, not from the model or from schematic transistors.
In the run above it routed 12,713 cells (16,084 with the flow's buffers) in
a core of 4,115.4 um2 to zero violations, with +12.87 ps of setup slack at
the slow corner and +20.15 ps of hold slack at the fast corner, the figures
of run B of the note on the cost of the flow bench. It took 86.0 CPU
minutes and 31.8 minutes of wall time with four threads, against the
architecture's 60 CPU minutes. The sign-off starts it last, so the bench
now takes a thread for every core, up to eight. Alone on the eight cores it
printed the same figures in 18.8 minutes of wall time and 82.3 CPU minutes
(note on the cost of the flow bench). No whole CI run has been made with
it. `make flow-tree` stops after the clock tree and times that block, in
about 6 CPU minutes, and serves as the command of the planted layout fault.

### CPU time

The table gives each bench's CPU minutes a corner in the CI run above,
with 49 bench runs on eight cores. The lane, model and crosstalk benches
of a corner share one characterisation: the first to reach the corner
keeps its parameter file under a digest of its inputs, and the others copy
it (note on the model's characterisation). The bench that characterised
counts that time, and the model bench at wire 2 characterises its own
loads. The drift bench characterises its four conditions side by side.

| Bench | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Characterisation, wire 1 / 2 | 1.73 / 1.90 | 1.65 / 1.82 | 2.01 / 2.24 | 2.51 / 2.90 | 2.02 / 2.31 |
| `model`, wire 1 / 2 | 1.70 / 2.15 | 3.19 / 2.05 | 1.57 / 2.48 | 2.08 / 3.22 | 1.97 / 2.60 |
| `lane`, transistor lane alone | 6.39 | 6.74 | 7.08 | 9.32 | 6.96 |
| `lane`, whole | 8.31 | 6.92 | 9.28 | 12.10 | 9.22 |
| `xtalk` | 8.70 | | 9.53 | | |
| `deskew`, wire 1 / 2 | 11.03 / 10.94 | 11.57 / 11.77 | 11.54 / 11.77 | 10.79 / 11.23 | 10.54 / 11.12 |
| `slicer` | 5.14 | 5.32 | 5.39 | 6.45 | 5.21 |
| `drift` | | | 10.40 | | 12.01 |
| `logic` (no corner) | 5.64 | | | | |
| `flow` (no corner) | 86.02 | | | | |

The whole `.ci/run` took 71.9 minutes on the eight cores. The bench runs
took 59.6 minutes and 341 CPU minutes by their own counts. `signoff run`
starts the flow bench last, at 28 minutes, so its 31.8 minutes ran on four
otherwise idle cores for the last 14. The four planted faults then took
11.8 minutes side by side and 43 CPU minutes, with the clean runs of the
two that have commands of their own. The aim of 50 minutes and the
specification's aim of 30 are missed, and so is the architecture's
70 minutes with the flow and four faults. The deskew bench takes 10.5 to
11.8 CPU minutes a run against the architecture's 8 after three recorded
attempts (note on the deskew line bench), and the flow 86.0 against 60
(note on the cost of the flow bench). Both stand in
`signoff/pending`. As a benchmark, the transistor lane at tt took 383 CPU s
for 160 bit times in this run, 2.40 CPU s a bit, against a target of 3.

The planted faults were caught as below in this run.

| Fault | What its run gave |
|---|---|
| `zq_reference_ratio` | pull-up of 44.10, 43.76, 59.66 and 60.92 ohm at ff_cold, ff_hot, ss_cold and ss_hot against 46.8 to 57.2 (51.17 at tt, where the slip has no effect) |
| `serialiser_capture_phase` | the serialiser block bench MISSED at ss_cold |
| `fifo_read_offset` | 25 of the logic bench's 29 cases failed |
| `handoff_window_end` | the block with its clock tree missed setup by 233.23 ps at the slow corner and 112.67 ps at the fast one, where the clean copy kept +12.66 and +116.20 ps |

## 3. Use

Two commands set everything up on a fresh machine with ngspice, Icarus
Verilog, Verilator, Yosys, the ASAP7 kit under `$PDK_ROOT` and the `signoff`
command. `make lane` installs the Python packages, runs the lane bench at
typical and writes its figures to `build/lane/tt.figures` and its eye plot to
`doc/plots/eye_tt.png`. `make plots` trains the RTL once on the model at
tt (`CORNER` picks another corner with a parameter file in `model/params/`)
and draws the model's bathtub at the trained codes and the training trace
into `doc/plots/bathtub_tt.png` and `doc/plots/training_tt.png`, in about
half a CPU minute. `make test` installs the same packages and passes the
tests: the unit tests under `tests/`, the lint of every RTL module
(`make lint`), the synthesis of `dq_slice` (`make synth`) and `signoff run`
on every configuration in `signoff/`.

`signoff` is a tool this project needs: it runs the project's benches at
the specification's corners and holds each figure to its limit. Only its
verdict SIGNOFF PASS is signed off. Until then the items that are not met
or not built stand in `signoff/pending`, each with its reason, and the
verdict is SIGNOFF OPEN.

| Bench | Command | What it does |
|---|---|---|
| `model` | `python3 benches/lane.py --bench model` | characterises the blocks at the corner, trains the RTL on the model in Icarus, retrains eight times, measures the transistor driver at the trained codes; with every wire load doubled it trains once for the margins |
| `lane` | `python3 benches/lane.py --bench lane` | the same characterisation and one training, then the transistor lane of one bit with its strobe at the trained codes |
| `xtalk` | `python3 benches/lane.py --bench xtalk` | the lane bench's transistor lane with both neighbours switching on their own PRBS7 streams, and the eye width about the trained instant (tt and ss_cold) |
| `deskew` | `python3 benches/deskew_line.py` | delay of every code on both edges and both outputs with the slicers as load, in one Gray-order sweep under a running clock, then single steps across the bit-7 carry and code jumps with every edge counted |
| `slicer` | `python3 benches/mismatch.py` | 64 fixed-seed threshold-mismatch samples of the slicer at wire 1 and 2, the CTLE and the strobe receiver: offset sigmas and the strobe's duty-cycle error sigma |
| `drift` | `python3 benches/drift.py bench` | trains at the corner, holds the codes at the other supply and temperature extremes of its process, then runs the tracking step (ss_cold and ff_hot) |
| `logic` | `python3 benches/logic/bench.py` | calibration, training, retraining, tracking after drift, deskew-step and reset cases of the RTL against the model at tt, ss_cold and ff_cold parameters |

The codes that the lane runs with come from the RTL trained on the model at
the same corner. The lane bench chooses no code itself and makes no pilot
run. The block benches are in `benches/blocks/`, one a block, each run as
`PYTHONPATH=. python3 benches/blocks/NAME_bench.py --corner CORNER` from
the project's root, and
`benches/blocks/crossed.py` runs them at the crossed corners. Their edge,
delay and sampling measurements are in `benches/measure.py`.

Two longer runs are make targets whose results are recorded in the notes.
`make mismatch` runs the mismatch bench at the five corners and writes the
spreads that the model draws its offsets from to
`model/params/mismatch.json`. `make drift` characterises the four supply
and temperature extremes of ss, tt and ff, trains at each, and checks the
held and the tracked codes at the other three (note on the drift after
training). The channel
netlists in `benches/channel/` are generated by `make channel` from
`model/channel.py` and are committed with it. `make blocks` runs the block
benches against their budgets at the crossed corners (`BLOCKS` and
`BLOCK_CASES` narrow it, and a named corner such as `ss_cold` is a case of
its own). `make area` writes the area estimate of the analog blocks,
`doc/area.rst`, from their netlists. `make flow` runs the flow script
into `build/flow` and draws the routed block into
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
