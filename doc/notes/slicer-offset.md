# Slicer offset above its row with an 80-fin input pair

The first run of the mismatch bench (`python3 benches/mismatch.py --corner tt`, schematic transistors, 64 seeds) gave an input-referred offset sigma of 6.05 mV for the slicer with its 80-fin input pair, against the specification's 6 mV and the design target of 5 mV. With every wire load doubled it gave 5.83 mV. A trial at ss_cold with the same measurement gave 5.94 mV.

## Cause

The pair alone accounts for less than two thirds of the spread. Trial runs of the bench's slicer measurement at tt drew mismatch on a subset of the transistors and left the others nominal (the trial script was not kept). They used a 16 fF source load where the bench now uses 23 fF.

| Transistors drawn | Offset sigma (mV) |
|---|---|
| Input pair (Nminp, Nminn) | 3.83 |
| Latch (Nmlatp, Nmlatn, Nplatp, Nplatn) | 4.74 |
| Precharge, tail precharge and dummies | 0.47 |
| All | 6.05 |

The latch's threshold spread is compared with the drain imbalance that the pair has built when the latch NMOS turn on, so a pair that builds more imbalance also divides the latch's share.

## Fix

The input pair and its dummies were raised from 80 to 160 fins, and the cross capacitors were scaled with them from 1.1 fF to 2.2 fF. The trials of the whole slicer at tt gave the following.

| Change | Offset sigma (mV) |
|---|---|
| None (80-fin pair) | 6.05 |
| Latch NMOS 32 fins, latch PMOS 24 fins | 5.57 |
| Pair and dummies 128 fins, cross capacitors 1.76 fF | 4.89 |
| Pair and dummies 160 fins, cross capacitors 2.2 fF | 4.06 |

The 128-fin pair meets the design target by only 0.1 mV at tt, and its kickback at ff_cold differed from that of the 160-fin pair by 0.34 mV, so the 160-fin pair was kept. With the bench's 23 fF source load, `make mismatch` then gave 3.79 to 5.18 mV over the five corners, largest at ss_hot (the note on the mismatch bench).

## Block figures

The slicer bench (`benches/blocks/slicer_bench.py --corner ss_cold`) and the kickback bench (`benches/blocks/ctle_load_bench.py` at ff_cold and ss_hot) were run with the old and with the new slicer netlist on otherwise equal cells and benches, on schematic transistors. The kickback bench's eye is its own eye at the CTLE outputs for its one-pole input, not a lane figure.

| Figure | 80 fins | 160 fins |
|---|---|---|
| Slicer, 2 mV resolved after clk, ss_cold (ps) | 31.5 | 37.5 |
| Slicer, clk to q at 2 mV, ss_cold (ps) | 50.9 | 57.2 |
| Slicer, internal clock after the clk pin, ss_cold (ps) | 12.8 | 16.0 |
| Slicer, input capacitance, ss_cold (fF) | 7.3 | 14.5 |
| Slicer supply at 4 GHz, ss_cold (uA) | 76.3 | 109.1 |
| Kickback, worse sampling instant, ff_cold (mV) | 7.8 | 9.9 |
| Kickback, worse sampling instant, ss_hot (mV) | 3.3 | 4.6 |
| Kickback bench eye over 0.5 UI, clocked, ff_cold (mV) | 174.2 | 162.0 |
| Kickback bench eye over 0.5 UI, clocked, ss_hot (mV) | 162.4 | 151.4 |
| CTLE peaking at 4 GHz with both slicers, ff_cold (dB) | 3.86 | 3.51 |
| Both slicers' supply, ff_cold (uA) | 208 | 304 |

The kickback stays inside the design target of 10 mV at ff_cold, the corner where it was largest before, with 0.1 mV to spare. The 128-fin trial gave 9.55 mV there. The kickback bench was not rerun at tt, ss_cold and ff_hot. The larger input capacitance lowers the CTLE's peaking, and the kickback bench's eye fell by 11 to 12 mV at ff_cold and ss_hot. The lane's eye over 0.5 UI already missed its design target of 70 mV at the fast corners.

The transistor lane at ss_cold with the 160-fin slicer (`signoff sim signoff/lane.toml lane --corner ss_cold`, 140 bits compared, no bit errors) gave an eye of 98.3 mV over 0.5 UI, an eye height of 175.4 mV and a width of 0.883 UI, against 99.8 mV, 175.2 mV and 0.891 UI in the five-corner CI run of commit 4a40c7c with the 80-fin slicer. The lane was not rerun at the other corners.

The slicer block bench loaded the slicer with 16 fF, the CTLE output with its hold capacitor and the other slicer's input as it was with 80 fins. That source now holds 23 fF, as in the mismatch bench, for the other slicer's 14.5 fF input. Rerun at ss_cold (`PYTHONPATH=. python3 benches/blocks/slicer_bench.py --corner ss_cold`, schematic transistors), the slicer resolves 2 mV in 37.69 ps and gives clk to q of 57.34 ps at 2 mV, against 37.5 ps and 57.2 ps with 16 fF in the table above.
