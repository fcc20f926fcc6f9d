# Channel length: 170 mm against the planned 150 mm

The length that gives 5.0 dB of pad-to-pad loss at 4 GHz on the middle DQ strip, with its neighbours terminated and quiet, is 170.1 mm, not about 150 mm. The coupled-microstrip formulas give 67.1 ohm for an isolated strip and 66.4 ohm for the middle strip of the bus, not about 62 ohm, so the conductor loss per metre is a little lower than expected.

Most of the difference comes from the coupling itself. The modal delay lines in channel_dq.sp carry 907, 921 and 952 ps, so the three modes drift apart by about 45 ps over the bus, and at 4 GHz part of the victim's energy moves into its neighbours. With the neighbours moved 200 mil away, the same 170.1 mm gives only 2.94 dB. The DQS pair on the same length loses 3.90 dB on one strip and 2.98 dB differentially.

The far-end crosstalk is strong for the same reason. A 125 ps pulse of 0.7 V behind one neighbour's 52 ohm driver puts a 31.4 mV peak on the DQ victim's RX pad, against a 155.0 mV peak from the same pulse on its own driver.

These figures come from the exact channel model, printed by `python3 -m model.channel --write benches/channel`, and not from transistors.
