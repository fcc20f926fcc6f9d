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

The slice is not drawn. In place of a layout, the deskew line and the
slicers are run again with every wire load doubled (``wire`` = 2), and the
model is characterised and trained again at ``wire`` = 2. Every figure below
names its run and says whether it came from schematic transistors or from
the bit-by-bit model. "CI run" means the ``.ci/run`` of commit d6eb052 in a
fresh clone, which ended SIGNOFF OPEN.

2. Operating conditions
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

3. Eye and timing margins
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
     - 163.1 / 165.5
     - 159.1 / 158.7
     - 160.8 / 155.3
     - 152.2 / 153.9
     - 140.1 / 142.0
     - model
   * - Timing margin at 1e-12, wire 1 / 2 (UI)
     - 0.355 / 0.347
     - 0.346 / 0.319
     - 0.346 / 0.343
     - 0.373 / 0.377
     - 0.346 / 0.363
     - model
   * - Trained deskew code of the lane's bit, wire 1 / 2
     - 79 / 63
     - 28 / 61
     - 47 / 83
     - 164 / 152
     - 129 / 111
     - model with logic
   * - Eye over 0.5 UI about the trained instant, wire 1 (mV)
     - 96.3
     - 88.3
     - 98.3
     - 72.3
     - 60.8
     - transistors
   * - Eye width at the decision level, wire 1 (UI)
     - 0.898
     - 0.844
     - 0.883
     - 0.898
     - 0.898
     - transistors

Doubling every wire load moves the model's eye height by -5.5 to +2.4 mV and
its timing margin by -0.027 to +0.017 UI. The largest loss is at ss_hot,
where the margin falls from 0.346 to 0.319 UI. The trained deskew code of
the lane's bit changes by 12 to 36 codes between the two settings, so each
pair of figures is taken at its own trained instant. Every figure stays
above the specification's 70 mV and 0.2 UI.

With both neighbours switching on their own PRBS7 streams (``xtalk`` bench
of the CI run, transistors, 140 bits, no bit error), the eye width about the
trained instant is 0.361 UI at tt and 0.329 UI at ss_cold, against about 0.9
UI with quiet neighbours, and misses the specification's stretch figure of
0.6 UI.

4. Deskew line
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
     - 2.21 / 2.43
     - 3.62 / 3.75
     - 3.22 / 3.29
     - 1.44 / 1.77
     - 1.56 / 1.86
     - at most 4
   * - Smallest step, wire 1 / 2 (ps)
     - 1.25 / 1.19
     - 1.49 / 1.95
     - 1.68 / 1.70
     - 0.58 / 0.69
     - 0.86 / 0.83
     - at least 0
   * - Range, wire 1 / 2 (ps)
     - 445.6 / 431.4
     - 712.5 / 691.3
     - 636.1 / 617.8
     - 273.9 / 264.3
     - 311.3 / 300.4
     - at least 62
   * - Delay at code 0, wire 1 / 2 (ps)
     - 142.6 / 168.3
     - 190.3 / 227.5
     - 164.5 / 197.7
     - 110.7 / 128.3
     - 128.0 / 147.9
     -

No output edge was lost or added in the sweep, in the single steps across
the carry into bit 7, or in the code jumps under the running clock. The
jumps shortened a clock phase at the outputs to 12.1 ps at the least (ss_hot,
wire 1), which is why the logic moves a code by one step a word clock while
the strobe runs.

5. Mismatch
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
the margins of section 3 include them.

6. Drift after training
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
     - 41
   * - Temperature change at which the slice must retrain (C)
     - 93
     - 101
   * - Smallest timing margin with held codes (UI)
     - 0.000
     - 0.019
   * - Smallest timing margin after tracking (UI)
     - 0.174
     - 0.245
   * - Tracking runs that moved the alignment, FIFO offset or latency
     - 0
     - 0

Tracking holds each code within a quarter UI of its trained value, and a
whole supply or temperature step moved the clock by 29 to 48 ps in
``make drift``, so a slice
that meets such a step must be trained again. ``make drift`` covers ss, tt
and ff from every extreme (36 pairs) and is recorded in the design note on
the drift after training.
