# Time step too small on the code edges of the vref_dac bench

The first settling deck of `benches/blocks/vref_dac_bench.py` at tt (schematic transistors) drove the six code bits from PWL sources through bench CMOS inverters and stepped the code 0, 63, 0, 31, 32 in one 2 us transient. ngspice stopped with "Timestep too small" at the 63 to 0 edge, reporting the output of the bit 0 bench inverter. Moving the edge to 1 ns after the start of its own deck did not help, and neither did 10 fF or 1 kohm between that inverter and the code pin, 100 ps edges, Gear integration or KLU.

The same failure appears in a deck that holds only two 2-fin inverters in series, driven by a PWL source with 20 ps or 100 ps edges. In 20 such cases with 0.15 fF on each node it stopped 9 times with the kit's model card, and neither a 50 ps maximum step nor looser tolerances (reltol 1e-2, or abstol 1e-9 with vntol 1e-4) cured it. A private copy of the card in the run folder with the gate-to-channel tunnelling current turned off (`igcmod = 0`) ran all 20. The fault is therefore in the model's gate current term, not in the circuit, and it strikes at the output of an inverter whose input is driven hard.

The bench now feeds each code bit from its PWL source through 1 kohm, which stands for the register output, with 2 fF of route, and runs every code step in its own 400 ns deck. With this stimulus the four steps ran at tt, ss_cold, ss_hot and ff_hot. The block's own inverters sit behind that resistance and did not fail.
