# Comparator kickback error in zq_replica

The first zq_replica had no hold capacitors. The compared node (zq or mid) reached the chop switch through the phase-select pass gate, and ref through an always-on pass gate of the same size. In `benches/blocks/zq_replica_bench.py` at tt (schematic transistors) both swap settings gave pull-up code 31 and pull-down code 30, one code below the balance found with the clock held low (32 and 31). At pull-up code 32, where zq sat 0.45 mV below vdd/2, both swap settings decided that zq was above.

The waveforms of that decision showed the cause. When clk rose, the slicer pulled both inputs down by about 110 mV while it resolved over some 40 ps. The divider node ref (500 ohm, 100 fF) sagged by 5.6 mV and zq (104 ohm with its 200 fF pad) by 1.8 mV, so the comparator saw zq up to 2.8 mV high. Chopping cannot remove such an error, because it belongs to the node and not to the comparator input.

The fix places equal 100 fF hold capacitors behind the two pass gates, so that they supply nearly all of the kickback charge during the decision and the unequal impedances of zq, mid and ref barely reach the inputs. After the change the same bench at tt found codes 32 and 32, equal to the balance codes, with a chopped residual of 0 codes.

The bench starts every decision from a supply ramp with the hold capacitors set to vdd/2 and the operating point skipped. An operating point of the slicer's SR latch failed at ss_cold and ff_cold in this block, and a hold node charged from zero needed about 5 ns to settle.
