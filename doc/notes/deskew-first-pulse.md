# Lone clock pulse lost in a slow deskew line

A twelve-node prototype of the deskew line, run at ss_hot with code 127 (schematic transistors, prototype static run with a 4 GHz clock that starts from rest), lost the first clock pulse. Every later pulse passed. The node waveforms showed the first pulse narrowing at each stage until it no longer crossed vdd/2 at node 12.

Each node carried about eleven units at code 127, and its edges took about 80 ps from 10 % to 90 %. In a running clock every edge starts from a node that has not quite reached the rail, but the first pulse after a quiet line starts from the rail, so its leading edge is slower than its trailing edge and the pulse shrinks at every stage.

The 128-code line had fourteen loaded nodes with about nine units each at code 127. The 256-code line has thirty-two loaded nodes with eight units each at code 255, for the reason in `deskew-line-memory.md`. The deskew bench runs a line at code 255 from rest beside a line at code 0, and fails if either loses or adds an edge or passes a partial pulse, so the first pulse of a DQS burst after a static strobe is checked at the longest delay at every corner the bench runs.
