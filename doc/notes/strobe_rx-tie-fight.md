# Static current of strobe_rx with en low

The first strobe_rx netlist tied the two sides of each CMOS restore level with cross-coupled inverters fed straight from the rails. In `benches/blocks/strobe_rx_bench.py --corner tt` (schematic transistors) the receiver drew 880 uA with en low, although en low cuts both amplifier tails.

With the tails off, both stage-two outputs rest at vdd and both sides of each restore level take the same value. Each tie inverter then drives against the restore inverter on the other side, which is a static fight. The tie inverters now draw their supply through a PMOS on en_b and an NMOS on en, so the ties are off whenever the bias is cut. The same bench then showed 0.11 uA with en low and clk held at 0 V, while delay and duty cycle with en high moved by less than 1 ps.
