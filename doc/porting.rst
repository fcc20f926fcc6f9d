================================
x8 DQ data slice, porting record
================================

1. Original signalling
======================

The slice carries the signalling of the SLDRAM bus as B. Millar and
P. Gillingham describe it in "Two High-Bandwidth Memory Bus Structures"
(IEEE Design & Test of Computers, January to March 1999), called the paper
below. On that bus a memory controller and up to eight SLDRAM loads share
one 175 mm line on the main board at 400 Mb/s a pin. Every driver is a
calibrated push-pull voltage source that reaches the bus through a 20 ohm
series stub resistor, and the bus ends in 28 ohm to a termination supply
at half of VDDQ. The paper calls the scheme SLIO and sets its swing by
in-system calibration of the driver's source impedance ("Signaling
characteristics").

The table below lists the figures of the original that this record uses.
The columns headed "Original" in the later tables repeat them.

.. list-table:: The 2.5 V original
   :header-rows: 1

   * - Quantity
     - Original
     - Source in the paper
   * - Supply, VDDQ
     - 2.5 V
     - Figure 3(a)
   * - Termination
     - 28 ohm to Vterm = 1.25 V, at the far end of the bus
     - Figure 1, Table 1
   * - Driver
     - push-pull voltage source, 52 ohm
     - Table 1, Figure 3(a)
   * - Series stub resistor
     - 20 ohm
     - Table 1
   * - Line current
     - ±12.5 mA
     - Table 1, Figure 3(a)
   * - Levels at the driver
     - 1.85 V and 0.65 V
     - Figure 3(a)
   * - Levels on the bus
     - 1.6 V and 0.9 V, 0.7 V swing
     - Table 1, "Signaling characteristics"
   * - Reference voltage
     - 1.25 V, equal to Vterm
     - Table 1
   * - Loads a line
     - 8
     - Table 1
   * - Stub length
     - 20 mm
     - Table 1, "SLDRAM bus structure"
   * - Load capacitance
     - 2.0 pF pad, 0.5 pF vias and solder lands
     - Table 1
   * - Bus length
     - 175 mm
     - Table 1
   * - Main-board microstrip
     - 5 mil track, 15 mil spacing, 1.4 mil copper, 5 mil height
     - Table 2
   * - Rate
     - 400 Mb/s a pin, 200 MHz clock, both edges
     - opening section
   * - Signalling power a line
     - 15.6 mW (4.4 mW in Rterm, 3.1 mW in Rs, 8.1 mW in the driver)
     - Figure 3(a)

The figures of this slice name their source in the same way. "Architecture"
means the architecture of the slice, whose figures are hand estimates and
budgets. "CI run" means the run of CI on commit 1b8a397 in a fresh clone,
which met all 26 specification items, caught its four planted faults and
ended SIGNOFF PASS (the datasheet, section 13).
Every figure taken from it came from schematic transistors. "Channel
model" means the project's model of the coupled microstrip as
``make channel`` prints it, not transistors. "Hand" marks arithmetic on the
figures beside it.

2. Swing
========

The driver's 52 ohm, the 20 ohm stub resistor and the 28 ohm termination are
kept, and the termination is taken to half of the 0.70 V supply. The line
then carries 0.350 V / 100 ohm = ±3.5 mA, and every level is the original's
scaled by 0.70 / 2.5 = 0.28. The swing at the termination falls from 0.7 V
to 196 mVpp about 0.350 V, which is the specification's "about 200 mVpp".

The table below sets the levels of this slice against the original.

.. list-table:: Levels at 2.5 V and at 0.70 V
   :header-rows: 1

   * - Quantity
     - Original
     - This slice
     - Source for this slice
   * - Supply
     - 2.5 V
     - 0.70 V ±5 %
     - architecture, section 1
   * - Termination
     - 28 ohm to a 1.25 V supply
     - 56 ohm to VDD and 56 ohm to VSS on the die, 28 ohm to VDD/2
     - architecture, section 2
   * - Driver after calibration
     - 52 ohm
     - 52 ohm ±10 %
     - architecture, section 2
   * - Driver at the trained codes, tt
     -
     - 51.17 ohm pull-up, 51.92 ohm pull-down
     - CI run
   * - Stub resistor
     - 20 ohm
     - 20 ohm, off the die, 1 %
     - architecture, section 2
   * - Line current
     - ±12.5 mA
     - ±3.5 mA
     - architecture, section 2
   * - Levels at the driver (TX pad)
     - 1.85 V and 0.65 V
     - 0.518 V and 0.182 V
     - architecture, section 2
   * - Swing at the termination
     - 0.7 V about 1.25 V
     - 196 mVpp about 0.350 V
     - architecture, section 2
   * - Reference voltage
     - 1.25 V, fixed
     - trained, 64 codes from 0.30 to 0.70 VDD
     - architecture, section 4
   * - Eye over 0.5 UI at the slicer input, slow corners
     -
     - 104.7 mV (ss_hot), 103.9 mV (ss_cold)
     - CI run

