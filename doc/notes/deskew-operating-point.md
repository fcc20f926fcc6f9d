# Operating point of decks holding the deskew line

Transient runs of the first deskew prototypes stopped before the first time point at ss_cold, and at tt for some codes, with every node voltage NaN. Direct Newton iteration, gmin stepping and source stepping all failed, and a supply ramp from 0 V did not help. This was seen in the prototype runs of the static code sweep, before `benches/blocks/deskew_bench.py` existed.

Many nodes of the line have no DC path at all when their transistors are off: the bottom plate of every load whose switch is off, and the inner node of each stacked gate in the decoder. The ASAP7 models add no conductance of their own there, so the Newton step on such a node is unbounded and the first iterations overflow. A 1 Gohm resistor on each bottom plate alone did not cure it. `.option rshunt=1e9`, which places 1 Gohm from every node to ground, did, at every corner tried, and it has no visible effect at 4 GHz (1 nS against several tens of uS for 1 fF).

The deskew bench therefore runs with `.option rshunt=1e9` and also ramps its supply from zero over 50 ps. Any deck that holds the deskew line, such as the lane, needs the same option.
