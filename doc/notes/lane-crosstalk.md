# Lane crosstalk and the CTLE's gain above 4 GHz

## 1. Bench

The crosstalk bench (`python3 benches/lane.py --bench xtalk`) characterises the blocks and trains the RTL on the model as the lane bench does, and then runs the corner's whole transistor lane at the trained codes with both neighbours switching. Its deck includes `benches/lane_top_xtalk.sp` in place of `benches/lane_top.sp`. The two top files differ only in the neighbours, which a test of `tests/test_lane_xtalk.py` holds to. Each neighbour is driven by its own serialiser and driver on the quarter-rate phases of the DQ serialiser, with its words fed through bench buffers like the DQ words, at the trained driver codes and from the neighbour supply `vdd_nb`.

The neighbours send the DQ bit's PRBS7 advanced by a fixed number of bits, so that the three streams are unrelated over the compared bits.

| Pad | Stream |
|---|---|
| `tx_pad1` (DQ) | PRBS7 from state 0x7F, as in the lane bench |
| `tx_pad0` | the same PRBS7 advanced by 42 bits |
| `tx_pad2` | the same PRBS7 advanced by 85 bits |

The bench reads the three TX pads once a UI and stops with an error unless each neighbour matches its PRBS7 with no error at its stated advance, so that a quiet or stuck aggressor cannot pass as crosstalk. The lane bench's deck is unchanged. Its text, with the top file expanded, was compared before and after the change at tt and ss_cold and was identical.

The eye width is measured on the differential CTLE output (`eye_p - eye_n`) at the slicer input, folded on the trained sampling instants of every compared bit (the slicer clock crossings plus the characterised aperture). It is the span of sampling phases, contiguous with the trained instant, over which every '1' lies above 0 V and every '0' below it. The fold steps 2 UI / 512 (0.488 ps), and each edge is interpolated where the worst bit crosses 0 V. An eye closed at the trained instant has no width. The bench prints the width as `eye_width_ui` and, as figures of its own, the bit errors and bits compared at the demux outputs and the eye over 0.5 UI about the trained instant. The bench runs the lane bench's 40 words and compares its 140 bits, so that the switching and quiet eyes are folded on the same bits of the DQ stream. It also prints the model's width about the trained instant (`model_eye_width_ui`), measured in the same way on the lane bit's model waveform with the same neighbours' streams, and the model's error against the transistor width in percent (`model_width_error_pct`). The model folds two whole periods of the three streams, which meet every pattern of the 140 compared bits, because those are more than a period long.

## 2. Runs

Every run below is on schematic transistors of the cells of commit 62c9f2b, apart from the CTLE of runs A1, B1 and B2. With the committed CTLE every run of a corner trained the same codes, pull-up and pull-down 41, Vref 30 and deskew 47 at ss_cold, and 32, 32, 31 and 79 at tt, so the switching and quiet lanes differ only in the neighbours.

| Run | Command | Neighbours |
|---|---|---|
| X1 | `signoff sim signoff/lane.toml xtalk --corner ss_cold` | switching |
| X2 | `signoff sim signoff/lane.toml xtalk --corner tt` | switching |
| L1 | `signoff sim signoff/lane.toml lane --corner ss_cold` | quiet |
| L2 | `signoff sim signoff/lane.toml lane --corner tt` | quiet |
| A1, B1, B2 | the crosstalk bench with a CTLE variant of section 4, at ss_cold, ss_cold and tt | switching |
| S1 to S3 | the crosstalk bench at ss_cold with the neighbours' advances of section 5, in a copy with those advances | switching |

The width about the trained instant of runs L1 and L2 was measured afterwards on their saved waveforms with the bench's own function (`width_about_instant` in `benches/lane.py`), because the lane bench prints the width about the best phase.

## 3. Results

The table gives the eye with the neighbours switching against quiet. No run had a bit error in 140 bits compared.

| Corner | Neighbours | Run | Eye width about the instant (UI) | Its edges (ps) | Eye over 0.5 UI (mV) | Eye height, best phase (mV) |
|---|---|---|---|---|---|---|
| ss_cold | quiet | L1 | 0.8996 | -49.60 to +62.85 | 99.81 | 175.20 |
| ss_cold | switching | X1 | 0.3347 | -13.95 to +27.88 | -59.66 | 128.89 |
| tt | quiet | L2 | 0.9157 | -50.40 to +64.06 | 100.20 | 177.45 |
| tt | switching | X2 | 0.3926 | -19.50 to +29.57 | -44.49 | 136.47 |

