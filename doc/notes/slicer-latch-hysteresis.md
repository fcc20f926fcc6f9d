# Slicer hysteresis from the SR latch load

The first slicer netlist drove a cross-coupled NAND SR latch straight from the two StrongARM output nodes. In a transient of that slicer alone at tt (schematic transistors, input common mode 0.50 V, clk at 4 GHz, ±2 mV alternating every cycle), q stayed at 1 on every cycle, so the slicer favoured its previous decision by more than 2 mV.

The cause is the NAND's stacked NMOS. The input transistor whose lower neighbour is off has a floating source and a small gate capacitance, while the one whose lower neighbour is on presents its full channel capacitance. The two StrongARM outputs therefore carried loads that depend on the held bit, and the lighter side fell first.

The fix places an inverter on each StrongARM output, whose input load does not depend on the latch state, and builds the latch from two NOR gates driven by the inverters. After the change the same transient resolved ±0.3 mV alternating inputs correctly on every cycle at tt, and `benches/blocks/slicer_bench.py` includes a 2 mV bit after a 50 mV bit of the other sign in its pattern.
