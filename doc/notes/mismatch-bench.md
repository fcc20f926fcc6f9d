# Mismatch bench and the model's spreads

The `slicer` bench (`benches/mismatch.py`) measures the spread that threshold mismatch gives the slicer's offset, the CTLE's offset and the strobe receiver's duty cycle. Every transistor of the three blocks gets its own threshold offset, drawn as `delvtrand` with a sigma of 25 mV/sqrt(nfin). The samples are seeds 1 to 64, each drawn with numpy's `default_rng([seed, block])`, so a seed is the same silicon at both wire settings. For each measurement the bench places a nominal copy and the 64 drawn copies of the block in one deck. Sources and loads stay nominal.

## 1. Threshold parameter

ASAP7 transistors are OSDI BSIM-CMG instances, and `delvtrand` is given on the device line. The OSDI model ignores an instance parameter that it does not know with a warning only, so the bench first runs one 4-fin NMOS and one 4-fin PMOS with and without `delvtrand=0.02` and reads the gate voltage at 2 uA. At tt, ss_cold and ff_hot the NMOS gate moved by -20.000 mV and the PMOS gate by +20.000 mV, so a positive value lowers the threshold magnitude by exactly its value. The bench fails when either move is more than 1 mV from 20 mV.

## 2. Slicer

Each slicer is driven as it is in the lane and in its block bench.

| Condition | Value |
|---|---|
| Source, each input | 375 ohm and 23 fF (CTLE output, hold capacitor, other slicer) |
| Input common mode | 0.55 V |
| Clock | 4 GHz, 20 ps edges, through two bench inverters |
| Output load | one inverter of 2 fins and 1 fF on q and on qb |
| Supply | ramped from zero over 50 ps |

A slow input ramp would need about 128 cycles in each direction for 0.5 mV over +-32 mV, where one slicer costs about 0.35 CPU s a cycle at a 1 ps step ceiling. The bench therefore runs a successive approximation instead. After one warm-up cycle at zero input, the deck's control block reads every slicer's q 150 ps after each clock edge, moves that slicer's differential input by 16, 8, 4, 2, 1 and 0.5 mV against its decision, and resumes, so the new input settles during precharge. The offset is taken midway between the highest input decided 0 and the lowest decided 1, read from the waveform at the slicer's pins. Because the search approaches from both sides, a hysteresis that favours the last decision is split between them. A sample fails when its inputs leave the search by more than 0.1 mV, when its decisions contradict each other by more than 1 mV, when q has not decided, or when its offset lies beyond +-31.5 mV.

The step ceiling matters. At ss_cold, eight seeds with a 2 ps ceiling differed from a 0.25 ps run by up to 2.7 mV, while 1 ps and 0.5 ps stayed within one 0.25 mV step of it (trial runs with the 80-fin slicer and a last step of 0.25 mV, not kept). The bench uses 1 ps.

## 3. CTLE and strobe receiver

The CTLE's offset is the pad-against-vref input at which outp - outn crosses zero, in a DC sweep of +-20 mV in 2 mV steps about vdd/2, with the pad behind 28 ohm and vref behind 10 kohm. The slicers that load it draw no DC current and are left out. Without a starting guess, one copy in 65 met a singular matrix in the operating point at each corner, so the deck sets one.

The strobe receiver takes a 4 GHz sine of 125 mVpp a leg at the pad, behind 28 ohm and 200 fF, which gives a differential crossing slope of 3.1 mV/ps. It drives the tree wire and one inverter of 32 NMOS and 32 PMOS fins, which stands for the eight deskew inputs. The duty-cycle error of a sample is its high time, averaged over four periods from 0.5 to 1.5 ns, less the mean. A 2 ps step ceiling gave high times within 0.03 ps of a 0.5 ps run.

## 4. Results

The table gives the figures of `make mismatch` (schematic transistors, 64 seeds), which writes `model/params/mismatch.json`. Each corner ran beside one other simulation. At ff_cold the strobe receiver's run stopped with a time step too small at the 2 ps ceiling and was run once more at 1 ps, as the characterisation does, which made that corner the costliest.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Slicer offset sigma (mV) | 4.34 | 5.18 | 4.06 | 3.79 | 4.52 |
| Slicer offset sigma, wire 2 (mV) | 4.15 | 4.98 | 3.97 | 3.71 | 4.41 |
| CTLE offset sigma (mV) | 2.17 | 2.16 | 2.17 | 2.17 | 2.16 |
| Strobe duty-cycle error sigma (ps) | 1.25 | 1.40 | 1.27 | 1.20 | 1.31 |
| Bench CPU (minutes) | 8.13 | 8.40 | 8.46 | 8.62 | 8.35 |

`signoff sim signoff/lane.toml slicer` repeated the figures of ss_cold and ff_cold exactly, in 7.66 and 9.66 CPU minutes beside one other simulation. The slicer's spread at ss_hot is 0.18 mV above the design target of 5 mV.

The specification holds the slicer's offset sigma to 6 mV. The architecture's design targets are 5 mV for the slicer, 3.5 mV for the CTLE and 1.5 ps for the duty-cycle error.

## 5. Model

`model.characterise.write_params` copies the corner's spreads from `model/params/mismatch.json` into the parameter file, with the slicer's spread at the header's wire setting, and fails when the corner has no entry. Each slice of the model then draws from its seed a CTLE offset and an even and an odd slicer offset for every pin, and one duty-cycle error for the strobe. The duty-cycle error moves the even clocks of every pin early by half its value and the odd clocks late by the other half. Vref is shared by the eight bits, so training cannot trim a bit's own offset. The bit that the transistor lane carries draws none of these, as it carries no skew, because the lane runs its bit at the codes that the model trained. A retraining is the same slice, so `SliceModel` takes a `mismatch_seed` that keeps the first training's draws. The model bench's retrainings do not pass it yet and each draws other offsets. The model's eye of a pin judges each sample at its own slicer's level, so an eye loses the difference between the pin's two slicer offsets. The model against the transistor lane is compared on the lane bit, with no mismatch on either side.

The model bench at tt (`python3 benches/lane.py --bench model --corner tt`, model with the logic in Icarus, 147,456 PRBS bits over nine trainings) was run on an export of commit 62c9f2b and on the same export with the 160-fin slicer and the spreads. `signoff sim signoff/lane.toml model --corner tt` on the project gave the same figures as the second run, and its run with every wire load doubled gave the wire 2 rows. The last column takes the second run's trained codes and parameters with the spreads set to zero (model only, no training).

| Figure, tt | 62c9f2b | With the spreads | Same codes, spreads at zero |
|---|---|---|---|
| Timing margin at an estimated 1e-12, smallest pin (UI) | 0.3719 | 0.3551 | 0.3607 |
| Eye height, smallest pin (mV) | 166.16 | 163.11 | 171.22 |
| Trained codes, pull-up / pull-down / Vref / lane bit's deskew | 32 / 32 / 31 / 79 | 33 / 32 / 32 / 79 | |
| Timing margin, wire 2 (UI) | | 0.3466 | |
| Eye height, wire 2 (mV) | | 165.50 | |

Both timing margins assume 1.0 mV rms of slicer noise and 1.0 ps rms of jitter between strobe and data. At the trained codes the drawn offsets take 0.0056 UI and 8.1 mV from the smallest pin. Pin 7 is the smallest in both figures, with even and odd slicer offsets of -4.65 and +4.35 mV in the slice of seed 1.
