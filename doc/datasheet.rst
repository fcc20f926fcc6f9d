===========================
x8 DQ data slice, datasheet
===========================

1. Description
==============

The slice carries eight DQ pins at 8 Gb/s with series-stub, centre-tap
push-pull signalling at 0.7 V and a forwarded 4 GHz strobe. Each bit has its
own deskew line in its sampling-clock path, a pseudo-differential CTLE
referenced to the trained Vref, and an even and an odd StrongARM slicer. The
training logic sets the driver codes, Vref, each bit's deskew code, the word
alignment and the receive FIFO offset, and a tracking step re-centres each
bit's deskew code on command. A capacitor between each pair of adjacent DQ
RX pads cancels most of the far-end crosstalk of the unshielded bus
(section 5.1).

The analog blocks are not drawn. In place of a layout, the deskew line and
the slicers are run again with every wire load doubled (``wire`` = 2), and
the model is characterised and trained again at ``wire`` = 2. The logic's
OpenROAD flow runs as the ``flow`` bench of the sign-off, which routed the
block with no route violations in the CI run (section 12). Every figure
below names its run and says whether it came from schematic transistors,
from the bit-by-bit model or from the kit's standard cells in the flow.
"CI run" means the ``.ci/run`` of commit 1b8a397 in a fresh clone. It met
all 26 specification items and the goal, caught the four planted faults
and ended SIGNOFF PASS. The CI run of commit 8283970 before it printed the
same figures from every bench but the flow, and ended SIGNOFF FAIL because
the clean copy of the layout fault missed setup after the clock tree
(section 12).

Against the CI run of commit 8916444, the design adds the RX pad
compensation, a supply term in the model's timing margin and a new
centring rule of the eye search, so the figures of the lane, the model and
the logic have moved. The deskew and slicer benches gave the same figures
as in that run.

2. Ports
========

The slice has a digital side, which the controller's core drives at the
1 GHz word clock, and the analog side of eight DQ lanes, one strobe pair and
the calibration pin. The logic's ports (``dq_slice``) are listed first.

.. list-table:: Logic ports
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Clock
     - Function
   * - ``clk``
     - in
     - 1
     -
     - word clock, 1 GHz
   * - ``clk2``
     - in
     - 1
     -
     - transmit nibble clock, 2 GHz, rising edges aligned with ``clk``
   * - ``rst_n``
     - in
     - 1
     - async
     - reset, active low, released synchronously in each domain
   * - ``tx_data``
     - in
     - 64
     - ``clk``
     - transmit word, byte ``8*pin +: 8`` for each pin, bit 0 sent first
   * - ``rx_data``
     - out
     - 64
     - ``clk``
     - receive word, same order, 5 word clocks after the word entered ``tx_data``
   * - ``rx_valid``
     - out
     - 1
     - ``clk``
     - training is done and ``rx_data`` carries mission data
   * - ``reg_address``, ``reg_write``, ``reg_write_data``
     - in
     - 6, 1, 8
     - ``clk``
     - register write port
   * - ``reg_read_data``
     - out
     - 8
     - ``clk``
     - register read data, one clock after the address
   * - ``tx_nibble``
     - out
     - 32
     - ``clk2``
     - four bits a pin to the serialisers, captured on ``ck0``
   * - ``dqs_run``
     - out
     - 1
     - ``clk2``
     - strobe serialisers send 1010
   * - ``drv_pu``, ``drv_pd``
     - out
     - 6, 6
     - ``clk``
     - driver pull-up and pull-down codes of every pin
   * - ``drv_en``, ``term_en``, ``rx_en``
     - out
     - 1 each
     - ``clk``
     - driver, termination and receiver enables
   * - ``vref_code``
     - out
     - 6
     - ``clk``
     - Vref DAC code, 0.30 to 0.70 VDD
   * - ``deskew_code``
     - out
     - 64
     - ``clk``
     - deskew code of each pin, one step a word clock while the strobe runs
   * - ``demux_reset``
     - out
     - 1
     - ``clk``
     - holds the demux dividers while the strobe is static
   * - ``zq_pu``, ``zq_pd``, ``zq_phase``, ``zq_swap``, ``zq_clk``
     - out
     - 6, 6, 1, 1, 1
     - ``clk``
     - zq_replica codes, phase, chop and comparator clock
   * - ``zq_out``
     - in
     - 1
     - ``clk``
     - zq_replica comparator decision
   * - ``rx_clk2``
     - in
     - 8
     -
     - each pin's divided strobe, 2 GHz, from its demux
   * - ``rx_q``
     - in
     - 32
     - ``rx_clk2``
     - four received bits a pin from the demux

The analog ports of the slice are its pads, supplies and the reference
resistor.