Crosstalk takes 0.565 UI of eye width at ss_cold and 0.523 UI at tt, and the eye is closed over 0.5 UI at both corners. The specification's stretch row of 0.6 UI with both neighbours switching is missed at both corners, by 0.27 UI at ss_cold and 0.21 UI at tt. The lane still made no bit error, because the trained instant lies inside the narrow open window.

At the trained instant of run X1 the ones lay between 47.5 and 228.8 mV and the zeros between -100.0 and -24.0 mV. The zeros spread much less than the ones. The pad branch of the CTLE carries little current at the low pad level, which would compress the low side, but the branch currents were not probed.

## 4. The CTLE's gain above 4 GHz

At ss_cold the CTLE block bench (`benches/blocks/ctle_bench.py --corner ss_cold`, committed cells) gives 6.44 dB at 4 GHz and a gain still rising to 7.99 dB at 8.95 GHz, so the CTLE lifts crosstalk above the Nyquist frequency as well. A change to the CTLE was judged worth making only if it gained at least 0.02 UI of width with the neighbours switching at ss_cold.

The crosstalk of runs X1 and L1 was taken as the difference of their saved waveforms over 4 to 20 ns, where the DQ bit's own stream and codes are the same, and its spectrum was computed by a short script. At the RX pad it is 25.7 mV rms with peaks of 70 mV, and at the slicer input 42.2 mV rms with peaks of 181 mV. The table gives the share of its energy in each band.

| Band (GHz) | 0 to 2 | 2 to 4 | 4 to 6 | 6 to 10 | above 10 |
|---|---|---|---|---|---|
| RX pad | 15.4 % | 52.4 % | 29.0 % | 1.5 % | 1.7 % |
| Slicer input | 7.5 % | 46.9 % | 35.5 % | 7.7 % | 2.4 % |

About a tenth of the crosstalk at the slicer input lies above 6 GHz, where the CTLE's gain keeps rising. Most of it lies around the Nyquist frequency, where the CTLE must keep its gain for the DQ bit's own eye.

Two variants of the CTLE were run in a copy of the cells. Each lowers the output pole with more capacitance on both outputs and moves the degeneration zero down with more degeneration capacitance, kept in the same split between the two sources and across them. The AC figures come from the CTLE block bench on the copy, and the lane figures from the crosstalk bench on the copy (`python3 benches/lane.py --bench xtalk` with `SIGNOFF_NETLIST` pointing at the copy), which characterised and trained on the variant.

The first table gives the three CTLEs and their response.

| CTLE | Degeneration to vss / across (fF) | Output hold (fF) | Gain at 4 / 8 GHz, ss_cold (dB) | Largest gain, ss_cold | Gain at 4 / 8 GHz, tt (dB) | Largest gain, tt |
|---|---|---|---|---|---|---|
| as committed | 122 / 100 | 4 | 6.44 / 7.96 | 7.99 dB at 8.9 GHz | 5.56 / 7.64 | 7.85 dB at 10.6 GHz |
| variant A | 159 / 130 | 35 | 6.34 / 5.54 | 6.45 dB at 4.7 GHz | 5.91 / 6.10 | 6.41 dB at 6.0 GHz |
| variant B | 183 / 150 | 50 | 6.11 / 4.33 | 6.11 dB at 4.0 GHz | 5.97 / 5.25 | 6.10 dB at 4.7 GHz |

The second table gives the crosstalk lane with each of them.

| Corner | CTLE | Run | Trained Vref / deskew | Width about the instant (UI) | Eye over 0.5 UI (mV) |
|---|---|---|---|---|---|
| ss_cold | as committed | X1 | 30 / 47 | 0.3347 | -59.66 |
| ss_cold | variant A | A1 | 32 / 52 | 0.3015 | -85.44 |
| ss_cold | variant B | B1 | 29 / 54 | 0.3275 | -109.30 |
| tt | as committed | X2 | 31 / 79 | 0.3926 | -44.49 |
| tt | variant B | B2 | 28 / 87 | 0.2858 | -81.36 |

Every variant narrowed the eye with the neighbours switching, by 0.007 to 0.033 UI at ss_cold and by 0.107 UI at tt, and closed the eye over 0.5 UI further. The CTLE's gain above 4 GHz therefore costs no width that these runs can show, and the CTLE is left as committed. Lowering the gain above the Nyquist frequency also lowers it between 4 and 6 GHz, where a third of the crosstalk lies but also much of the DQ bit's own edge, and training moved the sampling instant 5 to 8 deskew codes later with the slower output.

