# Deskew steps at the carries of the binary code

The first 256-code prototype (24 nodes, plates of 5.3 units for bits 4 to 7 and smaller plates below) gave steps of 3.0 ps to 3.9 ps at the carries into bits 5, 6 and 7 at ss_cold, against a mean step of 2.45 ps (schematic transistors, prototype static runs). At each of these carries three plates more turned off than turned on.

A switched-off plate still loads its node through the drain of its switch and the wire of its bottom plate, so every plate switches a little less than its capacitance, and a carry that turns off more plates than it turns on gains that share once for each extra plate. The wire part of the share changes with the wire load. In a thirty-two-node prototype, where one plate more turned off than on at every carry, doubling the wire load raised the carry steps from 2.1 ps to 2.4 ps at ss_cold (same kind of run). Bits 3 to 7 now use 2, 4, 8, 16 and 32 plates of four units, bit 2 two plates of two units and bits 1 and 0 one plate each, so that a carry turns off at most two plates more than it turns on, and every plate carries a fixed 0.2 fF above its units.

The deskew bench then found three carries out of line at ss_hot with wire 1 (`benches/blocks/deskew_bench.py --corner ss_hot`, one run per row):

| Layout | Carry 63 to 64 | Carry 127 to 128 | Carry 191 to 192 | Largest step |
|---|---|---|---|---|
| Paired layout, allowance only | 0.76 to 1.15 ps | 2.42 to 2.58 ps | -0.35 to 0.15 ps | 3.65 ps |
| Bit 6 plates 0.051 fF larger, bits 1 and 0 trimmed smaller | 2.86 to 3.30 ps | 0.95 to 0.96 ps | 1.99 to 2.52 ps | 3.71 ps |
| Bit 2 split over two nodes, bits 1 and 0 untrimmed | 2.41 to 2.88 ps | 0.29 to 0.37 ps | 1.49 to 1.98 ps | 3.66 ps |

The ranges cover the four output edges. Bit 6 has one pair of adjacent loads fewer than bits 5 to 0 together (`deskew-low-bit-context.md`), which left its carry at 191 to 192 below zero, so the line was not monotonic. Making its plates larger took the same capacitance from the carry into bit 7. With bit 2 on one even node and bits 1 and 0 on one odd node, the carry into bit 2 moved seven units from one parity to the other, and its step differed by about 1 ps between the rising and the falling edge of one output (2.19 ps against 3.25 ps over codes 0 to 63), which gave the largest step of that run. Splitting bit 2 over an even and an odd node removed that, but the extra plate made the carry into bit 7 smaller still.

The line now also gives the bit 7 plates 0.024 fF more. Its figures are in the results of the deskew bench.