.. list-table:: Pads and supplies
   :header-rows: 1

   * - Pin
     - Function
   * - ``DQ[7:0]``
     - bidirectional data pads, 200 fF each, push-pull driver and switchable
       56 ohm centre-tap termination
   * - ``DQS_P``, ``DQS_N``
     - forwarded differential strobe, 4 GHz, edge aligned with the data at
       the transmitter
   * - ``ZQ``
     - external reference resistor RZQ = 208 ohm to VSS
   * - ``VDD``, ``VSS``
     - 0.70 V +-5 % supply and ground of every block

3. Registers
============

Every register is 8 bits wide and read one word clock after its address is
presented. Writes to CONTROL are self-clearing commands, except
``prbs_mode``, which holds.

.. list-table:: Register map
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Contents
   * - 0x00
     - CONTROL
     - W, R
     - bit 0 ``start`` training, bit 1 ``track`` (re-centre every pin), bit 2
       ``prbs_mode`` (send and check PRBS7 after training), bit 3 clear the PRBS
       counters; reads back ``prbs_mode`` in bit 2
   * - 0x01
     - STATUS
     - R
     - bit 0 busy, bit 1 done, bit 2 failed, bit 3 timed out, bit 4 margin
       low (a FIFO distance of zero seen after training), bit 5 done in
       mission mode
   * - 0x02
     - STEP
     - R
     - training step, bits 3:0 (table below)
   * - 0x03
     - ERROR_CODE
     - R
     - step in bits 7:4 and cause in bits 3:0 of the first failure
   * - 0x04
     - ERROR_PINS
     - R
     - pins involved in the failure, one bit a pin
   * - 0x05
     - EYE_SKIPPED
     - R
     - pins whose first eye lay out of the line's reach, one bit a pin
   * - 0x06
     - LATENCY_WORDS
     - R
     - stated latency, 5 word clocks
   * - 0x07
     - VREF
     - W, R
     - Vref code, bits 5:0
   * - 0x08, 0x09
     - DRV_PU, DRV_PD
     - W, R
     - driver pull-up and pull-down codes, bits 5:0
   * - 0x0A to 0x0D
     - PRBS_BITS
     - R
     - PRBS bits checked, 32 bits, low byte first; both PRBS counters
       start with the second PRBS word to reach the checkers after a
       training ends with ``prbs_mode`` set, or after ``prbs_mode`` is set
       in mission mode, LATENCY_WORDS + 2 word clocks after the first PRBS
       word leaves
   * - 0x0E, 0x0F
     - PRBS_ERRORS
     - R
     - PRBS errors over the eight pins, 16 bits, saturating, low byte first
   * - 0x10 to 0x17
     - DESKEW
     - W, R
     - deskew code of pins 0 to 7
   * - 0x18 to 0x1F
     - SLIP
     - R
     - word-alignment slip of pins 0 to 7, bits 2:0
   * - 0x20
     - TRACK_PASSES
     - R
     - passes of the last tracking, bits 3:0

The training steps and the failure causes are coded as below.

.. list-table:: Training steps
   :header-rows: 1

   * - Code
     - Step
     - Code
     - Step
   * - 0
     - IDLE
     - 8
     - FINE (PRBS deskew)
   * - 1
     - INIT
     - 9
     - VREF
   * - 2
     - ZQ
     - 10
     - FINE_AGAIN (edges again after Vref)
   * - 3
     - TERM
     - 11
     - FIFO (read offset)
   * - 4
     - PREAMBLE (divider reset)
     - 12
     - DONE
   * - 5
     - COARSE (1100 eye search)
     - 13
     - TRACK
   * - 6
     - RECENTRE
     - 14
     - FAIL
   * - 7
     - ALIGN (word alignment)
     - 15
     - TRACK_CHECK

.. list-table:: Failure causes
   :header-rows: 1

   * - Cause
     - Meaning
   * - 1
     - step time-out
   * - 2, 3
     - ZQ code at an end of its range, or no comparator decision
   * - 4
     - no eye found in the line's range, or in TRACK a pass that found no
       eye (ask for training)
   * - 5, 6
     - no word alignment, or alignment lost after deskew or after tracking
       (ask for training)
   * - 7
     - an eye edge out of the line's range, or in TRACK a centre that would
       leave the line (ask for training)
   * - 8
     - an edge of FINE_AGAIN more than a quarter of the 1100 eye from its
       place in FINE
   * - 9
     - FIFO marker not seen
   * - 10
     - latency differs from LATENCY_WORDS
   * - 11
     - FIFO write-to-read distance under 250 ps

4. Operating conditions
=======================

The slice is judged at the five corners below. The ideal resistors and
capacitors of the cells are scaled by ``rscale`` and ``cscale``, and every
stated wire load by ``wire``.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - rscale
     - cscale
   * - tt
     - tt
     - 0.700
     - 25
     - 1.00
     - 1.00
   * - ss_hot
     - ss
     - 0.665
     - 125
     - 1.15
     - 1.10
   * - ss_cold
     - ss
     - 0.665
     - -40
     - 1.15
     - 1.10
   * - ff_cold
     - ff
     - 0.735
     - -40
     - 0.85
     - 0.90
   * - ff_hot
     - ff
     - 0.735
     - 125
     - 0.85
     - 0.90

