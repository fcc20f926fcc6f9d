# Duty cycle of strobe_rx against input common mode

With the first restore sized as a plain inverter (12 PMOS fins against 9 NMOS fins), `benches/blocks/strobe_rx_bench.py --corner ss_hot` (schematic transistors) gave a clk duty cycle of 48.5 % at 0.35 V input common mode and 47.5 % at 0.37 V. That is 6.4 ps less high time, which would move the odd slicer's sampling point against the even one.

The stage-two outputs swing about 0.42 V on average at ss_hot, well above the trip point of that inverter. Both restore outputs then stayed low for part of each cycle, and the weak cross-coupled ties did not remove the overlap. The first restore now has 20 PMOS fins against 8 NMOS fins, which raises its trip point towards the stage-two common mode. Over the five corners and input common modes of 0.33 V, 0.35 V and 0.37 V the same bench then gave duty cycles from 48.7 % to 52.2 %, and the largest delay fell from 39.1 ps to 37.3 ps at ss_hot.
