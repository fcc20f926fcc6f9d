# Lane start-up stall with the 256-code deskew line

Once the deskew line had 256 codes, the lane deck of `benches/lane.py` stopped with "timestep too small" in its first 520 ps, at tt and at ss_cold, and ngspice named node `xser_dq.fckb0`, the inverted ck0 inside the DQ serialiser. The lane deck now sets `.option rshunt=1e9`, as the deskew block bench and the model's characterisation already do, and it runs through.

## Runs

Each run below is the lane deck at tt cut to 0.8 ns, with pull-up and pull-down codes 32, Vref code 32 and deskew code 76, on schematic transistors. "Model commit" is the repository state in which the bit-by-bit model landed, whose deskew line had 128 codes. The other rows use the cells in `spice/` on the day of the change.

| Cells | Step ceiling | Result |
|---|---|---|
| model commit, with its own lane bench | 2 ps | runs through |
| model commit, with the 256-code line | 2 ps | stall at 511 ps, `xser_dq.fckb0` |
| present cells | 2 ps | stall at 513 ps, `xser_dq.fckb0` |
| present cells | 1.5 ps | stall at 38 ps, `xser_dq.fckb0` |
| present cells, driver of the model commit | 2 ps | stall at 42 ps, `xser_dq.fckb0` |
| present cells, 128-code line of the model commit | 2 ps | runs through |
| present cells, `.option rshunt=1e9` | 2 ps | runs through |

The same deck at ss_cold (pull-up and pull-down codes 41 and 40, deskew code 100) stalled at 522 ps at the same node with the present cells.

## Cause and fix

Only the deskew line decides whether the deck stalls, while the node that ngspice names lies in the serialiser, as it did for the stall that the note on the lane at ff_cold describes. Both lines ground the bottom plates of their loads through switches (112 plates in the 128-code line, 66 in the 256-code line), and a plate behind an off switch has no DC path. A 1 Gohm shunt from every node gives each such plate a path, and it removed the stall, while a smaller step ceiling did not. Which part of the new line makes the difference was not isolated. The shunt draws under 1 nA from a node at the supply, which no figure of the lane can show.

With the shunt the whole lane ran at tt at the 2 ps ceiling. Its figures are in the note on the model and lane benches.