A swing of 0.7 V cannot be kept at a 0.70 V supply, and scaling the whole
divider keeps the driver's share of the supply. The pull-up drops 0.182 V,
26 % of VDD, as the original's drops 0.65 V of 2.5 V. At 0.70 V the
transistors have little overdrive, so each driver leg is at least 80 %
series resistor (the architecture, section 4) to hold its resistance between
the two output levels. The scaled swing is large against the
specification's limit of 6 mV on the slicer offset sigma. After the 5.0 dB
channel and the CTLE the transistor lane held the eyes listed above at the
slow corners, against the specification's 70 mV.

The termination supply of the original is replaced by two 56 ohm legs on the
die, so no supply at half of VDD is needed. Their standing current is the
main cost of the port and is set out in section 5.

3. One stub in place of eight loads
===================================

The original bus carries eight loads, each on a stub of about 20 mm behind
its own 20 ohm resistor, with connectors every 15 mm along the bus ("SLDRAM
bus structure"). This slice is a point-to-point line from the TX pad to the
RX pad with one second-rank load. A 3 mm open stub leaves the bus 5 mm
before the RX pad and ends in the second rank's 200 fF pad (the
architecture, section 5). The cross-section is the one that Table 2 of the
paper gives for the SLDRAM main board, and its length is set for 5.0 dB of
loss at 4 GHz from pad to pad.

The table below compares the two lines.

.. list-table:: Line and loads
   :header-rows: 1

   * - Quantity
     - Original
     - This slice
     - Source for this slice
   * - Stubs a line
     - 8, one a connector
     - 1, open, without a resistor
     - architecture, section 5
   * - Stub length
     - 20 mm
     - 3 mm, 5 mm before the RX pad
     - architecture, section 5
   * - Load capacitance
     - 2.0 pF pad and 0.5 pF vias a load
     - 200 fF of pad and ESD at each pad and at the stub end
     - architecture, section 5
   * - Bus length
     - 175 mm
     - 170.1 mm
     - channel model
   * - Impedance of the middle strip
     -
     - 66.4 ohm
     - channel model
   * - Loss at 4 GHz, pad to pad
     -
     - 5.0 dB
     - channel model
   * - Shielding between signals on the main board
     - yes (Table 1)
     - none, DQ is coupled to both neighbours
     - architecture, section 5
   * - Far-end crosstalk peak from one neighbour's 125 ps pulse
     -
     - 31.4 mV against 155.0 mV from the victim's own pulse
     - channel model
   * - Crosstalk compensation
     - none
     - 800 fF x cscale between adjacent DQ RX pads
     - this section
   * - Far-end crosstalk peak from one neighbour's 125 ps pulse, with the
       compensation
     -
     - 12.8 mV
     - channel model with the capacitors (``python3 -m model.compensation``
       in a checkout of commit dcae305)

