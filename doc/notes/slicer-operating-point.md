# Singular matrix at the operating point of the slicer bench

The slicer bench failed at ff_hot (`benches/blocks/slicer_bench.py --corner ff_hot`, schematic transistors) with ngspice reporting a singular matrix at the SR latch output during the operating point. Dynamic gmin stepping then converged, but the runner rejects any log that reports a singular matrix. A `.nodeset` on q and qb only moved the warning to another latch node.

The SR latch holds either state, so at its operating point the matrix passes close to singular while the solver looks for one of the two solutions. The slicer bench and the demux bench now ramp their supply from zero over 50 ps, which makes the operating point trivial and lets the latches settle in the transient before the first clock edge.

A deck that places the slicer or the demux under a fixed supply at the fast corners can meet the same failure, and the same ramp avoids it. A related effect is that an operating point with clk held high settles the StrongARM at its balanced point rather than at a decision, even with 10 mV between the inputs. AC loads taken at such a point are those of the undecided comparator.