## 5. Choice of the neighbours' streams

The neighbours' crosstalk at a bit depends on what each of them sends around it, and 140 bits of three PRBS7 streams at fixed advances meet only some of the patterns. Three more runs at ss_cold with other advances show how far the width depends on the choice. Every run trained the same codes and made no bit error in 140 bits compared.

| Run | Advance of tx_pad0 / tx_pad2 (bits) | Width about the instant (UI) | Its edges (ps) | Eye over 0.5 UI (mV) |
|---|---|---|---|---|
| X1 | 42 / 85 | 0.3347 | -13.95 to +27.88 | -59.66 |
| S1 | 21 / 106 | 0.4111 | -20.00 to +31.39 | -42.06 |
| S2 | 16 / 64 | 0.3961 | -22.25 to +27.25 | -29.97 |
| S3 | 100 / 27 | 0.3734 | -17.73 to +28.94 | -48.73 |

The width spans 0.335 to 0.411 UI over the four choices, and the bench's own advances (42 and 85 bits) gave the narrowest. No choice comes near the 0.6 UI of the stretch row. A longer run repeats the same patterns, because all three streams have the 127-bit period, but other advances may find a narrower eye still.

## 6. CPU time

The crosstalk lane holds the lane's 1,392 transistors, two more serialisers (220) and eight more bench buffers (32). The bench prints the lane's CPU time as `lane_cpu_minutes` and the whole bench's as `bench_cpu_minutes`. Every run in the table took one core of the shared 8-core machine at a load average of about 7 to 9, and the quiet lanes are given for comparison.

| Run | Characterisation (CPU min) | Lane (CPU min) | CPU s a bit time | Time points, Newton iterations | Whole bench (CPU min) |
|---|---|---|---|---|---|
| X1, ss_cold, switching | 3.37 | 11.65 | 4.37 | 10,172, 41,348 | 15.34 |
| L1, ss_cold, quiet | 3.73 | 11.16 | 4.19 | 10,172, 41,456 | 15.19 |
| X2, tt, switching | 2.74 | 10.53 | 3.95 | 9,044, 37,651 | 13.64 |
| L2, tt, quiet | 2.48 | 10.18 | 3.82 | 9,044, 37,635 | 13.07 |

The switching neighbours left the time points and Newton iterations as they were and added 3 to 4 % to the lane's CPU time in these runs, which is less than the spread of one deck between runs on this machine (the note on the lane simulation cost). The architecture's table gives the crosstalk bench 8 CPU minutes a corner. The bench takes 14 to 15, because it repeats the lane bench's characterisation and training and runs the same 160 bit times at the lane's cost a bit.

## 7. Analysis

The figures of this section come from the model. The pulse responses are those of the committed parameter files of ss_cold and tt, which hold the pad's one-UI response of the pin and of one neighbour through the characterised CTLE. A short script computed the eye widths from them in two ways: by peak distortion, with every cursor of the victim and of each neighbour at its worst sign, and by superposing the bench's three PRBS7 streams over 140 bits. Both widths are taken about the best phase at the decision level. For a 0.7 V source pulse of one UI behind 52 ohm, `python3 -m model.channel --write` gives a victim pulse of 155.0 mV at the RX pad and a far-end crosstalk pulse of 31.4 mV from one neighbour.

The bus couples more by inductance than by capacitance, so the far-end crosstalk is the inverted derivative of the neighbour's edge. It travels with that edge and reaches the RX pad at the victim's own bit boundaries, where it moves the crossings of the victim's eye. The CTLE lifts it from 20 % of the victim's pulse at the pad to 32 % at the slicer input.

The first table gives the victim and one neighbour at the slicer input, at the calibrated pad swing (±102 mV at ss_cold, ±98 mV at tt).

| Quantity (mV) | ss_cold | tt |
|---|---|---|
| Victim pulse peak | 109.6 | 99.6 |
| Victim ISI at the pulse peak, worst case | 32.7 | 26.9 |
| Crosstalk pulse peak, 50 ps after the victim's peak | 35.0 | 30.7 |
| Crosstalk of one neighbour, worst-case aligned, at the eye centre | 31.2 | 22.5 |
| The same, largest, 49 ps after the eye centre | 77.4 | 68.3 |

