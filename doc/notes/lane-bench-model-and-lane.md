# Model bench and lane bench

## 1. Design

`benches/lane.py` holds the two command benches that train on the model, `model` and `lane`. Both start the same way. The blocks are characterised at the corner by `model/characterise.py`, through the same corner header and cell netlists as every other bench, and the parameter file is written as `params.json` in the run folder. The RTL is then trained on it in Icarus under cocotb, with seed 1 and the static skews that this seed draws (pin 3, the lane's bit, has none). The script chooses no code of its own.

The model bench (`python3 benches/lane.py --bench model`) runs the first training and eight retrainings in one simulation of one Icarus build, so every retraining starts from trained logic. It then holds the whole transistor driver at its output levels, 0.518/0.700 of vdd for the pull-up and 0.182/0.700 for the pull-down, at the first training's codes, as the characterisation does for every code. Last, it takes the model's eye and timing margin of every pin at its trained deskew code and static skew from `model.margin.lane_eye`.

The lane bench (`python3 benches/lane.py --bench lane`, the default) runs the corner's whole transistor lane of `benches/lane_top.sp` with PRBS7 at the first training's pull-up, pull-down and Vref codes and pin 3's deskew code. It then compares its eye with the model's eye of pin 3 at the same codes.

## 2. Retrainings

A retraining is the same slice trained again, so it keeps the first training's skews. Retraining k (1 to 8) differs from the others as given below.

| Quantity | Retraining k |
|---|---|
| Noise and jitter seed | 100 + k |
| Strobe-path shift | 10k - 45 ps, so -35 to +35 ps |
| Preamble phase | (k - 1) mod 4 UI |
| Deskew codes before start | eight codes from 0 to 255, drawn from fixed seed 20 |

## 3. Figures

Each bench prints the figures below on stdout. A bench exits with an error when a training fails, when the harness cannot measure a training, or when a figure cannot be formed. The figures formed before that point are still printed.

| Figure | Bench | Meaning |
|---|---|---|
| characterisation_cpu_minutes | both | CPU time of the characterisation, ngspice included |
| code_pu, code_pd, code_vref, code_deskew | both | codes of the first training, deskew of pin 3 |
| driver_pullup_ohm, driver_pulldown_ohm | model | transistor driver at its output level and the trained codes |
| timing_margin_ui | model | nearer bathtub wall at an estimated 1e-12 from the sampling instant, smallest over the eight pins |
| eye_height_mv | model | model eye height at the best phase, smallest over the eight pins |
| latency_ns | model | RX pad to the word-clock edge that presents the word, largest over the nine trainings |
| latency_slips | model | retrainings whose word-clock latency differs from the first training's |
| fifo_margin_ps | model | receive FIFO write to read, smallest over the nine trainings |
| latency_word_clocks | model | word-clock latency of the first training |
| prbs_errors, prbs_bits, word_mismatches | model | sums over the nine trainings |
| bit_errors, bits_compared | lane | PRBS7 at the demux outputs q0 to q3 |
| energy_pj_per_bit | lane | the DQ bit's supplies and one eighth of the strobe pair's and vref_dac's |
| eye_mv_over_half_ui, eye_height_mv, eye_width_ui | lane | transistor eye at the slicer input |
| eye_centre_error_ps | lane | transistor eye centre less the trained sampling instant |
| eye_height_error_pct, eye_width_error_pct | lane | model eye against transistor eye |
| lane_cpu_minutes | lane | CPU time of the lane transient |
| bench_cpu_minutes | both | CPU time of the whole bench |

The timing margin states its noise (the characterisation's slicer noise, 1.0 mV rms) and jitter (1.0 ps rms between strobe and data) on stderr, with the pin that sets it.

## 4. Sampling instant and the model comparison

The trained sampling instant of a bit is the crossing of its slicer's clock pin (ck_even or ck_odd) through vdd/2, plus the slicer aperture that the characterisation fitted at the same corner. The slicer decides that long after its clock pin crosses. The lane bench folds the transistor eye at the slicer input on these instants. The model's eye is the slicer input of `model.margin.pin_waveform` at the same codes, folded by the same function on the model's clock crossings plus the same aperture, so both eyes use one definition.

The comparison takes the eye height at the best phase, not the opening held over 0.5 UI, and the width at the decision level. Each error is the magnitude of the model's figure less the transistor figure, in % of the transistor figure. The sign is given on stderr. The eye centre is the middle of the width at the decision level, and `eye_centre_error_ps` is positive when it lies after the sampling instant. The architecture's design target for it is 2 ps at ss_cold.

## 5. Lane timing

The lane's timing is set by `LANE_TIMING` and is the same at every corner.

| Quantity | Value |
|---|---|
| Supplies, enables and codes | ramp from 0 in 50 ps |
| Quarter-rate clocks start | 300 ps |
| Data words change | 250 ps after each ck0 rise |
| Demux reset released | 1.0 ns |
| rx_clk2 edges after reset release that are not counted | 2 |
| PRBS words sent, whole run | 40 (20.3 ns, 160 bit times after the clocks start) |
| Step ceiling | 2.25 ps at tt, 1.5 ps at ff_cold, 2 ps at the other corners (note on the lane simulation cost) |

Bits count from the third rx_clk2 rising edge after the reset release, and the eye and the energy are taken over the same span. The first bits at the demux outputs depend on the flight of data and strobe, the strobe path and the deskew code, so a fixed start time that is safe at ss_cold wastes bits at the fast corners. Two probe runs of the lane (10 words, pull-up and pull-down codes from `model/params`, Vref code 32, schematic transistors) show where the first right bits appear.

| Corner, deskew code | First strobe edge at ck_even | rx_clk2 edges after reset release (wrong bits of 4) |
|---|---|---|
| tt, 76 | 1.895 ns | 2.107 ns (4), 2.604 ns (4), 3.103 ns (0), later edges (0) |
| ss_cold, 100 | 2.336 ns | 2.516 ns (3), 3.014 ns (1), 3.514 ns (0), later edges (0) |

Both second edges carried wrong bits, so the first two edges are skipped. The ss_cold case stands for a late strobe, since deskew code 100 adds 237 ps there. The former fixed start of 3.0 ns (reset release at 2.5 ns and 0.5 ns of settling) would have counted the wrong bit of that run. The demux outputs trail the sent words by about 3 ns, so the last words of every run are sent and never received, and the former three idle words at the end did count bits. The start-up of about 3 ns is set by flight, strobe path and demux, and little of the run is the bench's own. The run is 20.3 ns against 20.8 ns before, and it compares 140 bits at tt, or about 132 when the first counted edge falls as late as 3.8 ns.

The lane deck also sets `.option rshunt=1e9`, for the reason in the note on the lane start-up stall with the 256-code deskew line.

## 6. Results at tt

The figures below come from one run of each bench at tt on schematic transistors, the model bench as `python3 benches/lane.py --bench model` outside the sign-off and the lane bench as `signoff sim signoff/lane.toml lane --corner tt`. Each bench characterised the corner itself.

The lane bench printed the figures below. The lane transient took 944 CPU s for 160 bit times (5.9 s a bit) on the shared machine, against 799 CPU s in an earlier run of the same deck outside the sign-off, which gave the same figures within 0.05 mV and 0.03 %.

| Figure | Value |
|---|---|
| Trained codes, pull-up / pull-down / Vref / deskew of pin 3 | 32 / 32 / 32 / 76 |
| PRBS7 bit errors, bits compared | 0, 140 |
| Eye over 0.5 UI about the sampling instant | 115.89 mV |
| Eye height at the best phase | 176.86 mV |
| Eye width at the decision level | 0.8984 UI |
| Eye centre after the trained sampling instant | 12.21 ps |
| Model eye height, width, centre after the instant | 163.32 mV, 0.8750 UI, 7.81 ps |
| Model against transistor, height / width | -7.66 % / -2.61 % |
| Lane energy | 1.047 pJ/bit |
| CPU time, characterisation / lane transient / whole bench | 1.85 / 15.73 / 17.75 min |

Folded on the clock crossings alone, the same waveform holds -19.3 mV over 0.5 UI with the same height within 0.2 mV and the same width, because its eye centre lies 28.8 ps after the crossing. The sampling instant therefore decides the eye row, while the compared height and width do not depend on it.

The model bench printed the figures below and then stopped with an error, because the harness could not measure retraining 5 ("fifo_margins: pin 5 wrote 5 wrong words"). That retraining ended in done with no PRBS error in 16,384 bits. The latency and FIFO figures over the trainings were therefore not printed.

| Figure | Value |
|---|---|
| Trained codes, pull-up / pull-down / Vref / deskew of pin 3 | 32 / 32 / 32 / 76 |
| Driver at the trained codes, pull-up / pull-down | 51.97 / 51.92 ohm |
| Model timing margin at an estimated 1e-12, smallest pin (7) | 0.306 UI |
| Model eye height, smallest pin (6) | 163.36 mV |
| First training, latency | 5 word clocks, 3.338 ns |
| First training and retrainings 1 to 4 and 6 to 8, FIFO margin | 1004 to 1382 ps |
| Deskew code changes while DQS ran, larger than one step | 46,503, none |
| CPU time, characterisation / whole bench | 3.07 / 5.38 min |

The driver figures equal the characterisation's table at the same codes within 0.0001 ohm. Every training that finished held 5 word clocks and 3.338 ns from pad to word. An earlier run of the same bench gave the same figures in 3.17 CPU minutes, 1.81 of them in the characterisation, at a lighter machine load. A short run proves no low error rate, and each training checked 16,384 PRBS bits of the model.

## 7. Failures of the first runs and their causes

At tt the first model bench failed on one retraining of eight. In the runs above it was retraining 5 (seed 105, strobe-path shift +5 ps, preamble 0), whose measurement of the FIFO writes found 5 wrong words on pin 5. In a run made while the deskew netlist was being edited, retraining 3 (seed 103, shift -15 ps, preamble 2) failed instead with error code 0x87 on pin 3. A training on the ss_cold parameter file of the same day failed with error code 0xa7, and the transistor eye centre lay 12.2 ps after the trained sampling instant at tt, 7.8 ps of it already in the model's own eye at the same codes.

All four came from the PRBS deskew searching each bit's eye edges while its neighbours ran, so that the far-end crosstalk of the channel moved the edges it found. The training now searches the even pins with the odd pins quiet and then the other way round (the logic note on the edge search and crosstalk). With that change the model bench at tt trained nine times without an error or a wrong word (the results of that logic note). The crosstalk itself is larger than the eye at ss_cold in the model, which the logic note on the ss_cold crosstalk describes.

`make lane`, which passes a relative run folder, stopped at its training with "parameter file missing: build/lane/tt/params.json", because the cocotb run reads the case in its own folder. `make lane` ran through at tt once the lane bench made its run folder absolute. That fix now sits in the logic simulation (`benches/logic/simulate.py`), which makes the run folder and every parameter file path absolute before it hands them to Icarus, so that the logic bench takes a relative `--params-dir` too. One logic bench case was run that way after the move, and `make lane` was not run again.