The paper finds that bus topology, not the I/O circuit, limits the
bandwidth, and that pattern-dependent skew begins once the bit time falls
below the bus's settling time ("Bandwidth"). At 8 Gb/s a 20 mm stub on this
board would be a quarter wave at about 2.2 GHz, well inside the 4 GHz band
of the data, while the 3 mm stub resonates near 15 GHz (hand, from the
channel model's modal delays of 5.5 to 5.8 ps/mm). A 2.5 pF load is 16 ohm
at 4 GHz, close to a short on a 66 ohm line, where a 200 fF pad is 199 ohm
(hand). Stubs and loads of the original's size would therefore act inside
the band of the data, and the slice keeps one short stub with a small pad.

The original shields its main-board lines from each other and has no
crosstalk compensation. This slice keeps the paper's cross-section without
shields, and its bus couples more by inductance than by capacitance, so
each neighbour's edge reaches the RX pad as an inverted far-end pulse at
the victim's own bit boundaries. Without compensation, the transistor
lane's eye width about the trained instant with both neighbours switching
was 0.329 UI at ss_cold and 0.361 UI at tt (CI run of commit 8916444),
against the specification's stretch figure of 0.6 UI.

The spacing, length and loss of the bus are the specification's, so the
slice adds the capacitive coupling that the bus lacks: 800 fF, scaled by
cscale, between each pair of adjacent DQ RX pads, and none at the TX pads
or on the strobe pair. The RX pads are the far end, where the crosstalk
arrives, and they are the slice's own in the read direction. Capacitors at
both ends of the bus were also run, but in the read direction the TX pads
belong to the memory device, which cannot carry them. The capacitors need
no new block and no logic. They cost about 22 mV of eye height at the best
phase in the model and in the transistor lane, and they delay the pad
crossing, which the training takes up with deskew codes 8 to 15 higher
(the note on lane crosstalk and the CTLE's gain above 4 GHz, section 9).
At the area estimate's assumed density of 2.0 fF/um^2 the seven capacitors
of a byte would take about 2,800 um^2 (hand), which the area estimate of
the datasheet does not count. With them the width was 0.649 UI at ss_cold
and 0.696 UI at tt (CI run).

The other candidate was a capacitor from each neighbour's CTLE pad-branch
output into the bit's own CTLE reference input, made a local node fed from
Vref through a resistor. On the model it stayed below 0.58 UI with both
neighbours switching at ss_cold and tt, and the model reads wider than the
transistor lane, so it was not kept. The node holds both neighbours'
capacitors and the gate of its input transistor, so a pickup large enough
to cancel the crosstalk puts the node's pole near 4 GHz, where the pickup
lags the crosstalk.

In the write direction the slice transmits, and the same capacitors sit at
its transmitting pads, the near end of the bus, while the memory's
receiving pads carry none. That direction was not evaluated, on the model
or on transistors.

4. Push-pull kept over open-drain
=================================

The driver stays push-pull. It has four slices, each with a calibrated
pull-up and pull-down. The paper's other bus, Direct RDRAM, uses an
open-drain NMOS driver that sinks current from a 28 ohm pull-up termination
("Signaling characteristics"). An open-drain port at 0.70 V with the same
28 ohm termination would need 7.0 mA for the same 196 mVpp.

The table below compares the three. A 1 is the high level.

.. list-table:: Driver types
   :header-rows: 1

   * - Quantity
     - Direct RDRAM, open-drain (paper, Figure 3(b))
     - Open-drain at 0.70 V (hand)
     - This slice, push-pull (architecture, section 2)
   * - Termination
     - 28 ohm to 1.8 V
     - 28 ohm to VDD
     - 56 ohm to VDD and 56 ohm to VSS
   * - Driver current for a 1 and a 0
     - 0 and 28.6 mA
     - 0 and 7.0 mA
     - 3.5 mA out and 3.5 mA in
   * - Levels at the termination
     - 1.8 V and 1.0 V
     - 0.700 V and 0.504 V
     - 0.448 V and 0.252 V (hand)
   * - Common mode at the receiver
     - 1.4 V
     - 0.602 V, 0.86 VDD
     - 0.350 V, 0.50 VDD
   * - Supply current a line for a 1 and a 0
     -
     - 0 and 7.0 mA
     - 8.0 mA and 8.0 mA
   * - Power a line for a 1 and a 0
     - 0 and 51.5 mW
     - 0 and 4.9 mW
     - 5.6 mW and 5.6 mW

Push-pull is kept for four reasons that hold in this slice:

1. The line draws 8.0 mA from VDD for either bit, so the DC supply current
   of the byte does not depend on the data. An open-drain byte would step
   between 0 and 56 mA with the data.
2. Both edges are driven through the same calibrated impedance, so they are
   alike in shape. An open-drain driver drives only the falling edge and
   releases the rising one, and the difference would move the crossing with
   the pattern inside a 125 ps UI.
3. The 72 ohm of the driver and stub resistor nearly matches the 66.4 ohm
   line, so the wave that the 28 ohm termination reflects (coefficient
   −0.41) is absorbed at the source (+0.04, both by hand). An open-drain
   driver is a high impedance and would send it back.
4. The signal sits at half the supply, where the CTLE was designed to work
   (input common mode 0.33 V at 0.665 V, the architecture, section 4) and
   inside the Vref DAC's range of 0.30 to 0.70 VDD. Open-drain levels would
   put the reference at 0.86 VDD, outside that range.

The original's power argument does not carry over. The paper finds 73 % more
power on the chip for the open-drain interface and puts the difference down
to the driver type, with the push-pull bus terminated into a supply off the
chip. Here the termination is on the die, and an open-drain line would
average 2.45 mW at an even mix of bits against 5.6 mW for push-pull (hand).
The price of push-pull in this slice is the standing current of the two
termination legs, and the termination can be switched off while the slice
carries no data. Push-pull also needs a second calibration, which the logic
runs for the pull-down against the calibrated pull-up.

5. Signalling energy
====================

The original dissipates (2.5 V − 1.25 V) × 12.5 mA = 15.6 mW a line in
either state, the sum of Figure 3(a), and at 400 Mb/s that is
15.6 mW / 400 Mb/s = 39 pJ/bit. The paper does not count the loss of the
termination supply. In this slice the same three resistances carry 0.28 of
the current at 0.28 of the voltage, so the power in the driver, the stub
resistor and the 28 ohm falls by 0.28² to 1.23 mW. The two termination
legs add (0.70 V)² / 112 ohm = 4.38 mW, which flows whatever the line
does, and the line draws 5.6 mW from VDD, or 0.70 pJ/bit at 8 Gb/s.

The table below sets the energy of this slice beside the original's.

.. list-table:: Signalling energy
   :header-rows: 1

   * - Figure
     - Original
     - This slice
     - Source for this slice
   * - In the driver, the stub resistor and the 28 ohm, a line
     - 15.6 mW
     - 1.23 mW
     - hand
   * - In the termination legs with the line idle
     - none, a termination supply
     - 4.38 mW
     - hand
   * - Power a line
     - 15.6 mW
     - 5.6 mW
     - architecture, section 2
   * - Rate a pin
     - 400 Mb/s
     - 8 Gb/s
     - architecture, section 1
   * - Line energy
     - 39 pJ/bit
     - 0.70 pJ/bit
     - architecture, section 9
   * - DQ termination and DQ serialiser and driver supplies, tt
     -
     - 4.43 mW and 1.17 mW, together 0.70 pJ/bit
     - CI run
   * - Lane energy, tt
     -
     - 1.052 pJ/bit
     - CI run

The line energy a bit falls by a factor of about 56. The rate gives 20 of
it, because the power of a terminated bus does not depend on its rate (the
paper, "Signaling characteristics"). The power a line gives the remaining
2.8, the net of the swing's 12.8 and the 4.6 that the on-die termination
takes back. In the CI run the supplies of the DQ termination and of the DQ
serialiser and driver drew 0.70 pJ/bit together, two thirds of the lane's
1.052 pJ/bit against the specification's 2.5 pJ/bit. The rest is the bit's
receive blocks and one eighth of the strobe pair and of the Vref DAC.

6. Rate, strobe, calibration, equalisation and deskew
=====================================================

The rate rises twenty-fold on a line of about the same length, and the
circuits around the line changed with it. The table below lists these
changes.

.. list-table:: Other changes
   :header-rows: 1

   * - Item
     - Original
     - This slice
     - Source for this slice
   * - Rate
     - 400 Mb/s a pin, 16 or 18 pins
     - 8 Gb/s a pin (125 ps UI), 8 pins
     - architecture, sections 1 and 8
   * - Clock
     - 200 MHz clock, data on both edges
     - forwarded 4 GHz differential strobe (DQS), edge aligned at the
       transmitter, data on both edges, no CDR
     - architecture, section 1
   * - Line delay
     -
     - 1.01 ns from a 125 ps pulse at the TX pad to its peak at the RX
       pad, eight UI
     - channel model
   * - Impedance calibration
     - in the system, for a 0.7 V swing
     - pull-up then pull-down against RZQ = 208 ohm, chopped comparator,
       6-bit codes
     - architecture, sections 4 and 6
   * - Calibrated driver over the five corners
     -
     - 51.17 to 52.42 ohm pull-up, 51.92 to 53.64 ohm pull-down
     - CI run
   * - Equalisation
     - none
     - CTLE, about 5 dB of peaking at 4 GHz
     - architecture, section 2
   * - Skew
     - left in the timing budget
     - trained bit by bit, 256-code deskew line in each bit's
       sampling-clock path
     - architecture, sections 1 and 8
   * - Deskew step and range
     -
     - largest step 3.63 ps (ss_hot), smallest range 273.5 ps (ff_cold)
     - CI run

The paper's example budget for a read sums to 1,000 ps of data uncertainty
("Bandwidth"), which is eight UI at 8 Gb/s. The line's own delay is eight UI
as well, so the receiver samples on a strobe that travels beside the data
and meets the same delay. Static skew, which the paper leaves in the budget,
is trained out for each bit. The deskew line sits in the sampling-clock path
so that the data path from pad to decision holds only the CTLE and the two
slicers.

Without equalisation the 5.0 dB channel leaves 0.25 to 0.35 of the swing
open over 0.5 UI at the slow corners (the architecture, section 2, by hand),
which is no margin on the specification's 70 mV, so a CTLE was added. It
takes the reference voltage as its second input. The fixed reference of the
original became a trained one, and its training also cancels the mean
offset of the CTLE.
