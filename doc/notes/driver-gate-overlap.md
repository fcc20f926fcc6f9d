# Pull-up and pull-down legs on together

In the first cut, the pre-driver gates turned a leg off no faster than they turned the other leg on. A deck of the driver alone at tt, with pu_n and pd switched together from bench inverters (schematic transistors), turned the fixed leg of one side on 4.3 ps before the fixed leg of the other side went off on a rising pad, and 9.1 ps before on a falling pad (both gates judged at half the supply). The first PRBS run of the serialiser bench at tt showed the same fault behind the serialiser, with a crowbar margin of -48 mV at the fixed legs' gates. The NAND2 of each pull-up leg had 8 PMOS fins to lift a gate of 112 fins, and the NOR2 of each pull-down leg had 6 NMOS fins for 80 fins.

The devices that turn a leg off are now twice as wide (16 PMOS fins in the pull-up NAND2, 12 NMOS fins in the pull-down NOR2, scaled down for the binary legs), and the input gates were widened to match. With pu_n and pd switched together, `benches/blocks/driver_bench.py` at tt now prints 5.1 ps between the gates on a rising pad and an overlap of 1.0 ps on a falling pad (driver_dead_time_rise_ps and driver_dead_time_fall_ps). The serialiser's window overlap, which keeps both of its outputs off for about 9 ps at tt, covers the rest, and `benches/blocks/serialiser_bench.py` prints the margin at the gates as serialiser_gate_crowbar_margin_mv.