The second table gives the width that the model leaves with none, one and both neighbours switching, beside the transistor lane of section 3.

| Neighbours switching | ss_cold, peak distortion (UI) | ss_cold, bench streams (UI) | tt, peak distortion (UI) | tt, bench streams (UI) | Transistor lane, ss_cold / tt (UI) |
|---|---|---|---|---|---|
| none | 0.880 | 0.896 | 0.888 | 0.912 | 0.900 / 0.916 (L1, L2) |
| one | 0.536 | 0.568 | 0.552 | 0.584 | not run |
| both | 0.200 | 0.440 | 0.280 | 0.448 | 0.335 / 0.393 (X1, X2) |

By peak distortion each neighbour takes about a third of a UI. With the bench's streams the model reads about 0.1 UI wider than the transistor lane. In the model the crosstalk at the slicer must fall to half of its value for the bench's streams to reach 0.6 UI (0.600 UI at ss_cold), and to 0.3 of it for peak distortion to reach 0.6 UI (0.624 UI).

Slower driver edges cannot do this, because the edge at the far end is set by the channel's loss and the pads rather than by the driver. The third table gives the model at ss_cold with the driver's source edge (0 to 100 %) slowed.

| Source edge (ps) | RX pad rise, 20 to 80 % (ps) | Crosstalk peak at the RX pad (mV) | One neighbour, worst case at the slicer (mV) | Quiet width, bench streams (UI) | Width with both neighbours, bench streams (UI) |
|---|---|---|---|---|---|
| 20 | 86 | 15.9 | 77.4 | 0.896 | 0.440 |
| 60 | 89 | 15.6 | 65.2 | 0.872 | 0.424 |
| 100 | 98 | 14.1 | 54.8 | 0.864 | 0.392 |

A remedy must therefore cancel the crosstalk or correct the balance of the coupling. Three kinds can do so: capacitors between adjacent pads, which add the capacitive coupling that the bus lacks; a canceller in the receiver that subtracts a high-passed copy of each neighbour's pad at the CTLE input; and a transmitter that predistorts each bit with its neighbours' transitions. Wider spacing, guard traces and a stripline are ruled out, because the bus's spacing, length and loss are the specification's. The architecture provides none of the three. Its CTLE, one a bit, lifts the crosstalk with the data, the deskew sits in each bit's sampling-clock path, and there is no transmit equalisation. Of the three, the capacitors need no new block and no logic.

## 8. Third attempt

The third attempt places capacitors between adjacent DQ pads at both ends of the bus, 300 fF between TX pads and 500 fF between RX pads, scaled by cscale. In a copy of the working tree at commit 795784b they were added beside the pad capacitors in both lane top files, and the model's channel (`pad_responses` in `model/channel.py`, called from `channel_steps` in `model/characterise.py`) carries the same capacitors on the DQ bus, so that the characterisation and the training include them. The values were chosen on the model from a grid of TX and RX capacitances at ss_cold. These values slow the victim's own edge at the RX pad to 93 ps from 20 to 80 % (86 ps without). A smaller pair, 200 fF with 400 fF, keeps it at 84 ps with a model width of 0.704 UI with both neighbours, but was not run on transistors.

With the capacitors, the characterisation of run T1 gives a worst-case crosstalk of one neighbour of 31.4 mV at the slicer input (77.4 mV without), and the model's width with both neighbours is 0.400 UI by peak distortion and 0.800 UI with the bench's streams. The pad crossing moves 42 ps later, which the training takes up in the deskew codes.

The runs were made in the copy with `signoff sim signoff/lane.toml BENCH --corner CORNER -j 1`, on schematic transistors, with 140 bits compared and no bit error in any run. The first table gives the lane with both neighbours switching.

| Run | Corner | Trained pull-up / pull-down / Vref / deskew | Width about the instant (UI) | Its edges (ps) | Eye over 0.5 UI (mV) | Without the capacitors (UI) |
|---|---|---|---|---|---|---|
| T1 | ss_cold | 41 / 41 / 32 / 59 | 0.7582 | -37.62 to +57.16 | 60.80 | 0.3347 (X1) |
| T2 | tt | 33 / 32 / 32 / 95 | 0.7793 | -43.67 to +53.74 | 51.60 | 0.3926 (X2) |

The second table gives the lane bench with quiet neighbours, with the figures of the CI run of d6eb052, without the capacitors, in parentheses.

