# Small eye at ff_hot

The first transistor lane opened 57.9 mV over 0.5 UI at ff_hot, against 78.4 mV at tt and 84.9 mV at ss_cold, while its eye height at the best phase was 157.3 mV. The architecture's design target is 70 mV at every corner. The cause is where the lane samples within an eye that closes faster on its late side, and not a block.

## Runs

All runs are on schematic transistors.

| Run | What it is |
|---|---|
| Lane, first cells | `python3 benches/lane.py --corner ff_hot --driver-codes 22,22`, 140 bits compared |
| Lane, new cells | the same command with the CTLE and slicer of `doc/notes/slicer-kickback.md`, the other cells as before |
| Replay, first and new cells | `benches/blocks/ctle_load_bench.py --corner ff_hot --pad-wave`, fed with the RX pad and vref of the first lane run, 96 bits from 4 ns |

The best 0.5 UI window below is the one whose lowest opening is largest. It was found from each run's waveform with the eye fold of `model/eye.py`.

## Eye against sampling phase

The lane run with the first cells reproduced the first lane's figures, 57.9 mV over 0.5 UI, 157.3 mV of height and 0.93 UI of width, with no bit error. Its opening at each phase from its own sampling instant shows where the figure comes from.

| Phase (ps) | -31 | -20 | -10 | 0 | +5 | +10 | +20 | +31 |
|---|---|---|---|---|---|---|---|---|
| Opening, first cells (mV) | 150.9 | 156.4 | 154.7 | 140.8 | 132.7 | 138.4 | 105.7 | 57.9 |
| Opening, new cells (mV) | 150.1 | 155.8 | 154.5 | 151.3 | 145.9 | 138.2 | 103.8 | 54.8 |

The early quarter UI keeps 150 mV, and the late one falls to 55 to 58 mV at its end. The dip at 0 to +10 ps with the first cells is the slicers' kickback, and the new cells remove it. The lane centres its sampling instant on the middle of the eye's width at the decision level, and at ff_hot that middle lies about 12 ps after the middle of the best 0.5 UI window.

| Run | Width centre (ps) | Over 0.5 UI about the instant (mV) | Best 0.5 UI window (mV) | Its centre (ps) |
|---|---|---|---|---|
| Lane, first cells | -0.7 | 57.9 | 108.5 | -12.2 |
| Lane, new cells | -1.2 | 54.8 | 106.7 | -12.7 |

The replays show the same eye without the rest of the lane. With the new cells the bench sampled at the middle of the width and opened 57.3 mV over 0.5 UI with its slicers clocked, and 58.5 mV with them held. Its best window, 12 ps earlier, opened 110.7 mV clocked and 107.2 mV held. The pad has a symmetric eye, whose best window and width centre lie within about 2 ps of each other, so the asymmetry arises in the CTLE's response to the channel.

## Cause

The CTLE's peaking zero is set by its degeneration resistor and capacitor, and their product falls to 0.77 of typical at the fast corners. The peaking at 4 GHz is then 4.0 dB at ff_hot and 3.8 dB at ff_cold, against 5.1 dB at tt and 6.0 dB at ss_cold (`benches/blocks/ctle_bench.py`, first cells). With less boost the edges at the CTLE output are slower, and 31 ps after the instant the edge into the next bit has taken much of the opening, while the crossings stay wide. At that phase the lowest one and the highest zero of the replay are both the second bit of a two-bit run that is followed by a change of level. In a trial replay with the degeneration capacitor raised from 115 fF to 150 fF, which gave 5.4 dB at ff_hot, the best window still lay 12 ps before the width centre, so more peaking alone does not move the eye back. Only the ff_hot lane was run here, so the same comparison is not available from a lane waveform at the other corners.

No block is at fault. At ff_hot the eye over 0.5 UI meets the architecture's 70 mV target only if training centres the 0.5 UI window rather than the width at the decision level, and it then opens about 107 mV in the lane. The new slicers decide about 12 ps after their clk pin crosses mid-supply (`benches/blocks/slicer_bench.py`, 11.7 ps at tt and 12.8 ps at ss_cold), so an eye folded on the clk pin also sits that much early against the decisions.
