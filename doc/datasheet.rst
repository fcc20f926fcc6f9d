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
bit's deskew code on command.

The analog blocks are not drawn. In place of a layout, the deskew line and
the slicers are run again with every wire load doubled (``wire`` = 2), and
the model is characterised and trained again at ``wire`` = 2. The logic's
OpenROAD flow runs as the ``flow`` bench of the sign-off, which routed the
block with no route violations in the CI run (section 12). Every figure
below names its run and says whether it came from schematic transistors or
from the bit-by-bit model. "CI run" means the ``.ci/run`` of commit 8916444
in a fresh clone, which ended SIGNOFF PASS with all 26 specification items
met and the four planted faults caught. Against the earlier CI run of
commit fca496c, the transistor lane's figures quoted here moved only at
ff_hot, and the slicer and crosstalk figures did not move.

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
     - PRBS bits checked, 32 bits, low byte first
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

The table below gives the eye and the timing margin at every corner with
the estimated wire loads (``wire`` = 1) and with every wire load doubled
(``wire`` = 2). The model figures are the smallest of the eight pins, from
the ``model`` bench of the CI run. At each wire setting the blocks were
characterised from schematic transistors, the RTL was trained on the model
in Icarus, and the margins were taken at the trained codes with each pin's
static skew and its drawn slicer, CTLE and duty-cycle offsets. The timing
margin is the model's at an estimated bit error rate of 1e-12 and assumes
1.0 mV rms of slicer noise and 1.0 ps rms of jitter between strobe and
data, with quiet neighbours. The transistor figures come from the ``lane``
bench of the CI run, one pin and 140 bits at ``wire`` = 1. No transistor
lane was run at ``wire`` = 2.

.. list-table:: Margins at wire 1 and 2
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Source
   * - Eye height, wire 1 / 2 (mV)
     - 163.1 / 163.6
     - 159.1 / 161.0
     - 160.8 / 155.3
     - 152.2 / 152.4
     - 140.6 / 142.0
     - model
   * - Timing margin at 1e-12, wire 1 / 2 (UI)
     - 0.353 / 0.343
     - 0.346 / 0.325
     - 0.346 / 0.339
     - 0.370 / 0.372
     - 0.359 / 0.363
     - model
   * - Trained deskew code of the lane's bit, wire 1 / 2
     - 79 / 64
     - 28 / 61
     - 47 / 83
     - 164 / 151
     - 128 / 111
     - model with logic
   * - Eye over 0.5 UI about the trained instant, wire 1 (mV)
     - 96.3
     - 88.3
     - 98.3
     - 72.3
     - 64.5
     - transistors
   * - Eye width at the decision level, wire 1 (UI)
     - 0.898
     - 0.844
     - 0.883
     - 0.898
     - 0.930
     - transistors

Doubling every wire load moves the model's eye height by -5.5 to +1.9 mV and
its timing margin by -0.021 to +0.004 UI. The largest loss is at ss_hot,
where the margin falls from 0.346 to 0.325 UI. The trained deskew code of
the lane's bit changes by 13 to 36 codes between the two settings, so each
pair of figures is taken at its own trained instant. Every model figure
stays above the specification's 70 mV and 0.2 UI at both settings.

With both neighbours switching on their own PRBS7 streams (``xtalk`` bench
of the CI run, transistors, 140 bits, no bit error), the eye width about the
trained instant is 0.361 UI at tt and 0.329 UI at ss_cold, against about 0.9
UI with quiet neighbours, and misses the specification's stretch figure of
0.6 UI.

