# Slicer kickback on the CTLE outputs

The two StrongARM slicers share the CTLE outputs and sample on opposite clock phases. In the first design each CTLE output dipped by tens of mV at every clock edge, and the differential signal moved by up to 61 mV within a quarter UI of the sampling instant. The architecture (section 4, slicer budget) asks for at most 10 mV at either sampling instant at every corner.

## Measurement

`benches/blocks/ctle_load_bench.py` builds two copies of the CTLE loaded by both slicers. One copy has its slicers clocked on complementary 4 GHz clocks, which come from inverters sized like the deskew line's output stage. The other copy holds both clocks low. Both copies see the same PRBS7 at the pad (80 bits, ±98 mV through one pole of 58 ps, behind the 28 ohm termination Thevenin and the 200 fF pad) and vref through 10 kohm and 1 pF. The kickback at an instant is the largest change of outp - outn, clocked copy against held copy, within a quarter UI either side of the rising clock edge of that slicer. The bench samples at the centre of the held copy's eye, found in a first pass. Its clocks run from the supply ramp on, because the first evaluation after a still clock has no release from the other slicer to cancel, and in a trial run at ff_cold that first edge alone showed 16.5 mV where the running edges showed at most 9.8 mV.

## Cause

The input pair of a StrongARM has no channel in precharge and a full channel at the end of evaluation. At tt the gate capacitance of one 80-fin input transistor is 1.8 fF with the pair off and 5.1 fF with its drain and source at ground (AC runs of the transistor alone at those biases), so each evaluation draws a charge from the CTLE output that grows with the input level. The differential part of that charge cancels the signal in proportion, which is why the kick always pulled the slicer input towards zero. At the same edge the other slicer precharges and returns its charge, but its tail rises slowly and its charge comes back over tens of ps, while the evaluating slicer takes its charge within about 5 ps. The 1.05 kohm CTLE outputs held about 10 fF by estimate, so a few ps of imbalance moved them by tens of mV.

## Fix

The slicer now neutralises its own kickback.

| Change | Reason |
|---|---|
| Dummy pair of 80 fins, gates on inp and inn, channel on the slicer's clock | on in precharge, off in evaluation, so it returns the charge that the input pair draws at the same edge |
| Tail precharge PMOS, 8 fins | the pair turns off as fast as the dummies turn on, so the precharging slicer also cancels within itself |
| Cross capacitors of 1.1 fF from each input to the opposite drain | cancel the charge that the drains' split couples through the pair's gate to drain capacitance |
| Clock buffer of two inverters inside the slicer | the dummies are charged from the clock, and the clk pin keeps a load under 1 fF. The core's clock lags the pin by 11.7 ps at tt and 12.8 ps at ss_cold |
| CTLE loads of 375 ohm with 2.8 times the device width, 4 fF more on each output | divides what the neutralisation leaves and restores the output pole that the dummies' load would lower |

With the neutralisation alone, trial runs of the bench (48 bits, slicer netlists not kept) left 8 to 12 mV at ss_cold and ff_cold, and the best cross capacitor differed between the corners. At ss_cold 1.5 fF gave 20 mV and 1.1 fF gave 8 mV, while at ff_cold 1.1 fF gave 12 mV and 1.5 fF gave 10 mV. A delay of the dummies' clock by a series resistor made the kickback larger at ff_cold. Part of what remains does not cancel between the two inputs, because the CTLE is pseudo-differential. Its vref branch holds outp steady while outn carries the whole signal, so a kick that depends on the node voltage leaves an even-order term. In a trial at ff_cold with a steady input the kickback was -1.8 mV at zero input and +6.3 and +3.2 mV at -50 and +50 mV at the pad. The stiffer CTLE output divides that term with the rest.

## Results

All figures are from `python3 benches/blocks/ctle_load_bench.py --corner CORNER` on schematic transistors. The first row of each pair ran the cells before the change, the second the cells after it. The eye is the bench's own eye at the CTLE outputs for its one-pole input, over 0.5 UI about the sampling instant, and is not a lane figure.

