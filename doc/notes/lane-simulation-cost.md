# Lane simulation cost and start-up

The first transistor lane runs were far slower than planned and some did
not start. Each cause and its fix is below. The figures come from trial
runs of `benches/lane.py` at tt, whose decks were not kept.

1. A 1.5 ns slice of the lane took 283 CPU seconds, 208 of them in device
   evaluation. The five drivers (data, two quiet neighbours, two strobe
   lines) held 544 transistors each, 2,720 of the lane's 3,338. The four
   slices of a driver are identical and driven together, so `driver` now
   places one `driver_slice` scaled by four (every fin count times four,
   every resistor divided by four, every wire load times four). An OSDI
   instance with `nfin` times four gives the same operating point as four
   instances, checked on one inverter leg at tt, while `m` on a subcircuit
   instance is not passed to OSDI devices and gave a wrong one.

2. The operating point of the whole lane failed with singular-matrix
   warnings inside the bench buffers and the latches. The lane now starts
   with `uic` from a 50 ps ramp of every supply and static level, and the
   Vref node starts at the value of its trained code, because its 1 pF
   decoupling would otherwise take hundreds of nanoseconds to charge.

3. With the step ceiling at 1 ps a 2.6 ns slice took 1,575 steps. A 3 ps
   ceiling stopped with "timestep too small" at a modal port of the fitted
   channel, and gear integration stopped there at once. A 2 ps ceiling ran
   through and took 1,427 steps for the same slice, so the lane uses 2 ps.

4. A Vref table built from 64 copies of vref_dac in one deck took five
   minutes for its operating point. One copy with its code sources altered
   between 64 operating points takes about 30 seconds.
