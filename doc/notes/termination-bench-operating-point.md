# Operating point of the termination bench

The first termination bench at ss_cold and ss_hot (`benches/blocks/termination_bench.py`, schematic transistors) reported a singular matrix at the enable buffer of one disabled copy during gmin stepping. The operating point did converge, but the runner rejects such a log. Each group of copies alone converged without the warning, so the failure came from the starting point of the whole deck rather than from the block.

The bench now sets nodesets on the enable chains of every copy and on the legs of the disabled copies, which float between their off switches. With them the bench ran at all five corners without the warning. The block itself is unchanged.