| Run | Corner | Eye over 0.5 UI (mV) | Eye height, best phase (mV) | Width, best phase (UI) | Eye centre after the instant (ps) | Model against transistors, height / width (%) | Energy (pJ/bit) |
|---|---|---|---|---|---|---|---|
| L6 | tt | 100.74 (96.3) | 162.76 (177.6) | 0.8906 (0.898) | 2.93 (5.37) | 7.97 / 0 | 1.0813 (1.050) |
| L3 | ss_cold | 74.97 (98.3) | 162.61 (175.4) | 0.8359 (0.883) | 9.28 (5.37) | 8.82 / 1.87 | 0.8495 (0.820) |
| L4 | ss_hot | 91.45 (88.3) | 160.27 (175.6) | 0.8516 (0.844) | 6.35 (1.95) | 6.34 / 0.92 | 0.8637 (0.836) |
| L5 | ff_hot | 92.79 (60.8) | 147.83 (158.7) | 0.8828 (0.898) | 0.49 (-1.46) | 8.62 / 0.88 | 1.4058 (1.374) |

The width with both neighbours switching rose by 0.42 UI at ss_cold and by 0.39 UI at tt, and meets the stretch row at both corners. The quiet eye over 0.5 UI keeps its row at both slow corners and rises by 32 mV at ff_hot, where it had missed the design target of 70 mV. At ss_cold it is 23 mV lower, with the eye centre 9.3 ps after the trained instant. The model places the centre 7.3 ps after the instant in the same run, so part of that loss is the logic's centring residual (the note on the logic's centring residual), which the capacitors widen. Run T1 took 16.36 CPU minutes in the lane (6.14 CPU s a bit) with 10,172 time points and 41,161 Newton iterations against 10,172 and 41,348 in run X1, so the capacitors add no solver work.

## 9. Compensation at the RX pads

The lane carries 800 fF between adjacent DQ RX pads (`Crx_c01` and `Crx_c12`, times cscale), in both lane top files, and nothing at the TX pads or on the strobe pair. The model's channel carries the same capacitors (`rx_coupling` of the channel terminations in `model/channel.py`), which `channel_steps` of `model/characterise.py` places on the DQ bus only, so the characterisation, the training and every bench that trains carry them. The bus length is still solved without them. The model's `neighbour` response is the victim's slicer input for one neighbour's pad pulse through the coupled bus with the capacitors in place. The model uses the middle pin's responses for every pin, so an edge pin of the byte, which has one neighbour and one capacitor, is given the middle pin's own response with one neighbour's crosstalk.

### 9.1 Choice

Two candidates were compared on the model at ss_cold and tt: capacitors between adjacent RX pads, and a capacitor from each neighbour's CTLE pad-branch output (`outn`) into the bit's own CTLE reference input, made a local node fed from vref through a resistor. The figures come from `python3 -m model.compensation --corner CORNER` in a checkout of commit dcae305 (the study script `model/compensation.py` and its tests were taken out of the product afterwards, because it repeats the eye fold of the benches and carries the reference-node candidate that the slice does not have), with the parameter files characterised without compensation, of which only the CTLE's response and curve and the calibrated driver are used. The channel is recomputed for each candidate. For the reference-node candidate, a small-signal run of three transistor CTLEs with both slicers on each (victim and two neighbours, each reference node fed through the resistor, the four coupling capacitors in place) gives the victim's reference node per volt on a neighbour's pad and the change of the victim's own response. The victim's input is its pad less its reference node, and the CTLE's two branches are matched, so the pickup is subtracted from the channel's crosstalk before the characterised CTLE.

The quiet eye over 0.5 UI is taken at its best window, and the width with both neighbours switching about that window's centre, on the crosstalk bench's streams (PRBS7 with the neighbours 42 and 85 bits ahead, 140 bits). The worst width over the four pairs of advances of section 5 is given beside it. The crosstalk figure is one neighbour's worst-case contribution at the slicer input. The first table gives ss_cold.