The bathtub below is the model's at tt at the codes of the first training,
for the lane's bit (pin 3) and for pin 0, which has the smallest timing
margin of the eight. Each curve is the error rate estimated from 260 bits a
pin, with the slicer noise and the jitter above taken as Gaussian tails, so
it is an extrapolation and not a count of errors. Its walls at 1e-12 give
0.377 UI for the lane's bit and the table's 0.353 UI for pin 0, the same
figures as the ``model`` bench of the CI run, which trained to the same
codes at tt. In that bench pin 7 has the smallest eye height of the eight
(the table's 163.1 mV) and a timing margin of 0.355 UI.

.. figure:: plots/bathtub_tt.png
   :alt: Bathtub of the lane's bit and of pin 0 at tt

   Bathtub at tt, generated by ``make plots`` from the model at the codes
   of the RTL trained on the model.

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
trained on the model at ss_cold and at ff_hot and held the codes at the
other extremes of the same process.

.. list-table:: Drift of the lane's bit, model with logic
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
   * - Drift of the clock path (ps per 10 mV)
     - -5.2
     - -5.1
   * - Drift of the clock path (ps per 10 C)
     - +2.6
     - +2.4
   * - Supply change at which the slice must retrain (mV)
     - 35
     - 42
   * - Temperature change at which the slice must retrain (C)
     - 95
     - 101
   * - Smallest timing margin with held codes (UI)
     - 0.000
     - 0.019
   * - Smallest timing margin after tracking (UI)
     - 0.325
     - 0.357
   * - Tracking runs that moved the alignment, FIFO offset or latency
     - 0
     - 0

Tracking runs in passes of at most a quarter of the trained eye about each
edge until no edge lies at the end of its window, so a whole supply or
temperature step is followed in two or three passes. ``make drift`` covers
ss, tt and ff from every extreme (36 pairs): tracking recovered 28 of them
with at least 0.291 UI of margin, and the other 8, mostly steps of supply
and temperature in opposite senses, ended in an error code that asks for
retraining. The design note on the drift after training records every
pair.

9. Training
===========

``make plots`` trains the RTL once on the model at tt in Icarus, with seed
1, which draws the slice of the ``model`` bench's first training, and
records the step of ``train`` and the codes applied to the model at every
word clock. The training took 5390 word clocks from the START command on
commit 73d46b8 and set driver codes 33 and 32, Vref 32 and deskew codes 81,
83, 83, 79, 74, 72, 70 and 79, the lane's bit at the code of the ``model``
bench. The table gives the steps in the order they ran.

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
     - 0 to 131, ends at 90
     - 32
   * - RECENTRE, ALIGN
     - 63
     - 90
     - 32
   * - FINE
     - 1837
     - 0 to 117, ends at 79
     - 32
   * - RECENTRE, ALIGN
     - 63
     - 79
     - 32
   * - VREF
     - 1356
     - 79
     - 25 to 39, ends at 32
   * - FINE_AGAIN
     - 1122
     - 47 to 112, ends at 79
     - 32
   * - FIFO, DONE
     - 90
     - 79
     - 32

.. figure:: plots/training_tt.png
   :alt: Training step, deskew code of the lane's bit and Vref code at tt

   Training at tt, generated by ``make plots`` from the RTL trained on the
   model.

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
     - 1.165
     - 1
     - 0.146
   * - DQ termination
     - termination
     - 4.425
     - 1
     - 0.553
   * - DQ receive
     - CTLE, deskew line, slicers, demux
     - 1.077
     - 1
     - 0.135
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
     - 2.123
     - 1/8
     - 0.033
   * - Lane
     -
     -
     -
     - 1.050

The DQ line's transmit and termination groups together take 0.699 pJ/bit,
the architecture's DC figure of 0.70 pJ/bit, because the terminated line
draws about 8 mA whatever the data. The receive blocks take 0.135 pJ/bit
and the strobe's share 0.216 pJ/bit. At the other corners the lane energy
is 0.836 (ss_hot), 0.820 (ss_cold), 1.348 (ff_cold) and 1.372 pJ/bit
(ff_hot), against the specification's 2.5 pJ/bit at typical.

.. include:: area.rst

12. Logic implementation
========================

The logic (``dq_slice``) is taken through the kit's stock OpenROAD flow by
the ``flow`` bench of the sign-off (``make flow`` outside it), which
synthesises at the slow corner, repairs at the slow and fast corners with
a 5 % derate, and states the serialiser hand-off as output delays of
``tx_nibble`` against ``clk2``. ``make synth`` maps the logic to 10,987
generic cells. The table gives the figures of one whole run of the flow
settings of commit a875a68 (run B of the note on the cost of the flow
bench), outside CI on a shared machine, from the kit's standard cells.

.. list-table:: Logic in the flow, run B of commit a875a68's settings
   :header-rows: 1

   * - Figure
     - Value
   * - Standard cells after the flow's synthesis
     - 12,713
   * - Cells of the routed netlist
     - 16,084
   * - Core area at 45 % utilisation (um^2)
     - 4,115.4
   * - Route violations
     - 0
   * - Worst setup / hold slack, slow corner (ps)
     - +12.87 / +46.53
   * - Worst setup / hold slack, fast corner (ps)
     - +114.33 / +20.15
   * - Wall time and CPU time, four threads (min)
     - 31.9 and 79.2

The ``flow`` bench of the CI run of commit 8916444 gave the same
figures in 86.0 CPU minutes and 31.8 minutes of wall time, and a run with
eight threads alone on the machine gave them in 82.3 CPU minutes and 18.8
minutes of wall time. The bench now takes a thread for every core, up to
eight. Both runs cost
more than the architecture's 60 CPU minutes, 79 % of it in detailed
routing. ``make flow-tree`` stops after the clock tree and its
repair and times that block at both corners in about 6 CPU minutes
(+12.66 ps of setup slack at the slow corner), and it is the command of
the planted layout fault.

.. figure:: plots/flow_layout.png
   :alt: Routed logic of the slice

   The routed block, drawn by ``make flow`` from a run of commit 73d46b8,
   before the last change of the eye search and the flow's global-routing
   setting of the run above.

13. Benches and CPU time
========================

The table gives the CPU minutes of every bench of the sign-off at each
corner in the CI run of commit 8916444, where 49 bench runs shared eight
cores. The lane, model and crosstalk benches of a corner share one
characterisation, which the bench that reached the corner first made and
counts. The model bench runs again at every corner with every wire load
doubled, where it characterises its own loads and trains once.

.. list-table:: CPU minutes a corner in the CI run of 8916444
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Characterisation, wire 1 / 2
     - 1.73 / 1.90
     - 1.65 / 1.82
     - 2.01 / 2.24
     - 2.51 / 2.90
     - 2.02 / 2.31
   * - ``model``, wire 1 / 2
     - 1.70 / 2.15
     - 3.19 / 2.05
     - 1.57 / 2.48
     - 2.08 / 3.22
     - 1.97 / 2.60
   * - ``lane``
     - 8.31
     - 6.92
     - 9.28
     - 12.10
     - 9.22
   * - ``xtalk``
     - 8.70
     -
     - 9.53
     -
     -
   * - ``deskew``, wire 1 / 2
     - 11.03 / 10.94
     - 11.57 / 11.77
     - 11.54 / 11.77
     - 10.79 / 11.23
     - 10.54 / 11.12
   * - ``slicer``
     - 5.14
     - 5.32
     - 5.39
     - 6.45
     - 5.21
   * - ``drift``
     -
     -
     - 10.40
     -
     - 12.01
   * - ``logic`` (no corner)
     - 5.64
     -
     -
     -
     -
   * - ``flow`` (no corner)
     - 86.02
     -
     -
     -
     -

The whole ``.ci/run`` took 71.9 minutes of wall time on eight cores. The
bench runs took 59.6 minutes and 341 CPU minutes by their own counts, the
last 14 minutes with the flow bench alone, which the sign-off starts last.
The four planted faults took 11.8 minutes side by side and 43 CPU minutes.
Each fault reruns its row or its own test in a patched copy of the slice:
the zq_replica reference slip read the pull-up at 43.76 to 60.92 ohm
against 46.8 to 57.2 ohm (51.17 ohm at tt, where the slip has no effect),
the serialiser capture slip missed the serialiser block bench at ss_cold,
the FIFO offset slip failed 25 of the logic bench's 29 cases, and the
hand-off window slip left the block with its clock tree 233.23 ps short of
setup at the slow corner.
