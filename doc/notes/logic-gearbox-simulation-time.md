# Receive gearbox and the logic's simulation time

The slip of `rx_gearbox` is now held decoded, so that `rx_q` reaches the FIFO memory through one AND-OR gate (note on the receive nibble into the FIFO memory). Its first form built the word in an `always_comb` loop over the eight bits and the eight slip steps. One training of the RTL on the model at ss_cold (`python3 benches/logic/train.py --params model/params/ss_cold.json --seed 1`) then took 38.4 CPU s in Icarus against 15.0 CPU s with the shifted word of the earlier RTL, with every other module as before, and the model bench's first training at ss_cold took 31.3 CPU s against 11.2 s in the CI run of d6eb052. Icarus runs the whole loop at every change of `q`, at 2 GHz on each of the eight pins.

The word is now the OR of eight continuous terms, one a slip step (`slip_taps`), which is the same AND-OR logic. The same training took 14.3 CPU s and gave the same record as the loop form, field for field.

The gearbox no longer aligns the word, which the FIFO now does once a word clock on its read side (note on the receive nibble into the FIFO memory). The whole logic bench then took 403.3 CPU s against 438.2 CPU s for the RTL of commit 321e820, and its records were the same apart from CPU times.