| Candidate | Quiet eye over 0.5 UI (mV) | Quiet height (mV) | Crosstalk of one neighbour (mV) | Width, both switching (UI) | Worst of four advances (UI) |
|---|---|---|---|---|---|
| none | 109.3 | 169.9 | 35.0 | 0.440 | 0.432 |
| RX pads, 300 fF | 118.9 | 155.5 | 22.4 | 0.512 | 0.504 |
| RX pads, 500 fF | 113.1 | 149.2 | 16.8 | 0.592 | 0.592 |
| RX pads, 600 fF | 109.8 | 147.6 | 15.2 | 0.648 | 0.648 |
| RX pads, 800 fF | 104.0 | 146.4 | 13.8 | 0.736 | 0.736 |
| RX pads, 1 pF | 98.4 | 145.6 | 13.8 | 0.768 | 0.768 |
| reference, 10 fF and 1 kohm | 108.0 | 168.7 | 23.2 | 0.568 | 0.568 |
| reference, 15 fF and 500 ohm | 106.0 | 168.3 | 21.1 | 0.560 | 0.560 |
| reference, 20 fF and 500 ohm | 104.5 | 165.6 | 21.3 | 0.568 | 0.568 |
| reference, 30 fF and 350 ohm | 100.9 | 161.0 | 20.4 | 0.576 | 0.568 |

The second table gives tt.

| Candidate | Quiet eye over 0.5 UI (mV) | Quiet height (mV) | Crosstalk of one neighbour (mV) | Width, both switching (UI) | Worst of four advances (UI) |
|---|---|---|---|---|---|
| none | 113.0 | 171.3 | 30.7 | 0.448 | 0.424 |
| RX pads, 500 fF | 113.5 | 151.7 | 16.5 | 0.568 | 0.568 |
| RX pads, 600 fF | 110.5 | 150.6 | 14.7 | 0.608 | 0.608 |
| RX pads, 800 fF | 107.1 | 149.5 | 12.4 | 0.696 | 0.696 |
| RX pads, 1 pF | 103.6 | 148.6 | 11.6 | 0.784 | 0.784 |
| reference, 10 fF and 1 kohm | 110.1 | 170.6 | 19.3 | 0.568 | 0.568 |
| reference, 20 fF and 500 ohm | 106.9 | 168.1 | 17.7 | 0.576 | 0.576 |
| reference, 30 fF and 350 ohm | 102.6 | 164.9 | 17.1 | 0.576 | 0.576 |

The reference-node candidate stays below 0.58 UI on the model, which reads wider than the transistor lane (section 7), so it cannot reach 0.6 UI on transistors. At ss_cold and 4 GHz the far-end crosstalk is 0.47 of the neighbour's own RX pad signal at -97 degrees. The neighbour's `outn` carries only about 1.35 of its pad there, because part of the CTLE's peaking appears on `outp` through the degeneration across the branches. The reference node holds the capacitors of both neighbours and the gate of its 312-fin transistor (about 36 fF in all with 10 fF capacitors), so a pickup large enough to cancel puts the node's pole near 4 GHz. With the four pairs of the tables the pickup at 3.9 GHz was 0.23 to 0.29 of the neighbour's pad, lagging the crosstalk by 30 to 42 degrees, and the capacitors on every `outn` took the victim's own response there down to 0.75 to 0.90 of its value.

The capacitors at the RX pads alone were judged against the design review's figures. For a 0.7 V source pulse of one UI behind 52 ohm with nominal passives the model gives a far-end pulse at the RX pad of 31.4 mV without them, 20.0 mV with 500 fF and 12.9 mV with 1 pF, as the review states, and 12.8 mV with 800 fF. The pulse falls below half between 600 and 800 fF, so the model does not confirm the review's reason against this option. The quiet eye over 0.5 UI falls little on the model, because the capacitors lower the eye's peak but flatten its top, while the height at the best phase falls by about 22 mV.

The value of 800 fF leaves about 0.1 UI of model width above 0.6 UI at both corners, which is the model's excess over the transistor lane at ss_cold without compensation (0.440 against 0.335 UI), for 5 mV of the model's quiet eye over 0.5 UI at ss_cold. 1 pF adds 0.03 UI at ss_cold for another 6 mV. The capacitors are on-die and spread with cscale like the pads.

### 9.2 Runs

Every run below is on schematic transistors of the cells in `spice/`, with `signoff sim signoff/lane.toml BENCH --corner CORNER -j 1`, 140 bits compared and no bit error. Runs C1 to C3 were made at commit d757cfa, C4 and C5 at dcae305 (the same circuit and model), and C6 to C8 at 4cf5141, which adds the regenerated parameter files that the lane and model benches do not read. The codes are the first training's on the model with the compensation.

