# Icarus time in automatic functions

An Icarus run of `dq_slice` alone, idle after reset for 5600 word clocks,
took 5.3 CPU seconds, and a training under cocotb cost about twice the time
of the model. Timing the modules one at a time showed most of it in the
eight PRBS checkers and the eight FIFOs, each of which called automatic
functions (a Gray decode, a written-entry test, a PRBS step) in logic that
changes every word clock. Icarus creates a new context for each call.

The functions were written out as plain expressions and `$countones`. The
same idle run then took 1.4 CPU seconds, and the Verilator lint and the
Yosys synthesis were unchanged.