5. Eye and timing margins
=========================

5.1 Crosstalk compensation
--------------------------

The DQ bus is unshielded and couples more by inductance than by
capacitance, so each neighbour's edge reaches the RX pad as an inverted
far-end pulse at the victim's own bit boundaries, and the CTLE lifts it
with the data. Without compensation the transistor lane's eye width with
both neighbours switching was 0.329 UI at ss_cold and 0.361 UI at tt (the
``xtalk`` bench of the CI run of commit 8916444), against the
specification's stretch figure of 0.6 UI. The bus's spacing, length and
loss are the specification's, so the slice adds the capacitive coupling
that the bus lacks. A capacitor is placed between each pair of adjacent DQ
RX pads, and none at the TX pads or on the strobe pair. The table gives the
compensation.

.. list-table:: Crosstalk compensation
   :header-rows: 1

   * - Item
     - Value
     - Source
   * - Capacitor between adjacent DQ RX pads
     - 800 fF x cscale (720 to 880 fF over the corners)
     - design
   * - Capacitors in a byte
     - 7
     - design
   * - Capacitors at the TX pads or on the strobe pair
     - none
     - design
   * - Far-end pulse at the RX pad from one neighbour's one-UI pulse, 0.7 V
       source behind 52 ohm, without / with
     - 31.4 / 12.8 mV
     - model
   * - Crosstalk of one neighbour at the slicer input, worst case, ss_cold,
       without / with
     - 35.0 / 13.8 mV
     - model
   * - Area at the area estimate's assumed 2.0 fF/um^2
     - about 400 um^2 each, 2,800 um^2 a byte, not counted in section 11
     - hand

