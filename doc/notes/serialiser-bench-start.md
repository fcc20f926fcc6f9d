# Start of the serialiser bench decks

At ss_cold the PRBS deck of `benches/blocks/serialiser_bench.py` found no operating point. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and a 1 pS shunt on every node (`rshunt=1e12`) did not help. A 1 Gohm shunt (`rshunt=1e9`) let the operating point converge, but the transient that followed was wrong. At tt the pad swung from 0.239 V to 0.461 V instead of from 0.181 V to 0.519 V, as if the driver had half its strength, while the same deck without the shunt gave the expected levels and the driver bench with the shunt did as well. The cause inside the simulator was not found. The serialiser figures of the runs with the shunt (ss_cold, ff_hot and tt) were discarded.

The decks now skip the operating point (`tran ... uic`) and ramp the supplies and the termination voltage from zero over the first 100 ps. The three lead words, which are not compared, cover the settling of the flip-flops and of the line. With this start the bench ran at tt, ss_cold and ff_hot (schematic transistors). A lane deck that holds the driver and uses `rshunt=1e9` should check its pad levels against these.
