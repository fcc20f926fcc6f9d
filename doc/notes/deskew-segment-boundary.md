# Deskew step at segment boundaries and across codes

The first 3+4 segmented prototype put each 16-unit segment on four nodes and the fine bits on the other eight, with two-fin load switches. At tt (schematic transistors, prototype static code runs) code 15 gave 101 ps and code 16 gave 109 ps, a step of 8 ps against an average of 2.3 ps, and steps of one unit ranged from 1.05 ps at code 0 to 1.8 ps at code 16.

Two causes were found. Loads grouped on a few neighbouring nodes slow one another's edges, so a unit counts for more there than a unit spread along the line. The two-fin switch had an RC of about 8 ps with its 1.6 fF capacitor, close to the edge time at low codes, so a load counted only in part on fast edges and in full on slow ones.

Every segment is now spread evenly over all fourteen line nodes, and each switch has eight fins, which brings its RC to about 1 ps. In the same prototype runs the steps from code 0 to 2 and from 14 to 17 then lay between 1.8 ps and 2.1 ps at tt.

The finished line, with a unit of 1.32 fF, gave steps from 1.45 ps to 2.15 ps over all 128 codes at tt in `benches/blocks/deskew_bench.py`, and the largest steps sit at the segment boundaries, about 9 % above the mean.

The 256-code line has no segments. Its bits are binary, and the same two lessons set its layout: a carry must replace its loads by loads with the same neighbours (`deskew-low-bit-context.md`), and every switch keeps an RC of about 1.8 ps at ss_cold with its plate.
