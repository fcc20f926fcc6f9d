# CTLE output polarity

The first CTLE netlist took outp from the drain of the pad transistor and outn from the drain of the vref transistor. Each branch is a common-source stage and inverts, so outp - outn fell when the pad rose above vref. The AC bench printed only the magnitude of the response and passed. A transient of the CTLE and two slicers at ss_cold (schematic transistors, PRBS7 of ±98 mV through a single-pole RC line of 5 dB at 4 GHz) showed every decision inverted.

The fix swaps the outputs, so the pad branch drives outn and the vref branch drives outp. The same transient then gave 0 errors in 121 decisions, and `benches/blocks/ctle_bench.py` now prints the sign of the low-frequency response (dc_polarity) and exits non-zero when it is negative.
