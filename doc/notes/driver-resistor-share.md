# Pull-up resistor share at ss_hot

The first driver gave every pull-up transistor about 15.5 % of its leg at tt, with 112 PMOS fins in the fixed leg and the binary legs scaled down from it. `benches/blocks/driver_bench.py` at ss_hot (schematic transistors) found the pull-up calibrated at code 46 with a resistor share of 79.93 % in every enabled leg, just under the 80 % that keeps the output-level error within 2 %. The PMOS loses more drive at 125 C and 0.665 V than the resistors gain from their 1.15 spread, so the transistor share grows from tt to ss_hot. The pull-down, with its NMOS, held 81.0 % at the same corner.

The pull-up legs now have about 14 % more fins (128 in the fixed leg and leg 5, down to 5 in the least significant leg), and their resistors were lowered so that each leg keeps its total at tt. The driver bench prints the resulting share at every corner it runs as driver_pullup_resistor_share_pct.
