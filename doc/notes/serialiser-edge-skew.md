# Crossing spread of the first serialiser

The first serialiser merged its windows in a NAND4 and a NOR4 and built its clock chains from inverters of 1 NMOS and 2 PMOS fins. A shortened PRBS deck of the serialiser bench at tt (nine words, serialiser and driver in schematic transistors) gave a crossing spread of 11.7 ps pp at the pad, with rising crossings about 9 ps late. The node times showed two causes. The closing clocks reached the window gates 6 ps later on a rising edge than on a falling edge, because the chain's 2-fin PMOS pulled up faster than its 1-fin NMOS pulled down. The NOR4 also took about 15 ps longer to end a zero window than the NAND4 took to end a one window.

The clock chains now use inverters of 3 NMOS and 4 PMOS fins, which bring the two closing edges within 1 ps. The four-stacks became two-input trees, and the pull-up output gate was widened until rising and falling crossings matched at tt. The full PRBS deck at tt then gave 2.98 ps pp, almost all of it a fixed offset for each bit position, because the first input of a two-input gate switches faster than the second. The tree now uses twin gates, whose two stacks have the inputs in opposite orders, and the same deck gave 1.53 ps pp, of which 1.1 ps is the remaining difference between rising and falling crossings.
