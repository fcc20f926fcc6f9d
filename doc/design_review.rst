=========================
Design review of the plan
=========================

The plan of the slice was reviewed against the specification before any
design work, and a second review of the plan added two cases (rows 1 to
11). The first transistor lane was reviewed after it landed (rows 12 to
15), and the plan for the logic, the model and the remaining benches
before they were built (rows 16 to 20). The table
below holds each finding with its failing case, its severity, the fix that
the design carries or the reason for none, and the test or run that covers
it. A covering test marked pending is built with the part that it guards,
and is listed in ``signoff/pending`` until then.

.. list-table:: Findings and their covering tests
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ss_cold, PRBS7, 5 dB line alone, stub 10 mm from the RX pad: eye of
       51 to 68 mV over 0.5 UI by hand estimate, against the 70 mV row.
     - fatal
     - Loss set pad to pad with the stub 5 mm from the RX pad and a stated
       roughness, a CTLE of about 5 dB peaking per bit, eye budget 85 mV.
     - ``tests/test_channel.py`` (fitted pulse response against an FFT of
       S21 within 2 % of the peak, 5.0 dB at 4 GHz) and row ``eye_slow`` of
       the transistor lane at ss_hot and ss_cold.
   * - 2
     - Five binary legs give 3.8 to 5.2 % steps at ff, and the pull-down
       inherits the replica error, reaching 45.4 ohm.
     - serious
     - Six binary legs, series resistor at least 80 % of each leg, chopped
       SAR rounded to half a code.
     - ``benches/blocks/driver_bench.py`` (resistance against every code at
       both output levels). Rows ``driver_pullup`` and ``driver_pulldown``
       pending until the model bench measures the trained driver.
   * - 3
     - 64 codes held to 3.5 ps at ss reach only 69 to 97 ps at ff_cold, so a
       bit 15 ps ahead of the strobe is sampled 0.2 UI off centre.
     - serious
     - 128 codes, step at most 3.5 ps at ss with wire 1 and 2, range at
       least 140 ps at ff_cold.
     - The ``deskew`` sign-off bench (``benches/deskew_line.py``) at every
       corner with wire 1 and 2, rows ``deskew_step``, ``deskew_range``,
       ``deskew_monotonic``, ``deskew_step_wire2`` and
       ``deskew_range_wire2``. Logic bench case ``train_ff_cold_first_eye``
       at ff_cold parameters.
   * - 4
     - Word alignment before the sampling point is trained locks on noise or
       one bit off, and deskew then moves the sample one UI.
     - fatal
     - Coarse per-bit eye search with a 1100 pattern comes first, then
       alignment, PRBS deskew, Vref, fine deskew and the FIFO offset.
     - Logic bench (``benches/logic/bench.py``) cases ``train_tt``,
       ``train_ss_cold`` and ``train_ff_cold``, which train the RTL on the
       model at each corner's parameters with skews of up to 20 ps, and
       rows ``prbs_errors`` and ``latency_retrain`` of the model and lane
       benches.
   * - 5
     - A deskew jump from code 63 to 20 under a running strobe leaves a runt
       phase in the slicers and a missed divider edge.
     - serious
     - Every code moves one step per word clock while DQS runs.
     - The ``deskew`` sign-off bench steps the code by one and in jumps
       under a running clock and counts the output edges at every corner
       (``benches/blocks/deskew_bench.py`` does the same for the block). The
       logic bench's cocotb monitor
       fails any training case in which a deskew code moves by more than one
       step in one word clock while DQS runs.
   * - 6
     - Eight retrainings of a deterministic model give identical results,
       so the latency check cannot fail.
     - serious
     - Each retraining differs in starting codes, preamble phase, noise and
       jitter seeds and strobe-path delay. The FIFO offset keeps 250 ps.
     - Logic bench case ``retrain`` (eight retrainings with different
       starting codes, preamble phase, seeds and strobe delay over 35 ps),
       the model bench's eight retrainings with rows ``latency_retrain`` and
       ``fifo_margin``. Goal ``latency_spread_cycles``. The planted fault
       ``fifo_read_offset`` sets every read offset one word off, and the
       logic bench's row ``logic_failures`` catches it.
   * - 7
     - With d0 retimed on ck270 and d3 on ck180 the gearbox may switch only
       in a 95 ps slot, while flip-flop clock-to-Q moves 80 to 90 ps.
     - serious
     - All four bits are captured on one phase and shifted inside the
       serialiser, which leaves a 400 ps window.
     - ``benches/blocks/serialiser_bench.py`` moves the data edge across the
       window, and the planted fault ``serialiser_capture_phase`` (d3 taken
       on ck180) fails that bench's 400 ps budget at ss_cold. The flow's
       SDC states the window as output delays of ``tx_nibble``. Rows
       ``flow_slack_slow`` and ``flow_slack_fast`` stay pending, because
       the flow is not yet run by CI.
   * - 8
     - A 64-fin strobe input pair gives 3 to 4.5 ps of duty-cycle error
       sigma at a 2 to 3 mV/ps crossing slope.
     - minor
     - strobe_rx input pair sized for 2 mV offset sigma, about 1.5 ps of
       duty-cycle error.
     - The ``slicer`` mismatch bench (``benches/mismatch.py``, 64 fixed
       seeds) prints the strobe receiver's duty-cycle error sigma at every
       corner. The model draws each slice's duty-cycle error and offsets
       from those sigmas, so the model bench's ``timing_margin`` row
       includes them.
   * - 9
     - The wire 2 rows, logic, flow and faults bring a whole run to about
       175 CPU minutes.
     - minor
     - A budget for every bench, and the crosstalk run as its own bench at
       tt and ss_cold.
     - The CI run time recorded in the datasheet, pending until every bench
       exists.
   * - 10
     - Pull-down calibration with RZQ still on the zq pin balances only when
       the pull-down conductance is zero, so the search ends at the lowest
       code and the driver reads about 104 ohm. A model that calibrates
       against its own table hides it.
     - fatal
     - zq_replica calibrates the pull-down against a second pull-up replica
       slice on an internal node, away from RZQ. The lane bench takes its
       driver codes from SAR runs of the transistor zq_replica.
     - ``benches/blocks/zq_replica_bench.py`` (SAR on transistor runs for
       both phases and both chop settings, then the driver at its output
       levels). The model takes every zq answer from transistor runs of
       zq_replica with RZQ attached, the RTL calibrates on them, and the
       model bench measures the transistor driver at the trained codes
       (rows ``driver_pullup`` and ``driver_pulldown``). Logic bench cases
       ``zq_rzq_open`` and ``zq_rzq_short`` hold the fail flag and error
       code.
   * - 11
     - Codes trained at 0.665 V and then run at 0.735 V move the sampling
       clock by about 20 ps through the strobe path and the deskew line,
       while the data passes only the CTLE.
     - serious
     - The drift run states the change at which the slice must retrain,
       and the tracking step re-centres within a quarter UI below it.
     - The ``drift`` bench at ss_cold and ff_hot (rows ``drift_latency`` and
       ``drift_tracked_margin``) and ``make drift`` at ss, tt and ff (note
       on the drift after training).
   * - 12
     - The deskew delay at code 64 moves by about 36 ps between 0.665 V
       and 0.735 V at ss_cold, a quarter of a UI that the data path does
       not share, and the first lane centred each bit near the middle of
       the line.
     - serious
     - Training centres each bit on the earliest eye whose two edges the
       line reaches, and a tracking step re-centres each bit within a
       quarter UI without touching the word alignment or the FIFO offset.
     - Logic bench cases ``train_ff_cold_first_eye`` (the earliest eye
       starts below code 0) and ``track`` (re-centring after the eighth
       retraining, latency unchanged), ``drift_track``,
       ``drift_beyond_window`` and ``drift_next_eye``. The drift run
       (``drift`` bench and ``make drift``) states the drift in ps per 10 mV
       and per 10 degrees and the change at which the slice must retrain.
   * - 13
     - The eye over 0.5 UI is smallest at ff_hot (57.9 mV), and each
       StrongARM kicks the 1.05 kohm CTLE outputs by 29 to 43 mV
       differential within 20 ps of every sampling edge at tt.
     - serious
     - A clocked dummy pair neutralises each slicer's kick, the slicer
       buffers its own clock, and the CTLE output falls to 375 ohm. The
       ff_hot eye was small because training centred on the middle of an
       eye that the weaker CTLE peaking at ff leaves asymmetric (note on
       the eye at the fast corner).
     - ``benches/blocks/ctle_load_bench.py`` (CTLE loaded by both clocked
       slicers, differential kick at either sampling instant at the five
       corners) and the lane bench's eye at the five corners (row
       ``eye_slow`` at the slow corners).
   * - 14
     - The transistor lane costs 4.9 CPU s a bit alone and 7.3 in CI, and
       CI took 35 minutes with the lane bench alone.
     - serious
     - KLU, probe-only saves and a 2 ps step ceiling (1.5 ps at ff_cold),
       serialiser, demux and vref_dac redrawn with fewer transistors, and
       training moved to the model, so the lane bench runs the lane once
       with no pilot run.
     - The lane bench prints its CPU s a simulated bit and every bench its
       CPU minutes, listed a corner in the README. The target of 3 CPU s a
       bit is a benchmark figure, listed in ``signoff/pending`` while it is
       missed.
   * - 15
     - The first lane bench paired the fifth input rise with the fifth
       output rise, and at ss_cold every deskew code read one strobe period
       short.
     - minor
     - The characterisation pairs edges by index from rest, as the deskew
       block bench does.
     - ``tests/test_model_characterise.py``
       (``test_pairing_from_rest_holds_a_delay_longer_than_a_period`` and
       the lost, extra and early edge cases).
   * - 16
     - At ss_cold the 70 mV row tolerates about 3.3 ps of centring error,
       and a strobe-to-data delay built from separate block runs lands
       several ps off. No row checks where the lane samples.
     - serious
     - The lane's bit carries no skew in the model, the strobe-to-data
       timing comes from one run with pad-shaped waveforms, and the lane
       bench prints the transistor eye centre against the trained sampling
       instant (design target 2 ps at ss_cold).
     - The lane bench's ``eye_centre_error_ps`` at the five corners, and the
       logic bench's model eye centre for every pin of each training case.
   * - 17
     - A line of 1.2 UI at ff_cold holds both edges of one eye for only a
       quarter of all skews, and centring on the visible part of an eye
       lands up to 25 ps late.
     - serious
     - 256 binary codes, step at most 3.5 ps at ss and range at least 250
       ps at ff_cold, and training on the earliest eye whose two edges the
       line reaches.
     - ``benches/blocks/deskew_bench.py`` at ss_cold and ff_cold (note on the
       deskew carry step) and logic bench case ``train_ff_cold_first_eye``.
       Rows ``deskew_step``, ``deskew_range`` and ``deskew_monotonic`` and
       their wire 2 rows in the ``deskew`` sign-off bench.
   * - 18
     - A model without kickback reads the eye 17 to 55 % high against the
       transistor lane at tt.
     - serious
     - Kickback held to at most 10 mV differential at either sampling
       instant (finding 13), and the CTLE characterised with both slicers
       clocked as its load, so that what remains enters the model.
     - ``benches/blocks/ctle_load_bench.py`` and rows ``model_eye_height``
       and ``model_eye_width`` of the lane bench, which names the eye
       height it compares.
   * - 19
     - A characterisation at the first lane's pace, repeated by every bench
       that trains, would not fit in CI.
     - serious
     - Operating points under ``alter`` for the static quantities, a few
       transient runs for the comparator, one stepped transient for the
       deskew codes, at most 3 CPU minutes a corner.
     - The model and lane benches print ``characterisation_cpu_minutes`` at
       every corner, listed in the README, and ``signoff/pending`` lists the
       corners where it is missed.
   * - 20
     - Reading the FIFO one word late keeps the latency spread at zero and
       passes the checks wherever the latency is below 4 ns.
     - minor
     - The logic bench holds the absolute word-clock count against the
       latency that the design states (5 word clocks).
     - Logic bench training and retraining cases (each fails on a latency
       other than 5 word clocks) and the model bench's
       ``latency_word_clocks``. The planted fault ``fifo_read_offset`` is
       caught by the logic bench (19 of 23 cases failed in its trial run on
       the RTL of commit 795784b).
