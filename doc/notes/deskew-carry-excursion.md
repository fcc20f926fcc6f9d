# Delay excursion at the carries of the binary code

The 256-code line switches 33 plates off and 32 on at the carry into bit 7, and 17 off and 16 on at the carry into bit 6. Edges in flight at these carries arrive later than the delay of either code. In a development run that stepped a line between codes 127 and 128 every 1.5 ns at ff_cold (schematic transistors, the bench's deck with 3 steps each way), edges launched from about 170 ps before to 140 ps after a step arrived up to 25.5 ps late, and the shortest clock phase at the outputs was 100 ps. No edge was lost and no pulse was cut short of full swing. The 128-code line, whose largest step switched 15 plates, gave at most 7.0 ps in the deskew bench at ss_cold.

Every excursion was a delay, never an advance, so for a while after a step the line carries more load than at either code. Two causes are likely. The switch gates take 60 to 80 ps to cross vdd/2 after a code edge, so old and new plates overlap. A plate that has just been switched off sits at ground and is pulled below it by the next falling edge of its node, so its switch conducts again until the plate has charged to its floating level, as in `deskew-settling-after-step.md`. Neither was probed node by node.

The gate drive was varied in the same development run:

| Gate drive | Worst excursion | Shortest phase |
|---|---|---|
| As built | 25.5 ps | 100.2 ps |
| A quarter of the gate resistance | 21.7 ps | 102.9 ps |
| Fast pull-down on every switch gate | 28.5 ps | 94.8 ps |
| Fast pull-up on every switch gate | 35.5 ps | 92.9 ps |
| Three times the gate resistance | 41.5 ps | 88.3 ps |

None removes the excursion, and the gate resistors were kept, because a slow turn-on is what keeps a floating plate from kicking a node that the line is holding. A step across a carry of bit 6 or bit 7 while the strobe runs therefore shortens one clock phase by up to about 25 ps. The deskew bench prints this as `step_excursion_ps` and the shortest phase as `phase_min_ps`, and fails on a lost edge or a partial pulse.