| Run | Bench | Corner | Pull-up / pull-down / Vref / deskew | Width about the instant (UI) | Its edges (ps) | Eye over 0.5 UI (mV) | Without compensation (UI) |
|---|---|---|---|---|---|---|---|
| C1 | xtalk | ss_cold | 41 / 41 / 32 / 55 | 0.6524 | -31.95 to +49.60 | 34.88 | 0.3347 (X1) |
| C2 | xtalk | tt | 33 / 32 / 30 / 91 | 0.6910 | -41.29 to +45.09 | 43.17 | 0.3926 (X2) |

The width with both neighbours switching meets the stretch row of 0.6 UI at both corners. The study of section 9.1 read 0.736 and 0.696 UI, 0.084 and 0.005 UI wider than the lane. The best-phase height was 148.32 mV at ss_cold and 144.63 mV at tt.

Two more runs at ss_cold, C11 and C12, used the other advances of section 5 in a copy of the tree of 1ff4a68 with only `NEIGHBOUR_SHIFTS` of `benches/lane.py` changed. Both trained the codes of run C1 and made no bit error.

| Run | Advance of tx_pad0 / tx_pad2 (bits) | Width about the instant (UI) | Its edges (ps) | Eye over 0.5 UI (mV) | Without compensation (UI) |
|---|---|---|---|---|---|
| C1 | 42 / 85 | 0.6524 | -31.95 to +49.60 | 34.88 | 0.3347 (X1) |
| C11 | 21 / 106 | 0.7252 | -35.63 to +55.01 | 43.85 | 0.4111 (S1) |
| C12 | 16 / 64 | 0.7569 | -43.36 to +51.26 | 63.56 | 0.3961 (S2) |

The bench's own advances again gave the narrowest eye.

The next table gives the lane bench with quiet neighbours, with the figures of the CI run of 8916444, without compensation, in parentheses.

| Run | Corner | Trained codes | Eye over 0.5 UI (mV) | Eye height, best phase (mV) | Width, best phase (UI) | Eye centre after the instant (ps) | Model against transistors, height / width (%) | Energy (pJ/bit) |
|---|---|---|---|---|---|---|---|---|
| C3 | ss_cold | 41 / 41 / 32 / 55 | 86.49 (98.3) | 160.38 (175.4) | 0.8594 (0.883) | 7.81 (5.37) | 11.06 / 0.91 | 0.8229 (0.820) |
| C4 | ss_hot | 44 / 43 / 32 / 38 | 104.73 (88.3) | 156.30 (175.6) | 0.8750 (0.844) | 3.91 (1.95) | 6.90 / 3.57 | 0.8375 (0.836) |
| C5 | tt | 33 / 32 / 30 / 91 | 107.40 (96.3) | 159.15 (177.6) | 0.8984 (0.898) | 1.46 (5.37) | 5.98 / 0.87 | 1.0512 (1.050) |
| C6 | ff_hot | 23 / 22 / 32 / 142 | 97.56 (64.5) | 145.33 (159.1) | 0.9375 (0.930) | 0.00 (0.49) | 7.79 / 0.83 | 1.3760 (1.372) |
| C7 | ff_cold | 21 / 20 / 32 / 179 | 106.34 (72.3) | 156.43 (171.3) | 0.9375 (0.898) | 0.98 (0.49) | 7.79 / 0 | 1.3503 (1.348) |

