# Even/odd skew from the placement of the loads

In the first binary placement of the 256-code line, bit 6 loaded twelve nodes of a 24-node prototype in pairs, and every pair started at an odd node. Run alone at ss_hot (schematic transistors, prototype run with one line a deck), code 64 gave 2.7 ps of skew between ck_even and ck_odd. The crossing times along the line showed the skew growing by about 0.45 ps at each loaded pair.

A load next to another load adds more delay than a lone one, because its inverter starts from the slow edge of the node before. How much more depends on the direction of that edge, so a pair that starts at an odd node slows the rising input edge more than the falling one, and a pair that starts at an even node does the opposite. Along a uniformly loaded line the two kinds alternate and cancel.

Half of the pairs of bit 6 now start at an odd node and half at an even node, and the pairs of bits 5 to 0 form the same mix. The prototype with this placement gave 0.1 ps at code 64 and 0.2 ps at code 0 in the same kind of run. Bit 2 is split over an even and an odd node, and bits 1 and 0 sit on nodes of opposite parity, so that no code leaves more than two units on one parity.
