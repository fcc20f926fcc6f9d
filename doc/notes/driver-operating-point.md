# Operating point of the driver decks

The first DC deck of the driver bench, which holds 64 pull-up and 64 pull-down slices, ran for more than ten minutes at tt without finishing its operating point and was stopped. A deck of eight slices showed the cause. Newton iteration from the zero guess failed and dynamic gmin stepping took about 390 iterations. A single NAND2 with both inputs high behaved the same way (127 iterations), while an inverter converged in 21, so the stacks that carry only leakage stall Newton. On top of that the Sparse solver spent most of the run reordering the matrix, and its time grew with the square of the number of slices (2.7 s for 16 slices, 10.4 s for 32).

The DC deck now uses `.options klu noopiter gminsteps=0`, which goes straight to source stepping (67 iterations for eight slices) and keeps the matrix work linear. The whole deck then takes about one minute at tt. At ss_cold the same deck ran for more than twelve minutes and was stopped, and a deck of eight slices showed source stepping failing. With `rshunt=1e9` added, which places 1 Gohm from every node to ground, source stepping converged in 77 iterations for eight slices, and the whole deck again took about one minute. The shunt draws under 1 nA at the pad, against about 0.9 mA a slice. With KLU the operating point of the transient decks printed singular-matrix warnings (for example at an internal node of a serialiser flip-flop), so the transient deck of the driver bench keeps the Sparse solver and uses `noopiter gminsteps=0` with the same shunt. The driver bench (`benches/blocks/driver_bench.py`, schematic transistors) ran with these options at all five corners. The serialiser bench starts its transient without an operating point, for the reason given in the note on the serialiser bench start.
