# zq_replica needs its own copies of the slice and the slicer

The first `signoff sim` of the lane stopped before any simulation with "the
schematic of zq_replica has no .subckt driver_slice, which zq_replica uses".
The sign-off reads each cell's netlist on its own, so a cell cannot use a
subcircuit that another cell's file defines. zq_replica now carries copies
of `driver_slice` with its gates and of `slicer`, under `zq_` names. They are
written by `python3 -m benches.replica_copies` from `spice/driver.sp` and
`spice/slicer.sp`, and `tests/test_replica_copies.py` fails when the copies
and the originals differ, so the replica stays the driver's own slice.
