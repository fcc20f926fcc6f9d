# Output pulse while the deskew line powers up

In static prototype runs of the 256-code line at ss_cold (schematic transistors, supply ramped over 50 ps, code bits tied to the supply, input held low), a line at code 255 made one pulse on both outputs between about 250 ps and 375 ps, and a line at code 16 made one near 150 ps. The first deskew bench counted edges from 150 ps, so it would have paired such a pulse with a clock edge.

The switch gates follow the supply through their filters, so the plates of set bits float while the line nodes charge and are grounded only afterwards. In a run of the finished line at ss_cold and code 255 with its input held low (schematic transistors, one line, node voltages saved), node 30 was pulled from 0.37 V to 0.04 V between 50 ps and 100 ps, while the bit 7 gate passed 0.3 V, and the next inverters settled on the wrong levels. The right levels then travelled down from the start of the line, and the outputs made one pulse from about 140 ps to 470 ps.

The deskew bench now counts edges only from 0.8 ns and sends its first input edge at 1.0 ns. Its probe run starts lines at code 255 and at code 0 from rest and fails if any edge appears or goes missing after 0.8 ns. In the lane the line powers up while DQS is static and the demux is held in reset.
