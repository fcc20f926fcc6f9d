# Lane bench bring-up on behavioural stand-ins

The lane bench was first closed on behavioural stand-ins of every block
(XSPICE gates, B sources and ideal delay lines, with the same subcircuit
names and ports), with a lossless stand-in channel, before any transistor
block was in place. Four faults of the bench itself showed there. The
stand-ins were removed once the transistor lane carried PRBS7 at tt, since
no test used them any more.

1. The first lane run reported about one bit in eight in error at the
   slicers while the pad carried a clean PRBS7. The data words changed at
   the serialiser's capture edge, so some words were taken before and some
   after the change. The bench now changes the words at a stated offset
   inside the serialiser's capture window (`LANE_TIMING["data_change"]`).

2. The slicer decisions read at the clock edge plus 100 ps were one clock
   cycle old. XSPICE bridges default to a 1 ns delay, so the behavioural
   slicer resolved late. The bridges now have 1 ps delays, and the bench
   reads each decision just before the same slicer's next edge, where a
   StrongARM with an SR latch still holds it.

3. The eye folded on the slicers' own clock edges was closed at every phase
   although the slicers made no error. The stimulus stopped at the last
   counted word, so the final bits repeated and were labelled wrongly. The
   pattern now runs on through the idle words at the end of the run. Near a
   crossing the PRBS lock of the decisions can also land one bit off, so the
   eye is labelled with the lock and its two neighbours and the widest eye
   is kept.

4. Transient runs stopped with "timestep too small" at the bench sources
   and in decks with ideal `T` lines. The T lines need `rel=10`, and each
   bench source now reaches its CMOS buffer through 200 ohm, which is also
   the real source impedance that the bench must have.
