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
| `rx_gearbox` | 4:8 receive gearbox with its bit-slip word aligner |
| `rx_fifo` | strobe-to-word-clock FIFO with the trained read offset |
| `prbs` | PRBS7 generator and checker, 8 bits a cycle, error counter |
| `zq_cal` | pull-up then pull-down SAR, each run with the comparator swapped and unswapped, codes averaged and rounded, time-out and fail flag |
| `train` | training sequencer with a time-out on every step |
| `deskew_search` | per-bit eye search and one-step code mover |
| `regs` | register block |
| `reset_sync` | reset release synchronised to one clock |
| `dq_slice` | top level holding the eight bits |

The bit-by-bit model of the eight bits is `model/slice.py`, with its eye and
timing margin in `model/margin.py`. Its parameters come from block
simulations of schematic transistors at the same corner
(`model/characterise.py`; `python3 -m model.characterise --params` writes the
files in `model/params/` that the logic bench uses). A rate from the model
is an estimate, stated with the slicer noise and the jitter it assumes.

## 2. Results

The figures below come from one `.ci/run` in a fresh clone of commit
cb82f0a, whose `signoff run` ran the `model`, `lane` and `logic` benches at
every corner, sixteen bench runs sharing eight cores. That run failed only on
a pending row for the crosstalk bench, which is not built and gave nothing
to fail, and the row was then removed. The `.ci/run` of the next commit,
4a40c7c, ended SIGNOFF OPEN and repeated every figure of the table below. The lane figures come from schematic transistors of every block.
The codes come from the RTL trained on the bit-by-bit model at the same
corner, and the model figures come from the model and the RTL in Icarus.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Specification |
|---|---|---|---|---|---|---|
| PRBS7 bit errors at 8 Gb/s, transistor lane | 0 | 0 | 0 | 0 | 0 | 0 |
| Bits compared at the demux outputs | 140 | 140 | 140 | 140 | 140 | at least 127 |
| Eye at the slicer input over 0.5 UI about the trained instant (mV) | 100.2 | 88.3 | 99.8 | 68.3 | 61.3 | at least 70 at the slow corners |
| Eye height, best phase (mV) | 177.5 | 175.1 | 175.2 | 171.8 | 158.0 | |
| Eye width at the decision level (UI) | 0.906 | 0.859 | 0.891 | 0.938 | 0.914 | |
| Transistor eye centre after the trained instant (ps) | 6.84 | 2.93 | 6.84 | 1.95 | 0.49 | design target 2 at ss_cold |
| Model against transistors, eye height / width (%) | 6.17 / 0.86 | 5.49 / 0.91 | 5.39 / 0.88 | 10.5 / 3.33 | 9.76 / 0 | at most 20 |
| Lane energy (pJ/bit) | 1.041 | 0.829 | 0.813 | 1.338 | 1.361 | at most 2.5 at typical |
| Trained codes, pull-up / pull-down / Vref / deskew of the lane's bit | 32 / 32 / 31 / 79 | 44 / 43 / 32 / 28 | 41 / 41 / 30 / 47 | 21 / 21 / 32 / 164 | 22 / 22 / 31 / 128 | |
| Transistor driver at the trained codes, pull-up / pull-down (ohm) | 51.97 / 51.92 | 52.12 / 52.44 | 52.30 / 52.17 | 52.42 / 52.63 | 52.66 / 53.20 | 52 within 10 % |
| Latency, RX pad to word, model with logic (ns) | 3.338 | 3.336 | 3.336 | 3.340 | 3.340 | at most 4 |
| Latency in word clocks, every training | 5 | 5 | 5 | 5 | 5 | the same at every corner |
| Retrainings whose latency moved, of eight | 0 | 0 | 0 | 0 | 0 | 0 |
| Smallest FIFO margin over nine trainings (ps) | 996 | 991 | 989 | 1008 | 997 | at least 250 |
| Model timing margin at an estimated 1e-12 (UI) | 0.372 | 0.358 | 0.356 | 0.406 | 0.345 | at least 0.2 (stretch) |
| Model PRBS errors over nine trainings, eight pins | 0 of 147,456 | 0 of 147,456 | 0 of 147,456 | 0 of 147,456 | 0 of 147,456 | |

A short PRBS run proves no low error rate. Each corner's transistor lane
compared 140 bits of one pin, and ngspice's devices carry no noise in a
transient run. The model's timing margin is an estimate that assumes 1.0 mV
rms of slicer noise and 1.0 ps rms of jitter between strobe and data.

