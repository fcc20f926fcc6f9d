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

## 1. Block diagram

```
 d[3:0] 2 GHz            quarter-rate phases ck0..ck270, 2 GHz
      |                               |
 serialiser 4:1 --pu_n/pd--> driver (4 slices, 6-bit pu/pd codes) --> TX pad 200 fF
                                                                        | 20 ohm stub resistor
                                                    coupled microstrip, 5.0 dB pad to pad at 4 GHz
                                                                        |
 RX pad 200 fF + termination 2 x 56 ohm --> ctle (pad against vref) --> slicer even / odd --> demux 2:4 --> q[3:0], rx_clk2
                              vref_dac (6 b) ----^                      ^ ck_even / ck_odd
 DQS: serialiser (1010) + driver copies --> pair --> termination --> strobe_rx --> strobe tree --> deskew (7 b)
 zq_replica: driver slices against RZQ 208 ohm, chopped comparator (sets the driver codes)
```

The blocks are one SPICE subcircuit a file in `spice/`, each with the reason
for its sizes beside its devices.

| Block | File | Function |
|---|---|---|
| serialiser | `spice/serialiser.sp` | 4:1, all four bits captured on one phase, NAND pulse windows |
| driver | `spice/driver.sp` | four slices of push-pull legs, six binary legs a side, series R at least 80 % of each leg |
| zq_replica | `spice/zq_replica.sp` | pull-up slice against RZQ, then pull-down against a second pull-up slice, chopped slicer |
| termination | `spice/termination.sp` | switchable centre tap, 56 ohm to each rail |
| vref_dac | `spice/vref_dac.sp` | 64-tap ladder, 0.30 to 0.70 VDD, tree multiplexer |
| ctle | `spice/ctle.sp` | pseudo-differential, source-degenerated, about 5 dB of peaking at 4 GHz |
| strobe_rx | `spice/strobe_rx.sp` | differential amplifier and CMOS restore for DQS |
| deskew | `spice/deskew.sp` | switched-load inverter line, 128 codes, complementary outputs |
| slicer | `spice/slicer.sp` | StrongARM with NOR latch |
| demux | `spice/demux.sp` | 2:4 with a divide-by-2 of the even clock |

## 2. Results

The figures below come from one `signoff run signoff/lane.toml`, made by
`.ci/run` in a fresh clone, on schematic transistors of every block. At each
corner the lane bench chose its own codes as section 3 describes. No figure
here comes from a model.

| Figure | tt | ss_hot | ss_cold | ff_hot | Specification |
|---|---|---|---|---|---|
| PRBS7 bit errors at 8 Gb/s | 0 | 0 | 0 | 0 | 0 |
| Bits compared at the demux outputs | 144 | 140 | 140 | 140 | at least 127 |
| Eye at the slicer input over 0.5 UI (mV) | 78.4 | 98.7 | 84.9 | 57.9 | at least 70 at the slow corners |
| Eye height, best phase (mV) | 174.7 | 173.4 | 169.7 | 157.3 | |
| Eye width at the decision level (UI) | 0.88 | 0.85 | 0.80 | 0.93 | |
| Lane energy (pJ/bit) | 0.965 | 0.778 | 0.779 | 1.240 | at most 2.5 at typical |
| Driver codes from the zq_replica SAR, pull-up / pull-down | 32 / 31 | 45 / 44 | 41 / 40 | 22 / 22 | |
| Vref code and deskew code | 32, 35 | 32, 48 | 33, 64 | 32, 62 | |

At ff_cold the lane deck stopped at 61 ps with "timestep too small" at a
modal port of the fitted channel, so that corner has no figure yet
(`doc/notes/lane-ff-cold-timestep.md`). The rows held at every corner stay
pending until it runs. A short PRBS run proves no low error rate: each
corner compared 140 or 144 bits, and ngspice's devices carry no noise in a
transient run.

The energy counts the DQ serialiser, driver, termination, CTLE, deskew
line, slicers and demux, one eighth of vref_dac, and one eighth of the
strobe serialisers, drivers, terminations and strobe receiver, from the
supply currents over the compared bits. The data line's driver and
termination take 5.5 mW of the 7.7 mW counted.

![Eye at the slicer input, tt](doc/plots/eye_tt.png)

The eye above was drawn from the waveform of the same run at tt, folded on
the slicers' own clock edges (139 bits). The dips at the sampling instant are
the StrongARM kickback onto the CTLE outputs, and are counted in the
figures.

The channel is the project's own model of the specified coupled microstrip
(`model/channel.py`): 170.1 mm, 66.4 ohm for the middle strip, 5.00 dB below
DC at 4 GHz pad to pad, as printed by `python3 -m model.channel --write
benches/channel`. The length and impedance differ from the specification's
"about 150 mm" and "about 62 ohm" because the coupled-microstrip formulas
give a higher impedance and the coupling adds loss on the middle strip
(`doc/notes/channel-length.md`).

![Channel loss](doc/plots/channel_loss.png)

As a benchmark, the transistor lane of that run at tt took 1,196 CPU
seconds for 164 bit times of simulation, 7.3 CPU seconds a bit, on one core
of this machine. The whole sign-off run took 33 minutes on eight cores (132
CPU minutes), with the five corners of the lane bench in parallel.

## 3. Use

Two commands set everything up on a fresh machine with ngspice, the ASAP7
kit under `$PDK_ROOT` and the `signoff` command. `make lane` installs the
Python packages, runs the transistor lane at typical and writes its figures
to `build/lane/tt.figures` and its eye plot to `doc/plots/eye_tt.png`.
`make test` installs the same packages and passes the tests: the unit tests
under `tests/` and `signoff run` on every configuration in `signoff/`.

`signoff` is a tool this project needs: it runs the project's benches at
the specification's corners and holds each figure to its limit. Only its
verdict SIGNOFF PASS is signed off. Until then the items that are not met
or not built stand in `signoff/pending`, each with its reason, and the
verdict is SIGNOFF OPEN.

The lane bench (`benches/lane.py`) sets its own codes at the corner, because
the training logic is not built yet. The driver codes come from a SAR on
transistor runs of zq_replica, Vref and the deskew code from a pilot run of
the lane, whose eye gives the offset in level and time, with the Vref table
and the deskew delays taken from block runs at the same corner.

The block benches are in `benches/blocks/`, one a block, each run as
`python3 benches/blocks/NAME_bench.py --corner CORNER`. The channel netlists
in `benches/channel/` are generated by `make channel` from `model/channel.py`
and are committed with it.

## 4. Packages

The Python packages are pinned in `requirements.txt` (numpy, scipy,
scikit-rf, matplotlib, pytest, cocotb), all from PyPI.
