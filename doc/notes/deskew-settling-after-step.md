# Deskew delay settling after a code step

The first deskew bench took an edge as clean once 110 ps had passed after a code step, which is four time constants of the switch gate filter. A run that stepped between codes 15 and 16 every 1.5 ns at tt (schematic transistors, a development run with the bench's deck) showed otherwise. Edges that left 110 ps to 180 ps after a step were 1.5 ps to 2.9 ps slower than the settled delay of either code, while every edge that left 250 ps or more after the step lay within 0.1 ps of its settled value.

The switch gates settle within the filter time. The extra delay most likely comes from the bottom plates that the step switched, which need about one clock period to reach their running levels and load their nodes more until then, but the plate voltages were not probed. The bench now waits 300 ps after a step before an edge counts towards the delay of a code. Edges that leave earlier count towards the step excursion that the bench prints, together with the edges in flight at the step.

The 256-code line switches up to 65 plates at one step, at the carry into bit 7, and edges in flight there come out much later than 3 ps (`deskew-carry-excursion.md`). The bench keeps the 300 ps wait for the delay of each code.
