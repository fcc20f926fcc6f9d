# Operating point of the deskew input-capacitance deck

A run of `benches/blocks/deskew_bench.py --corner tt` (schematic transistors) finished its probe, sweep and down decks and then stopped at the small AC deck that measures the capacitance of the line's input. The operating point of that deck failed dynamic gmin stepping, met "singular matrix: check nodes xline.n33 and vsup#branch" in true gmin stepping, and then converged by source stepping. The log check of `benches/ngspice.py` treats that warning as a fault, so the bench stopped after about 25 CPU minutes and printed no figure. The deck converged without the warning at the four other corners in the table below.

The deck now skips the Newton and gmin-stepping attempts (`.option noopiter gminsteps=0`) and goes straight to source stepping, as the driver bench's DC deck does. The transient decks of the bench are unchanged. A whole run of the bench at tt with the option went through and printed every figure, with the input at 0.3588 fF, in 27.7 CPU minutes. The input capacitance from the deck alone, with and without the option, is given in the table below (one run of the bench's `input_cap_deck` at each corner, schematic transistors).

| Corner  | Without the option        | With the option |
|---------|---------------------------|-----------------|
| tt      | stopped, singular matrix  | 0.3588 fF       |
| ss_cold | 0.3144 fF                 | 0.3144 fF       |
| ff_cold | 0.4336 fF                 | 0.4336 fF       |
| ss_hot  | 0.3079 fF                 | 0.3079 fF       |
| ff_hot  | 0.4216 fF                 | 0.4216 fF       |
