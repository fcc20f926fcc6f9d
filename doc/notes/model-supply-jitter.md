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
| Run | 4 strobe pairs from 500 ps, 2 ps step ceiling, one retry at 1 ps on "timestep too small", 1 ps from the start at ff |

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
code 47 it gives 5.2 ps per 10 mV where the model bench measures 7.0.

## 4. Runs

Every figure below comes from `signoff sim signoff/lane.toml BENCH --corner
ss_cold -j 1`, on the model with its parameters and the logic from
schematic transistors. The runs before the change are at commit 9575a88
and those after it at commit COMMIT.

The model bench gave these figures:

| Figure | Before | After |
|---|---|---|
| `timing_margin_ui`, wire 1 (UI) | 0.3463 | MODEL1 |
| `timing_margin_ui`, wire 2 (UI) | 0.3393 | MODEL2 |
| Lane bit sensitivity, wire 1 / 2 (ps per 10 mV) | | SENS |
| Largest pin sensitivity, wire 1 / 2 (ps per 10 mV) | | SENSMAX |
| `supply_cpu_minutes`, wire 1 / 2 | | SUPCPU |
| `bench_cpu_minutes`, wire 1 / 2 | 3.49 / 2.18 | BENCHCPU |

The drift bench gave these figures:

| Figure | Before | After |
|---|---|---|
| `margin_tracked_ui` (UI) | DB1 | 0.2786 |
| `retrain_supply_mv` (mV) | DB2 | 24.78 |
| `retrain_temperature_c` (C) | DB3 | 73.95 |
| `bench_cpu_minutes` | DB4 | 8.27 |

The other figures of both benches were unchanged. The rows
`timing_margin`, `timing_margin_wire2` and `drift_tracked_margin` (at least
0.2 UI) were met in these runs. The other corners were not run with the
term, among them ss_hot, whose deskew codes are the longest and which held
the smallest margin before.

## 5. Limits

- The model's bathtub plot (`make plots`) and the logic bench's model
  margins take no supply term.
- The tree carries one real deskew input for each distinct code beside the
  stated 7 × 2 fF, which moved the mean delays by -1.6 to +3.7 ps against
  the characterised tables at ss_cold.
- The run cost 1.3 to 2.1 CPU minutes with the machine shared with other
  runs, where 1 was the aim. At wire 1 the +10 mV run stopped with
  "timestep too small" at pad_p and was run again at 1 ps, which doubles
  its cost.