| Corner | Kickback, even instant (mV) | Kickback, odd instant (mV) | Eye over 0.5 UI, clocked (mV) | CTLE and slicers (uA) |
|---|---|---|---|---|
| tt, before | 51.1 | 50.7 | 126.4 | 335 |
| tt, after | 5.6 | 5.6 | 176.9 | 926 |
| ss_hot, before | 47.8 | 48.3 | 121.7 | 294 |
| ss_hot, after | 5.4 | 5.3 | 161.3 | 812 |
| ss_cold, before | 61.2 | 61.1 | 114.4 | 213 |
| ss_cold, after | 5.8 | 5.4 | 160.4 | 586 |
| ff_cold, before | 47.6 | 48.0 | 125.7 | 414 |
| ff_cold, after | 7.9 | 7.9 | 172.8 | 1143 |
| ff_hot, before | 37.4 | 37.3 | 132.0 | 531 |
| ff_hot, after | 5.8 | 5.8 | 162.3 | 1467 |

At tt the CTLE and both slicers took 0.029 pJ/bit before and 0.081 pJ/bit after, from the clocked copy's supply currents in the same runs. The lane measured 0.965 pJ/bit at tt with the first design, so the change adds about 0.05 pJ/bit against the limit of 2.5 pJ/bit. At ff_hot the lane's receive supply rose from 0.741 to 1.418 mW and the lane energy from 1.240 to 1.325 pJ/bit (the two ff_hot lane runs of `doc/notes/eye-fast-corner.md`).

## Block figures

The block benches were rerun at tt and ss_cold on schematic transistors. The slicer bench now drives the slicer from 375 ohm and 16 fF, the CTLE output with its hold capacitor and the other slicer's input, where it used 1000 ohm and 2 fF before. Its decision times include the new clock buffer.

| Figure, tt / ss_cold | Before | After |
|---|---|---|
| Slicer, 2 mV resolved after clk (ps) | 14.8 / 17.6 | 27.2 / 31.5 |
| Slicer, clk to q at 2 mV (ps) | 30.8 / 36.9 | 43.3 / 50.9 |
| Slicer, input capacitance in precharge and evaluation (fF) | 1.5 and 5.1 / 1.4 and 4.4 | 8.0 and 8.0 / 7.3 and 7.3 |
| Slicer, clk pin capacitance, clk low (fF) | 2.8 / 2.5 | 0.9 / 0.7 |
| Slicer supply at 4 GHz (uA) | 37.5 / 30.8 | 89.5 / 76.3 |
| CTLE DC gain (dB) | 0.52 / 0.52 | 0.51 / 0.51 |
| CTLE peaking at 4 GHz (dB) | 5.06 / 5.97 | 5.07 / 5.95 |
| CTLE peaking at 0.33 V input common mode (dB) | 4.87 / 5.62 | 4.88 / 5.60 |
| CTLE output common mode (V) | 0.559 / 0.557 | 0.559 / 0.558 |
| CTLE supply (uA) | 268 / 179 | 750 / 499 |
| CTLE input capacitance at the pad (fF) | 4.7 / 4.8 | 13.0 / 13.3 |

The CTLE was later mended for a crossed corner (the note on the CTLE at a crossed corner), which moved its pad capacitance at tt from 13.0 fF to 11.5 fF and no other figure above by more than 0.15 mV of kickback or 0.02 dB of peaking.

The slicer's input pair keeps its 80 fins, so its offset sigma by design stays 3.95 mV for the pair at 25 mV/sqrt(nfin) a transistor. The dummies add an offset through the charge they return. Their threshold spread of 2.8 mV on about 4 fF of channel, on a CTLE output of about 30 fF, gives some 0.6 mV by hand. The CTLE pair of 312 fins gives 2.0 mV. Neither offset has been simulated, because the mismatch bench is not built.

## Operating point of the dummies

The first dummies had drain and source on the clock node itself. The operating point of a deck holding the slicer then reported a singular matrix inside the dummy, in the load bench's AC deck and in a deck of two slicers alone at tt. Each dummy terminal now reaches the clock node through its own 20 ohm contact. The deck of two slicers then ran clean with ss, tt and ff transistors at -40 and 125 degrees C, and the load bench's AC deck ran clean at all five corners.