The model figures of the table come from ``python3 -m model.compensation``
in a checkout of commit dcae305, a study script that recomputes the channel
for each candidate and that the slice no longer carries. In the
lane benches the capacitors are ``Crx_c01`` and ``Crx_c12`` of both lane
top files. The model's channel carries the same capacitors on the DQ
bus (``rx_coupling`` in ``model/channel.py``, ``RX_COUPLING_FARAD`` in
``model/characterise.py``), so every characterisation and every training on
the model includes them. The value was chosen on the model at ss_cold and
tt among RX pad capacitors of 300 fF to 1 pF. A second candidate, a
capacitor from each neighbour's CTLE output into the bit's own CTLE
reference node, left less than 0.58 UI of model width with both neighbours
switching and was not kept. 800 fF leaves about 0.1 UI of model width above
0.6 UI at both corners, which is the model's excess over the transistor
lane at ss_cold without compensation, and costs about 22 mV of eye height
at the best phase. The capacitors delay the pad crossing, and
the training takes it up with deskew codes 8 to 15 higher (the note on lane
crosstalk and the CTLE's gain above 4 GHz, section 9).

In the write direction the slice transmits, and the same capacitors sit at
its transmitting pads, at the near end of the bus, while the memory's
receiving pads carry none. That direction was not evaluated, on the model
or on transistors.

5.2 Noise and jitter
--------------------

The model's timing margin is the nearer wall of the bathtub, from the
trained sampling instant, at an estimated bit error rate of 1e-12. The
bathtub holds three terms between strobe and data, which the table lists.

.. list-table:: Noise and jitter of the timing margin
   :header-rows: 1

   * - Term
     - Value
     - Distribution
   * - Slicer noise
     - 1.0 mV rms
     - Gaussian
   * - Random jitter
     - 1.0 ps rms
     - Gaussian
   * - Supply noise on the clock path
     - 10 mV peak
     - dual Dirac at plus and minus the bit's clock path sensitivity times
       10 mV, half weight each

The strobe receiver, the strobe tree and the deskew line are CMOS delay
that the data path does not share, so supply noise moves the slicer clocks
against the data. After its first training the model bench runs the strobe
path and one deskew line for each distinct trained code at the corner's
supply less and plus 10 mV, on schematic transistors, and takes each bit's
sensitivity from the larger of its two edges. A positive figure means that
the clock comes later at the lower supply. The table gives the sensitivities
of the CI run and the smallest timing margin of the eight pins with and
without the supply term.

.. list-table:: Clock path supply sensitivity, model bench
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Source
   * - Lane's bit (pin 3), wire 1 / 2 (ps per 10 mV)
     - 5.66 / 5.50
     - 5.52 / 8.07
     - 7.00 / 6.88
     - 5.12 / 5.13
     - 4.53 / 4.46
     - transistors
   * - Range over the eight pins, wire 1 (ps per 10 mV)
     - 5.27 to 5.81
     - 5.27 to 5.73
     - 6.58 to 7.20
     - 4.83 to 5.22
     - 4.25 to 4.61
     - transistors
   * - Strobe path alone, pads to tree, wire 1 (ps per 10 mV)
     - 0.36
     - 0.46
     - 0.42
     - 0.26
     - 0.28
     - transistors
   * - Smallest timing margin without / with the supply term, wire 1 (UI)
     - 0.379 / 0.333
     - 0.362 / 0.318
     - 0.363 / 0.306
     - 0.388 / 0.347
     - 0.397 / 0.361
     - model

The supply term takes 0.036 to 0.056 UI from the smallest margin. The
deskew line carries most of the sensitivity, which grows with the trained
code at each corner. The drift bench of section 8 takes its own
sensitivity from the parameter files of its four conditions.

5.3 Neighbours quiet
--------------------

The table below gives the eye and the timing margin at every corner with
the neighbours quiet, with the estimated wire loads (``wire`` = 1) and with
every wire load doubled (``wire`` = 2). The model figures are the smallest
of the eight pins, from the ``model`` bench of the CI run. At each wire
setting the blocks were characterised from schematic transistors, the RTL
was trained on the model in Icarus, and the margins were taken at the
trained codes with each pin's static skew, its drawn slicer, CTLE and
duty-cycle offsets and the noise and jitter of section 5.2. The transistor
figures come from the ``lane`` bench of the CI run, one pin and 140 bits
compared at ``wire`` = 1, with no bit error at any corner. The eye centre is
the middle of the transistor eye's width at the decision level, less the
trained sampling instant. No transistor lane was run at ``wire`` = 2.

.. list-table:: Margins with the neighbours quiet, wire 1 and 2
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Source
   * - Eye height, wire 1 / 2 (mV)
     - 139.5 / 139.3
     - 134.1 / 134.2
     - 134.5 / 136.1
     - 137.3 / 136.3
     - 125.5 / 125.8
     - model
   * - Timing margin at 1e-12, wire 1 / 2 (UI)
     - 0.333 / 0.342
     - 0.318 / 0.295
     - 0.306 / 0.319
     - 0.347 / 0.356
     - 0.361 / 0.338
     - model
   * - Trained deskew code of the lane's bit, wire 1 / 2
     - 92 / 76
     - 38 / 72
     - 57 / 42
     - 179 / 167
     - 143 / 126
     - model with logic
   * - Eye over 0.5 UI about the trained instant, wire 1 (mV)
     - 109.1
     - 104.7
     - 103.9
     - 106.1
     - 95.1
     - transistors
   * - Eye height at the best phase, wire 1 (mV)
     - 158.4
     - 156.3
     - 158.1
     - 156.4
     - 145.0
     - transistors
   * - Eye width at the decision level, wire 1 (UI)
     - 0.922
     - 0.875
     - 0.852
     - 0.922
     - 0.945
     - transistors
   * - Eye centre after the trained instant, wire 1 (ps)
     - 0.00
     - +3.91
     - +3.42
     - 0.00
     - -1.46
     - transistors
   * - Model less transistors, eye height / width, wire 1 (%)
     - -6.29 / +1.69
     - -6.90 / +3.57
     - -10.03 / +1.83
     - -7.03 / +3.39
     - -7.52 / +0.83
     - model and transistors

Every figure meets its specification row: the eye over 0.5 UI at the slow
corners against 70 mV, the model's timing margin at both wire settings
against 0.2 UI, its eye height at ``wire`` = 2 against 70 mV, and the
model's agreement with the transistor lane against 20 % either way. The eye
over 0.5 UI also meets the design target of 70 mV at the fast corners. The
eye centre at ss_cold lies 3.42 ps after the trained instant, against the
architecture's design target of 2 ps. In the same run the model placed its
own centre 1.46 ps after the instant, so 1.96 ps lies between the
transistor eye and the model at the same codes, which the logic cannot see
because it trains on the model (the note on the trained instant against the
eye centre, section 4).

Doubling every wire load moves the model's eye height by -1.0 to +1.6 mV
and its timing margin by -0.023 to +0.013 UI. The largest
losses are at ss_hot, from 0.318 to 0.295 UI, where the training put the
lane's bit 34 codes later on the line and every pin's supply sensitivity
rose to 7.7 to 8.2 ps per 10 mV, and at ff_hot, from 0.361 to 0.338 UI. The
trained deskew code of the lane's bit changes by 12 to 34 codes between the
two settings, so each pair of figures is taken at its own trained instant.

The eye below was drawn by ``make lane`` at tt on commit 8283970, a run of
the lane bench outside CI on schematic transistors (5.61 CPU minutes in the
lane, 7.32 in the bench). It trained the same codes and printed the same
figures as the ``lane`` bench of the CI run at tt.

.. figure:: plots/eye_tt.png
   :alt: Eye at the slicer input at tt, neighbours quiet

   Eye at the slicer input at tt with the neighbours quiet, transistor lane,
   folded on the trained sampling instants, with the window of 0.5 UI about
   the instant shaded. Drawn by ``make lane`` on commit 8283970.

5.4 Both neighbours switching
-----------------------------

With both neighbours switching, each pin's neighbours send its own PRBS7
advanced by 42 bits on the pin below and by 85 bits on the pin above. These
are the streams of the ``xtalk`` bench, which runs the lane bench's
transistor lane at the trained codes with both neighbours driven by their
own serialisers and drivers. The model bench takes the margins of all eight
pins with the same streams and the same noise, jitter and supply term as in
section 5.3. The eye width is taken about the trained instant, at the
decision level, folded on the compared bits. The table gives the figures of
the CI run.

.. list-table:: Margins with both neighbours switching
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Source
   * - Eye height, wire 1 / 2 (mV)
     - 132.5 / 132.7
     - 126.1 / 125.8
     - 129.0 / 130.8
     - 125.5 / 124.0
     - 116.4 / 114.4
     - model
   * - Timing margin at 1e-12, wire 1 / 2 (UI)
     - 0.203 / 0.215
     - 0.227 / 0.193
     - 0.208 / 0.221
     - 0.162 / 0.176
     - 0.190 / 0.161
     - model
   * - Eye width about the trained instant, wire 1 (UI)
     - 0.696
     -
     - 0.649
     -
     -
     - transistors
   * - Eye width about the trained instant, wire 1 (UI)
     - 0.706
     -
     - 0.683
     -
     -
     - model
   * - Model width against transistors (%)
     - 1.47
     -
     - 5.19
     -
     -
     - model and transistors
   * - Eye over 0.5 UI about the trained instant, wire 1 (mV)
     - 47.1
     -
     - 59.7
     -
     -
     - transistors

The transistor lane made no bit error in 140 bits at either corner, and its
eye width meets the specification's stretch figure of 0.6 UI at both. The
model reads 1.5 % wider at tt and 5.2 % wider at ss_cold. The transistor
lane with both neighbours switching runs at tt and ss_cold only, so the
fast corners have no transistor figure.

The eye below was drawn by ``python3 benches/lane.py --bench xtalk --corner
ss_cold --plot doc/plots/eye_xtalk_ss_cold.png`` on commit 8283970, a run of
the crosstalk bench outside CI on schematic transistors (6.14 CPU minutes
in the lane, 8.56 in the bench). It trained the same codes and printed the
same figures as the ``xtalk`` bench of the CI run at ss_cold. The width
written in the plot, 0.64 UI, is taken about the best phase, and the
bench's 0.649 UI about the trained instant.

.. figure:: plots/eye_xtalk_ss_cold.png
   :alt: Eye at the slicer input at ss_cold, both neighbours switching

   Eye at the slicer input at ss_cold with both neighbours switching,
   transistor lane, folded on the trained sampling instants, with the
   window of 0.5 UI about the instant shaded. Drawn by the crosstalk bench
   on commit 8283970.

With both neighbours switching, the model's timing margin is 0.09 to 0.19
UI smaller than with them quiet. It lies below 0.2 UI at ff_cold and
ff_hot at both wire settings and at ss_hot with every wire load doubled,
and is 0.161 UI at the least (ff_hot, wire 2). The specification's timing
margin rows of 0.2 UI judge the margin with the neighbours quiet, and no
row judges it with the neighbours switching, so these figures are given
here and are not signed off.

5.5 Bathtub
-----------

The bathtub below is the model's at tt at the codes of the training of
section 9, for the lane's bit (pin 3) and for pin 1, which has the smallest
timing margin of the eight. Each curve is the error rate estimated from 260
bits a pin with the slicer noise, the random jitter and the supply term of
section 5.2, the noise and jitter taken as Gaussian tails, so it is an
extrapolation and not a count of errors. The supply term of each pin is
the sensitivity that the ``model`` bench measured at tt in the CI run,
5.66 ps per 10 mV for pin 3 and 5.80 for pin 1. The walls at 1e-12 give
0.372 UI for the lane's bit and 0.333 UI for pin 1, the figures of the
``model`` bench at tt with the neighbours quiet, which trained to the same
codes, and the other six pins agree with that bench within 0.0001 UI. In
that bench pin 7 has the smallest eye height of the eight (the 139.5 mV of
section 5.3). ``make plots`` passes the sensitivities to
``benches/plots.py`` from ``SUPPLY_PS_PER_10MV_tt`` in the Makefile. At
another corner the bathtub has no supply term unless they are given, and
its title says which it carries.

.. figure:: plots/bathtub_tt.png
   :alt: Bathtub of the lane's bit and of pin 1 at tt

   Bathtub at tt, generated by ``make plots`` from the model at the codes
   of the RTL trained on the model, with the supply sensitivities of the
   ``model`` bench of the CI run.

6. Deskew line
==============

The ``deskew`` bench of the CI run measured every one of the 256 codes on
both clock edges and both outputs, with both slicers as the load, on
schematic transistors. The steps and the range are the worst over the four
output edges.

.. list-table:: Deskew line at wire 1 and 2
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Specification
   * - Largest step, wire 1 / 2 (ps)
     - 2.23 / 2.42
     - 3.63 / 3.74
     - 3.25 / 3.28
     - 1.47 / 1.86
     - 1.52 / 1.92
     - at most 4
   * - Smallest step, wire 1 / 2 (ps)
     - 1.25 / 1.17
     - 1.48 / 1.95
     - 1.65 / 1.68
     - 0.62 / 0.61
     - 0.86 / 0.82
     - at least 0
   * - Range, wire 1 / 2 (ps)
     - 445.2 / 431.2
     - 712.2 / 691.1
     - 635.9 / 617.6
     - 273.5 / 264.0
     - 311.0 / 300.1
     - at least 62
   * - Delay at code 0, wire 1 / 2 (ps)
     - 143.0 / 168.6
     - 190.5 / 227.7
     - 164.8 / 198.0
     - 111.2 / 128.7
     - 128.5 / 148.3
     -

No output edge was lost or added in the sweep, in the single steps across
the carry into bit 7, or in the code jumps under the running clock. The
jumps shortened a clock phase at the outputs to 12.4 ps at the least (ss_hot,
wire 1), which is why the logic moves a code by one step a word clock while
the strobe runs.

7. Mismatch
===========

The ``slicer`` bench of the CI run drew a threshold offset of 25 mV/sqrt(nfin)
sigma on every transistor of the slicer, the CTLE and the strobe receiver,
from 64 fixed seeds, on schematic transistors.

.. list-table:: Mismatch spreads, 64 samples
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Specification
   * - Slicer offset sigma, wire 1 / 2 (mV)
     - 4.34 / 4.15
     - 5.18 / 4.98
     - 4.06 / 3.97
     - 3.79 / 3.71
     - 4.52 / 4.41
     - at most 6
   * - CTLE offset sigma (mV)
     - 2.17
     - 2.16
     - 2.17
     - 2.17
     - 2.16
     -
   * - Strobe duty-cycle error sigma (ps)
     - 1.25
     - 1.40
     - 1.27
     - 1.20
     - 1.31
     -

The model draws each pin's offsets and the strobe's duty-cycle error from
these spreads (``make mismatch`` writes them to the model's parameters), so
the margins of section 5 include them.

8. Drift after training
=======================

The clock path (strobe receiver and deskew line) is CMOS delay that the data
path does not share, so the sampling instant moves when the supply or the
temperature changes after training. The ``drift`` bench of the CI run
characterised the four supply and temperature extremes of the process from
schematic transistors, trained on the model at ss_cold and at ff_hot, and
held the codes at the other extremes of the same process. The table gives
its figures.

.. list-table:: Drift of the lane's bit, model with logic
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
   * - Drift of the clock path (ps per 10 mV)
     - -5.7
     - -5.4
   * - Drift of the clock path (ps per 10 C)
     - +2.8
     - +2.5
   * - Supply change at which the slice must retrain (mV)
     - +25
     - -33
   * - Temperature change at which the slice must retrain (C)
     - +71
     - -79
   * - Smallest timing margin with held codes (UI)
     - 0.000
     - 0.030
   * - Smallest timing margin after tracking (UI)
     - 0.324
     - 0.318
   * - Tracking passes, largest
     - 2
     - 2
   * - Tracking runs that moved the alignment, FIFO offset or latency
     - 0
     - 0

A negative drift means that the clock comes earlier at the higher supply.
The retraining points are the smallest changes, in the direction that the
operating range allows, at which the smallest margin of the eight pins
falls to 0.2 UI. Every margin of the drift bench holds the supply term of
section 5.2, with each pin's sensitivity taken as the secant between the
parameter files of 0.665 V and 0.735 V at the condition's temperature.
That secant lies below the local slope at the low supply, 5.7 against the
model bench's 7.0 ps per 10 mV for the lane's bit at ss_cold. Without the
supply term and the compensation, the CI run of commit 8916444 put the
retraining points at 35 and 42 mV and at 95 and 101 C.

Tracking runs in passes of at most a quarter of the trained eye about each
edge until no edge lies at the end of its window, so a whole supply or
temperature step is followed in two passes in the CI run. ``make drift``
covers ss, tt and ff from every extreme (36 pairs). In its run on commit
9eaa8c8, before the compensation and the supply term, tracking recovered 28
of them with at least 0.291 UI of margin, and the other 8, mostly steps of
supply and temperature in opposite senses, ended in an error code that asks
for retraining. The design note on the drift after training records every
pair. ``make drift`` was not run again with the compensation and the supply
term.

9. Training
===========

``make plots`` trains the RTL once on the model at tt in Icarus, with seed
1, which draws the slice of the ``model`` bench's first training, and
records the step of ``train`` and the codes applied to the model at every
word clock. Its run on commit 8283970 with the committed parameter files
took 5,917 word clocks from the START command and set driver codes 33 and
32, Vref 31 and deskew codes 95, 96, 95, 92, 87, 85, 83 and 92, the codes of
the first training of the ``model`` bench at tt in the CI run. The table
gives the steps in the order they ran.

.. list-table:: Steps of one training at tt, model with logic
   :header-rows: 1

   * - Step
     - Word clocks
     - Deskew code of the lane's bit
     - Vref code
   * - START register write
     - 1
     - 0
     - 32
   * - INIT, ZQ
     - 540
     - 0
     - 32
   * - TERM, PREAMBLE
     - 124
     - 0
     - 32
   * - COARSE
     - 194
     - 0 to 131, ends at 91
     - 32
   * - RECENTRE, ALIGN
     - 63
     - 91
     - 32
   * - FINE
     - 1889
     - 0 to 127, ends at 91
     - 32
   * - RECENTRE, ALIGN
     - 63
     - 91
     - 32
   * - VREF
     - 1850
     - 91
     - 20 to 43, ends at 31
   * - FINE_AGAIN
     - 1103
     - 59 to 124, ends at 92
     - 31
   * - FIFO, DONE
     - 90
     - 92
     - 31

.. figure:: plots/training_tt.png
   :alt: Training step, deskew code of the lane's bit and Vref code at tt

   Training at tt, generated by ``make plots`` on commit 8283970 from the
   RTL trained on the model.

At every corner the ``model`` bench of the CI run trains the RTL once and
retrains it eight times, each time from other start codes, preamble phase,
noise seed and strobe-path shift. After each training it checks the link
with the slice's PRBS checker and with mission words on ``rx_data``. The
trainings took 5,165 to 7,179 word clocks. The table gives the figures over
the nine trainings, from the model with the logic in Icarus, and the driver
at the first training's codes, from schematic transistors.

.. list-table:: Latency and link after training, model with logic
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Specification
   * - Latency from the RX pad to ``rx_data``, largest (ns)
     - 3.309
     - 3.304
     - 3.304
     - 3.316
     - 3.316
     - at most 4.0
   * - Latency from ``tx_data`` to ``rx_data`` (word clocks)
     - 5
     - 5
     - 5
     - 5
     - 5
     - the same at every corner
   * - Latency slips over the retrainings
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Smallest FIFO write-to-read margin (ps)
     - 976
     - 961
     - 965
     - 988
     - 981
     - at least 250
   * - PRBS errors in 147,456 bits, word mismatches
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     -
   * - Driver pull-up / pull-down at the trained codes (ohm, transistors)
     - 51.17 / 51.92
     - 52.12 / 52.44
     - 52.30 / 52.17
     - 52.42 / 53.64
     - 51.70 / 53.20
     - 46.8 to 57.2

10. Energy
==========

The lane bench measures the current of each supply group of the transistor
lane over the compared bits. The lane energy counts the DQ bit's own blocks
in full and one eighth of the Vref DAC and of the strobe path, which eight
bits share. The neighbours' drivers and terminations are supplied
separately and are not counted. The table gives the breakdown at tt in the
CI run, from schematic transistors.

.. list-table:: Energy breakdown at tt, transistors
   :header-rows: 1

   * - Supply group
     - Blocks
     - Power (mW)
     - Share
     - Energy (pJ/bit)
   * - DQ transmit
     - serialiser, driver
     - 1.166
     - 1
     - 0.146
   * - DQ termination
     - termination
     - 4.425
     - 1
     - 0.553
   * - DQ receive
     - CTLE, deskew line, slicers, demux
     - 1.094
     - 1
     - 0.137
   * - Vref
     - vref_dac
     - 0.021
     - 1/8
     - 0.000
   * - Strobe transmit
     - two serialisers, two drivers
     - 3.002
     - 1/8
     - 0.047
   * - Strobe termination
     - two terminations
     - 8.728
     - 1/8
     - 0.136
   * - Strobe receive
     - strobe_rx and strobe tree
     - 2.124
     - 1/8
     - 0.033
   * - Lane
     -
     -
     -
     - 1.052

The DQ line's transmit and termination groups together take 0.699 pJ/bit,
the architecture's DC figure of 0.70 pJ/bit, because the terminated line
draws about 8 mA whatever the data. The receive blocks take 0.137 pJ/bit
and the strobe's share 0.216 pJ/bit. At the other corners the lane energy
is 0.838 (ss_hot), 0.823 (ss_cold), 1.349 (ff_cold) and 1.376 pJ/bit
(ff_hot), against the specification's 2.5 pJ/bit at typical. The
compensation capacitors draw no standing current, and the lane energy is
within 0.005 pJ/bit of the CI run of commit 8916444 at every corner.

.. include:: area.rst

12. Logic implementation
========================

The logic (``dq_slice``) is taken through the kit's stock OpenROAD flow by
the ``flow`` bench of the sign-off (``make flow`` outside it), which
synthesises at the slow corner, repairs at the slow and fast corners with
a 5 % derate, and states the serialiser hand-off as output delays of
``tx_nibble`` against ``clk2``. ``make synth`` maps the logic to 10,977
generic cells in the CI run. The table gives the figures of the ``flow``
bench of the CI run, from the kit's standard cells.

.. list-table:: Logic in the flow, CI run of 1b8a397
   :header-rows: 1

   * - Figure
     - Value
   * - Standard cells after the flow's synthesis
     - 12,808
   * - Cells of the routed netlist
     - 15,989
   * - Core area at 45 % utilisation (um^2)
     - 4,115.4
   * - Route violations
     - 0
   * - Worst setup / hold slack, slow corner (ps)
     - +15.01 / +51.49
   * - Worst setup / hold slack, fast corner (ps)
     - +115.74 / +20.30
   * - Wall time and CPU time, eight threads (min)
     - 17.2 and 67.3

The bench takes a thread for every core, up to eight, and ran beside the
other benches of the CI run for part of its time. It costs more than the
architecture's 60 CPU minutes, most of it in detailed routing (79 % in run B
of the note on the cost of the flow bench). ``make flow-tree`` stops after
the clock tree and its repair and times that block at both corners, and it
is the command of the planted layout fault. In the CI run the unpatched
slice kept +15.57 ps of setup slack at the slow corner there, in 12.67 CPU
minutes. In the CI run of 8283970 it missed setup by 8.79 ps on the path
from the transmit toggle into clk2, because the kit's flop with
asynchronous reset has one drive strength. A copy of the toggle without
reset now starts that path (note on the transmit toggle's timing).

.. figure:: plots/flow_layout.png
   :alt: Routed logic of the slice

   The routed block, drawn by ``make flow`` on commit 50bce10, whose logic
   the CI run carries (kit's standard cells).

13. Benches and CPU time
========================

The table gives the CPU minutes of every bench of the sign-off at each
corner in the CI run, where 36 bench runs shared eight cores, as each bench
printed them (``bench_cpu_minutes``, and ``cpu_s`` of the logic bench). The
lane, model and crosstalk benches of a corner share one characterisation,
which the lane bench made and counts in this run. The model bench runs again
at every corner with every wire load doubled, where it characterises its own
loads and trains once.

.. list-table:: CPU minutes a corner in the CI run of 1b8a397
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Characterisation, wire 1 / 2
     - 1.36 / 1.26
     - 1.31 / 1.46
     - 1.59 / 2.02
     - 2.04 / 2.58
     - 1.61 / 2.08
   * - ``model``, wire 1 / 2
     - 4.31 / 2.50
     - 2.10 / 2.87
     - 2.80 / 3.11
     - 3.51 / 4.52
     - 2.96 / 3.71
   * - of which the supply sensitivity, wire 1 / 2
     - 1.21 / 0.95
     - 0.62 / 1.12
     - 1.28 / 0.81
     - 1.65 / 1.64
     - 1.19 / 1.35
   * - ``lane``
     - 4.74
     - 6.37
     - 6.71
     - 8.90
     - 6.79
   * - of which the transistor lane
     - 4.57
     - 4.91
     - 4.92
     - 6.64
     - 4.95
   * - ``xtalk``
     - 6.67
     -
     - 7.35
     -
     -
   * - ``deskew``, wire 1 / 2
     - 9.69 / 9.21
     - 10.13 / 9.48
     - 10.30 / 9.39
     - 9.57 / 9.11
     - 9.10 / 8.90
   * - ``slicer``
     - 3.88
     - 4.49
     - 4.60
     - 5.64
     - 4.46
   * - ``drift``
     -
     -
     - 7.77
     -
     - 8.93
   * - ``logic`` (no corner)
     - 5.44
     -
     -
     -
     -
   * - ``flow`` (no corner)
     - 67.27
     -
     -
     -
     -

The whole ``.ci/run`` took 55.5 minutes of wall time on eight cores. The
sign-off's specification check, which runs every bench, took 41.5 minutes,
and the bench runs took 287 CPU minutes by their own counts. The
supply sensitivity adds 0.6 to 1.7 CPU minutes to each model bench run. The
planted faults took 13.6 minutes side by side. Each fault reruns its row or
its own command in a patched copy of the slice, and the two with commands
of their own run them on a clean copy first. The zq_replica reference slip
read the pull-up at 43.76 to 60.92 ohm against 46.8 to 57.2 ohm
(51.17 ohm at tt, where the slip has no effect), the serialiser capture
slip missed the serialiser block bench at ss_cold with 13 bit errors, the
FIFO offset slip failed 25 of the logic bench's 29 cases, and with the
hand-off window slip the block with its clock tree missed setup by
228.31 ps at the slow corner and 102.46 ps at the fast one, where the clean
copy kept +15.57 and +117.15 ps (kit's standard cells).

The CI run of commit 8283970 took 74.4 minutes, and its bench runs 371 CPU
minutes for the same figures. The cause of that difference was not
measured.
