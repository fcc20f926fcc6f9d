# Lane at ff_cold stalls at start-up

With a 2 ps step ceiling the transistor lane at ff_cold stopped 61 ps into its pilot run with "timestep too small", and ngspice named the modal port `near0` of the fitted DQ channel. The channel is not the cause. The lane now takes a 1.5 ps ceiling at ff_cold (`STEP_CEILING` in `benches/lane.py`). The other corners keep 2 ps, except tt, which later took 2.25 ps after the third attempt of the lane simulation cost note.

## Where the stall is

The runs below are the lane deck of `benches/lane.py` at ff_cold with pull-up and pull-down codes 22 and 22, Vref code 32 and deskew code 64, cut to 300 ps, on schematic transistors of the committed cells.

| Change to the lane deck | Result |
|---|---|
| none | stall at 61 ps, node `xch_dq.near0` |
| incident waves from linear E and H sources in place of the B sources | stall at 61 ps, node `xch_dq.near0` |
| modal T lines without `rel=10` | stall at 61 ps, node `xch_dq.near0` |
| both channels replaced by ideal 66 ohm lines of 0.9 ns | stall at 61 ps, node `rx_pad1` |
| ideal lines, CTLE input moved to `rx_pad0` | stall at 61 ps, node `rx_pad0` |
| none, 1 ps ceiling | runs through 300 ps |

The node that ngspice names is the first node of the failing part in its own numbering. The fitted network ties `near0` to the receive side without delay, so that port comes first, and with ideal lines the name moves to the receive pad and follows the CTLE input. The same stall appears in decks that hold no channel at all. The receive side alone (terminations, vref_dac, CTLE, deskew, slicers, demux and strobe_rx with quiet pads) stalls at tt with a 5 ps ceiling at 62 ps, and so does a bench buffer driving the gate of one pmos_lvt of 8 fins whose drain carries only its 0.15 fF wire load, at 73.5 ps as the clock falls. That small deck runs through with a 2 or 3 ps ceiling, or with 1 fF more on the drain.

After a stall, ngspice's `show` command reads NaN for the last evaluation of every transistor, in the lane on both sides of the channel, and in the small deck even with the iteration limit `itl4` cut to 1. A step across a fast edge thus reaches a Newton iterate at which the BSIM-CMG model returns NaN. ngspice then cuts the step eightfold, again and again down to 2.5e-24 s, and every retry fails as well, so the retries evidently start from the failed iterate. The corner with the fastest edges meets this first.

## Start-up at every corner

Each run below is the first 1.5 ns of the whole lane deck with KLU, from schematic transistors. The rows vary the deskew code over 0, 40, 64, 90 and 127 with Vref code 32. The trapezoidal 1.5 ps row also holds deskew codes 20, 64, 110 and 127, and the smooth power-up row codes 20, 64 and 110, all with Vref code 28. The smooth power-up replaces the 50 ps ramp of the supplies, enables and codes by an exponential rise with a time constant of 15, 50, 100 or 150 ps.

| Corner | Setting | Runs | Stalled |
|---|---|---|---|
| ff_cold | trapezoidal, 2 ps | 5 | 4 |
| ff_cold | trapezoidal with `xmu=0.45`, 2 ps | 5 | 3 |
| ff_cold | gear, 2 ps | 5 | 1 |
| ff_cold | trapezoidal, 2 ps, `rshunt=1e9` | 4 | 3 |
| ff_cold | trapezoidal, 2 ps, smooth power-up | 19 | 8 |
| ff_cold | trapezoidal, 2 ps, 500 ps linear power-up | 1 | 1 |
| ff_cold | trapezoidal, 1.5 ps | 7 | 0 |
| ff_cold | gear, 1.5 ps | 3 | 0 |
| tt, ss_cold, ff_hot | trapezoidal, 2 ps | 15 | 0 |
| ss_hot | trapezoidal, 2 ps | 1 | 0 |

Only the finer ceiling removed the stall, so ff_cold takes 1.5 ps. The start-up runs at tt with 3 and 5 ps stalled too (at 214 and 62 ps), so the ceiling cannot rise at the other corners either. Gear at 2 ps was not adopted, because it also stalled once and it moved the eye over 0.5 UI at tt by 2.6 % on the 6.8 ns window of the lane simulation cost note. A finer step reads a slightly wider eye (that note, step ceiling table), so the ff_cold eye reads about 1 % wider than it would with 2 ps.

## The lane at ff_cold

With the 1.5 ps ceiling the whole lane bench ran through at ff_cold, pilot run and lane run alike (`python3 benches/lane.py --corner ff_cold --driver-codes 22,22` on the committed cells, schematic transistors). The pilot run and the deskew bisection set deskew code 84, and Vref code 32 stayed.

| Figure | ff_cold |
|---|---|
| PRBS7 bit errors, bits compared | 0, 140 |
| Eye at the slicer input over 0.5 UI | 62.6 mV |
| Eye height, best phase | 172.3 mV |
| Eye width at the decision level | 0.93 UI |
| Lane energy | 1.240 pJ/bit |
| CPU time of the lane run | 22.1 min, 8.07 s a bit time |

The CPU time was taken on the shared machine at a load average near 6. A short PRBS run proves no low error rate.
