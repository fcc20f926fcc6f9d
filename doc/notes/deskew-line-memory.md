# Deskew line that remembers the previous pulse

A 24-node prototype of the 256-code line, with about eleven units on each node at code 255, was run alone at ss_hot with a 4 GHz clock from rest (schematic transistors, prototype runs with one line a deck). When the high time of its input moved from 120.6 ps to 130.6 ps, the skew between ck_even and ck_odd moved from +7.0 ps to -9.9 ps, and the first output pulse came out 104.5 ps wide for a 120.6 ps input pulse.

At that load a node does not reach the rail within one 125 ps phase. Each edge starts from a level that the width of the phase before it has set, so a change of duty cycle at the input becomes a difference between the delays of the rising and the falling input edge. The strobe receiver is allowed 1.5 ps of duty-cycle error, which this line would have turned into about 2.5 ps of skew.

The line now has thirty-two loaded nodes with eight units each. A thirty-two-node prototype in the same runs moved the skew from +1.1 ps to -0.4 ps for the same 10 ps and kept the first pulse at 120.0 ps. The eight extra inverters cost about 27 ps of delay at code 0 at ss_cold (static prototype runs of both lines: 166 ps against 139 ps).