Every row that the lane bench prints stays met at these corners. The quiet eye over 0.5 UI at ss_cold fell by 11.8 mV against the study's 5.3 mV, and its centre moved 2.4 ps later. The model placed the centre 6.35 ps after the trained instant in run C3 (101.39 mV over 0.5 UI, height 142.64 mV), so the logic's centring residual (the note on the logic's centring residual) takes part of the loss, as in section 8. At the other four corners the eye over 0.5 UI rose, by 11.1 mV at tt, 16.4 mV at ss_hot and 33 to 34 mV at the fast corners, which now meet the design target of 70 mV as well. The trained deskew code rose by 8 to 15 codes at every corner, because the capacitors delay the pad's crossing, and the line's 256 codes still hold it (179 at ff_cold). The lane energy moved by at most 0.004 pJ/bit.

Run C8, the model bench at ss_cold (`signoff sim signoff/lane.toml model --corner ss_cold -j 1` at 4cf5141), met every row it prints. It gave a timing margin of 0.3460 UI (0.346 in the CI run), an eye height of 134.41 mV (160.8), driver resistances of 52.299 and 52.165 ohm, latency 3.3035 ns in 5 word clocks with no slip over nine trainings, a FIFO margin of 969 ps, no PRBS error in 147,456 bits and no word mismatch. At wire 2 it gave a timing margin of 0.3562 UI and an eye height of 136.13 mV, and it took 3.15 and 1.98 CPU minutes. Runs C9 and C10, the model bench at tt and ss_hot at 7681262, met every row as well, with the figures of the CI run in parentheses.

| Run | Corner | Timing margin (UI) | Eye height (mV) | Driver, pull-up / pull-down (ohm) | Latency (ns) | Smallest FIFO margin (ps) | At wire 2, timing margin (UI) / eye height (mV) | CPU minutes, wire 1 / 2 |
|---|---|---|---|---|---|---|---|---|
| C9 | tt | 0.3640 (0.353) | 141.19 (163.1) | 51.173 / 51.919 | 3.3094 | 976 (996) | 0.3659 / 139.27 | 3.48 / 1.85 |
| C10 | ss_hot | 0.3631 (0.346) | 134.19 (159.1) | 52.123 / 52.438 | 3.3035 | 966 (989) | 0.3357 / 135.10 | 3.27 / 1.77 |

Both benches trained in 5 word clocks with no latency slip over nine trainings, no PRBS error in 147,456 bits and no word mismatch. The model's eye height at the best phase falls by 22 to 26 mV with the capacitors, as the transistor lane's does, while its timing margins with the neighbours quiet are unchanged or wider. The logic bench (`signoff sim signoff/lane.toml logic -j 1` at 7681262, 4.7 CPU minutes), which trains on the regenerated parameter files, passed its 29 cases with no failure and no unknown output after reset.


### 9.3 CPU time

The characterisation's channel step (the coupled bus with the capacitors) took 0.7 to 1.7 CPU s in these runs and those of the parameter files. The table gives the characterisation and the lane of each run, on one core of the shared 8-core machine with two other runs beside it.

| Run | Characterisation (CPU min) | Lane (CPU min) | CPU s a bit time | Time points, Newton iterations | Whole bench (CPU min) |
|---|---|---|---|---|---|
| C1, xtalk, ss_cold | 1.90 | 7.69 | 2.88 | 10,172, 41,417 | 9.79 |
| C2, xtalk, tt | 1.62 | 6.88 | 2.58 | 9,044, 37,618 | 8.74 |
| C3, lane, ss_cold | 1.90 (shared with C1) | 6.28 | 2.35 | 10,172, 41,183 | 6.50 |
| C4, lane, ss_hot | 1.36 | 5.96 | 2.23 | 10,172, 39,640 | 7.54 |
| C5, lane, tt | 1.48 | 5.65 | 2.12 | 9,044, 37,600 | 7.37 |
| C6, lane, ff_hot | 1.64 | 5.60 | 2.10 | 10,172, 40,255 | 7.45 |
| C7, lane, ff_cold | 2.00 | 7.50 | 2.81 | 13,554, 52,335 | 9.74 |
| C8, model, ss_cold | 1.66 | | | | 3.15 |
| C9, model, tt | 1.67 | | | | 3.48 |
| C10, model, ss_hot | 1.58 | | | | 3.27 |
| C11, xtalk, ss_cold | 1.85 | 7.86 | 2.95 | 10,172, 41,468 | 9.91 |
| C12, xtalk, ss_cold | 1.84 | 7.82 | 2.93 | 10,172, 41,409 | 9.87 |

The capacitors left the time points as they were at ss_cold and tt and the Newton iterations within 0.7 % of runs X1, X2 and L1, so they add no solver work. The parameter files in `model/params/` were regenerated with `python3 -m model.characterise --params` (1.73, 2.02 and 2.20 CPU minutes at tt, ss_cold and ff_cold).

## 10. Status

The compensation of section 9 is committed. With it the width with both neighbours switching is 0.6524 UI at ss_cold and 0.6910 UI at tt (runs C1 and C2), against the stretch row's 0.6 UI, and the quiet eye over 0.5 UI is 86.49 mV at ss_cold and 104.73 mV at ss_hot against the 70 mV row (runs C3 and C4). Every row that the lane bench prints was met at all five corners. The earlier attempts stay recorded: the CTLE variants of section 4, which narrowed the eye, and the capacitors at both ends of section 8, which a DRAM end cannot carry. The drift, mismatch and slicer benches and the whole CI run have not been run with the compensation, and the README and the datasheet still give the figures without it.
