# Low bits that count for more when bit 6 is set

In the first thirty-two-node layout, bit 6 loaded sixteen nodes in pairs and bits 5 to 0 took one node each in the gaps, so that every node of bits 4 to 0 had one neighbour loaded by bit 6 and one by bit 5. The deskew bench at ss_hot (schematic transistors, `benches/blocks/deskew_bench.py --corner ss_hot` on that layout) gave a mean step of 2.23 ps over codes 0 to 31 and 3.19 ps over codes 96 to 127, against 2.78 ps over the whole range, and its largest step was 3.62 ps, above the design target of 3.5 ps.

A load next to a loaded node adds more delay than a lone one (`deskew-even-odd-skew.md`). The low bits repeat their pattern in every block of 32 codes, but their neighbours are loaded or not according to bits 5 and 6, so the same step grew by about a fifth with each loaded neighbour.

Bit 5 and bits 4 to 0 now each fill four pairs of adjacent nodes, and every such pair has bit 6 on both sides. The low bits never border bit 5, and each of their nodes has one neighbour of bit 6 and one of its own pair. The same bench at ss_hot on this paired layout gave a mean step of 2.47 ps over codes 0 to 63 and 2.97 ps over codes 64 to 127. The low bits still count for more when bit 6 is set, and the largest step stayed at 3.65 ps, on bit 0 in codes 64 to 127 (`deskew-carry-step.md`).
