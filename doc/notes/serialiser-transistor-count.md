# Serialiser with latches and series-gate windows

## Design

The serialiser was redrawn with 110 transistors in place of 288, because the two serialisers of the lane (data and strobe) took about 40 % of the lane's device evaluations (the profile in the note on the lane's simulation cost). Its ports, its four-to-one order and its quarter-rate phases are unchanged.

| Part | Before | After |
|---|---|---|
| Capture and hold stages | static flip-flops with keepers | latches, a transmission gate into an inverter with no keeper |
| Windows | NAND and NOR gates on each bit | two transmission gates in series onto one shared node |
| Output gates | non-overlap logic | NAND and NOR fed by an early and a late copy of the shared node |
| Transistors | 288 | 110 |

A latch holds for at most 250 ps, because the quarter-rate phases never stop while the serialiser sends. The window order and the reason for two gates in series are given in the note on the shared node's data-dependent jitter.

## Results

The block figures come from `benches/blocks/serialiser_bench.py` on schematic transistors, run by `benches/blocks/crossed.py` at the five corners and the four crossings, before and after the change. Every budget held in all eighteen runs, with 131 bits compared and no bit error in each. At tt the data-dependent jitter fell from 0.90 ps to 0.57 ps, the supply current from 84.0 uA to 47.9 uA and the energy from 7.35 fJ to 4.19 fJ a bit.

The lane bench was run at tt with the old and the new serialiser, demux and vref_dac together, on the same loaded machine and with the same codes (schematic transistors, 160 bit times, 140 bits compared, no bit error in either run).

| Figure | Old cells | New cells |
|---|---|---|
| CPU s a simulated bit | 5.71 | 4.02 |
| Eye over 0.5 UI (mV) | 115.89 | 117.06 |
| Eye height (mV) | 176.86 | 176.75 |
| Eye width (UI) | 0.898 | 0.891 |
| Energy (pJ a bit) | 1.047 | 1.041 |

The eye moved by 1 % at most, so the smaller cells are kept. The lane still costs more than the 3 CPU s a bit aimed at, and the note on the lane's simulation cost carries the remaining attempts.
