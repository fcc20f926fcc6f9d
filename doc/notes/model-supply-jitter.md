# Supply-induced jitter in the model

The model's timing margin holds two jitter terms between strobe and data.
The random jitter is Gaussian, 1.0 ps rms. The supply term is bounded: a
dual Dirac of plus and minus each bit's clock path sensitivity times a
stated supply noise of 10 mV peak, with half weight on each side. The strobe
receiver, the strobe tree and the deskew line are CMOS delay that the data
does not share, so a supply that moves by 10 mV moves the slicer clocks
against the data by the sensitivity (architecture, section 7).

## 1. Sensitivity in the model bench

After the first training the model bench simulates the clock path at every
bit's trained deskew code, on schematic transistors, at the corner's supply
less 10 mV and plus 10 mV (`model/supply.py`). The deck holds the following:

| Part | Taken as |
|---|---|
| Strobe pads | the characterisation's strobe run sources, rebuilt from the parameter file's driver and channel, 200 fF × cscale pads, `termination` on the corner's supply in both runs |
| Strobe path | `strobe_rx` and the tree (20 fF × wire of wire, 7 × 2 fF for the other lines), on the moved supply |
| Deskew | one `deskew` on the tree for each distinct trained code, with the slicer and demux clock loads of the characterisation's deskew run, codes tied to the moved supply |
| Run | 4 strobe pairs from 500 ps, higher supply first, step ceiling 2 ps, then 1.5 and 1 ps (1 ps at ff) |

Both runs of a pair share one step ceiling. When either stops with
"timestep too small", both run again at the next ceiling, because the
ceiling moves the delays by about 1 ps at ss_cold. The decks of the model
bench at ss_cold and wire 1 (commit 98d45c2), run again in ngspice at other
ceilings, showed it: a pair at 2 and 1 ps read 0.6 ps per 10 mV high, and
pairs at 1.5 and 1 ps agreed within 0.05 ps per 10 mV.

Each delay runs from the pads' differential crossing to the slicer clock
crossing half the run's own supply, paired by edge from rest, and the last
two pairs are averaged. The sensitivity is the delay at the lower supply
less that at the higher, over 2, in ps per 10 mV, so it is positive when
the clock comes later at the lower supply. A bit takes the larger of its
even and odd edges. The bench prints each bit's figure
(`clock_supply_pinN_ps_per_10mv`), the lane bit's
(`clock_supply_ps_per_10mv`), the stated noise (`supply_noise_peak_mv`) and
the cost (`supply_cpu_minutes`), and logs each pin's mean delay against the
characterised tables.

The shared characterisation does not run this deck, and its parameter file
holds no sensitivity, so the lane and crosstalk benches keep their cost.

## 2. Bathtub

`margin.bathtub` takes the supply term `supply_ps`, the sensitivity times
the noise over 10 mV (`margin.supply_offset_ps`). The error rate at phase τ
is the mean of the slicer noise's tails at τ + `supply_ps` and τ − `supply_ps`,
which the random jitter then spreads. Far down the tail one side alone sets
each wall at half weight, so the wall at 1e-12 lies where the bathtub
without the term reaches 2e-12, moved inwards by the offset. A zero term
gives the earlier bathtub exactly. `timing_margin_ui` at wire 1 and wire 2
holds the term. The bench also logs each pin's margin without it.

## 3. Drift bench

The drift bench runs no deck of its own for the sensitivity. At each
condition it takes each pin's clock path delay at its code from the
parameter files of the two supply extremes (0.665 and 0.735 V) at the
condition's temperature, both edges, and divides by 7 for ps per 10 mV.
The trained, held and tracked margins and the strobe shift search behind
`retrain_supply_mv` and `retrain_temperature_c` all hold the term. This
secant over 70 mV lies below the local slope at 0.665 V: at ss_cold with
code 47 it gives 5.2 ps per 10 mV where the model bench measures 6.4.

## 4. Runs

Every figure below comes from `signoff sim signoff/lane.toml BENCH --corner
ss_cold -j 1`. The margins come from the model and the logic in Icarus,
and the parameters and the sensitivities from schematic transistors. The runs
before the change are at commit 9575a88. After it the model bench ran at
commit 87af513 and the drift bench at commit fecea1b, whose drift bench
and margin code are those of 87af513.

The model bench gave these figures:

| Figure | Before | After |
|---|---|---|
| `timing_margin_ui`, wire 1 / 2 (UI) | 0.3463 / 0.3393 | 0.2960 / 0.2830 |
| `clock_supply_ps_per_10mv`, lane bit, wire 1 / 2 | | 6.398 / 9.362 |
| `clock_supply_pinN_ps_per_10mv`, range over the pins, wire 1 | | 6.023 to 6.507 |
| `clock_supply_pinN_ps_per_10mv`, range over the pins, wire 2 | | 6.332 to 9.362 |
| `supply_noise_peak_mv` | | 10 |
| `supply_cpu_minutes`, wire 1 / 2 | | 2.28 / 0.90 |
| `characterisation_cpu_minutes`, wire 1 / 2 | 1.90 / 1.97 | 1.90 / 1.95 |
| `bench_cpu_minutes`, wire 1 / 2 | 3.49 / 2.18 | 5.81 / 3.08 |

The smallest margin at wire 1 stays on pin 0 (code 48, supply term
±6.40 ps, 0.3463 UI without it), and the lane bit's margin falls from
0.3773 to 0.3270 UI. At wire 2 the training put pins 3 to 7 about a UI
later on the line than pins 0 to 2 (codes 76 to 83 against 31 and 32), so
those pins see 9 ps per 10 mV. The strobe path alone, pads to tree, moves
0.42 ps per 10 mV at wire 1, and the deskew line carries the rest. The
mean delays at wire 1 and 2 lay within -1.8 and +3.5 ps of the
characterised tables.

The drift bench gave these figures:

| Figure | Before | After |
|---|---|---|
| `margin_tracked_ui` (UI) | 0.3247 | 0.2786 |
| `retrain_supply_mv` (mV) | 34.69 | 24.78 |
| `retrain_temperature_c` (C) | 94.54 | 73.95 |
| `supply_noise_peak_mv` | | 10 |
| `characterisation_cpu_minutes` | 6.58 | 6.89 |
| `bench_cpu_minutes` | 7.90 | 8.27 |

Every other figure of both benches was unchanged. The rows
`timing_margin`, `timing_margin_wire2` and `drift_tracked_margin` (at least
0.2 UI) were met in these runs. No other corner was run with the term,
among them ss_hot, which held the smallest margin (0.3461 UI) in the CI
run of 8916444.

## 5. Limits

- At ss_cold and wire 1 the run at the higher supply stopped at 2 ps in
  each of the three model bench runs, so both runs took 1.5 ps and the measurement
  cost 2.28 CPU minutes, of which about 0.7 went to the stopped run. At
  wire 2 it cost 0.90. The aim was 1 CPU minute a run.
- The model's bathtub plot (`make plots`) and the model margins of the
  logic bench take no supply term.
- The tree carries one real deskew input for each distinct code beside
  the stated 7 × 2 fF of the characterisation.
- The drift bench's term comes from the secant of section 3, below the
  local slope at the low supply.