The eye over 0.5 UI meets its row at the slow corners. The design target of
70 mV at every corner is missed at ff_cold and ff_hot, where the CTLE peaks
less and the eye is asymmetric about its width's middle (note on the eye at
the fast corner). The transistor eye centre lies 6.84 ps after the trained
instant at tt and ss_cold, against the design target of 2 ps at ss_cold
(note on the logic's centring residual).

The latency budget leaves 0.66 ns of the 4 ns at every corner. The strobe
path from the RX pad to the slicer clock at deskew code 0 measured 171 to 173 ps
at tt, 195 to 199 ps at ss_cold and 132 to 133 ps at ff_cold over its two
edges, in the characterisation that wrote the model's parameter files, against the 90 ps of the first plan, and enters the
model's latency through those files.

The logic bench ran 17 cases in 299 CPU s, and every case passed. No
output was unknown after reset, and each of the 76,720 deskew code changes
moved by one step in one word clock while DQS ran. With quiet neighbours, the
model's eye centre of the lane's bit lay 3.29 ps after the trained instant at
tt, 1.77 ps at ss_cold and -0.05 ps at ff_cold.

The energy counts the DQ serialiser, driver, termination, CTLE, deskew line,
slicers and demux, one eighth of vref_dac, and one eighth of the strobe
serialisers, drivers, terminations and strobe receiver, from the supply
currents over the compared bits.

![Eye at the slicer input, tt](doc/plots/eye_tt.png)

The eye above was drawn by `make lane` at tt on the cells of the same
commit. Its training set the same codes and its lane gave the same figures as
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

### CPU time

The table gives each bench's CPU minutes a corner in the same run, with
sixteen bench runs on eight cores. The model bench also runs at every
corner with every wire load doubled (5.9 to 8.7 CPU minutes). The lane bench's characterisation and
training repeat those of the model bench.

| Bench | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Characterisation inside each bench, lane / model | 2.5 / 2.4 | 2.6 / 2.5 | 3.2 / 3.1 | 4.0 / 4.4 | 3.0 / 3.5 |
| `model`, whole | 5.2 | 4.9 | 5.4 | 8.4 | 7.4 |
| `lane`, transistor lane alone | 10.9 | 11.9 | 12.3 | 16.2 | 12.0 |
| `lane`, whole | 13.8 | 14.7 | 15.8 | 20.7 | 15.4 |
| `logic` (no corner) | 5.0 | | | | |

The characterisation is held to 3 CPU minutes a corner and misses it at
ss_cold, ff_cold and ff_hot on a loaded machine, most of the excess in the
operating points of zq_replica at -40 C (note on the model's
characterisation). As a benchmark, the transistor lane at tt took 656 CPU s
for 160 bit times, 4.10 CPU s a bit, in this run, and 521 CPU s, 3.26 CPU s
a bit, in a lane bench run beside at most three other jobs (note on the lane
simulation cost), against a target of 3. The whole `.ci/run` took 23 minutes
on the eight cores (152 CPU minutes). In the run of 4a40c7c the lane at tt
took 559 CPU s, 3.49 CPU s a bit, and the whole `.ci/run` 20 minutes (130
CPU minutes).

## 3. Use

Two commands set everything up on a fresh machine with ngspice, Icarus
Verilog, Verilator, Yosys, the ASAP7 kit under `$PDK_ROOT` and the `signoff`
command. `make lane` installs the Python packages, runs the lane bench at
typical and writes its figures to `build/lane/tt.figures` and its eye plot to
`doc/plots/eye_tt.png`. `make test` installs the same packages and passes the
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
| `model` | `python3 benches/lane.py --bench model` | characterises the blocks at the corner, trains the RTL on the model in Icarus, retrains eight times, measures the transistor driver at the trained codes |
| `lane` | `python3 benches/lane.py --bench lane` | the same characterisation and one training, then the transistor lane of one bit with its strobe at the trained codes |
| `logic` | `python3 benches/logic/bench.py` | calibration, training, retraining, deskew-step and reset cases of the RTL against the model at tt, ss_cold and ff_cold parameters |

The codes that the lane runs with come from the RTL trained on the model at
the same corner. The lane bench chooses no code itself and makes no pilot
run. The block benches are in `benches/blocks/`, one a block, each run as
`python3 benches/blocks/NAME_bench.py --corner CORNER`, and
`benches/blocks/crossed.py` runs them at the crossed corners. The channel
netlists in `benches/channel/` are generated by `make channel` from
`model/channel.py` and are committed with it.

## 4. Packages

The Python packages are pinned in `requirements.txt` (numpy, scipy,
scikit-rf, matplotlib, pytest, cocotb), all from PyPI.
